* core_track: each plate's tracking time constant in the eight cells of one core side
* (apus_core_side alone; in sign-off its extracted netlist, capacitance only), mode EQ high.
* The circuit is core_ratio's, with the phase lines held at DC and S driven through 1 ohm.
*
* Tracking runs (the design review, N3). Two .ac runs at 400 MHz, mode EQ high, with the phase
* lines held at DC: L0..L3 high and L4..L7 low (cells 0..3 track; cells 4..7 transfer onto the held
* history nodes), then L4..L7 high and L0..L3 low. S sits at VCM and is driven from an ideal AC
* source through 1 ohm, not 90 ohm: the figure is the plate's own R x C, not the RF amplifier's
* part. Each tracking plate's transfer is H = v(plate)/v(S). Assumed: one pole, H = 1/(1 + j w tau)
* (the extraction is capacitance only, so the sampling fingers are one R and the plate with its
* wiring one C), so tau = Im(1/H)/w; at 400 MHz w tau is 0.04 at tt and 0.08 at ss_hot. The C is
* the plate's capacitance to every node held during tracking: its units, the switches' plate side,
* its wiring, and its couplings to C_D (held at DR by the reset) and to the phase and history
* lines. A coupling to S, or to the other plate of the same cell (both track S, as they do in the
* circuit), carries almost no current and drops out (to first order in w tau). Assumed: no plate
* couples to a plate of another cell of its own set, which here would track with it but holds in
* the circuit (on the drawn side cell k's plates couple to cell 7 - k's alone, in the other set).
* Checked by hand on the extracted side, cell 0: the sampling fingers' on resistance at the DC
* point times that capacitance is 0.5 to 0.7 % under these figures for both plates at tt, ss_hot,
* ss_cold and ff_cold, and its tau_c/tau_b within 0.1 % of these. The plates held off (the
* tracking cells' C_D, the transfer switches' far sides, node X) take their operating point
* through rshunt.
*   tau_b_K_ps, tau_c_K_ps  tracking time constant of C_B's and C_S's plate of cell K (ps)
*   tau_cs_cb_max_pct the largest |100 (tau_c_K/tau_b_K - 1)| over the cells
*   tau_cs_cb_mean_pct the mean of 100 (tau_c_K/tau_b_K - 1), sign kept: above zero, C_S's plate
*                     tracks slower than C_B's and samples late
.param vcm=0.25 vdr=0.25 l03=1 l47=0
XDUT 0 s L0 L1 L2 L3 L4 L5 L6 L7 hip hin hqp hqn dr eq apus_core_side
VDR edr 0 dc {vdr}
RDR edr dr 1
VEQ eq 0 dc {vdd}
* ac 1: the tracking runs' source
VS es 0 dc {vcm} ac 1
RS es s 1
* the history nodes held at VCM (1 ohm in series, as in core_ratio)
VHIP hipx 0 dc {vcm}
VHIN hinx 0 dc {vcm}
VHQP hqpx 0 dc {vcm}
VHQN hqnx 0 dc {vcm}
RHIP hip hipx 1
RHIN hin hinx 1
RHQP hqp hqpx 1
RHQN hqn hqnx 1
* the phase lines held: L0..L3 at l03 x vdd and L4..L7 at l47 x vdd (each through 50 ohm)
VL0 el0 0 dc {l03*vdd}
RL0 el0 L0 50
VL1 el1 0 dc {l03*vdd}
RL1 el1 L1 50
VL2 el2 0 dc {l03*vdd}
RL2 el2 L2 50
VL3 el3 0 dc {l03*vdd}
RL3 el3 L3 50
VL4 el4 0 dc {l47*vdd}
RL4 el4 L4 50
VL5 el5 0 dc {l47*vdd}
RL5 el5 L5 50
VL6 el6 0 dc {l47*vdd}
RL6 el6 L6 50
VL7 el7 0 dc {l47*vdd}
RL7 el7 L7 50
* the held plates have no DC path: 10 Gohm from every node to ground
.option rshunt=1e10
.control
set noaskquit
* ac1, ac2: the tracking plates, S at VCM through 1 ohm, mode EQ high; L0..L3 held high, then
* L4..L7
reset
ac lin 1 400meg 400meg
let tau_b_0_ps = 1e12*imag(v(s)/v(xdut.x0_b))/(2*pi*real(frequency))
let tau_c_0_ps = 1e12*imag(v(s)/v(xdut.x0_c))/(2*pi*real(frequency))
let tau_b_1_ps = 1e12*imag(v(s)/v(xdut.x1_b))/(2*pi*real(frequency))
let tau_c_1_ps = 1e12*imag(v(s)/v(xdut.x1_c))/(2*pi*real(frequency))
let tau_b_2_ps = 1e12*imag(v(s)/v(xdut.x2_b))/(2*pi*real(frequency))
let tau_c_2_ps = 1e12*imag(v(s)/v(xdut.x2_c))/(2*pi*real(frequency))
let tau_b_3_ps = 1e12*imag(v(s)/v(xdut.x3_b))/(2*pi*real(frequency))
let tau_c_3_ps = 1e12*imag(v(s)/v(xdut.x3_c))/(2*pi*real(frequency))
* (the plots' numbers are not the runs' order: the first tracking run's plot is kept by name)
set ac_l03 = $curplot
alterparam l03=0
alterparam l47=1
reset
ac lin 1 400meg 400meg
let tau_b_4_ps = 1e12*imag(v(s)/v(xdut.x4_b))/(2*pi*real(frequency))
let tau_c_4_ps = 1e12*imag(v(s)/v(xdut.x4_c))/(2*pi*real(frequency))
let tau_b_5_ps = 1e12*imag(v(s)/v(xdut.x5_b))/(2*pi*real(frequency))
let tau_c_5_ps = 1e12*imag(v(s)/v(xdut.x5_c))/(2*pi*real(frequency))
let tau_b_6_ps = 1e12*imag(v(s)/v(xdut.x6_b))/(2*pi*real(frequency))
let tau_c_6_ps = 1e12*imag(v(s)/v(xdut.x6_c))/(2*pi*real(frequency))
let tau_b_7_ps = 1e12*imag(v(s)/v(xdut.x7_b))/(2*pi*real(frequency))
let tau_c_7_ps = 1e12*imag(v(s)/v(xdut.x7_c))/(2*pi*real(frequency))
let tau_b_0_ps = {$ac_l03}.tau_b_0_ps
let tau_c_0_ps = {$ac_l03}.tau_c_0_ps
let tau_b_1_ps = {$ac_l03}.tau_b_1_ps
let tau_c_1_ps = {$ac_l03}.tau_c_1_ps
let tau_b_2_ps = {$ac_l03}.tau_b_2_ps
let tau_c_2_ps = {$ac_l03}.tau_c_2_ps
let tau_b_3_ps = {$ac_l03}.tau_b_3_ps
let tau_c_3_ps = {$ac_l03}.tau_c_3_ps
let dtau_0_pct = 100*(tau_c_0_ps/tau_b_0_ps - 1)
let dtau_1_pct = 100*(tau_c_1_ps/tau_b_1_ps - 1)
let dtau_2_pct = 100*(tau_c_2_ps/tau_b_2_ps - 1)
let dtau_3_pct = 100*(tau_c_3_ps/tau_b_3_ps - 1)
let dtau_4_pct = 100*(tau_c_4_ps/tau_b_4_ps - 1)
let dtau_5_pct = 100*(tau_c_5_ps/tau_b_5_ps - 1)
let dtau_6_pct = 100*(tau_c_6_ps/tau_b_6_ps - 1)
let dtau_7_pct = 100*(tau_c_7_ps/tau_b_7_ps - 1)
let tau_cs_cb_mean_pct = (dtau_0_pct + dtau_1_pct + dtau_2_pct + dtau_3_pct + dtau_4_pct + dtau_5_pct + dtau_6_pct + dtau_7_pct)/8
let tau_cs_cb_max_pct = 0
let e = abs(dtau_0_pct)
if e > tau_cs_cb_max_pct
  let tau_cs_cb_max_pct = e
end
let e = abs(dtau_1_pct)
if e > tau_cs_cb_max_pct
  let tau_cs_cb_max_pct = e
end
let e = abs(dtau_2_pct)
if e > tau_cs_cb_max_pct
  let tau_cs_cb_max_pct = e
end
let e = abs(dtau_3_pct)
if e > tau_cs_cb_max_pct
  let tau_cs_cb_max_pct = e
end
let e = abs(dtau_4_pct)
if e > tau_cs_cb_max_pct
  let tau_cs_cb_max_pct = e
end
let e = abs(dtau_5_pct)
if e > tau_cs_cb_max_pct
  let tau_cs_cb_max_pct = e
end
let e = abs(dtau_6_pct)
if e > tau_cs_cb_max_pct
  let tau_cs_cb_max_pct = e
end
let e = abs(dtau_7_pct)
if e > tau_cs_cb_max_pct
  let tau_cs_cb_max_pct = e
end
print tau_b_0_ps tau_c_0_ps
print tau_b_1_ps tau_c_1_ps
print tau_b_2_ps tau_c_2_ps
print tau_b_3_ps tau_c_3_ps
print tau_b_4_ps tau_c_4_ps
print tau_b_5_ps tau_c_5_ps
print tau_b_6_ps tau_c_6_ps
print tau_b_7_ps tau_c_7_ps
print tau_cs_cb_mean_pct tau_cs_cb_max_pct
rusage time
.endc
.end
