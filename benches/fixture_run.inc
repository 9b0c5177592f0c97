* Whole-circuit fixture shared by the mixer, iip3 and agreement decks (included; signoff inlines it).
* The deck sets .param fc and nw (window periods), and connects its EMF sources from the floating
* centre ctr to emfp and emfn; the fixture holds the rest: supply, bias current, the source's 50 ohm
* halves, the master clock, reset, the circuit, the output loads, the initial conditions, the
* settling before the window, the saved vectors and the transient.
* Settling (the design review, M2). The differential outputs settle from the start with the IIR's
* time constant, about 2.3 carrier periods at ss_cold (core_ideal, 400 MHz, 200 settling periods:
* 13 mV at period 0, 0.45 mV at 8, 0.07 mV at 12). The slow part is the common mode's time
* constant, about 150 ns at ss_cold (the RF amplifier's Rcm, VCM's resistor and some 30 pF of S,
* history and coupling capacitance), and it moves the wanted's gain (0.35 mV of the wanted between
* two windows after 40 periods at ss_cold, 400 MHz, with the history nodes started 20 mV off).
* While RSTB is low the odd cells connect S to the history nodes, so S and the history nodes start
* at one level; once the phases run, the switches' injection holds the history nodes some 10 to
* 40 mV under S, and the charge that this moves out of the history nodes and plates leaves S off
* VCM until Rcm returns it. One start level leaves S at VCM from the first periods on: the run
* finds it first (the .control block below) from two pre-runs of npre periods, started at VCM and
* 30 mV under it: S's common mode over each pre-run's last period, against VCM, is linear in the
* start level, and the level where it meets VCM is the start. nset = the larger of nsetmin = 48
* periods and tsettle = 200 ns then covers reset release, RUN, the IIR and what the onset of the
* tones leaves in the AC couplings of the RF amplifier. With that start, the differential outputs'
* change over one window was still 13 to 110 uV with 24 periods at tt and ss_cold, 100 and
* 400 MHz (the pairs decaying with about 2.1 periods at 100 MHz and 2.8 at 400 MHz, and a slower
* part at the wanted's bin at 400 MHz), and with 40 periods at 100 MHz and 160 ns at 400 MHz
* drift_frac read 0.064 (tt, 100 MHz) to 0.081 (ss_cold, 400 MHz) against the bar of 0.1; 48
* periods and 200 ns were chosen for a margin, but the sign-off run of commit 9739f68 then read
* 0.165 and 0.20 at ss_cold and ss_hot, 400 MHz (signoff/pending, mixer_drift). measure.mixer
* prints the drift figure of every window and the row mixer_drift judges it.
.param npre=12
.param tsettle=200n nsetmin=48
.param nset={max(nsetmin, ceil(tsettle*fc-1e-6))}
.param vplate=0.22
.csparam tprev={npre/fc}
.csparam tlastv={(npre-1)/fc}
.csparam tstepv={1/(64*fc)}
.include $ROOT/spice/apus_top.spice
.param tck={1/(4*fc)} tedge=25p duty=0.5 tskew=0 eq=1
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
* mode pin EQ: eq = 1 (high, equal shares, the default of every row) or 0, through 50 ohm
VEQ eq0 0 {eq*vdd}
REQ eq0 eq 50
XT vdd 0 rfp rfn ckp ckn ibias rstb eq ip in qp qn apus_top
* output pins carry 1 pF each
CLIP ip 0 1p
CLIN in 0 1p
CLQP qp 0 1p
CLQN qn 0 1p
* History nodes start near their operating point (VCM, 0.25 V, less the switches' charge
* injection: about 0.22 V). They and the sampling-capacitor plates have no DC path of their own
* (switches and capacitors only): without a path the operating point does not converge and
* silently becomes a transient one. A 10 Gohm shunt on every node gives each a DC path; it leaks a
* history node with a time constant of 30 ms against about 8 ns of switched-capacitor settling.
* The shunt alone would leave the plates near 0 V, and their first tracking phase would draw about
* 1.5 pC a side from S, a common-mode step that decays only with the common mode's 150 ns: the
* plates and DR start at the history nodes' level too (benches/plates_ic.inc).
.option rshunt=1e10
.ic v(xt.hip)={vplate} v(xt.hin)={vplate} v(xt.hqp)={vplate} v(xt.hqn)={vplate}
.include $ROOT/benches/plates_ic.inc
.save v(ip) v(in) v(qp) v(qn) v(emfp) v(emfn) i(vdd)
.save v(xt.vcm) v(xt.sp) v(xt.sn) v(xt.hip) v(xt.hin) v(xt.hqp) v(xt.hqn)
.save v(xt.l0) v(xt.l1) v(xt.l2) v(xt.l3) v(xt.l4) v(xt.l5) v(xt.l6) v(xt.l7)
* time steps no longer than 1/64 of a carrier period over the whole run
.tran {1/(64*fc)} {tstop} 0 {1/(64*fc)}
* The start level (see Settling above). An operating point (`op` takes no initial conditions)
* gives VCM with nothing drawing on it, where S sits in the switching steady state (the core passes
* no DC). Pre-run A starts every plate and history node at VCM, pre-run B 30 mV under it; each
* reads S's common mode over its last period less VCM (ea, eb), and the run proper (the deck's own
* .control block, after this one) starts them where the line through the two meets zero.
.control
op
let vcm_op = v(xt.vcm)
set vcm_dc = "$&vcm_op"
alterparam vplate=$vcm_dc
reset
tran $&tstepv $&tprev 0 $&tstepv
let scm = (v(xt.sp) + v(xt.sn))/2
meas tran s_a avg scm from=$&tlastv to=$&tprev
set ea = "$&s_a"
let xb = $vcm_dc - 0.03
set vb = "$&xb"
alterparam vplate=$vb
reset
tran $&tstepv $&tprev 0 $&tstepv
let scm = (v(xt.sp) + v(xt.sn))/2
meas tran s_b avg scm from=$&tlastv to=$&tprev
let ea = $ea - $vcm_dc
let eb = s_b - $vcm_dc
let vstart = $vcm_dc
if abs(ea - eb) > 1e-4
  let vstart = $vcm_dc - ea*0.03/(ea - eb)
end
echo "start level: VCM $vcm_dc V; S less VCM $&ea V from VCM, $&eb V from 30 mV under; start $&vstart V"
alterparam vplate=$&vstart
reset
.endc
