* apus_top: the whole downconverter. Decks .include this file; signoff supplies the leaf blocks.
* Ports: VDD VSS RFP RFN CKP CKN IBIAS RSTB EQ IP IN QP QN (the architecture, Leaf blocks and ports).
* EQ, the mode pin: high, equal shares (every row of the specification is judged so); low, the
* share capacitors stay out (the high-gain core of the first landings).
.subckt apus_top VDD VSS RFP RFN CKP CKN IBIAS RSTB EQ IP IN QP QN
XBIAS VDD VSS IBIAS VCM VBP apus_bias
XRFA VDD VSS RFP RFN SP SN VCM VBP apus_rfa
XCTL VDD VSS FC RSTB RUN apus_ctl
XPGEN VDD VSS CKP CKN RSTB RUN FC L0 L1 L2 L3 L4 L5 L6 L7 apus_pgen
* side P as the weight table says; side N sends each capacitor to the opposite polarity. DR, the
* share capacitors' reset node, is one net for both sides: cell k's C_D on side P and on side N
* reset together and short each other
XCP VSS SP L0 L1 L2 L3 L4 L5 L6 L7 HIP HIN HQP HQN DR EQ apus_core_side
XCN VSS SN L0 L1 L2 L3 L4 L5 L6 L7 HIN HIP HQN HQP DR EQ apus_core_side
XHIST VSS HIP HIN HQP HQN apus_hist
XBIP VDD VSS HIP IP VBP apus_obuf
XBIN VDD VSS HIN IN VBP apus_obuf
XBQP VDD VSS HQP QP VBP apus_obuf
XBQN VDD VSS HQN QN VBP apus_obuf
.ends apus_top
