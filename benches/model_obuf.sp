* model_obuf: one output's two buffers as the model sees them (the architecture, The model): the gain
* of one from the history node to its output pin, and the differential output noise of the pair at
* the test offset fo (kw fc / nw: the mixer's wanted bin, 4 x 400 MHz / 96 = 16.7 MHz).
* Two apus_obuf (the P and N pins of one output, as IP and IN in apus_top) with one apus_bias for
* VBP (IBIAS 20 uA from an ideal source, as the benches); each output pin loaded by 1 pF. The bias
* network's noise reaches both pins alike through VBP and leaves their difference, the output the
* noise figure is read at; the record also gives one pin's noise. The buffers have their own
* supply source, VDDB, so that their current is read alone.
* Inputs: the history nodes, each a source at VCM behind the node's impedance: chist (apus_hist's
* capacitor and the node's wiring) in parallel with rh, the switched-capacitor resistance of the
* shares (1/(sum C fc): 96 unit capacitors of 15.9 fF a period at 400 MHz in mode EQ high, about
* 1.6 kohm; the model passes it). That resistor is noiseless here: the history node's own noise
* (kT/C) is the model's core part, not the buffers'.
* Noise: ngspice's default sparse solver (KLU, which the knowns forbid for .noise, is never set);
* checked once at tt: '.options sparse' gives the same ob_noise.
* Prints ob_gain (|v(outp)/v(inp)| at fo, V/V), ob_noise (differential output noise of the pair
* at fo, V/sqrt(Hz)), ob_noise_pin (one pin's, V/sqrt(Hz)), ob_current_ma (one buffer's supply
* current, the operating point), ob_vgs_v (the follower's |Vgs| = v(outp) - v(inp) at VCM) and
* ob_headroom_v (VDD - 0.15 V - (VCM + |Vgs|): the buffer headroom budget holds when it is at
* least 0).
.param vcm=0.25 fo=16.7e6 chist=3.2e-12 rh=1.6k
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
IIB vdd ibias 20u
XB vdd 0 ibias vcmb vbp apus_bias
VIN ein 0 dc {vcm} ac 1
RH ein inp {rh} noisy=0
CH inp 0 {chist}
VINN einn 0 dc {vcm}
RHN einn inn {rh} noisy=0
CHN inn 0 {chist}
XOP vddb 0 inp outp vbp apus_obuf
XON vddb 0 inn outn vbp apus_obuf
CLP outp 0 1p
CLN outn 0 1p
* the parameters as vectors of the control section
.csparam fo_hz={fo}
.csparam vdd_v={vdd}
.control
set num_threads=1
op
let idd = -i(vddb)/2*1e3
let vgs = v(outp) - v(inp)
let hr = vdd_v - 0.15 - v(outp)
echo "ob_current_ma = $&idd"
echo "ob_vgs_v = $&vgs"
echo "ob_headroom_v = $&hr"
ac lin 1 $&fo_hz $&fo_hz
let g = abs(v(outp)/v(inp))
echo "ob_gain = $&g"
noise v(outp,outn) VIN lin 1 $&fo_hz $&fo_hz
let nd = onoise_spectrum
echo "ob_noise = $&nd"
noise v(outp) VIN lin 1 $&fo_hz $&fo_hz
let np = onoise_spectrum
echo "ob_noise_pin = $&np"
.endc
.end
