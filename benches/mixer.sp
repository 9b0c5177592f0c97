mixer: whole-circuit harmonic-rejecting downconversion, three tones, one coherent window
* The architecture, Benches (mixer). A 100 ohm differential source (two 50 ohm halves, floating
* centre) applies three tones of -30 dBm available power each: the wanted at fc + 3 bins, the 3rd
* harmonic tone at 3 fc + 1 bin, the 5th at 5 fc + 2 bins, a bin being fc/nw. The window of nw
* carrier periods starts after nset periods (reset release, RUN, and more than four IIR time
* constants of about 3 periods each). measure.mixer reads mixer.raw and mixer.par.
.include $ROOT/spice/apus_top.spice
.param fc=400e6
.param nw=96 nset=20
.param kw=3 k3=1 k5=2
* -30 dBm available from 100 ohm: EMF 28.28 mV peak differential, 14.14 mV a half
.param ahalf=14.142m
.param fw={fc*(1+kw/nw)} f3={fc*(3+k3/nw)} f5={fc*(5+k5/nw)}
.param tck={1/(4*fc)} tedge=25p
.param tstart={nset/fc} tstop={(nset+nw)/fc}
.csparam fcv={fc}
.csparam nwv={nw}
.csparam kwv={kw}
.csparam k3v={k3}
.csparam k5v={k5}
.csparam t0v={tstart}
.csparam t1v={tstop}
.csparam vddv={vdd}

VDD vdd 0 {vdd}
* bias current from the bench
IIB vdd ibias 20u
* RF source: each half is three EMF tones in series, then 50 ohm; the centre floats (1 Gohm for DC)
RCTR ctr 0 1G
VWP ctr e1p sin(0 {-ahalf} {fw})
V3P e1p e2p sin(0 {-ahalf} {f3})
V5P e2p emfp sin(0 {-ahalf} {f5})
VWN ctr e1n sin(0 {ahalf} {fw})
V3N e1n e2n sin(0 {ahalf} {f3})
V5N e2n emfn sin(0 {ahalf} {f5})
RSP emfp rfp 50
RSN emfn rfn 50
* master clock at 4 fc, rail to rail, 25 ps edges, 50 % duty, through 50 ohm each
VCKP ckp0 0 pulse(0 {vdd} {tck/4} {tedge} {tedge} {tck/2-tedge} {tck})
VCKN ckn0 0 pulse({vdd} 0 {tck/4} {tedge} {tedge} {tck/2-tedge} {tck})
RCKP ckp0 ckp 50
RCKN ckn0 ckn 50
* reset released after one carrier period, through 50 ohm
VRST rst0 0 pulse(0 {vdd} {1/fc} 100p 100p 1 2)
RRST rst0 rstb 50
XT vdd 0 rfp rfn ckp ckn ibias rstb ip in qp qn apus_top
* output pins carry 1 pF each
CLIP ip 0 1p
CLIN in 0 1p
CLQP qp 0 1p
CLQN qn 0 1p
* History nodes and sampling-capacitor plates start at their operating point (VCM). They have no
* DC path (switches and capacitors only), and without these the operating point does not converge
* and silently becomes a transient one that leaves them near 0.18 V.
.ic v(xt.hip)=0.3 v(xt.hin)=0.3 v(xt.hqp)=0.3 v(xt.hqn)=0.3
.ic v(xt.xcp.x0.b)=0.3 v(xt.xcp.x1.b)=0.3 v(xt.xcp.x2.b)=0.3 v(xt.xcp.x3.b)=0.3 v(xt.xcp.x4.b)=0.3 v(xt.xcp.x5.b)=0.3 v(xt.xcp.x6.b)=0.3 v(xt.xcp.x7.b)=0.3
.ic v(xt.xcp.x0.c)=0.3 v(xt.xcp.x1.c)=0.3 v(xt.xcp.x2.c)=0.3 v(xt.xcp.x3.c)=0.3 v(xt.xcp.x4.c)=0.3 v(xt.xcp.x5.c)=0.3 v(xt.xcp.x6.c)=0.3 v(xt.xcp.x7.c)=0.3
.ic v(xt.xcn.x0.b)=0.3 v(xt.xcn.x1.b)=0.3 v(xt.xcn.x2.b)=0.3 v(xt.xcn.x3.b)=0.3 v(xt.xcn.x4.b)=0.3 v(xt.xcn.x5.b)=0.3 v(xt.xcn.x6.b)=0.3 v(xt.xcn.x7.b)=0.3
.ic v(xt.xcn.x0.c)=0.3 v(xt.xcn.x1.c)=0.3 v(xt.xcn.x2.c)=0.3 v(xt.xcn.x3.c)=0.3 v(xt.xcn.x4.c)=0.3 v(xt.xcn.x5.c)=0.3 v(xt.xcn.x6.c)=0.3 v(xt.xcn.x7.c)=0.3
.save v(ip) v(in) v(qp) v(qn) v(emfp) v(emfn) i(vdd)
.save v(xt.l0) v(xt.l1) v(xt.l2) v(xt.l3) v(xt.l4) v(xt.l5) v(xt.l6) v(xt.l7)
.tran {1/(64*fc)} {tstop} 0 {1/(64*fc)}
.control
run
write mixer.raw
echo "fc=$&fcv nw=$&nwv tstart=$&t0v tstop=$&t1v vdd=$&vddv kw=$&kwv k3=$&k3v k5=$&k5v" > mixer.par
.endc
.end
