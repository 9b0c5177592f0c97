* core_ratio: the effective C_B/C_S ratio of each of the eight cells of one core side in both
* modes and the share totals in mode EQ high (apus_core_side alone; in sign-off its extracted
* netlist, capacitance only). Each plate's tracking time constant: core_track.
*
* Charge runs. S is driven through 90 ohm (about the RF amplifier's closed-loop output resistance)
* from a DC level; the phases L0..L7 are 1 ns slots of an 8 ns period, each driven through 50 ohm
* with 25 ps edges, non-overlapping. The history nodes are held at VCM by 0 V-drop sources, whose
* current, integrated over cell k's transfer slot L((k+4) mod 8) of the second period, is the
* charge that its C_B and C_S (with C_D in mode EQ high) deliver. The share capacitors' reset node
* DR is driven from a DC level vdr (in the whole circuit, the other side's share capacitor holds it
* at the history nodes' common mode). The mode pin EQ is set by eqmode (1 high, 0 low). Five runs:
* in mode EQ high, S = VCM -/+ 50 mV with DR at VCM, then S = VCM + 50 mV with DR at VCM + 100 mV;
* in mode EQ low, S = VCM -/+ 50 mV with DR at VCM. The charge difference over the voltage
* difference is each plate's effective capacitance, with the switches' charge injection and the
* phase lines' coupling cancelled (both are the same in the runs compared); C_D's charge moves with
* DR alone, so the first two runs read C_B and C_S, the second and third C_D, the last two C_B and
* C_S in mode EQ low. Slots of 1 ns are about 20 transfer time constants, so every plate settles
* fully.
*   cb_K_ff, cs_K_ff, cd_K_ff  effective C_B, C_S and C_D of cell K (fF), mode EQ high
*   ratio_K           cb/cs of cell K, mode EQ high
*   ratio_target      the weights' ratio, 1 + sqrt 2 (cos 22.5 / sin 22.5): with equal shares the
*                     sharing factor is the same for every share, so no trim of the ratio stands
*                     in for the charge sharing (the architecture, Equal shares)
*   ratio_err_max_pct the largest |ratio_K/ratio_target - 1| over the cells (percent)
*   ratio_mean_err_pct the mean ratio's error (percent): what the trim units are sized to cancel
*   share_K_pct       cell K's share totals, 100 ((cs + cd)/cb - 1): C_S's share (with C_D) against
*                     C_B's
*   share_err_max_pct the largest |share_K_pct| over the cells
* Mode EQ low: XED is off, C_D and node X float at a steady level, and C_D's couplings to C_B and
* C_S add to their plates' weights (the design review, N4).
*   cb_lo_K_ff, cs_lo_K_ff  effective C_B and C_S of cell K (fF), mode EQ low
*   ratio_lo_K        cb/cs of cell K, mode EQ low
*   ratio_lo_mean_err_pct, ratio_lo_err_max_pct  the mean ratio's error and the largest
*                     |ratio_lo_K/ratio_target - 1| (percent), against the same 1 + sqrt 2. In mode
*                     EQ low the shares are unequal (C_S's share carries no C_D), so the sharing
*                     factor differs from share to share and the mode wants a ratio trim of its own;
*                     none is built, and these figures read the drawn weights against the untrimmed
*                     target
*
.param vcm=0.25 vsig=0.2 vdr=0.25 eqmode=1
XDUT 0 s L0 L1 L2 L3 L4 L5 L6 L7 hip hin hqp hqn dr eq apus_core_side
VDR edr 0 dc {vdr}
RDR edr dr 1
VEQ eq 0 dc {eqmode*vdd}
VS es 0 dc {vsig}
RS es s 90
* (1 ohm in series with each: an ideal source right on a switched node stalled the time step)
VHIP hipx 0 dc {vcm}
VHIN hinx 0 dc {vcm}
VHQP hqpx 0 dc {vcm}
VHQN hqnx 0 dc {vcm}
RHIP hip hipx 1
RHIN hin hinx 1
RHQP hqp hqpx 1
RHQN hqn hqnx 1
* phase k high from k + 0.05 ns for 0.875 ns (plus the edges), every 8 ns
VL0 el0 0 pulse(0 {vdd} 0.05n 25p 25p 0.875n 8n)
RL0 el0 L0 50
VL1 el1 0 pulse(0 {vdd} 1.05n 25p 25p 0.875n 8n)
RL1 el1 L1 50
VL2 el2 0 pulse(0 {vdd} 2.05n 25p 25p 0.875n 8n)
RL2 el2 L2 50
VL3 el3 0 pulse(0 {vdd} 3.05n 25p 25p 0.875n 8n)
RL3 el3 L3 50
VL4 el4 0 pulse(0 {vdd} 4.05n 25p 25p 0.875n 8n)
RL4 el4 L4 50
VL5 el5 0 pulse(0 {vdd} 5.05n 25p 25p 0.875n 8n)
RL5 el5 L5 50
VL6 el6 0 pulse(0 {vdd} 6.05n 25p 25p 0.875n 8n)
RL6 el6 L6 50
VL7 el7 0 pulse(0 {vdd} 7.05n 25p 25p 0.875n 8n)
RL7 el7 L7 50
* the held plates have no DC path: 10 Gohm from every node to ground (25 pA at 0.25 V, under
* 1e-6 of the measured charge). reltol 1e-5: at 1e-4 the integrated charge scattered by about
* 0.2 % between point-symmetric cells (the same drawn block), at 1e-5 by 0.04 %
.option rshunt=1e10 reltol=1e-5
.control
set noaskquit
let vlo = 0.105
let vhi = 0.205
* tran1, tran2: S = VCM -/+ 50 mV, mode EQ high
alterparam vsig=0.2
reset
tran 2p 21n 0 10p
meas tran qb0 integ i(vhip) from=12n to=13n
meas tran qs0 integ i(vhqp) from=12n to=13n
meas tran qb1 integ i(vhqp) from=13n to=14n
meas tran qs1 integ i(vhip) from=13n to=14n
meas tran qb2 integ i(vhqp) from=14n to=15n
meas tran qs2 integ i(vhin) from=14n to=15n
meas tran qb3 integ i(vhin) from=15n to=16n
meas tran qs3 integ i(vhqp) from=15n to=16n
meas tran qb4 integ i(vhin) from=16n to=17n
meas tran qs4 integ i(vhqn) from=16n to=17n
meas tran qb5 integ i(vhqn) from=17n to=18n
meas tran qs5 integ i(vhin) from=17n to=18n
meas tran qb6 integ i(vhqn) from=18n to=19n
meas tran qs6 integ i(vhip) from=18n to=19n
meas tran qb7 integ i(vhip) from=19n to=20n
meas tran qs7 integ i(vhqn) from=19n to=20n
alterparam vsig=0.3
reset
tran 2p 21n 0 10p
meas tran qb0 integ i(vhip) from=12n to=13n
meas tran qs0 integ i(vhqp) from=12n to=13n
meas tran qb1 integ i(vhqp) from=13n to=14n
meas tran qs1 integ i(vhip) from=13n to=14n
meas tran qb2 integ i(vhqp) from=14n to=15n
meas tran qs2 integ i(vhin) from=14n to=15n
meas tran qb3 integ i(vhin) from=15n to=16n
meas tran qs3 integ i(vhqp) from=15n to=16n
meas tran qb4 integ i(vhin) from=16n to=17n
meas tran qs4 integ i(vhqn) from=16n to=17n
meas tran qb5 integ i(vhqn) from=17n to=18n
meas tran qs5 integ i(vhin) from=17n to=18n
meas tran qb6 integ i(vhqn) from=18n to=19n
meas tran qs6 integ i(vhip) from=18n to=19n
meas tran qb7 integ i(vhip) from=19n to=20n
meas tran qs7 integ i(vhqn) from=19n to=20n
* tran3: DR at VCM + 100 mV, mode EQ high
alterparam vdr=0.35
reset
tran 2p 21n 0 10p
meas tran qb0 integ i(vhip) from=12n to=13n
meas tran qs0 integ i(vhqp) from=12n to=13n
meas tran qb1 integ i(vhqp) from=13n to=14n
meas tran qs1 integ i(vhip) from=13n to=14n
meas tran qb2 integ i(vhqp) from=14n to=15n
meas tran qs2 integ i(vhin) from=14n to=15n
meas tran qb3 integ i(vhin) from=15n to=16n
meas tran qs3 integ i(vhqp) from=15n to=16n
meas tran qb4 integ i(vhin) from=16n to=17n
meas tran qs4 integ i(vhqn) from=16n to=17n
meas tran qb5 integ i(vhqn) from=17n to=18n
meas tran qs5 integ i(vhin) from=17n to=18n
meas tran qb6 integ i(vhqn) from=18n to=19n
meas tran qs6 integ i(vhip) from=18n to=19n
meas tran qb7 integ i(vhip) from=19n to=20n
meas tran qs7 integ i(vhqn) from=19n to=20n
* tran4, tran5: S = VCM -/+ 50 mV, DR at VCM, mode EQ low
alterparam vdr=0.25
alterparam eqmode=0
alterparam vsig=0.2
reset
tran 2p 21n 0 10p
meas tran qb0 integ i(vhip) from=12n to=13n
meas tran qs0 integ i(vhqp) from=12n to=13n
meas tran qb1 integ i(vhqp) from=13n to=14n
meas tran qs1 integ i(vhip) from=13n to=14n
meas tran qb2 integ i(vhqp) from=14n to=15n
meas tran qs2 integ i(vhin) from=14n to=15n
meas tran qb3 integ i(vhin) from=15n to=16n
meas tran qs3 integ i(vhqp) from=15n to=16n
meas tran qb4 integ i(vhin) from=16n to=17n
meas tran qs4 integ i(vhqn) from=16n to=17n
meas tran qb5 integ i(vhqn) from=17n to=18n
meas tran qs5 integ i(vhin) from=17n to=18n
meas tran qb6 integ i(vhqn) from=18n to=19n
meas tran qs6 integ i(vhip) from=18n to=19n
meas tran qb7 integ i(vhip) from=19n to=20n
meas tran qs7 integ i(vhqn) from=19n to=20n
alterparam vsig=0.3
reset
tran 2p 21n 0 10p
meas tran qb0 integ i(vhip) from=12n to=13n
meas tran qs0 integ i(vhqp) from=12n to=13n
meas tran qb1 integ i(vhqp) from=13n to=14n
meas tran qs1 integ i(vhip) from=13n to=14n
meas tran qb2 integ i(vhqp) from=14n to=15n
meas tran qs2 integ i(vhin) from=14n to=15n
meas tran qb3 integ i(vhin) from=15n to=16n
meas tran qs3 integ i(vhqp) from=15n to=16n
meas tran qb4 integ i(vhin) from=16n to=17n
meas tran qs4 integ i(vhqn) from=16n to=17n
meas tran qb5 integ i(vhqn) from=17n to=18n
meas tran qs5 integ i(vhin) from=17n to=18n
meas tran qb6 integ i(vhqn) from=18n to=19n
meas tran qs6 integ i(vhip) from=18n to=19n
meas tran qb7 integ i(vhip) from=19n to=20n
meas tran qs7 integ i(vhqn) from=19n to=20n
* mode EQ high: the ratio and the share totals
let vlo = tran1.vlo
let vhi = tran1.vhi
let cb_0_ff = 1e15*(tran2.qb0 - tran1.qb0)/(vhi - vlo)
let cs_0_ff = 1e15*(tran2.qs0 - tran1.qs0)/(vhi - vlo)
let ratio_0 = cb_0_ff/cs_0_ff
let cb_1_ff = 1e15*(tran2.qb1 - tran1.qb1)/(vhi - vlo)
let cs_1_ff = 1e15*(tran2.qs1 - tran1.qs1)/(vhi - vlo)
let ratio_1 = cb_1_ff/cs_1_ff
let cb_2_ff = 1e15*(tran2.qb2 - tran1.qb2)/(vhi - vlo)
let cs_2_ff = 1e15*(tran2.qs2 - tran1.qs2)/(vhi - vlo)
let ratio_2 = cb_2_ff/cs_2_ff
let cb_3_ff = 1e15*(tran2.qb3 - tran1.qb3)/(vhi - vlo)
let cs_3_ff = 1e15*(tran2.qs3 - tran1.qs3)/(vhi - vlo)
let ratio_3 = cb_3_ff/cs_3_ff
let cb_4_ff = 1e15*(tran2.qb4 - tran1.qb4)/(vhi - vlo)
let cs_4_ff = 1e15*(tran2.qs4 - tran1.qs4)/(vhi - vlo)
let ratio_4 = cb_4_ff/cs_4_ff
let cb_5_ff = 1e15*(tran2.qb5 - tran1.qb5)/(vhi - vlo)
let cs_5_ff = 1e15*(tran2.qs5 - tran1.qs5)/(vhi - vlo)
let ratio_5 = cb_5_ff/cs_5_ff
let cb_6_ff = 1e15*(tran2.qb6 - tran1.qb6)/(vhi - vlo)
let cs_6_ff = 1e15*(tran2.qs6 - tran1.qs6)/(vhi - vlo)
let ratio_6 = cb_6_ff/cs_6_ff
let cb_7_ff = 1e15*(tran2.qb7 - tran1.qb7)/(vhi - vlo)
let cs_7_ff = 1e15*(tran2.qs7 - tran1.qs7)/(vhi - vlo)
let ratio_7 = cb_7_ff/cs_7_ff
let cd_0_ff = 1e15*(tran3.qs0 - tran2.qs0)/0.1
let share_0_pct = 100*((cs_0_ff + cd_0_ff)/cb_0_ff - 1)
let cd_1_ff = 1e15*(tran3.qs1 - tran2.qs1)/0.1
let share_1_pct = 100*((cs_1_ff + cd_1_ff)/cb_1_ff - 1)
let cd_2_ff = 1e15*(tran3.qs2 - tran2.qs2)/0.1
let share_2_pct = 100*((cs_2_ff + cd_2_ff)/cb_2_ff - 1)
let cd_3_ff = 1e15*(tran3.qs3 - tran2.qs3)/0.1
let share_3_pct = 100*((cs_3_ff + cd_3_ff)/cb_3_ff - 1)
let cd_4_ff = 1e15*(tran3.qs4 - tran2.qs4)/0.1
let share_4_pct = 100*((cs_4_ff + cd_4_ff)/cb_4_ff - 1)
let cd_5_ff = 1e15*(tran3.qs5 - tran2.qs5)/0.1
let share_5_pct = 100*((cs_5_ff + cd_5_ff)/cb_5_ff - 1)
let cd_6_ff = 1e15*(tran3.qs6 - tran2.qs6)/0.1
let share_6_pct = 100*((cs_6_ff + cd_6_ff)/cb_6_ff - 1)
let cd_7_ff = 1e15*(tran3.qs7 - tran2.qs7)/0.1
let share_7_pct = 100*((cs_7_ff + cd_7_ff)/cb_7_ff - 1)
let share_err_max_pct = 0
let e = abs(share_0_pct)
if e > share_err_max_pct
  let share_err_max_pct = e
end
let e = abs(share_1_pct)
if e > share_err_max_pct
  let share_err_max_pct = e
end
let e = abs(share_2_pct)
if e > share_err_max_pct
  let share_err_max_pct = e
end
let e = abs(share_3_pct)
if e > share_err_max_pct
  let share_err_max_pct = e
end
let e = abs(share_4_pct)
if e > share_err_max_pct
  let share_err_max_pct = e
end
let e = abs(share_5_pct)
if e > share_err_max_pct
  let share_err_max_pct = e
end
let e = abs(share_6_pct)
if e > share_err_max_pct
  let share_err_max_pct = e
end
let e = abs(share_7_pct)
if e > share_err_max_pct
  let share_err_max_pct = e
end
let ratio_target = 1 + sqrt(2)
let ratio_mean_err_pct = 100*((ratio_0 + ratio_1 + ratio_2 + ratio_3 + ratio_4 + ratio_5 + ratio_6 + ratio_7)/8/ratio_target - 1)
let ratio_err_max_pct = 0
let e = abs(ratio_0/ratio_target - 1)*100
if e > ratio_err_max_pct
  let ratio_err_max_pct = e
end
let e = abs(ratio_1/ratio_target - 1)*100
if e > ratio_err_max_pct
  let ratio_err_max_pct = e
end
let e = abs(ratio_2/ratio_target - 1)*100
if e > ratio_err_max_pct
  let ratio_err_max_pct = e
end
let e = abs(ratio_3/ratio_target - 1)*100
if e > ratio_err_max_pct
  let ratio_err_max_pct = e
end
let e = abs(ratio_4/ratio_target - 1)*100
if e > ratio_err_max_pct
  let ratio_err_max_pct = e
end
let e = abs(ratio_5/ratio_target - 1)*100
if e > ratio_err_max_pct
  let ratio_err_max_pct = e
end
let e = abs(ratio_6/ratio_target - 1)*100
if e > ratio_err_max_pct
  let ratio_err_max_pct = e
end
let e = abs(ratio_7/ratio_target - 1)*100
if e > ratio_err_max_pct
  let ratio_err_max_pct = e
end
* mode EQ low: the ratio
let cb_lo_0_ff = 1e15*(tran5.qb0 - tran4.qb0)/(vhi - vlo)
let cs_lo_0_ff = 1e15*(tran5.qs0 - tran4.qs0)/(vhi - vlo)
let ratio_lo_0 = cb_lo_0_ff/cs_lo_0_ff
let cb_lo_1_ff = 1e15*(tran5.qb1 - tran4.qb1)/(vhi - vlo)
let cs_lo_1_ff = 1e15*(tran5.qs1 - tran4.qs1)/(vhi - vlo)
let ratio_lo_1 = cb_lo_1_ff/cs_lo_1_ff
let cb_lo_2_ff = 1e15*(tran5.qb2 - tran4.qb2)/(vhi - vlo)
let cs_lo_2_ff = 1e15*(tran5.qs2 - tran4.qs2)/(vhi - vlo)
let ratio_lo_2 = cb_lo_2_ff/cs_lo_2_ff
let cb_lo_3_ff = 1e15*(tran5.qb3 - tran4.qb3)/(vhi - vlo)
let cs_lo_3_ff = 1e15*(tran5.qs3 - tran4.qs3)/(vhi - vlo)
let ratio_lo_3 = cb_lo_3_ff/cs_lo_3_ff
let cb_lo_4_ff = 1e15*(tran5.qb4 - tran4.qb4)/(vhi - vlo)
let cs_lo_4_ff = 1e15*(tran5.qs4 - tran4.qs4)/(vhi - vlo)
let ratio_lo_4 = cb_lo_4_ff/cs_lo_4_ff
let cb_lo_5_ff = 1e15*(tran5.qb5 - tran4.qb5)/(vhi - vlo)
let cs_lo_5_ff = 1e15*(tran5.qs5 - tran4.qs5)/(vhi - vlo)
let ratio_lo_5 = cb_lo_5_ff/cs_lo_5_ff
let cb_lo_6_ff = 1e15*(tran5.qb6 - tran4.qb6)/(vhi - vlo)
let cs_lo_6_ff = 1e15*(tran5.qs6 - tran4.qs6)/(vhi - vlo)
let ratio_lo_6 = cb_lo_6_ff/cs_lo_6_ff
let cb_lo_7_ff = 1e15*(tran5.qb7 - tran4.qb7)/(vhi - vlo)
let cs_lo_7_ff = 1e15*(tran5.qs7 - tran4.qs7)/(vhi - vlo)
let ratio_lo_7 = cb_lo_7_ff/cs_lo_7_ff
let ratio_lo_mean_err_pct = 100*((ratio_lo_0 + ratio_lo_1 + ratio_lo_2 + ratio_lo_3 + ratio_lo_4 + ratio_lo_5 + ratio_lo_6 + ratio_lo_7)/8/ratio_target - 1)
let ratio_lo_err_max_pct = 0
let e = abs(ratio_lo_0/ratio_target - 1)*100
if e > ratio_lo_err_max_pct
  let ratio_lo_err_max_pct = e
end
let e = abs(ratio_lo_1/ratio_target - 1)*100
if e > ratio_lo_err_max_pct
  let ratio_lo_err_max_pct = e
end
let e = abs(ratio_lo_2/ratio_target - 1)*100
if e > ratio_lo_err_max_pct
  let ratio_lo_err_max_pct = e
end
let e = abs(ratio_lo_3/ratio_target - 1)*100
if e > ratio_lo_err_max_pct
  let ratio_lo_err_max_pct = e
end
let e = abs(ratio_lo_4/ratio_target - 1)*100
if e > ratio_lo_err_max_pct
  let ratio_lo_err_max_pct = e
end
let e = abs(ratio_lo_5/ratio_target - 1)*100
if e > ratio_lo_err_max_pct
  let ratio_lo_err_max_pct = e
end
let e = abs(ratio_lo_6/ratio_target - 1)*100
if e > ratio_lo_err_max_pct
  let ratio_lo_err_max_pct = e
end
let e = abs(ratio_lo_7/ratio_target - 1)*100
if e > ratio_lo_err_max_pct
  let ratio_lo_err_max_pct = e
end
* tracking: C_S's plate against C_B's
print cb_0_ff cs_0_ff cd_0_ff ratio_0 share_0_pct
print cb_1_ff cs_1_ff cd_1_ff ratio_1 share_1_pct
print cb_2_ff cs_2_ff cd_2_ff ratio_2 share_2_pct
print cb_3_ff cs_3_ff cd_3_ff ratio_3 share_3_pct
print cb_4_ff cs_4_ff cd_4_ff ratio_4 share_4_pct
print cb_5_ff cs_5_ff cd_5_ff ratio_5 share_5_pct
print cb_6_ff cs_6_ff cd_6_ff ratio_6 share_6_pct
print cb_7_ff cs_7_ff cd_7_ff ratio_7 share_7_pct
print ratio_target ratio_mean_err_pct ratio_err_max_pct share_err_max_pct
print cb_lo_0_ff cs_lo_0_ff ratio_lo_0
print cb_lo_1_ff cs_lo_1_ff ratio_lo_1
print cb_lo_2_ff cs_lo_2_ff ratio_lo_2
print cb_lo_3_ff cs_lo_3_ff ratio_lo_3
print cb_lo_4_ff cs_lo_4_ff ratio_lo_4
print cb_lo_5_ff cs_lo_5_ff ratio_lo_5
print cb_lo_6_ff cs_lo_6_ff ratio_lo_6
print cb_lo_7_ff cs_lo_7_ff ratio_lo_7
print ratio_lo_mean_err_pct ratio_lo_err_max_pct
.endc
.end
