* model_obuf: one output buffer as the model sees it (the architecture, The model): its gain from
* the history node to the output pin and its output noise at the test offset fo (kw fc / nw: the
* mixer's wanted bin, 4 x 400 MHz / 96 = 16.7 MHz).
* apus_obuf with apus_bias for VBP (IBIAS 20 uA from an ideal source, as the benches); output pin
* loaded by 1 pF. Input: the history node, a source at VCM behind the node's impedance: chist
* (apus_hist's capacitor and the node's wiring) in parallel with about 2.4 kohm, the switched-capacitor
* resistance of the shares (68 unit capacitors of 15.9 fF a period at 400 MHz). That resistor is
* noiseless here: the history node's own noise (kT/C) is the model's core part, not the buffer's.
* Noise: ngspice's default sparse solver (KLU, which the knowns forbid for .noise, is never set);
* checked once at tt: '.options sparse' gives the same ob_noise.
* Prints ob_gain (|v(out)/v(in)| at fo, V/V) and ob_noise (output noise at fo, V/sqrt(Hz)).
.param vcm=0.25 fo=16.7e6 chist=3.2e-12 rh=2.4k
VDD vdd 0 {vdd}
IIB vdd ibias 20u
XB vdd 0 ibias vcmb vbn vbp apus_bias
VIN ein 0 dc {vcm} ac 1
RH ein in {rh} noisy=0
CH in 0 {chist}
XO vdd 0 in out vbp apus_obuf
CL out 0 1p
.ac lin 1 {fo} {fo}
.noise v(out) VIN lin 1 {fo} {fo}
.control
set num_threads=1
run
setplot ac1
let g = abs(v(out)/v(in))
let gv = g
echo "ob_gain = $&gv"
setplot noise1
let nv = onoise_spectrum
echo "ob_noise = $&nv"
.endc
.end
