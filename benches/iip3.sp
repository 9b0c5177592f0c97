iip3: whole-circuit in-band IIP3 from two tones (stretch row)
* Two tones of -20 dBm available power each from the 100 ohm source, at fc + 2 and fc + 3 bins (a
* bin is fc/nw), both inside the IIR band; their third-order products come out at bins 1 and 4.
* -20 dBm is 14 dB below the stretch row's -6 dBm, so the products follow the cubic law.
* measure.iip3 reads iip3.raw and iip3.par.
.param fc=400e6
.param nw=64
.param k1=2 k2=3 pin_dbm=-20
* available power P from 100 ohm: EMF peak = sqrt(8 x 100 x P); -20 dBm: 89.44 mV, 44.72 mV a half
.param ahalf={0.5*sqrt(800*1e-3*pwr(10, pin_dbm/10))}
.param f1={fc*(1+k1/nw)} f2={fc*(1+k2/nw)}
.csparam k1v={k1}
.csparam k2v={k2}
.csparam pinv={pin_dbm}
.include $ROOT/benches/fixture_run.inc
VT1P ctr e1p sin(0 {-ahalf} {f1})
VT2P e1p emfp sin(0 {-ahalf} {f2})
VT1N ctr e1n sin(0 {ahalf} {f1})
VT2N e1n emfn sin(0 {ahalf} {f2})
.control
run
write iip3.raw
echo "fc=$&fcv nw=$&nwv tstart=$&t0v tstop=$&t1v k1=$&k1v k2=$&k2v pin_dbm=$&pinv" > iip3.par
* CPU seconds and accepted time points of the transient, for the record of runs
rusage trantime tranpoints
.endc
.end
