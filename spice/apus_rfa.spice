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
*   Output: Cac to S, and S to VCM through Rcm (S has no other DC path).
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
* Rcm about 5 kohm to VCM: sets the S common mode; about 50 times the amplifier's output
* resistance at S (about 90 ohm), so it costs about 0.1 dB; S settles with 5k x 7.4 pF = 37 ns
XRCM S VCM VSS rppd w=0.5u l=9.5u
* estimated wire loads: output to the 70 um Cac plate and on to Rf (about 150 um of wide
* metal); input from the pad side to both gates, Cc and Rf (about 150 um)
XWO O VSS cparasitic c=30f
XWI IN VSS cparasitic c=30f
.ends apus_rfa_half

.subckt apus_rfa VDD VSS INP INN SP SN VCM VBP
XP VDD VSS INP OP OP SP VCM VBP apus_rfa_half
XN VDD VSS INN ON ON SN VCM VBP apus_rfa_half
.ends apus_rfa
