cm_settle: the core's common-mode time constant, RF amplifier and core with ideal phases, no tones
* The design review, N6 and M2: the common mode of S (SP, SN) and of the four history nodes, after a
* common-mode disturbance, with the phases running. apus_bias, apus_rfa, two apus_core_side and
* apus_hist wired as in apus_top; the phase generator and the sequencer are replaced by eight pulse
* sources (25 ps edges through 50 ohm, 12.5 % each, as core_ideal); the output buffers are left
* out (a follower's gate is a few fF on a 3.2 pF history node). The source is at rest: two 50 ohm
* halves to a floating centre.
* Disturbance: an operating point gives VCM (S sits at VCM: the core passes no DC); the history
* nodes, every plate and DR then start dv (30 mV) above it, some 55 mV above their switching level
* (the switches' injection holds the history nodes some 25 mV under S), and S at VCM. The charge
* they hand to S in the first periods leaves the whole common mode off its level until the bias
* network and the RF amplifier's S resistors return it: that slowest return is the figure.
* measure.cm_settle takes the carrier-period means of S's common mode and of the history nodes'
* common mode and fits each from tfit to the end with v_inf + A exp(-t/tau); tau_cm_ns is the
* slower of the two. Parameters: fc, tstop (the run), tfit (the fit's start, past the IIR's own
* few periods), dv.
* apus_rfa is wired here from its parts as apus_rfa wires them (two apus_rfa_half and the
* common-mode loop apus_rfa_cm), with the loop opened between apus_rfa_cm's output XD and the
* centre XR of the two Rcm by Middlebrook's double injection (a 0 V source in series, a 0 A source
* into XR: the transient sees the loop closed). Before the transient, at the operating point
* (every phase low, every switch open: S carries only the AC coupling and the switches, the
* lightest load and so the highest crossing), two .ac runs give the loop gain
*   Tv = -v(XD)/v(XR), Ti = -i(XD to XR)/i(into XR), T = (Tv Ti - 1)/(Tv + Ti + 2)
* and the bench prints cml_lowf_db (T at 10 kHz), ugf_cml_hz and pm_cml_deg (180 + phase(T) at
* the lowest-margin downward unity crossing; -999 if T is still above unity at 100 GHz, 180 with
* cml_crossings = 0 if it never reaches unity).
.param fc=400e6
* tfit: four carrier periods, at least 20 ns (the IIR's own periods: 40 ns at 100 MHz)
.param tstop=400n tfit={max(20n, 4/fc)} dv=0.03
.param tper={1/fc} tedge=25p
.param vplate=0.25
.csparam fcv={fc}
.csparam tstopv={tstop}
.csparam tfitv={tfit}
.csparam dvv={dv}
.csparam tstepv={1/(64*fc)}
.param vi=1 ii=0
* the RF amplifier file holds apus_rfa_half and apus_rfa_cm, which apus_rfa is made of
.include $ROOT/spice/apus_rfa.spice

.include $ROOT/benches/ideal_phases.inc
* one subcircuit, so that the nets carry the whole circuit's names (xt.sp, xt.hip, ...)
.subckt cm_settle VDD VSS RFP RFN IBIAS
XBIAS VDD VSS IBIAS VCM VBP apus_bias
* apus_rfa, its common-mode loop opened at X (XD: the loop's output, XR: the Rcm centre)
XRP VDD VSS RFP OP OP SP XR VBP apus_rfa_half
XRN VDD VSS RFN ON ON SN XR VBP apus_rfa_half
XCML VDD VSS SP SN XD VCM VBP apus_rfa_cm
VIX XD XR dc 0 ac {vi}
IIX VSS XR dc 0 ac {ii}
XCP VSS SP L0 L1 L2 L3 L4 L5 L6 L7 HIP HIN HQP HQN DR EQ apus_core_side
XCN VSS SN L0 L1 L2 L3 L4 L5 L6 L7 HIN HIP HQN HQP DR EQ apus_core_side
XHIST VSS HIP HIN HQP HQN apus_hist
* mode pin EQ high (equal shares, the product's default)
VEQ EQ VSS {vdd}
* ideal phases (benches/ideal_phases.inc)
XPH VSS L0 L1 L2 L3 L4 L5 L6 L7 ideal_phases
.ends cm_settle

VDD vdd 0 {vdd}
* bias current from the bench
IIB vdd ibias 20u
* RF source at rest: two 50 ohm halves, floating centre (1 Gohm for DC only)
RCTR ctr 0 1G
RSP ctr rfp 50
RSN ctr rfn 50
XT vdd 0 rfp rfn ibias cm_settle
* History nodes and plates have no DC path of their own: a 10 Gohm shunt on every node (30 ms on a
* history node) lets the operating point converge; their start is set by .ic
.option rshunt=1e10
.ic v(xt.hip)={vplate} v(xt.hin)={vplate} v(xt.hqp)={vplate} v(xt.hqn)={vplate}
.include $ROOT/benches/plates_ic.inc
.save v(xt.vcm) v(xt.sp) v(xt.sn) v(xt.hip) v(xt.hin) v(xt.hqp) v(xt.hqn)
.save v(xt.xd) v(xt.xr) i(v.xt.vix)
.control
op
let vcm_op = v(xt.vcm)
set vcm_dc = "$&vcm_op"
* the common-mode loop's gain: voltage injection, then current injection
ac dec 40 10e3 100e9
let tv = -v(xt.xd)/v(xt.xr)
alterparam vi=0
alterparam ii=1
reset
ac dec 40 10e3 100e9
let ti = -i(v.xt.vix)/(i(v.xt.vix)+1)
let t = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let f = real(frequency)
let npts = length(f)
let mag = db(t)
let ph = 180/pi*cph(t)
let cml_crossings = 0
let pm_cml_deg = 180
let ugf_cml_hz = 0
let k = 1
while k < npts
  if mag[k-1] >= 0 and mag[k] < 0
    let x = mag[k-1]/(mag[k-1]-mag[k])
    let fx = exp(ln(f[k-1])+x*(ln(f[k])-ln(f[k-1])))
    let pc = 180+ph[k-1]+x*(ph[k]-ph[k-1])
    while pc > 180
      let pc = pc-360
    end
    while pc <= -180
      let pc = pc+360
    end
    if pc < pm_cml_deg
      let pm_cml_deg = pc
      let ugf_cml_hz = fx
    end
    let cml_crossings = cml_crossings+1
  end
  let k = k+1
end
if mag[npts-1] >= 0
  let pm_cml_deg = -999
end
let cml_lowf_db = mag[0]
echo "cml_lowf_db = $&cml_lowf_db"
echo "cml_crossings = $&cml_crossings"
echo "ugf_cml_hz = $&ugf_cml_hz"
echo "pm_cml_deg = $&pm_cml_deg"
alterparam ii=0
* the settling run: the history nodes, plates and DR dv above VCM
let vstart = $vcm_dc + $&dvv
echo "start level: VCM $vcm_dc V; history nodes and plates at $&vstart V"
alterparam vplate=$&vstart
reset
tran $&tstepv $&tstopv 0 $&tstepv
write cm_settle.raw
echo "fc=$&fcv tstop=$&tstopv tfit=$&tfitv dv=$&dvv" > cm_settle.par
* CPU seconds of the transient, for the record of runs
rusage trantime
.endc
.end
