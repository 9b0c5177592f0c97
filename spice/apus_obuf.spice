* apus_obuf: PMOS source-follower output buffer, one per output pin (four in the top level).
* IN is a history node near VCM = 0.25 V; OUT drives the pin and its 1 pF load.
* VBP is the gate of apus_bias's PMOS reference diode, one 5u/0.18u finger at 80 uA; the current
* source below mirrors it.
.subckt apus_obuf VDD VSS IN OUT VBP
* current source: five of the reference's 5u/0.18u fingers, 0.4 mA; it keeps enough
* source-drain voltage at ss_cold with OUT near 0.81 V (0.27 V; buffer headroom budget: 0.15 V)
XMCS OUT VBP VDD VDD sg13_lv_pmos w=25u l=0.18u ng=5
* follower: 120 um at l = 0.26 um, in moderate inversion at 0.4 mA, so its |Vgs| stays small
* (OUT 0.76 V tt, 0.81 V ss_cold at VCM 0.25 V, core_ideal runs); body tied to its source (own n-well) for a gain near 1
* (-0.3 dB tt, -1.0 dB ss_cold with 1 pF); l = 0.26 um and its area set the pair's offset
* (a few tenths of a mV of Vt sigma a device)
XMSF VSS IN OUT OUT sg13_lv_pmos w=120u l=0.26u ng=24
.ends apus_obuf
