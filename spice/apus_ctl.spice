* apus_ctl: reset synchroniser and run gate of apus-sampler, kit standard cells only.
* RSTB (active low, asynchronous) clears both flops at once, so RUN drops with reset; after RSTB
* rises, RUN rises on the second rising edge of FC. FC rises when the divider of apus_pgen enters
* the state of window 0, so RUN, consumed by the decode of apus_pgen before its window latches,
* starts the phases with L0 on a whole carrier period (the architecture, Logic).
* The same function is to be written as rtl/apus_ctl.sv.
.subckt apus_ctl VDD VSS FC RSTB RUN
xhi one VDD VSS sg13g2_tiehi
* first flop: takes the constant 1 after reset; may resolve late if RSTB rises near an FC edge
xs1 q1 q1n FC one RSTB VDD VSS sg13g2_dfrbp_1
* second flop: a full FC period for q1 to settle; its Q is RUN (drives four NAND3 inputs)
xs2 RUN q2n FC q1 RSTB VDD VSS sg13g2_dfrbp_1
.ends apus_ctl
