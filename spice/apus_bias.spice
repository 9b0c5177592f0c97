* apus_bias: bias for the RF amplifier, the output buffers and the core common mode.
* IBIAS = 20 uA (bench current source) into the NMOS diode MN0; MN1 mirrors 4 x IBIAS = 80 uA
* into the PMOS diode MP1, whose gate voltage VBP biases the RF amplifier's PMOS (52 fingers
* of MP1's 5u/0.18u finger: about 4.2 mA a side) and the output buffers' PMOS current sources
* (same 5u/0.18u finger: about 80 uA a finger). VCM = 0.25 V is I x R: MP2 (3 fingers, about
* 260 uA) into rppd RV, about 0.97 kohm, which is also VCM's output resistance.
* VCM sits at 0.25 V, 0.05 V under the specification's 0.3 V for the switches (a departure for the
* datasheet). It was 0.155 V after HR of 33/31 dB at ss_cold, 100 MHz, with 0.3 V, on runs of the
* first tone plan, whose intermodulation products fell on the residue bins (the design review, L1
* and L7). With the corrected plan (the recorded runs, "Ideal-phase runs: the core's common mode";
* schematic): the ideal-phase runs of the RFA and core keep HR at least 39.2 dB at every corner
* and band edge even at 0.3 V, but the whole circuit at ss_cold read HR3 37.4 / 36.2 dB at 100 /
* 400 MHz at 0.3 V (RV 4.3 um), under the 38 dB aimed at, against 39.4 / 39.2 dB at 0.25 V and
* 40.0 / 41.9 dB at 0.157 V: 0.25 V is the highest VCM tried that keeps HR 3 dB above the 35 dB
* row there. With the drawn core (extracted) and Rf at 580 ohm, the whole circuit at ss_cold,
* 400 MHz read HR3 34.4 dB at 0.3 V (the row missed) and 38.1 dB at 0.25 V. A switch's source
* reaches VCM + 0.2 V with the three bench tones, and at 1.08 V the switches lose overdrive; the
* ideal phases show only part of that cost. Buffer headroom at
* ss_cold: VCM + |Vgs,p| of the output followers is 0.82 V against the 0.93 V budget.
* VCM is a reference: the RF amplifier's common-mode loop (apus_rfa_cm) takes it on a gate and
* holds S's common mode at it, and drives the S resistors itself. Before that loop VCM charged S
* and, through the core's switches, the history nodes and the coupling capacitors (about 37 pF)
* through Rcm/2 + RV: 128 ns at typical, 154 ns at ss_cold (cm_settle bench, 400 MHz).
* Power about 0.43 mW at typical (0.36 mA from 1.2 V, IBIAS included).
.subckt apus_bias VDD VSS IBIAS VCM VBP l_rv=3.5u
* NMOS mirror, L = 2u: little channel-length modulation as VBP moves 0.33 to 0.66 V
XMN0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1
XMN1 VBP IBIAS VSS VSS sg13_lv_nmos w=16u l=2u ng=4
* PMOS diode: one 5u/0.18u finger at 80 uA, the unit of every PMOS current source on VBP
XMP1 VBP VBP VDD VDD sg13_lv_pmos w=5u l=0.18u ng=1
* VCM current source: 3 fingers into RV
XMP2 VCM VBP VDD VDD sg13_lv_pmos w=15u l=0.18u ng=3
* RV about 0.97 kohm (260 ohm/sq, 3.5 sq plus heads): MP2 carries about 3 x 86 uA (its drain
* sits below the diode's), 260 uA x 0.97 kohm = 0.25 V (0.252 V tt, 0.247 V ss_cold, ideal-phase
* runs). l_rv is RV's length, a parameter for the common-mode sweep (make vcm_sweep); its
* default, 3.5 um, is the design's (apus_top passes none)
XRV VCM VSS VSS rppd w=1u l={l_rv}
* VCM decoupling, about 2 pF: keeps what reaches VCM through the loop pair's gate capacitance
* off it (time constant 1.9 ns with RV)
XCV VCM VSS cap_cmim w=36u l=36u
.ends apus_bias
