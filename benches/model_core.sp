* model_core: one core side as the model sees it (the architecture, The model): the share's time
* constant and the sampling edge's charge injection, from cell 0.
* apus_core_side alone (in sign-off its extracted netlist); phases L0..L7 from pulse sources through
* 50 ohm, 25 ps edges, at fc = 400 MHz: Lk rises at k/(8 fc) + 10 ps and stays high 250 ps plus its
* edges (about 275 ps at half supply, as the phase generator's), so the phases never overlap.
* S is driven from a DC level vsig through 90 ohm (about the RF amplifier's closed-loop output
* resistance); the history nodes are apus_hist (3.2 pF each), started at VCM with .ic.
* The run folder's start-up file names cell 0's plates: plate_b (C_B), plate_c (C_S).
* Two runs, vsig = VCM -/+ 50 mV; each 3 carrier periods, read in the third (from 5 ns):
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
* reltol 1e-4: the held level's step is a few mV.
.param vcm=0.25 vsig=0.2 fc=400e6
.param ts={1/(8*fc)} tp={1/fc}
XDUT 0 s L0 L1 L2 L3 L4 L5 L6 L7 hip hin hqp hqn apus_core_side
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
.endc
.end
