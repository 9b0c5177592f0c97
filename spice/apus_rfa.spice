* apus_rfa: differential RF amplifier, two current-defined inverters with rppd shunt feedback,
* matched to the 100 ohm differential source (50 ohm a side), AC-coupled to the sampling nodes.
* The architecture, Budgets: current set from IBIAS within 20% at every corner; gain input to
* SP/SN at least 19 dB typical and 17 dB every corner with the core load; Rin 50 ohm a side.
*
* Half circuit (apus_rfa_half), one a side:
*   NMOS: gate on the input, self-biased through Rf (output to input, no DC current: the source
*     has a floating centre), so the output sits at the NMOS Vgs for the PMOS current.
*   PMOS: gate AC-coupled from the input through Cc and biased from VBP through Rb, so its
*     current is a mirror of the bias PMOS diode (apus_bias: 5u/0.18u at 4 x IBIAS = 80 uA);
*     52 fingers of 5u/0.18u give about 4.2 mA a side at typical. L = 0.18u, not the shortest,
*     keeps the mirror within 20% when the output (drain) moves 0.6 to 0.7 V over the corners.
*   Both gates carry the signal: gm is about gmn + gmp.
*   Output: Cac to S, and S through Rcm to the common-mode loop's node X (S has no other DC
*     path); the half's port VCM is Rcm's far end (apus_rfa drives it from apus_rfa_cm; the loop
*     bench ties it to VCM).
* Common-mode loop (apus_rfa_cm): S's common mode, sensed through two 20 kohm resistors, is held
* at VCM by an amplifier that drives the centre X of the two Rcm. The common mode of S and of the
* history nodes (about 37 pF: the AC coupling, the plates and the history capacitors, reached
* through the core's switches) then returns with about C/gm of the amplifier, 17 to 24 ns over
* the corners, instead of with C (Rcm/2 + VCM's resistor), 106 to 154 ns with Rcm at 5 kohm
* (cm_settle bench, 400 MHz, extracted side). The differential load at S stays 10 kohm (2 Rcm
* beside 2 Rs), so gain and Rin keep their figures; the amplifier's own noise reaches both S alike
* (common mode), and only Rs's noise is differential.
* The feedback resistor is split off as port FB so that the loop bench can break the loop
* between the inverter output O and Rf with the DC point kept; apus_rfa ties FB to O.
.subckt apus_rfa_half VDD VSS IN O FB S VCM VBP
* 180u/0.13u: low Vgs (about 0.6 V at 4 mA), leaving PMOS headroom at 1.08 V; 36 fingers of 5u
XMN O IN VSS VSS sg13_lv_nmos w=180u l=0.13u ng=36
* 260u/0.18u: mirror of the bias diode, ratio 52 (same finger 5u/0.18u)
XMP O G VDD VDD sg13_lv_pmos w=260u l=0.18u ng=52
* Cc 50u x 50u, about 3.8 pF: several times the PMOS gate load (Cgs plus Miller), so the
* PMOS keeps most of its gm
XCC G IN cap_cmim w=50u l=50u
* Rb about 5.2 kohm: PMOS gate bias from VBP; with Cc its corner is about 8 MHz and its time
* constant 20 ns (start-up); it loads the input by about 1%
XRB G VBP VSS rppd w=0.5u l=10u
* Rf about 580 ohm (260 ohm/sq, 2.1 sq plus heads): Rin = (Rf + RL)/(1 + gm RL), 49 ohm at
* typical, 41 to 59 ohm over the corners (S11 -20 to -36 dB); gain input to SP/SN 18.9 to
* 20.8 dB (rfa_block at every corner). It was cut to 500 ohm (Rin 37 to 54 ohm) to chase the
* amplifier's third-order product f5 - f3 - fw, which the first tone plan put on the 5th
* residue's bin; with the corrected plan no product of the three tones lands on a measured bin
* (the design review, L1), and 580 ohm costs 0.1 to 0.3 dB of HR at the slow corners against
* 500 ohm (ideal-phase runs, VCM 0.3 V)
XRF FB IN VSS rppd w=2u l=4.2u
* Cac 70u x 70u, about 7.4 pF: against the core's sampling load (17 Cu, switches, wires,
* about 0.45 pF) it loses about 0.55 dB at 400 MHz. Bottom plate (MINUS) on the driven side O.
XCAC S O cap_cmim w=70u l=70u
* Rcm about 6.7 kohm (260 ohm/sq, 25.4 sq plus heads) to the common-mode loop's node (port VCM):
* carries S's common mode; about 70 times the amplifier's output resistance at S (about 90 ohm),
* so it costs about 0.1 dB. 6.7 kohm rather than the 5 kohm of the design before the loop keeps
* the differential load at 10 kohm with the loop's 2 x 20 kohm sense beside it (rfa_block: gain
* and Rin as with 5 kohm alone, within 0.01 dB and 0.1 ohm). Lowered to bring the common mode's
* time constant from 128 ns to about 20 ns without a loop, it would have to be about 0.8 kohm
* (with VCM's resistor gone, by hand): about 0.9 dB of gain at 400 MHz, hence the loop
XRCM S VCM VSS rppd w=0.5u l=12.7u
* estimated wire loads: output to the 70 um Cac plate and on to Rf (about 150 um of wide
* metal); input from the pad side to both gates, Cc and Rf (about 150 um)
XWO O VSS cparasitic c=30f
XWI IN VSS cparasitic c=30f
.ends apus_rfa_half

.subckt apus_rfa VDD VSS INP INN SP SN VCM VBP
XP VDD VSS INP OP OP SP X VBP apus_rfa_half
XN VDD VSS INN ON ON SN X VBP apus_rfa_half
XCM VDD VSS SP SN X VCM VBP apus_rfa_cm
.ends apus_rfa

* apus_rfa_cm: the common-mode loop of S. Sense: Y = (SP + SN)/2 through two resistors. A PMOS
* pair compares Y with VCM (a gate: VCM carries no current) and a mirror turns the difference into
* a current into X, the centre of the two Rcm; the output is at the pair's Y side, so X falls when
* Y rises. Loop: X's current through Rcm/2 into S's common-mode capacitance; one pole at S (its
* large capacitance), the loop gain at low frequency about 24 dB, so S's common mode returns
* with about C/gm; the sense node Y (Rs/2 with M2's gate) and the mirror node A are the
* non-dominant poles. The loop gain's crossing and margin are printed by the cm_settle bench
* (every switch open: the lightest load, the highest crossing): 14 to 24 MHz, 62 to 71 degrees.
* The PMOS sit in their own well (bulk on the common source T), for less |Vgs| and the tail's
* headroom at 1.08 V. Supply current: the tail, about 0.64 mA (0.61 mA more from VDD at typical).
* DC: X sits at S's common mode (Rcm carries no DC current), so the loop holds S at VCM plus the
* pair's offset. The systematic part comes from M3's drain at its |Vgs| against M4's at X, 0.1 to
* 0.16 V apart: with equal pair halves it held S 6 to 9 mV over VCM (more switch overdrive lost:
* 0.2 to 0.4 dB of HR, core_ideal at the slow corners); M2 one twelfth narrower than M1 takes
* it to 0.5 to 4 mV.
.subckt apus_rfa_cm VDD VSS SP SN X VCM VBP
* Rs about 20 kohm each (260 ohm/sq, 80 sq): the differential load 40 kohm beside 2 Rcm (13.4
* kohm) makes the 10 kohm that 2 x 5 kohm made before; Rs/2 with M2's gate is the sense pole that
* keeps the core's switching kicks on S off the pair
XRSP SP Y VSS rppd w=0.5u l=40u
XRSN SN Y VSS rppd w=0.5u l=40u
* tail: 8 fingers of the bias diode's 5u/0.18u at VBP, about 0.64 mA. With 6 fingers (0.48 mA,
* equal halves, Rcm 5 kohm) the time constant read 20.5 ns at ss_cold, with 8 17.6 ns; 10
* fingers took ss_hot only from 23.9 to 23.2 ns (the pair leaves weak inversion; cm_settle)
XMT T VBP VDD VDD sg13_lv_pmos w=40u l=0.18u ng=8
* pair: wide for gm at 0.32 mA a half (at 60u and 0.48 mA the time constant read 25.5 ns at
* typical); M1 24 fingers of 5u/0.25u, M2 22 fingers, for the systematic offset (above)
XM1 A VCM T T sg13_lv_pmos w=120u l=0.25u ng=24
XM2 X Y T T sg13_lv_pmos w=110u l=0.25u ng=22
* mirror 80u/1u: L = 1 um for the output resistance and for less offset from the drains' 0.1 to
* 0.16 V difference (11 to 14 mV at 40u/0.5u, 6 to 9 mV at 80u/1u, equal pair halves); M4's
* drain at X, about 0.25 V, stays saturated at about 4 uA/um
XM3 A A VSS VSS sg13_lv_nmos w=80u l=1u ng=8
XM4 X A VSS VSS sg13_lv_nmos w=80u l=1u ng=8
.ends apus_rfa_cm
