* apus_core_side: one side of the switched-capacitor core (eight sampling cells).
* Cell k tracks S while Lk is high and samples at the falling edge of Lk (weight angle
* 22.5 + 45k degrees); it shares its charge with the history node of its weight while
* L((k+4) mod 8) is high, half a carrier period later (the architecture, Clock and weight plan).
* C_B = 12 units carries the larger of |cos|, |sin|; C_S = 5 units the smaller: 5:12 stands in
* for 1:(1+sqrt2) (the discrete-time harmonic-rejection mixing receiver paper, section II).
* Ports on side P as listed; the top level connects side N with each output pair swapped.
*
* Equal shares (the architecture, Beyond the specification, Equal shares): each cell also holds
* a share capacitor C_D = C_B - C_S (7 units), reset while the cell tracks (LS) and shared with
* C_S onto C_S's history node while the cell transfers (LT). Every share then moves the same
* capacitance onto its node, so each node decays by the same factor after every share and the
* core is the 12:5 weighting followed by a time-invariant first-order IIR (HR set by the ratio
* and the skew, not by the slot); with C_B and C_S alone the sharing factor differs from share to
* share and the core's HR stays near 43 dB whatever the trim (the design review, M1). C_D only
* carries charge of the reset level, never a sample, so the weights stay 12:5.
* DR: the reset node. The top level ties side P's DR to side N's: cell k's C_D on both sides is
* reset at once (both on Lk), so the pair is shorted, its differential charge goes and it keeps
* the history nodes' common mode. DR has no DC path and loads VCM with nothing (a reset to VSS
* moved VCM from 0.252 to 0.231 V in the review's copy).
* EQ: the mode pin. High, equal shares (every row of the specification is judged in this mode);
* low, C_D stays out (its series switch XED off) and the core is the high-gain core of the first
* landings.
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
* B, C, D: the cell's plates (C_B, C_S, C_D), ports so that the side names them x{k}_b, x{k}_c,
* x{k}_d as the drawn side's labels do: the whole-circuit benches start every plate at the history
* nodes' level by name (benches/plates_ic.inc), the same names on the schematic and the extraction
.subckt apus_core_cell VSS S LS LT HB HS DR EQ B C D
* one sampling cell: tracks S while LS is high, holds at its falling edge, then shares charge
* with HB (C_B) and HS (C_S, with C_D in mode EQ high) while LT is high; C_D is reset to DR
* while LS is high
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
* no C_B trim: with equal shares the sharing factor is the same for every share, so the target is
* the weights' ratio itself, C_B/C_S = 1 + sqrt 2. 12:5 units is 0.6 % under it; the drawn side's
* plate wiring (C_B's columns face VSS shields, C_S's column faces only C_B's) and a Metal4 plate
* under C_S's drop, sized from the extraction, bring the extracted ratio's mean within 0.13 % of it
* at tt, ss_hot, ss_cold and ff_cold, every cell within 0.32 % (core_ratio on the extracted side).
* The schematic alone has no wiring and reads about 1 % under
* C_S: 5 units
XS0 C VSS cap_cmim w=3.2u l=3.2u
XS1 C VSS cap_cmim w=3.2u l=3.2u
XS2 C VSS cap_cmim w=3.2u l=3.2u
XS3 C VSS cap_cmim w=3.2u l=3.2u
XS4 C VSS cap_cmim w=3.2u l=3.2u
* share capacitor C_D: 7 units (C_B - C_S)
XD0 D VSS cap_cmim w=3.2u l=3.2u
XD1 D VSS cap_cmim w=3.2u l=3.2u
XD2 D VSS cap_cmim w=3.2u l=3.2u
XD3 D VSS cap_cmim w=3.2u l=3.2u
XD4 D VSS cap_cmim w=3.2u l=3.2u
XD5 D VSS cap_cmim w=3.2u l=3.2u
XD6 D VSS cap_cmim w=3.2u l=3.2u
* no C_D trim: core_ratio reads C_D as the charge it brings per volt of its reset level, which
* includes the reset switch's channel charge (half of it lands on C_D as XRD opens, and it moves
* with DR's level): with XRD at 9.1 um that part is about 2 % of C_B and moves with the corner. The
* seven units with their wiring put every cell's share totals within 1 % of equal at tt, ss_hot,
* ss_cold and ff_cold (core_ratio, extracted side: -0.36 % at tt, +0.94 % at ff_cold)
* reset of C_D while the cell tracks: 7 fingers of 1.3 um (9.1 um, about 230 ohm at ss_cold; the
* P/N pair's reset time constant about 30 ps). On LS, the sampling line: every phase line carries
* one cell's reset, so each is loaded alike (about 51 um of gate a side a line). The drawn side puts
* a VSS shield between C_D's columns and C_B's and C_S's (the design review, N3 and N4): with C_D
* beside C_B and C_S (about 3 fF each), the current that the coupling carried while the cell
* tracked flowed through this switch and left a level of the tracked signal on C_D, shared onto
* C_S's node, and in mode EQ low, with C_D floating, the couplings moved C_S's weight by about 8 %.
* Shielded, C_D couples 0.3 fF to C_S and 0.06 fF to C_B (extraction), so its reset level holds no
* part of the tracked signal and no reset in the hold is needed; the width was set for the
* unshielded cell and is kept, as the share totals are trimmed with its channel charge
XRD D LS DR VSS sg13_lv_nmos w=9.1u l=0.13u ng=7
* share of C_D onto HS: the transfer unit scaled to 7 units (7 x 0.67 um, the same R x C as C_B's
* and C_S's transfer switches), in series with the mode switch XED. XED is static (gate EQ), so
* its width loads no phase line: 28 fingers, a quarter of XTD's resistance, so C_D's path is
* 1.25 x the unit R x C (at ss_cold, 400 MHz, about 1 % of C_D's share left against 0.4 % of
* C_S's: 0.4 % of a share, under the share-total budget). X, between them, stays on HS while EQ
* is high (part of the history node).
XTD D LT X VSS sg13_lv_nmos w=4.69u l=0.13u ng=7
XED X EQ HS VSS sg13_lv_nmos w=18.76u l=0.13u ng=28
.ends apus_core_cell

.subckt apus_core_side VSS S L0 L1 L2 L3 L4 L5 L6 L7 HIP HIN HQP HQN DR EQ
* no estimated wire loads: the side is drawn (layout/apus_core_side.py) and its extracted
* netlist carries the wiring
*    cell  samples transfers  C_B  C_S     angle (deg)
X0 VSS S L0 L4 HIP HQP DR EQ x0_b x0_c x0_d apus_core_cell  $ 22.5
X1 VSS S L1 L5 HQP HIP DR EQ x1_b x1_c x1_d apus_core_cell  $ 67.5
X2 VSS S L2 L6 HQP HIN DR EQ x2_b x2_c x2_d apus_core_cell  $ 112.5
X3 VSS S L3 L7 HIN HQP DR EQ x3_b x3_c x3_d apus_core_cell  $ 157.5
X4 VSS S L4 L0 HIN HQN DR EQ x4_b x4_c x4_d apus_core_cell  $ 202.5
X5 VSS S L5 L1 HQN HIN DR EQ x5_b x5_c x5_d apus_core_cell  $ 247.5
X6 VSS S L6 L2 HQN HIP DR EQ x6_b x6_c x6_d apus_core_cell  $ 292.5
X7 VSS S L7 L3 HIP HQN DR EQ x7_b x7_c x7_d apus_core_cell  $ 337.5
.ends apus_core_side
