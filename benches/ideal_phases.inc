* ideal_phases: eight ideal phase lines for the ideal-phase benches (core_ideal, cm_settle), a bench
* part, not a block: in place of the phase generator and the sequencer, eight pulse sources with
* 25 ps edges through 50 ohm, 12.5 % each. Lk rises from k/8 of the carrier period plus one edge
* and falls from (k+1)/8, so L(k+1) starts to rise as Lk ends its fall. The deck sets .param tper
* (the carrier period) and tedge; vdd is signoff's.
.subckt ideal_phases VSS L0 L1 L2 L3 L4 L5 L6 L7
VL0 L0S VSS pulse(0 {vdd} {0*tper/8+tedge} {tedge} {tedge} {tper/8-2*tedge} {tper})
VL1 L1S VSS pulse(0 {vdd} {1*tper/8+tedge} {tedge} {tedge} {tper/8-2*tedge} {tper})
VL2 L2S VSS pulse(0 {vdd} {2*tper/8+tedge} {tedge} {tedge} {tper/8-2*tedge} {tper})
VL3 L3S VSS pulse(0 {vdd} {3*tper/8+tedge} {tedge} {tedge} {tper/8-2*tedge} {tper})
VL4 L4S VSS pulse(0 {vdd} {4*tper/8+tedge} {tedge} {tedge} {tper/8-2*tedge} {tper})
VL5 L5S VSS pulse(0 {vdd} {5*tper/8+tedge} {tedge} {tedge} {tper/8-2*tedge} {tper})
VL6 L6S VSS pulse(0 {vdd} {6*tper/8+tedge} {tedge} {tedge} {tper/8-2*tedge} {tper})
VL7 L7S VSS pulse(0 {vdd} {7*tper/8+tedge} {tedge} {tedge} {tper/8-2*tedge} {tper})
RL0 L0S L0 50
RL1 L1S L1 50
RL2 L2S L2 50
RL3 L3S L3 50
RL4 L4S L4 50
RL5 L5S L5 50
RL6 L6S L6 50
RL7 L7S L7 50
.ends ideal_phases
