* a small extracted core side for the model's netlist reader: flat, plates x{k}_b and x{k}_c,
* parasitic C lines (made up; values checked in tests/test_model_netlist.py)
.subckt apus_core_side VSS S L0 L1 L2 L3 L4 L5 L6 L7 HIP HIN HQP HQN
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
.ends apus_core_side

.subckt apus_hist VSS HIP HIN HQP HQN
XCIP HIP VSS cap_cmim w=45.9u l=45.9u
XCIN HIN VSS cap_cmim w=45.9u l=45.9u
XCQP HQP VSS cap_cmim w=45.9u
+ l=45.9u
XCQN HQN VSS cap_cmim w=45.9u l=45.9u
.ends apus_hist
