* apus_pgen: phase generator of apus-sampler (sg13_lv MOS only).
* Clock receiver, custom Johnson divide-by-4 on CK, one-hot decode gated by RUN, four window latches
* open while CK is low (We0..We3), four open while CK is high (Wo0..Wo3), gates L(2j) = We(j) AND CK,
* L(2j+1) = Wo(j) AND CKB, eight drivers (the architecture, Leaf blocks and Phase timing).
* Every falling (sampling) edge of L0..L7 comes from a master-clock edge through one receiver
* inverter, one NAND2 and one driver; even and odd paths are the same circuit on complementary
* clocks. Sizes were set with the pgen timing bench at ss_hot and ff_cold (the architecture, Budgets:
* sampling edge, window timing, non-overlap, power).
* Ports: CKP CKN master clock at 4 fc; RSTB active-low asynchronous reset of the divider; RUN from
* apus_ctl (decode enable); FC the fc output of the divider for apus_ctl; L0..L7 the phase lines.

* ---------------------------------------------------------------- cells used by the block
* inverter; wide devices are folded into ng fingers (shared drains: less junction load)
.subckt apus_pgen_inv a y vdd vss wn=1u wp=1.5u l=0.13u ngn=1 ngp=1
xmn y a vss vss sg13_lv_nmos w={wn} l={l} ng={ngn}
xmp y a vdd vdd sg13_lv_pmos w={wp} l={l} ng={ngp}
.ends apus_pgen_inv

* NAND2; input a is the upper NMOS (the clock input of the phase gates), b the lower; wpb sizes
* b's PMOS apart (a phase gate's window input: it only holds the output high while the window is
* off, so 2u keeps the window's load small)
.subckt apus_pgen_nand2 a b y vdd vss wn=1u wp=1u wpb=1u ng=1
xmna y a n1 vss sg13_lv_nmos w={wn} l=0.13u ng={ng}
xmnb n1 b vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng}
xmpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng}
xmpb y b vdd vdd sg13_lv_pmos w={wpb} l=0.13u
.ends apus_pgen_nand2

* NAND3; a upper, c lower (RUN, which moves only on whole carrier periods)
.subckt apus_pgen_nand3 a b c y vdd vss
xmna y a n1 vss sg13_lv_nmos w=3u l=0.13u
xmnb n1 b n2 vss sg13_lv_nmos w=3u l=0.13u
xmnc n2 c vss vss sg13_lv_nmos w=3u l=0.13u
xmpa y a vdd vdd sg13_lv_pmos w=2u l=0.13u
xmpb y b vdd vdd sg13_lv_pmos w=2u l=0.13u
xmpc y c vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends apus_pgen_nand3

* level-sensitive latch, q = NOT d while en = 1 (en/enb complementary); a weak clocked inverter
* holds n1 while en = 0. Transmission gate 2u/2u; the 3u/4.5u inverter drives a phase gate's
* window input (6u NMOS, 2u PMOS) directly.
.subckt apus_pgen_lat d q en enb vdd vss
xtn d en n1 vss sg13_lv_nmos w=2u l=0.13u
xtp d enb n1 vdd sg13_lv_pmos w=2u l=0.13u
xin n1 q vdd vss apus_pgen_inv wn=3u wp=4.5u
* keeper: q -> n1, on while en = 0
xkp1 k1 q vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xkp2 n1 en k1 vdd sg13_lv_pmos w=0.5u l=0.13u
xkn2 n1 enb k2 vss sg13_lv_nmos w=0.5u l=0.13u
xkn1 k2 q vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends apus_pgen_lat

* rising-edge D flop on ck (ckb its complement), asynchronous reset rstb = 0 sets q = 1.
* master open while ck = 0, NAND2 with rstb forces m2 = 1; slave open while ck = 1, NAND2 with rstb
* forces q = 1. q = d after the rising edge.
.subckt apus_pgen_dff d q ck ckb rstb vdd vss
* master (2u devices: clock to q near 150 ps at ss_hot, a third of the half period)
xmtn d ckb m1 vss sg13_lv_nmos w=2u l=0.13u
xmtp d ck m1 vdd sg13_lv_pmos w=2u l=0.13u
xmg m1 rstb m2 vdd vss apus_pgen_nand2 wn=2u wp=2u wpb=2u
xmkp1 mk1 m2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmkp2 m1 ckb mk1 vdd sg13_lv_pmos w=0.5u l=0.13u
xmkn2 m1 ck mk2 vss sg13_lv_nmos w=0.5u l=0.13u
xmkn1 mk2 m2 vss vss sg13_lv_nmos w=0.5u l=0.13u
* slave
xstn m2 ck s1 vss sg13_lv_nmos w=2u l=0.13u
xstp m2 ckb s1 vdd sg13_lv_pmos w=2u l=0.13u
xsg s1 rstb q vdd vss apus_pgen_nand2 wn=3u wp=3u wpb=3u
xskp1 sk1 q vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xskp2 s1 ck sk1 vdd sg13_lv_pmos w=0.5u l=0.13u
xskn2 s1 ckb sk2 vss sg13_lv_nmos w=0.5u l=0.13u
xskn1 sk2 q vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends apus_pgen_dff

