* model_rfa: the RF amplifier as the model sees it (the architecture, The model): the transfer from
* the differential source EMF to SP - SN, the tracking plates' pole, and the noise at SP - SN.
* Circuit as the rfa_block bench: apus_rfa and apus_bias, loaded by both core sides with phase L0 on
* (cell 0 tracking S, cell 4 transferring to the history nodes) and apus_hist; source 100 ohm
* differential, two 50 ohm halves with a floating centre (1 Gohm to ground for DC only).
* The run folder's start-up file sets the plate nets of cell 0 (they are named otherwise in the
* extracted core than in the schematic): plate_pb, plate_pc (side P, C_B and C_S), plate_nb,
* plate_nc (side N).
* Writes (wrdata, one frequency column):
*   model_rfa_ac.dat     h_re h_im: (v(sp) - v(sn))/EMF; rb_re rb_im, rs_re rs_im: the differential
*                        C_B and C_S plate voltage of cell 0 (P minus N) over v(sp) - v(sn)
*   model_rfa_noise.dat  onoise: the output noise of v(sp, sn), V/sqrt(Hz), every source in
* Grid: 1 MHz to 100 GHz, 20 points a decade, both analyses alike. model.blocks fits tau_track_s:
* one pole r = 1/(1 + j w tau), tau the least-squares slope of Im(1/r) on w over 100 MHz .. 3.2 GHz
* (at tt on the extracted core, Im(1/r)/w stays within 0.01 % of it up to 10 GHz, Re(1/r) = 1).
* Solver: ngspice's default, the sparse solver (the log says 'Using SPARSE 1.3'); KLU is never set.
* Checked once at tt on the extracted core: '.options sparse' gives the same .noise to the last digit;
* '.options klu' stops with 'Noise simulation is not (yet) supported'; the 100 ohm source's share
* (this run less one with RSP and RSN noiseless) equals 4kT x 100 ohm x |H|^2 to 4e-7 from 1 MHz to
* 40 GHz (at 100 MHz: 4.08e-17 V^2/Hz, 56 % of the total 7.33e-17).
VDDR vddr 0 {vdd}
VDDB vddb 0 {vdd}
VDDL vddl 0 {vdd}
IIB vddb ibias 20u
XB vddb 0 ibias vcm vbp apus_bias
XR vddr 0 inp inn sp sn vcm vbp apus_rfa
* core load, phase L0 high, the other seven low; side N with each output pair swapped
XCP 0 sp vddl 0 0 0 0 0 0 0 hip hin hqp hqn dr vddl apus_core_side
XCN 0 sn vddl 0 0 0 0 0 0 0 hin hip hqn hqp dr vddl apus_core_side
XH 0 hip hin hqp hqn apus_hist
* history nodes: DC path to VCM for the operating point only (100 Mohm: no load at RF)
RH1 hip vcm 100Meg
RH2 hin vcm 100Meg
RH3 hqp vcm 100Meg
RH4 hqn vcm 100Meg
* source: EMF 1 V differential in AC; RSP and RSN are the source's 100 ohm and make its noise
VSP ep cen dc 0 ac 0.5
VSN en cen dc 0 ac -0.5
RSP ep inp 50
RSN en inn 50
RCEN cen 0 1G
* the held plates (switch off on both sides) have no DC path: 10 Gohm from every node to ground
.option rshunt=1e10
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(sp, sn) vsp dec 20 1e6 100e9
setplot noise1
let onoise = onoise_spectrum
wrdata model_rfa_noise.dat onoise
save sp sn $plate_pb $plate_pc $plate_nb $plate_nc
ac dec 20 1e6 100e9
let h = (v(sp) - v(sn))/1
let vs = v(sp) - v(sn)
let rb = (v($plate_pb) - v($plate_nb))/vs
let rs = (v($plate_pc) - v($plate_nc))/vs
let h_re = real(h)
let h_im = imag(h)
let rb_re = real(rb)
let rb_im = imag(rb)
let rs_re = real(rs)
let rs_im = imag(rs)
wrdata model_rfa_ac.dat h_re h_im rb_re rb_im rs_re rs_im
echo "model_rfa_done = 1"
.endc
.end
