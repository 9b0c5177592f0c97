agreement: short whole-circuit transient for the model's agreement, on the mixer's tone plan
* The architecture, Benches (agreement): the model's HR3 and HR5 against the transistors at the
* same corner, tones and bins. Three tones of -30 dBm available power each from the 100 ohm source,
* on the mixer's plan (measure.tones): the wanted at fc + 4 bins, the 3rd-harmonic tone at 3 fc + 2
* bins, the 5th at 5 fc - 1 bin, a bin being fc/nw. No product of the three tones up to the 7th
* order comes down on bin 0, 1, 2 or 4, and the wanted sits on the highest bin, so IIR droop lowers
* HR, never raises it. nw = 56 puts the wanted at 0.071 fc, below the equal-share IIR corner (about
* 0.08 to 0.09 fc; nw = 48 would put it at 0.083 fc, on the corner, and nw = 64 costs 8 periods
* more). The window starts after the fixture's settling, set in time (benches/fixture_run.inc).
* model.agreement writes the run folder's deck from this file, the
* corner's header and netlist; measure.mixer reads agreement.raw and agreement.par as it reads the
* mixer's files (drift figure included; no row judges the agreement's drift yet).
.param fc=400e6
.param nw=56
.param kw=4 k3=2 k5=-1
* -30 dBm available from 100 ohm: EMF 28.28 mV peak differential, 14.14 mV a half
.param ahalf=14.142m
.param fw={fc*(1+kw/nw)} f3={fc*(3+k3/nw)} f5={fc*(5+k5/nw)}
.csparam kwv={kw}
.csparam k3v={k3}
.csparam k5v={k5}
.include $ROOT/benches/fixture_run.inc
* each half of the EMF is three tones in series
VWP ctr e1p sin(0 {-ahalf} {fw})
V3P e1p e2p sin(0 {-ahalf} {f3})
V5P e2p emfp sin(0 {-ahalf} {f5})
VWN ctr e1n sin(0 {ahalf} {fw})
V3N e1n e2n sin(0 {ahalf} {f3})
V5N e2n emfn sin(0 {ahalf} {f5})
.control
run
write agreement.raw
echo "fc=$&fcv nw=$&nwv tstart=$&t0v tstop=$&t1v vdd=$&vddv kw=$&kwv k3=$&k3v k5=$&k5v" > agreement.par
.endc
.end
