* Whole-circuit fixture shared by the mixer and iip3 decks (included; signoff inlines it).
* The deck sets .param fc, nw (window periods), nset (periods before the window), and connects its
* EMF sources from the floating centre ctr to emfp and emfn; the fixture holds the rest: supply,
* bias current, the source's 50 ohm halves, the master clock, reset, the circuit, the output loads,
* the initial conditions, the saved vectors and the transient.
.include $ROOT/spice/apus_top.spice
.param tck={1/(4*fc)} tedge=25p duty=0.5 tskew=0
.param tstart={nset/fc} tstop={(nset+nw)/fc}
.csparam fcv={fc}
.csparam nwv={nw}
.csparam t0v={tstart}
.csparam t1v={tstop}
.csparam vddv={vdd}
VDD vdd 0 {vdd}
* bias current from the bench
IIB vdd ibias 20u
* RF source: 100 ohm differential as two 50 ohm halves; the centre floats (1 Gohm for DC only)
RCTR ctr 0 1G
RSP emfp rfp 50
RSN emfn rfn 50
* master clock at 4 fc, rail to rail, 25 ps edges, through 50 ohm each; CKP is high for duty x tck
* (0.5 unless a run sets duty) and CKN is its complement, a true differential clock, late by tskew
* (0 unless a run sets it: the pin skew of the clock requirement, the design review, L2)
VCKP ckp0 0 pulse(0 {vdd} {tck/4} {tedge} {tedge} {duty*tck-tedge} {tck})
VCKN ckn0 0 pulse({vdd} 0 {tck/4+tskew} {tedge} {tedge} {duty*tck-tedge} {tck})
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
* History nodes start near their operating point (VCM, 0.25 V, less the switches' charge
* injection: about 0.22 V). They and the sampling-capacitor plates have no DC path of their own
* (switches and capacitors only): without a path the operating point does not converge and
* silently becomes a transient one. A 10 Gohm shunt on every node gives each a DC path (the plates
* start near 0 V and take their level at their first sampling phase, long before the window); it
* leaks a history node with a time constant of 30 ms against about 8 ns of switched-capacitor
* settling. The shunt needs no inner net name, so the same fixture serves the schematic and the
* extracted core, whose plate nets are named otherwise.
.option rshunt=1e10
.ic v(xt.hip)=0.22 v(xt.hin)=0.22 v(xt.hqp)=0.22 v(xt.hqn)=0.22
.save v(ip) v(in) v(qp) v(qn) v(emfp) v(emfn) i(vdd)
.save v(xt.l0) v(xt.l1) v(xt.l2) v(xt.l3) v(xt.l4) v(xt.l5) v(xt.l6) v(xt.l7)
* time steps no longer than 1/64 of a carrier period over the whole run
.tran {1/(64*fc)} {tstop} 0 {1/(64*fc)}
