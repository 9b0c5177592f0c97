* model_core: one core side as the model sees it (the architecture, The model): the share's time
* constant and the sampling edge's charge injection, from cell 0.
* apus_core_side alone (in sign-off its extracted netlist); phases L0..L7 from pulse sources through
* 50 ohm, 25 ps edges, at fc = 400 MHz: Lk rises at k/(8 fc) + 10 ps and stays high 250 ps plus its
* edges (about 275 ps at half supply, as the phase generator's), so the phases never overlap.
* S is driven from a DC level vsig through 90 ohm (about the RF amplifier's closed-loop output
* resistance); the history nodes are apus_hist (3.2 pF each), started at VCM with .ic.
* The run folder's start-up file names cell 0's plates: plate_b (C_B), plate_c (C_S) and plate_d
* (C_D, the share capacitor: the model finds its net by its connections, model.netlist).
* Two runs, vsig = VCM -/+ 50 mV, with DR (the share capacitors' reset node) at VCM; each 3
* carrier periods, read in the third (from 5 ns):
*   held   the plate at 6.254 ns, after L3 has fallen and before L4 rises: the level cell 0 holds
*          from its sampling edge (L0 falls near 5.3 ns) to its share (L4 high)
*   tau    the share on L4: the plate moves from held toward the history node; tau is the time
*          from 60 % to 95 % of that move over ln 8 (the end level read at 6.53 ns, as L4 falls)
*   end    the plate at 6.53 ns (the share's end level); the model takes tau from the run whose
*          share moves the plate farther (end - held), where the transfer switch's own injection
*          at L4's rise matters least
* Prints co_held_b_i, co_held_s_i, co_end_b_i, co_end_s_i, co_tau_b_i, co_tau_s_i (i = 0, 1 for
* the two runs), co_vs_i (the level S carries as L0 starts to fall, 5.284 ns: the sampled level)
* and co_vcm.
* A third run (vsig = VCM - 50 mV, DR at VCM + 100 mV) moves C_D by about 100 mV in its reset (on
* L0, toward DR) and in its share (on L4, toward the node near VCM), each read as above:
*   co_rst0_d, co_rst1_d  C_D at 5.005 ns (before L0 rises) and 5.284 ns (as L0 starts to fall)
*   co_taur_d             the reset's time constant, 60 % to 95 % of that move over ln 8 (in the
*                         whole circuit side P's C_D resets against side N's through two XRD and
*                         the DR net: each moves to the pair's mean through one XRD, as here)
*   co_held_d, co_end_d   C_D at 6.254 ns and 6.53 ns (its share on L4, with C_S)
*   co_tau_d              the share's time constant (XTD in series with the mode switch XED)
* reltol 1e-4: the held level's step is a few mV.
.param vcm=0.25 vsig=0.2 vdr=0.25 fc=400e6
.param ts={1/(8*fc)} tp={1/fc}
XDUT 0 s L0 L1 L2 L3 L4 L5 L6 L7 hip hin hqp hqn vdr eqh apus_core_side
* mode EQ high; the share capacitors' reset node at VCM (in the whole circuit, the other side's
* share capacitor, which holds the history nodes' common mode)
VDR vdr 0 {vdr}
VEQH eqh 0 {vdd}
XH 0 hip hin hqp hqn apus_hist
VS es 0 dc {vsig}
RS es s 90
VL0 el0 0 pulse(0 {vdd} {0*ts+10p} 25p 25p 250p {tp})
RL0 el0 L0 50
VL1 el1 0 pulse(0 {vdd} {1*ts+10p} 25p 25p 250p {tp})
RL1 el1 L1 50
VL2 el2 0 pulse(0 {vdd} {2*ts+10p} 25p 25p 250p {tp})
RL2 el2 L2 50
VL3 el3 0 pulse(0 {vdd} {3*ts+10p} 25p 25p 250p {tp})
RL3 el3 L3 50
VL4 el4 0 pulse(0 {vdd} {4*ts+10p} 25p 25p 250p {tp})
RL4 el4 L4 50
VL5 el5 0 pulse(0 {vdd} {5*ts+10p} 25p 25p 250p {tp})
RL5 el5 L5 50
VL6 el6 0 pulse(0 {vdd} {6*ts+10p} 25p 25p 250p {tp})
RL6 el6 L6 50
VL7 el7 0 pulse(0 {vdd} {7*ts+10p} 25p 25p 250p {tp})
RL7 el7 L7 50
* the held plates have no DC path: 10 Gohm from every node to ground
.option rshunt=1e10 reltol=1e-4
.ic v(hip)={vcm} v(hin)={vcm} v(hqp)={vcm} v(hqn)={vcm}
vpcm pcm 0 {vcm}
.control
set num_threads=1
let vcm = 0.25
echo "co_vcm = $&vcm"
foreach i 0 1
  if $i = 0
    alterparam vsig=0.2
  else
    alterparam vsig=0.3
  end
  reset
  save s $plate_b $plate_c
  tran 1p 6.6n 0 2p
  meas tran vsa find v(s) at=5.284n
  echo "co_vs_$i = $&vsa"
  let vpb = v($plate_b)
  let vpc = v($plate_c)
  meas tran hb0 find vpb at=6.254n
  meas tran hb1 find vpb at=6.53n
  meas tran hc0 find vpc at=6.254n
  meas tran hc1 find vpc at=6.53n
  let lb60 = hb0 + 0.6*(hb1 - hb0)
  let lb95 = hb0 + 0.95*(hb1 - hb0)
  let lc60 = hc0 + 0.6*(hc1 - hc0)
  let lc95 = hc0 + 0.95*(hc1 - hc0)
  meas tran tb60 when vpb=$&lb60 cross=1 td=6.254n
  meas tran tb95 when vpb=$&lb95 cross=1 td=6.254n
  meas tran tc60 when vpc=$&lc60 cross=1 td=6.254n
  meas tran tc95 when vpc=$&lc95 cross=1 td=6.254n
  let taub = (tb95 - tb60)/ln(8)
  let tauc = (tc95 - tc60)/ln(8)
  echo "co_held_b_$i = $&hb0"
  echo "co_tau_b_$i = $&taub"
  echo "co_held_s_$i = $&hc0"
  echo "co_end_b_$i = $&hb1"
  echo "co_end_s_$i = $&hc1"
  echo "co_tau_s_$i = $&tauc"
end
alterparam vsig=0.2
alterparam vdr=0.35
reset
save s $plate_d
tran 1p 6.6n 0 2p
let vpd = v($plate_d)
meas tran rd0 find vpd at=5.005n
meas tran rd1 find vpd at=5.284n
meas tran hd0 find vpd at=6.254n
meas tran hd1 find vpd at=6.53n
let lr60 = rd0 + 0.6*(rd1 - rd0)
let lr95 = rd0 + 0.95*(rd1 - rd0)
let ld60 = hd0 + 0.6*(hd1 - hd0)
let ld95 = hd0 + 0.95*(hd1 - hd0)
meas tran tr60 when vpd=$&lr60 cross=1 td=5.005n
meas tran tr95 when vpd=$&lr95 cross=1 td=5.005n
meas tran td60 when vpd=$&ld60 cross=1 td=6.254n
meas tran td95 when vpd=$&ld95 cross=1 td=6.254n
let taur = (tr95 - tr60)/ln(8)
let taud = (td95 - td60)/ln(8)
echo "co_rst0_d = $&rd0"
echo "co_rst1_d = $&rd1"
echo "co_taur_d = $&taur"
echo "co_held_d = $&hd0"
echo "co_end_d = $&hd1"
echo "co_tau_d = $&taud"
.endc
.end