* one phase path: window w AND gating clock ck -> phase line l.
* NAND2, inv1, then split pre-drivers for the output stage: inv2n drives the output NMOS gate only
* (strong PMOS: a sharp rise, so the sampling fall of l is set by the output NMOS), inv2p the output
* PMOS gate (it turns the PMOS off before the NMOS turns on, so no crowbar slows the fall).
* The falling edge of l (the sampling edge) goes NAND pull-up, inv1 pull-down, inv2n pull-up,
* output pull-down. The rising edge lags a little, which gives the non-overlap.
* Output stage: 40u NMOS (8 fingers) for a 10-90% fall near 28 ps at ss_hot (budget 40 ps) into
* about 74 um of switch gate (about 115 fF) plus 30 fF of wire; 36u PMOS (6 fingers) for a rise a
* little behind the fall: non-overlap about 18 to 44 ps, tracking about 275 ps of the 312 ps slot.
* NAND 8u NMOS: the rising path's stack must not lag much. Wide devices are folded: single-finger
* 40u devices carried so much drain junction that the fall missed 40 ps at ss_hot.
.subckt apus_pgen_drv ck w l vdd vss
xg ck w g vdd vss apus_pgen_nand2 wn=8u wp=6u wpb=2u ng=2
xi1 g a1 vdd vss apus_pgen_inv wn=12u wp=16u ngn=2 ngp=4
xi2n a1 a2n vdd vss apus_pgen_inv wn=4u wp=24u ngn=2 ngp=4
xi2p a1 a2p vdd vss apus_pgen_inv wn=8u wp=12u ngn=2 ngp=2
xon l a2n vss vss sg13_lv_nmos w=40u l=0.13u ng=8
xop l a2p vdd vdd sg13_lv_pmos w=36u l=0.13u ng=6
.ends apus_pgen_drv

* ---------------------------------------------------------------- the block
.subckt apus_pgen VDD VSS CKP CKN RSTB RUN FC L0 L1 L2 L3 L4 L5 L6 L7

* clock receiver: one inverter a clock from the opposite pin, so CK (ckg, ckl, in phase with CKP)
* = NOT CKN and CKB (ckbg, ckbl) = NOT CKP: one stage from pin to gate keeps the sampling edge close
* to the master-clock edge. Separate inverters feed the phase gates (ckg, ckbg: four NAND inputs
* each, nothing else; 12u/18u for about 60 fF) and the divider and latches (ckl, ckbl: 4u/6u: a
* slower latch clock puts the window edges at least 60 ps after the gating clock at ff_cold), so
* the sampling clocks carry equal loads whatever the logic's loads. Each pin sees about 60 fF:
* about 3 ps through 50 ohm, small against the 25 ps edge. No duty-cycle correction: a CKP duty
* error d moves the odd phases against the even ones by d x (1/(4 fc)), 6.25 ps at 51% and 400 MHz.
xbg CKN ckg VDD VSS apus_pgen_inv wn=12u wp=18u ngn=2 ngp=4
xbgb CKP ckbg VDD VSS apus_pgen_inv wn=12u wp=18u ngn=2 ngp=4
xbl CKN ckl VDD VSS apus_pgen_inv wn=4u wp=6u ngn=2 ngp=2
xblb CKP ckbl VDD VSS apus_pgen_inv wn=4u wp=6u ngn=2 ngp=2

* reset buffer
xr1 RSTB rst1 VDD VSS apus_pgen_inv wn=1u wp=1.5u
xr2 rst1 rstb_i VDD VSS apus_pgen_inv wn=1u wp=1.5u

