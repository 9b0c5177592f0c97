* rfa_block: RF amplifier and bias at one corner (the design review, R1)
* Prints the supply current of the two inverters, the differential gain from the input pins to
* SP/SN at 100 and 400 MHz, the input resistance a side and S11 (100 ohm differential), and the
* bias power. Source: 100 ohm differential, two 50 ohm halves with a floating centre (1 Gohm to
* ground for the DC solution only). Load: the core, two apus_core_side with phase L0 on (cell 0
* tracking S, cell 4 transferring to the history capacitors), and apus_hist.
* The RF amplifier and the bias have their own supplies so that each current is read alone.
VDDR vddr 0 {vdd}
VDDB vddb 0 {vdd}
VDDL vddl 0 {vdd}
IIB vddb ibias 20u
XB vddb 0 ibias vcm vbp apus_bias
XR vddr 0 inp inn sp sn vcm vbp apus_rfa
* core load, phase L0 high, the other seven low
XCP 0 sp vddl 0 0 0 0 0 0 0 hip hin hqp hqn dr vddl apus_core_side
XCN 0 sn vddl 0 0 0 0 0 0 0 hin hip hqn hqp dr vddl apus_core_side
XH 0 hip hin hqp hqn apus_hist
* history nodes: DC path to VCM for the operating point only (100 Mohm: no load at RF)
RH1 hip vcm 100Meg
RH2 hin vcm 100Meg
RH3 hqp vcm 100Meg
RH4 hqn vcm 100Meg
* source: EMF 1 V differential in AC
VSP ep cen dc 0 ac 0.5
VSN en cen dc 0 ac -0.5
RSP ep inp 50
RSN en inn 50
RCEN cen 0 1G
* The core's held plates (switch off on both sides) have no DC path: 10 Gohm from every node to
* ground lets the operating point converge without the transient fallback (60 pA at 0.6 V).
.option rshunt=1e10
.control
op
let rfa_i = -1e3*i(vddr)
let bias_p = -1e3*v(vddb)*i(vddb)
let vout_dc = v(xr.op)
let vcm_dc = v(vcm)
echo "rfa_current_ma = $&rfa_i"
echo "bias_power_mw = $&bias_p"
echo "rfa_out_dc_v = $&vout_dc"
echo "vcm_v = $&vcm_dc"
ac dec 20 10e6 1e9
let vin = v(inp)-v(inn)
let gain = db((v(sp)-v(sn))/vin)
* differential input impedance: input voltage over the current from the source
let zd = vin/((v(ep)-v(inp))/50)
let rin = real(zd)/2
let s11 = db((zd-100)/(zd+100))
meas ac gain_db_100 find gain at=100e6
meas ac gain_db_400 find gain at=400e6
meas ac rin_ohm_100 find rin at=100e6
meas ac rin_ohm_400 find rin at=400e6
meas ac s11_db_100 find s11 at=100e6
meas ac s11_db_400 find s11 at=400e6
.endc
.end
