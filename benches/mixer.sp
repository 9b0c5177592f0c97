mixer: whole-circuit harmonic-rejecting downconversion, three tones, one coherent window
* The architecture, Benches (mixer). A 100 ohm differential source (two 50 ohm halves, floating
* centre) applies three tones of -30 dBm available power each: the wanted at fc + 4 bins, the 3rd
* harmonic tone at 3 fc + 2 bins, the 5th at 5 fc - 1 bin, a bin being fc/nw. No intermodulation
* product of the three tones up to the 7th order comes down on bin 0, a residue's bin (2, 1) or the
* wanted's (4) (measure.tones, tests/test_measure_tones.py; the design review, L1), and the wanted
* sits on the highest bin, so IIR droop lowers HR, never raises it. The window of nw = 64 carrier
* periods (the wanted at 0.0625 fc, under the equal-share IIR's corner of about 0.09 fc) starts
* after the fixture's settling, set in time (benches/fixture_run.inc). measure.mixer reads
* mixer.raw and mixer.par, and prints the window's drift figure (the row mixer_drift judges it);
* the post, model.agreement, then evaluates the model at the run's corner, tones, bins and mode
* (eq in mixer.par: the fixture's mode pin, 1 high unless the run sets eq = 0).
.param fc=400e6
.param nw=64
.param kw=4 k3=2 k5=-1
* -30 dBm available from 100 ohm: EMF 28.28 mV peak differential, 14.14 mV a half
.param ahalf=14.142m
.param fw={fc*(1+kw/nw)} f3={fc*(3+k3/nw)} f5={fc*(5+k5/nw)}
.csparam kwv={kw}
.csparam k3v={k3}
.csparam k5v={k5}
.include $ROOT/benches/fixture_run.inc
.csparam eqv={eq}
* each half of the EMF is three tones in series
VWP ctr e1p sin(0 {-ahalf} {fw})
V3P e1p e2p sin(0 {-ahalf} {f3})
V5P e2p emfp sin(0 {-ahalf} {f5})
VWN ctr e1n sin(0 {ahalf} {fw})
V3N e1n e2n sin(0 {ahalf} {f3})
V5N e2n emfn sin(0 {ahalf} {f5})
.control
run
write mixer.raw
echo "fc=$&fcv nw=$&nwv tstart=$&t0v tstop=$&t1v vdd=$&vddv kw=$&kwv k3=$&k3v k5=$&k5v eq=$&eqv" > mixer.par
* CPU seconds and accepted time points of the transient, for the record of runs
rusage trantime tranpoints
.endc
.end
