* core_side_ramp: a bench stand-in for apus_core_side with a resistance ramp along the S trunk
* (the design review, L3): cell k reaches S through its own k x rstep ohms (rstep a .param of the
* deck), the delay of a trunk that passes the cells in turn, without its shared segments.
* Otherwise the contents of apus_core_side (its eight apus_core_cell and weight table); a bench,
* not a block.
.subckt core_side_ramp VSS S L0 L1 L2 L3 L4 L5 L6 L7 HIP HIN HQP HQN DR EQ
RS1 S S1 {1*rstep}
RS2 S S2 {2*rstep}
RS3 S S3 {3*rstep}
RS4 S S4 {4*rstep}
RS5 S S5 {5*rstep}
RS6 S S6 {6*rstep}
RS7 S S7 {7*rstep}
*    cell  samples transfers  C_B  C_S     angle (deg)
X0 VSS S L0 L4 HIP HQP DR EQ x0_b x0_c x0_d apus_core_cell  $ 22.5
X1 VSS S1 L1 L5 HQP HIP DR EQ x1_b x1_c x1_d apus_core_cell  $ 67.5
X2 VSS S2 L2 L6 HQP HIN DR EQ x2_b x2_c x2_d apus_core_cell  $ 112.5
X3 VSS S3 L3 L7 HIN HQP DR EQ x3_b x3_c x3_d apus_core_cell  $ 157.5
X4 VSS S4 L4 L0 HIN HQN DR EQ x4_b x4_c x4_d apus_core_cell  $ 202.5
X5 VSS S5 L5 L1 HQN HIN DR EQ x5_b x5_c x5_d apus_core_cell  $ 247.5
X6 VSS S6 L6 L2 HQN HIP DR EQ x6_b x6_c x6_d apus_core_cell  $ 292.5
X7 VSS S7 L7 L3 HIP HQN DR EQ x7_b x7_c x7_d apus_core_cell  $ 337.5
.ends core_side_ramp
