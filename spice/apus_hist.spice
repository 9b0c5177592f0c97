* apus_hist: the four history capacitors Cb of the I/Q charge-sharing mixer and IIR filter.
* Cb = 200 Cu: one cap_cmim 45.9u x 45.9u = 3160 fF area + 7 fF perimeter, about 3.17 pF.
* Cb/Cu = 200 (the architecture, Budgets): per carrier period each node shares charge with 68 Cu
* (8 transfers), so its pole is (200/212)^4 (200/205)^4 = 0.72 a period, an IIR corner near
* 0.053 fc; a larger Cb lengthens every transistor run in proportion.
* A history node has no DC path of its own (switches and capacitors only): benches start it at
* VCM with .ic.
.subckt apus_hist VSS HIP HIN HQP HQN
XCIP HIP VSS cap_cmim w=45.9u l=45.9u
XCIN HIN VSS cap_cmim w=45.9u l=45.9u
XCQP HQP VSS cap_cmim w=45.9u l=45.9u
XCQN HQN VSS cap_cmim w=45.9u l=45.9u
.ends apus_hist
