* apus_core_side: one side of the switched-capacitor core (eight sampling cells).
* Cell k tracks S while Lk is high and samples at the falling edge of Lk (weight angle
* 22.5 + 45k degrees); it shares its charge with the history node of its weight while
* L((k+4) mod 8) is high, half a carrier period later (the architecture, Clock and weight plan).
* C_B = 12 units carries the larger of |cos|, |sin|; C_S = 5 units the smaller: 5:12 stands in
* for 1:(1+sqrt2) (the discrete-time harmonic-rejection mixing receiver paper, section II).
* Ports on side P as listed; the top level connects side N with each output pair swapped.
*
* Unit Cu: cap_cmim 3.2u x 3.2u = 15.4 fF area + 0.5 fF perimeter, about 15.9 fF (kT/C budget).
* Every unit is its own instance, so each draws its own mismatch. Bottom plate (MINUS) to VSS,
* top plate (PLUS) to the switches.
* Switches: sg13_lv_nmos, gate driven to VDD, source near VCM = 0.25 V; Ron x W is about
* 2.1 kohm um at ss_cold with the source at 0.3 V, less at VCM. Both kinds are unit fingers
* repeated 12:5, so each
* capacitor sees the same R x C and the same charge injection per farad:
*   sampling: 1.5 um fingers, 12 (18 um, about 120 ohm at ss_cold) on C_B, 5 on C_S;
*     Ron x 12 Cu about 23 ps at ss_cold; with the RFA's output resistance (about 90 ohm) the
*     tracking time constant is about 40 ps, over the 30 ps budget (signoff/pending); 1.5 x wider
*     switches changed HR by under 0.3 dB at ss_cold (ideal-phase runs), so width is not the limit
*   transfer: 0.67 um fingers, 12 (8.04 um, about 260 ohm) on C_B, 5 (3.35 um) on C_S; Ron x C_B
*     about 50 ps at ss_cold (transfer budget). l = 0.13 um, the shortest, for the least gate charge.
*     (0.67 um, not 8u/12 = 0.667 um: the layout's PCell fingers lie on the 10 nm grid; 12:5 exact)
.subckt apus_core_cell VSS S LS LT HB HS
* one sampling cell: tracks S while LS is high, holds at its falling edge, then shares charge
* with HB (C_B) and HS (C_S) while LT is high
XSB S LS B VSS sg13_lv_nmos w=18u l=0.13u ng=12
XSS S LS C VSS sg13_lv_nmos w=7.5u l=0.13u ng=5
XTB B LT HB VSS sg13_lv_nmos w=8.04u l=0.13u ng=12
XTS C LT HS VSS sg13_lv_nmos w=3.35u l=0.13u ng=5
* C_B: 12 units
XB0 B VSS cap_cmim w=3.2u l=3.2u
XB1 B VSS cap_cmim w=3.2u l=3.2u
XB2 B VSS cap_cmim w=3.2u l=3.2u
XB3 B VSS cap_cmim w=3.2u l=3.2u
XB4 B VSS cap_cmim w=3.2u l=3.2u
XB5 B VSS cap_cmim w=3.2u l=3.2u
XB6 B VSS cap_cmim w=3.2u l=3.2u
XB7 B VSS cap_cmim w=3.2u l=3.2u
XB8 B VSS cap_cmim w=3.2u l=3.2u
XB9 B VSS cap_cmim w=3.2u l=3.2u
XB10 B VSS cap_cmim w=3.2u l=3.2u
XB11 B VSS cap_cmim w=3.2u l=3.2u
* C_B trim: the target is C_B/C_S = 12.29/5 (+2.4 % on C_B): the charge-sharing factor
* C/(C + Cb) is not linear in C, which acts as a ratio error; the core's LPTV model (model.lptv)
* puts the best trim at Cb/Cu = 200 near +2.4 % (HR 43 dB at the bench bins against 39 dB).
* On the schematic that was 1.7u x 1.7u (4.6 fF = 0.29 Cu). Re-sized from the extracted side
* (the core_ratio bench at tt: the plates' wiring and the switches' diffusion put the mean
* effective ratio +0.54 % over 12.29/5 with 1.7u, +0.24 % with 1.44u): 1.31u x 1.31u = 2.8 fF
XBT B VSS cap_cmim w=1.31u l=1.31u
* C_S: 5 units
XS0 C VSS cap_cmim w=3.2u l=3.2u
XS1 C VSS cap_cmim w=3.2u l=3.2u
XS2 C VSS cap_cmim w=3.2u l=3.2u
XS3 C VSS cap_cmim w=3.2u l=3.2u
XS4 C VSS cap_cmim w=3.2u l=3.2u
.ends apus_core_cell

.subckt apus_core_side VSS S L0 L1 L2 L3 L4 L5 L6 L7 HIP HIN HQP HQN
* no estimated wire loads: the side is drawn (layout/apus_core_side.py) and its extracted
* netlist carries the wiring
*    cell  samples transfers  C_B  C_S     angle (deg)
X0 VSS S L0 L4 HIP HQP apus_core_cell  $ 22.5
X1 VSS S L1 L5 HQP HIP apus_core_cell  $ 67.5
X2 VSS S L2 L6 HQP HIN apus_core_cell  $ 112.5
X3 VSS S L3 L7 HIN HQP apus_core_cell  $ 157.5
X4 VSS S L4 L0 HIN HQN apus_core_cell  $ 202.5
X5 VSS S L5 L1 HQN HIN apus_core_cell  $ 247.5
X6 VSS S L6 L2 HQN HIP apus_core_cell  $ 292.5
X7 VSS S L7 L3 HIP HQN apus_core_cell  $ 337.5
.ends apus_core_side
