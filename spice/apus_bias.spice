* apus_bias: bias for the RF amplifier, the output buffers and the core common mode.
* IBIAS = 20 uA (bench current source) into the NMOS diode MN0; MN1 mirrors 4 x IBIAS = 80 uA
* into the PMOS diode MP1, whose gate voltage VBP biases the RF amplifier's PMOS (52 fingers
* of MP1's 5u/0.18u finger: about 4.2 mA a side) and the output buffers' PMOS current sources
* (same 5u/0.18u finger: about 80 uA a finger). VCM = 0.155 V is I x R: MP2 (3 fingers, about
* 255 uA) into rppd RV, about 0.6 kohm, which is also VCM's output resistance.
* VCM sits at 0.155 V, not 0.3 V: the sampling node swings about +/-0.2 V a side with the three
* bench tones, and at ss_cold (1.08 V, -40 C) a switch whose source rises to 0.5 V keeps almost
* no overdrive; HR at ss_cold, 100 MHz, rose from 33/31 dB to 38/35 dB (ideal-phase runs of the
* RFA and core). The lowest excursion, about -0.05 V, leaves the junctions off.
* VCM charges S (P and N) through the RF amplifier's Rcm and, through the core's switches,
* the four history nodes and the two coupling capacitors (about 30 pF in all): VCM's time
* constant is about 35 ns, and the whole start-up about 0.3 to 0.4 us at ss_cold with the
* switched capacitors as their mean resistance (an estimate, not the start-up bench).
* Power about 0.43 mW at typical (0.36 mA from 1.2 V, IBIAS included).
* VBN (the NMOS diode's gate, through 20 kohm so that a long net does not load it) is there
* for an NMOS current source; no block uses it yet.
.subckt apus_bias VDD VSS IBIAS VCM VBN VBP
* NMOS mirror, L = 2u: little channel-length modulation as VBP moves 0.33 to 0.66 V
XMN0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1
XMN1 VBP IBIAS VSS VSS sg13_lv_nmos w=16u l=2u ng=4
* PMOS diode: one 5u/0.18u finger at 80 uA, the unit of every PMOS current source on VBP
XMP1 VBP VBP VDD VDD sg13_lv_pmos w=5u l=0.18u ng=1
* VCM current source: 3 fingers into RV
XMP2 VCM VBP VDD VDD sg13_lv_pmos w=15u l=0.18u ng=3
* RV about 0.6 kohm (260 ohm/sq, 2.05 sq plus heads): MP2 carries about 3 x 85 uA (its drain
* sits below the diode's), 255 uA x 0.6 kohm = 0.155 V (0.156 V simulated, ss_cold)
XRV VCM VSS VSS rppd w=1u l=2.05u
* VCM decoupling, about 2 pF: keeps the switching kick-back from the core's Rcm paths off VCM
* (time constant 1.3 ns with RV)
XCV VCM VSS cap_cmim w=36u l=36u
XRN VBN IBIAS VSS rppd w=0.5u l=40u
.ends apus_bias
