* apus_ctl: reset synchroniser and run gate of apus-sampler, kit standard cells only.
* RSTB (active low, asynchronous) clears both flops at once, so RUN drops with reset; after RSTB
* rises, RUN rises on the second rising edge of FC. apus_pgen latches RUN while its master clock
* is high and gates its one-hot decode with it before the window latches, so the phases start with
* a whole window pair (L2j, L2j+1) and run on whole carrier periods from there (the architecture,
* Logic). RSTB low is the stop (the architecture, Leaf blocks): an abort that clears RUN and the
* divider of apus_pgen at once, so the last phase may be cut short, which is harmless since the
* outputs are not used while stopped. The RTL of the same function goes through the stock flow.
.subckt apus_ctl VDD VSS FC RSTB RUN
xhi one VDD VSS sg13g2_tiehi
* first flop: takes the constant 1 after reset; may resolve late if RSTB rises near an FC edge
xs1 q1 q1n FC one RSTB VDD VSS sg13g2_dfrbp_1
* second flop: a full FC period for q1 to settle; its Q is RUN (drives one latch input in apus_pgen)
xs2 RUN q2n FC q1 RSTB VDD VSS sg13g2_dfrbp_1
.ends apus_ctl
