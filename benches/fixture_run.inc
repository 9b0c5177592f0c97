* Whole-circuit fixture shared by the mixer and iip3 decks (included; signoff inlines it).
* The deck sets .param fc and nw (window periods), and connects its EMF sources from the floating
* centre ctr to emfp and emfn; the fixture holds the rest: supply, bias current, the source's 50 ohm
* halves, the master clock, reset, the circuit, the output loads, the initial conditions, the
* settling before the window, the saved vectors and the transient.
* Settling (the design review, M2 and N6). The differential outputs settle from the start with the
* IIR's time constant, about 2.3 carrier periods (6 ns at 400 MHz, 23 ns at 100 MHz). The common mode
* of S and of the history nodes returns with the RF amplifier's common-mode loop (apus_rfa_cm): its
* slowest time constant is 15 to 24 ns at 400 MHz over the corners, and 42 to 45 ns at 100 MHz at
* ss_hot and ss_cold, where the history nodes reach S through the switches at a quarter of the rate
* (cm_settle, the extracted side; before the loop, Rcm and VCM's resistor gave 106 to 154 ns at
* 400 MHz, which took two 12-period pre-runs to find a start level and 48 to 80 settling
* periods). The history nodes, the plates and DR start at VCM (from an operating point: VCM with
* nothing drawing on it) less vstart_off, 20 mV: the switches' injection holds the history nodes
* 19 to 25 mV under VCM (cm_settle's final_h_v); what is left decays with that constant.
* The differential outputs start about 50 mV off (the wanted's onset) and settle with the IIR's
* 2.1 to 2.8 periods; measure.mixer's drift compares the last third of the settling periods with
* the window's, so those pairs must start some 12 IIR constants in (50 mV to under 1 uV): with 24
* settling periods at 100 MHz the pairs from period 16 still held 20 to 100 uV and drift_frac read
* 0.32 to 0.41 (runs lead_set1_*). nset = the larger of nsetmin = 40 periods (the pairs from
* period 27; 400 ns at 100 MHz, over five of its 45 ns common-mode constant) and tsettle = 125 ns
* (five of the slowest common-mode constant at 400 MHz: 50 periods) covers reset release, RUN, the
* IIR and the onset of the tones.
* measure.mixer prints the drift figure of every window and the row mixer_drift judges it.
.param tsettle=125n nsetmin=40
.param nset={max(nsetmin, ceil(tsettle*fc-1e-6))}
.csparam nsetv={nset}
.csparam tsettlev={tsettle}
.csparam nsetminv={nsetmin}
.param vplate=0.23 vstart_off=0.02
.csparam vstart_offv={vstart_off}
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
* injection: about 0.235 V). They and the sampling-capacitor plates have no DC path of their own
* (switches and capacitors only): without a path the operating point does not converge and
* silently becomes a transient one. A 10 Gohm shunt on every node gives each a DC path; it leaks a
* history node with a time constant of 30 ms against about 8 ns of switched-capacitor settling.
* The shunt alone would leave the plates near 0 V, and their first tracking phase would draw about
* 1.5 pC a side from S, a common-mode step that decays with the common mode's time constant: the
* plates and DR start at the history nodes' level too (benches/plates_ic.inc).
.option rshunt=1e10
.ic v(xt.hip)={vplate} v(xt.hin)={vplate} v(xt.hqp)={vplate} v(xt.hqn)={vplate}
.include $ROOT/benches/plates_ic.inc
.save v(ip) v(in) v(qp) v(qn) v(emfp) v(emfn) i(vdd)
.save v(xt.vcm) v(xt.sp) v(xt.sn) v(xt.hip) v(xt.hin) v(xt.hqp) v(xt.hqn)
.save v(xt.l0) v(xt.l1) v(xt.l2) v(xt.l3) v(xt.l4) v(xt.l5) v(xt.l6) v(xt.l7)
* Accuracy (the design review, N5): time steps no longer than 1/nstep of a carrier period over
* the whole run, nstep = 128, with the configuration's [spice] options (trap, reltol 3e-4). On the
* whole circuit at ss_hot, 400 MHz, against trap, reltol 1e-5, step 1/256, HR3 / HR5 / IR within
* 0.10 / 0.14 / 0.08 dB at reltol 3e-4, 0.02 at 1e-4 (twice the time points), 0.57 / 0.86 / 0.13
* at 1e-3; at tt, 400 MHz reltol 3e-4 reads HR3 0.48 dB over it (signoff/pending, convergence;
* docs/runs.md, "The simulator setting on the whole circuit"). rtol (reltol) and gear (1: method
* gear) set a run apart for such comparisons; 0 leaves the configuration's options in force.
.param nstep=128 rtol=0 gear=0
.csparam rtolv={rtol}
.csparam gearv={gear}
.tran {1/(nstep*fc)} {tstop} 0 {1/(nstep*fc)}
* The start level (see Settling above). An operating point (`op` takes no initial conditions)
* gives VCM with nothing drawing on it, where S sits in the switching steady state (the core passes
* no DC); every plate and history node starts vstart_off under it.
.control
op
let vcm_op = v(xt.vcm)
let vstart = vcm_op - $&vstart_offv
echo "start level: VCM $&vcm_op V less $&vstart_offv V: $&vstart V"
echo "settling: $&nsetv periods (tsettle $&tsettlev s, at least $&nsetminv periods)"
alterparam vplate=$&vstart
reset
if $&rtolv > 0
  option reltol=$&rtolv
end
if $&gearv > 0
  option method=gear
end
.endc