* Johnson divide-by-4 on CK: q1 <= NOT q2, q2 <= q1; reset state 11.
* sequence 11 -> 01 -> 00 -> 10 -> 11, each one master period; every state is legal, so a release
* of RSTB at any point of the CK period only shifts the count (one counter fixes the even/odd
* pairing). The divider, decode and even latch must settle inside the CK-high half (312 ps at
* 400 MHz): 2u/3u logic does it at ss_hot with about 100 ps to spare.
xf1 q2b q1 ckl ckbl rstb_i VDD VSS apus_pgen_dff
xf2 q1 q2 ckl ckbl rstb_i VDD VSS apus_pgen_dff
xq1b q1 q1b VDD VSS apus_pgen_inv wn=3u wp=4.5u
xq2b q2 q2b VDD VSS apus_pgen_inv wn=3u wp=4.5u
* FC = q1: rises as the divider enters state 10
xfc q1b FC VDD VSS apus_pgen_inv wn=2u wp=3u

* RUN from apus_ctl (a kit flop on FC, 100 to 300 ps after FC by corner) passes a latch open while
* CK is high, so the decode sees RUN change only while the even latches are closed, or just after
* they open: the first window edge lands inside the CK-low half at every corner, wherever RUN
* arrives in the master period, and the first window is never a runt.
xlr RUN runln ckl ckbl VDD VSS apus_pgen_lat
xir runln runl VDD VSS apus_pgen_inv wn=2u wp=3u

* one-hot decode gated by the latched RUN (windows 0..3 = states 10, 11, 01, 00), active low: dn(j)
xd0 q1 q2b runl dn0 VDD VSS apus_pgen_nand3
xd1 q1 q2 runl dn1 VDD VSS apus_pgen_nand3
xd2 q1b q2 runl dn2 VDD VSS apus_pgen_nand3
xd3 q1b q2b runl dn3 VDD VSS apus_pgen_nand3

* even window latches (open while CK low): we(j) = NOT dn(j), held through CK high; the latch's
* own output inverter drives the phase gate
xle0 dn0 we0 ckbl ckl VDD VSS apus_pgen_lat
xle1 dn1 we1 ckbl ckl VDD VSS apus_pgen_lat
xle2 dn2 we2 ckbl ckl VDD VSS apus_pgen_lat
xle3 dn3 we3 ckbl ckl VDD VSS apus_pgen_lat
* odd window latches (open while CK high) fed from NOT we(j): wo(j) = we(j) half a master period
* later, driven the same way
xie0 we0 wen0 VDD VSS apus_pgen_inv wn=1u wp=1.5u
xie1 we1 wen1 VDD VSS apus_pgen_inv wn=1u wp=1.5u
xie2 we2 wen2 VDD VSS apus_pgen_inv wn=1u wp=1.5u
xie3 we3 wen3 VDD VSS apus_pgen_inv wn=1u wp=1.5u
xlo0 wen0 wo0 ckl ckbl VDD VSS apus_pgen_lat
xlo1 wen1 wo1 ckl ckbl VDD VSS apus_pgen_lat
xlo2 wen2 wo2 ckl ckbl VDD VSS apus_pgen_lat
xlo3 wen3 wo3 ckl ckbl VDD VSS apus_pgen_lat
* dummy inverters on wo(j): the load that xie(j) puts on we(j)
xiz0 wo0 woz0 VDD VSS apus_pgen_inv wn=1u wp=1.5u
xiz1 wo1 woz1 VDD VSS apus_pgen_inv wn=1u wp=1.5u
xiz2 wo2 woz2 VDD VSS apus_pgen_inv wn=1u wp=1.5u
xiz3 wo3 woz3 VDD VSS apus_pgen_inv wn=1u wp=1.5u

* phase gates and drivers: L(2j) = We(j) AND CK, L(2j+1) = Wo(j) AND CKB
xp0 ckg we0 L0 VDD VSS apus_pgen_drv
xp1 ckbg wo0 L1 VDD VSS apus_pgen_drv
xp2 ckg we1 L2 VDD VSS apus_pgen_drv
xp3 ckbg wo1 L3 VDD VSS apus_pgen_drv
xp4 ckg we2 L4 VDD VSS apus_pgen_drv
xp5 ckbg wo2 L5 VDD VSS apus_pgen_drv
xp6 ckg we3 L6 VDD VSS apus_pgen_drv
xp7 ckbg wo3 L7 VDD VSS apus_pgen_drv

* estimated wire load of each phase line across the core array
xw0 L0 VSS cparasitic c=30f
xw1 L1 VSS cparasitic c=30f
xw2 L2 VSS cparasitic c=30f
xw3 L3 VSS cparasitic c=30f
xw4 L4 VSS cparasitic c=30f
xw5 L5 VSS cparasitic c=30f
xw6 L6 VSS cparasitic c=30f
xw7 L7 VSS cparasitic c=30f
.ends apus_pgen
