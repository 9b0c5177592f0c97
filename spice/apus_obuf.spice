* apus_obuf: PMOS source-follower output buffer, one per output pin (four in the top level).
* IN is a history node near VCM = 0.25 V; OUT drives the pin and its 1 pF load.
* VBP is the gate of apus_bias's PMOS reference diode, one 5u/0.18u finger at 80 uA; the current
* source below mirrors it.
* Noise (model_obuf, one output's two buffers, 16.7 MHz, tt, schematic): the bias network's noise
* (apus_bias's MN0, MN1, MP1 through VBP and the current source, about 8 nV/sqrt(Hz) at a pin with
* the 120 um follower) reaches both pins of an output alike and leaves their difference; what is
* left is each buffer's own: the follower's channel noise and the current source's thermal and
* flicker noise, which the follower's 1/gm turns into voltage.
.subckt apus_obuf VDD VSS IN OUT VBP
* current source: five of the reference's 5u/0.18u fingers, 0.4 mA (0.39 tt, 0.33 ss_cold, 0.43 ff_cold);
* its source-drain voltage at ss_cold with OUT near 0.76 V is 0.32 V (buffer headroom budget:
* 0.15 V). Same finger and length as the reference, so the mirror holds at every corner; at
* 16.7 MHz its flicker noise is the larger part of its own (1.3 of 1.8 nV/sqrt(Hz) at a pin, tt)
XMCS OUT VBP VDD VDD sg13_lv_pmos w=25u l=0.18u ng=5
* follower: 360 um at l = 0.26 um (72 fingers of 5 um), in weak to moderate inversion at 0.4 mA:
* the most gm for the current, which sets the noise of both devices at the pin. Against the
* 120 um of the first landings at the same current (model_obuf, schematic): the pair's
* differential noise 3.7 against 5.0 nV/sqrt(Hz) at tt, 3.0 against 4.1 at ss_cold, 4.3 against
* 5.6 at ss_hot; one pin's 6.2 against 8.6 at tt; gain 0.968 against 0.952 at tt, 0.959 against
* 0.927 at ss_cold; |Vgs| 0.51 against 0.57 V at ss_cold (VCM + |Vgs| = 0.76 V against the
* 0.93 V budget). Its input capacitance, 0.15 pF at tt (0.055 pF with 120 um), joins the 3.2 pF
* history node. Body tied to its source (own n-well) for a gain near 1; l = 0.26 um and its area
* set the pair's offset (0.23 mV of Vt sigma a device: 2.2 mV um over the root of 94 um2)
XMSF VSS IN OUT OUT sg13_lv_pmos w=360u l=0.26u ng=72
.ends apus_obuf
