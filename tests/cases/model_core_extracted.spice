* a small extracted core side for the model's netlist reader: flat, plates x{k}_b and x{k}_c,
* parasitic C lines (made up; values checked in tests/test_model_netlist.py); each cell's share
* capacitor C_D on a net that the extraction left unlabelled (a_{k}_d#), found by its switches:
* reset XRD (gate Lk) to DR, share XTD (gate L(k+4)) to an inner net and mode switch XED (gate EQ)
* to C_S's history port, beside C_S's own transfer switch
.subckt apus_core_side VSS S L0 L1 L2 L3 L4 L5 L6 L7 HIP HIN HQP HQN DR EQ
X0 x0_b VSS cap_cmim l=3.2u w=3.2u
X1 x0_c VSS cap_cmim l=3.2u w=3.2u
X2 x1_b VSS cap_cmim l=3.2u w=3.2u
X3 x1_c VSS cap_cmim l=3.2u w=3.2u
X4 x2_b VSS cap_cmim l=3.2u w=3.2u
X5 x2_c VSS cap_cmim l=3.2u w=3.2u
X6 x3_b VSS cap_cmim l=3.2u w=3.2u
X7 x3_c VSS cap_cmim l=3.2u w=3.2u
X8 x4_b VSS cap_cmim l=3.2u w=3.2u
X9 x4_c VSS cap_cmim l=3.2u w=3.2u
X10 x5_b VSS cap_cmim l=3.2u w=3.2u
X11 x5_c VSS cap_cmim l=3.2u w=3.2u
X12 x6_b VSS cap_cmim l=3.2u w=3.2u
X13 x6_c VSS cap_cmim l=3.2u w=3.2u
X14 x7_b VSS cap_cmim l=3.2u w=3.2u
X15 x7_c VSS cap_cmim l=3.2u w=3.2u
X16 x0_b VSS cap_cmim l=3.2u w=3.2u
X17 x0_b L0 S VSS sg13_lv_nmos w=1.8e-05 l=0.13u ng=12 ad=3.87e-12 as=3.42e-12
X18 VSS VSS cap_cmim l=3.2u w=3.2u
Cw0 x0_b VSS 2e-15
Cw1 x0_b x0_c 1e-15
Cw2 S x5_b 3f
Cw3 HIP VSS 5e-15
Cw4 HIN HIP 4e-15
X100 a_0_d# VSS cap_cmim l=3.2u w=3.2u
X110 a_0_d# VSS cap_cmim l=2.5u w=2.5u
X120 a_0_d# L0 DR VSS sg13_lv_nmos w=4.69e-06 l=0.13u ng=7
X130 a_0_x# L4 a_0_d# VSS sg13_lv_nmos w=4.69e-06 l=0.13u ng=7
X140 HQP EQ a_0_x# VSS sg13_lv_nmos w=1.876e-05 l=0.13u ng=28
X150 x0_c L4 HQP VSS sg13_lv_nmos w=3.35e-06 l=0.13u ng=5
X101 a_1_d# VSS cap_cmim l=3.2u w=3.2u
X111 a_1_d# VSS cap_cmim l=2.5u w=2.5u
X121 a_1_d# L1 DR VSS sg13_lv_nmos w=4.69e-06 l=0.13u ng=7
X131 a_1_x# L5 a_1_d# VSS sg13_lv_nmos w=4.69e-06 l=0.13u ng=7
X141 HIP EQ a_1_x# VSS sg13_lv_nmos w=1.876e-05 l=0.13u ng=28
X151 x1_c L5 HIP VSS sg13_lv_nmos w=3.35e-06 l=0.13u ng=5
X102 a_2_d# VSS cap_cmim l=3.2u w=3.2u
X112 a_2_d# VSS cap_cmim l=2.5u w=2.5u
X122 a_2_d# L2 DR VSS sg13_lv_nmos w=4.69e-06 l=0.13u ng=7
X132 a_2_x# L6 a_2_d# VSS sg13_lv_nmos w=4.69e-06 l=0.13u ng=7
X142 HIN EQ a_2_x# VSS sg13_lv_nmos w=1.876e-05 l=0.13u ng=28
X152 x2_c L6 HIN VSS sg13_lv_nmos w=3.35e-06 l=0.13u ng=5
X103 a_3_d# VSS cap_cmim l=3.2u w=3.2u
X113 a_3_d# VSS cap_cmim l=2.5u w=2.5u
X123 a_3_d# L3 DR VSS sg13_lv_nmos w=4.69e-06 l=0.13u ng=7
X133 a_3_x# L7 a_3_d# VSS sg13_lv_nmos w=4.69e-06 l=0.13u ng=7
X143 HQP EQ a_3_x# VSS sg13_lv_nmos w=1.876e-05 l=0.13u ng=28
X153 x3_c L7 HQP VSS sg13_lv_nmos w=3.35e-06 l=0.13u ng=5
X104 a_4_d# VSS cap_cmim l=3.2u w=3.2u
X114 a_4_d# VSS cap_cmim l=2.5u w=2.5u
X124 a_4_d# L4 DR VSS sg13_lv_nmos w=4.69e-06 l=0.13u ng=7
X134 a_4_x# L0 a_4_d# VSS sg13_lv_nmos w=4.69e-06 l=0.13u ng=7
X144 HQN EQ a_4_x# VSS sg13_lv_nmos w=1.876e-05 l=0.13u ng=28
X154 x4_c L0 HQN VSS sg13_lv_nmos w=3.35e-06 l=0.13u ng=5
X105 a_5_d# VSS cap_cmim l=3.2u w=3.2u
X115 a_5_d# VSS cap_cmim l=2.5u w=2.5u
X125 a_5_d# L5 DR VSS sg13_lv_nmos w=4.69e-06 l=0.13u ng=7
X135 a_5_x# L1 a_5_d# VSS sg13_lv_nmos w=4.69e-06 l=0.13u ng=7
X145 HIN EQ a_5_x# VSS sg13_lv_nmos w=1.876e-05 l=0.13u ng=28
X155 x5_c L1 HIN VSS sg13_lv_nmos w=3.35e-06 l=0.13u ng=5
X106 a_6_d# VSS cap_cmim l=3.2u w=3.2u
X116 a_6_d# VSS cap_cmim l=2.5u w=2.5u
X126 a_6_d# L6 DR VSS sg13_lv_nmos w=4.69e-06 l=0.13u ng=7
X136 a_6_x# L2 a_6_d# VSS sg13_lv_nmos w=4.69e-06 l=0.13u ng=7
X146 HIP EQ a_6_x# VSS sg13_lv_nmos w=1.876e-05 l=0.13u ng=28
X156 x6_c L2 HIP VSS sg13_lv_nmos w=3.35e-06 l=0.13u ng=5
X107 a_7_d# VSS cap_cmim l=3.2u w=3.2u
X117 a_7_d# VSS cap_cmim l=2.5u w=2.5u
X127 a_7_d# L7 DR VSS sg13_lv_nmos w=4.69e-06 l=0.13u ng=7
X137 a_7_x# L3 a_7_d# VSS sg13_lv_nmos w=4.69e-06 l=0.13u ng=7
X147 HQN EQ a_7_x# VSS sg13_lv_nmos w=1.876e-05 l=0.13u ng=28
X157 x7_c L3 HQN VSS sg13_lv_nmos w=3.35e-06 l=0.13u ng=5
Cw5 a_3_d# VSS 1.5f
.ends apus_core_side

.subckt apus_hist VSS HIP HIN HQP HQN
XCIP HIP VSS cap_cmim w=45.9u l=45.9u
XCIN HIN VSS cap_cmim w=45.9u l=45.9u
XCQP HQP VSS cap_cmim w=45.9u
+ l=45.9u
XCQN HQN VSS cap_cmim w=45.9u l=45.9u
.ends apus_hist
