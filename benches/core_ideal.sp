core_ideal: RF amplifier and core with ideal phases, the mixer's tones, one coherent window
* The design review, L3 and L7: design questions of the RF amplifier and the core, at about a
* tenth of the whole circuit's cost. apus_bias, apus_rfa, two apus_core_side, apus_hist and four
* apus_obuf as in apus_top; the phase generator and the sequencer are replaced by eight pulse
* sources (25 ps edges through 50 ohm, 12.5 % each: L(k+1) starts to rise as Lk ends its fall).
* The rest is the mixer's fixture: 100 ohm differential source with three tones of -30 dBm
* available power each, 1 pF a pin, a window of nw carrier periods after nset periods, the same
* saved vectors and mixer.par, so that measure.mixer reads it (post script).
* Parameters: fc; rv_l, the length of apus_bias's VCM resistor (the core's common mode; 3.5 um,
* the design's, unless a run sets it). The core sides are always the product's apus_core_side:
* the extraction's, or the schematic's under --schematic.
* The simulator's accuracy for one run (the design review, N5; 0 leaves the configuration's own
* [spice] options, or ngspice's default, in force): rtol (reltol), ttol (trtol), vtol (vntol, V),
* atol (abstol, A), qtol (chgtol, C), trap (1: method trap in place of the configuration's), and
* nstep (the transient's largest step is 1/(nstep fc)). Applied with `option` before `run`; the
* run prints tran_points (the accepted time points) beside the CPU of rusage.
* Tone plan as the mixer's (the architecture, Benches, mixer): the wanted at fc + 4 bins, the 3rd
* harmonic tone at 3 fc + 2 bins, the 5th at 5 fc - 1 bin, a bin being fc/nw.
* Also prints vcm_v (VCM), vgs_p_v (the output followers' |Vgs|, outputs less history nodes) and
* buf_room_v = vdd - vcm_v - vgs_p_v (the architecture, Budgets, buffer headroom: at least 0.15 V
* at ss_cold), each a window mean.
.param fc=400e6
* nset 40 at least: measure.mixer's drift compares the last third of the settling periods (at
* least 8 pairs, 24 periods) and the fixture's reasons hold here too (benches/fixture_run.inc)
.param nw=96 nset=40
.param kw=4 k3=2 k5=-1
.param rv_l=3.5u eq=1
.param rtol=0 ttol=0 vtol=0 atol=0 qtol=0 trap=0 nstep=64
* -30 dBm available from 100 ohm: EMF 28.28 mV peak differential, 14.14 mV a half
.param ahalf=14.142m
.param fw={fc*(1+kw/nw)} f3={fc*(3+k3/nw)} f5={fc*(5+k5/nw)}
.param tper={1/fc} tedge=25p
.param tstart={nset/fc} tstop={(nset+nw)/fc}
* history nodes start near VCM less the switches' injection, about 0.025 V (VCM rises about
* 63 mV for each um of rv_l from 0.157 V at 2.05 um, at every corner; a start a few mV off decays
* over the nset periods)
.param vh0={0.132 + 0.063*(rv_l/1u - 2.05)}
.csparam fcv={fc}
.csparam nwv={nw}
.csparam t0v={tstart}
.csparam t1v={tstop}
.csparam vddv={vdd}
.csparam kwv={kw}
.csparam k3v={k3}
.csparam k5v={k5}
.csparam rtolv={rtol}
.csparam ttolv={ttol}
.csparam vtolv={vtol}
.csparam atolv={atol}
.csparam qtolv={qtol}
.csparam trapv={trap}

.include $ROOT/benches/ideal_phases.inc
* one subcircuit, so that the nets carry the whole circuit's names (xt.l0, xt.hip, ...)
.subckt core_ideal VDD VSS RFP RFN IBIAS IP IN QP QN
XBIAS VDD VSS IBIAS VCM VBP apus_bias l_rv={rv_l}
XRFA VDD VSS RFP RFN SP SN VCM VBP apus_rfa
XCP VSS SP L0 L1 L2 L3 L4 L5 L6 L7 HIP HIN HQP HQN DR EQ apus_core_side
XCN VSS SN L0 L1 L2 L3 L4 L5 L6 L7 HIN HIP HQN HQP DR EQ apus_core_side
XHIST VSS HIP HIN HQP HQN apus_hist
* mode pin EQ (eq = 1: equal shares, the product's default; 0: the share capacitors out)
VEQ EQ VSS {eq*vdd}
XBIP VDD VSS HIP IP VBP apus_obuf
XBIN VDD VSS HIN IN VBP apus_obuf
XBQP VDD VSS HQP QP VBP apus_obuf
XBQN VDD VSS HQN QN VBP apus_obuf
* ideal phases (benches/ideal_phases.inc)
XPH VSS L0 L1 L2 L3 L4 L5 L6 L7 ideal_phases
.ends core_ideal

VDD vdd 0 {vdd}
* bias current from the bench
IIB vdd ibias 20u
* RF source: 100 ohm differential as two 50 ohm halves; the centre floats (1 Gohm for DC only)
RCTR ctr 0 1G
RSP emfp rfp 50
RSN emfn rfn 50
* each half of the EMF is three tones in series
VWP ctr e1p sin(0 {-ahalf} {fw})
V3P e1p e2p sin(0 {-ahalf} {f3})
V5P e2p emfp sin(0 {-ahalf} {f5})
VWN ctr e1n sin(0 {ahalf} {fw})
V3N e1n e2n sin(0 {ahalf} {f3})
V5N e2n emfn sin(0 {ahalf} {f5})
XT vdd 0 rfp rfn ibias ip in qp qn core_ideal
* output pins carry 1 pF each
CLIP ip 0 1p
CLIN in 0 1p
CLQP qp 0 1p
CLQN qn 0 1p
* History nodes and sampling-capacitor plates have no DC path of their own (switches and
* capacitors only), and without one the operating point does not converge. As in the mixer's
* fixture: a 10 Gohm shunt on every node (a history node leaks with 30 ms against about 8 ns of
* switched-capacitor settling; a plate takes its level at its first sampling phase) and the
* history nodes start at vh0.
.option rshunt=1e10
.ic v(xt.hip)={vh0} v(xt.hin)={vh0} v(xt.hqp)={vh0} v(xt.hqn)={vh0}
* the sampling cells' plates and DR start at vh0 too (benches/plates_ic.inc says why)
.param vplate={vh0}
.include $ROOT/benches/plates_ic.inc
.save v(ip) v(in) v(qp) v(qn) v(emfp) v(emfn) i(vdd)
.save v(xt.l0) v(xt.l1) v(xt.l2) v(xt.l3) v(xt.l4) v(xt.l5) v(xt.l6) v(xt.l7)
.save v(xt.vcm) v(xt.hip) v(xt.hin) v(xt.hqp) v(xt.hqn)
* time steps no longer than 1/nstep of a carrier period over the whole run
.tran {1/(nstep*fc)} {tstop} 0 {1/(nstep*fc)}
.control
if $&rtolv > 0
  option reltol=$&rtolv
end
if $&ttolv > 0
  option trtol=$&ttolv
end
if $&vtolv > 0
  option vntol=$&vtolv
end
if $&atolv > 0
  option abstol=$&atolv
end
if $&qtolv > 0
  option chgtol=$&qtolv
end
if $&trapv > 0
  option method=trap
end
run
let npts = length(time)
echo "tran_points = $&npts"
write mixer.raw
echo "fc=$&fcv nw=$&nwv tstart=$&t0v tstop=$&t1v vdd=$&vddv kw=$&kwv k3=$&k3v k5=$&k5v" > mixer.par
let vgs = (v(ip) + v(in) + v(qp) + v(qn) - v(xt.hip) - v(xt.hin) - v(xt.hqp) - v(xt.hqn))/4
meas tran vcm_v avg v(xt.vcm) from=$&t0v to=$&t1v
meas tran vgs_p_v avg vgs from=$&t0v to=$&t1v
let room = $&vddv - vcm_v - vgs_p_v
echo "buf_room_v = $&room"
* CPU seconds of the transient, for the record of runs
rusage trantime tranpoints
.endc
.end
