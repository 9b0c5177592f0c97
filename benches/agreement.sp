agreement: short whole-circuit transient for the model's agreement, the wanted and the 3rd-harmonic tone
* The architecture, Benches (agreement): the model's HR3 against the transistors at the same corner,
* tones and bins. Two tones of -30 dBm available power each from the 100 ohm source: the wanted at
* fc + kw bins and the 3rd-harmonic tone at 3 fc + k3 bins, a bin being fc/nw. With nw = 24, kw = 1
* the wanted lies at fc + fc/24, the mixer's own wanted frequency (fc + 4 fc/96); the 3rd at 3 fc - 2
* bins puts its residue on bin 2. No product of the two tones up to the 7th order comes down through
* the fundamental on bin 0, 1 or 2 (measure.hr3, tests/test_measure_hr3.py; the plan (1, +2) would
* put 2 fw - f3 on DC and 4 fw - f3 on bin 2). The window starts after nset = 20 periods as in the
* mixer (reset release, RUN, and more than eight IIR time constants of about 2.3 periods each), so
* a run is 44 carrier periods against the mixer's 116. model.agreement writes the run folder's deck
* from this file, the corner's header and netlist; measure.hr3 reads agreement.raw and .par.
.param fc=400e6
.param nw=24 nset=20
.param kw=1 k3=-2
* -30 dBm available from 100 ohm: EMF 28.28 mV peak differential, 14.14 mV a half
.param ahalf=14.142m
.param fw={fc*(1+kw/nw)} f3={fc*(3+k3/nw)}
.csparam kwv={kw}
.csparam k3v={k3}
.include $ROOT/benches/fixture_run.inc
* each half of the EMF is two tones in series
VWP ctr e1p sin(0 {-ahalf} {fw})
V3P e1p emfp sin(0 {-ahalf} {f3})
VWN ctr e1n sin(0 {ahalf} {fw})
V3N e1n emfn sin(0 {ahalf} {f3})
.control
run
write agreement.raw v(ip) v(in) v(qp) v(qn) v(emfp) v(emfn)
echo "fc=$&fcv nw=$&nwv tstart=$&t0v tstop=$&t1v kw=$&kwv k3=$&k3v" > agreement.par
.endc
.end
