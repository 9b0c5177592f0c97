apus_pgen timing: windows, phase edges, order, skew, non-overlap, power (design review R2, R9)
* apus_pgen + apus_ctl from a differential master clock at 4 fc through 50 ohm (25 ps edges,
* rail to rail), RSTB released early, each phase line loaded by two core sides (P and N).
* duty: high time of CKP over the master period (CKN is its complement); 0.5 nominal, set it to
* 0.49 or 0.51 to see the odd/even skew that a clock duty error gives.
* vsw: switch threshold used for the non-overlap, VCM (0.25 V) plus 0.3 V (below the sg13_lv
* threshold of a switch at VCM at every corner, so the figure errs on the safe side).

.param fc=400e6 duty=0.5 vsw=0.55 vcm=0.25
.param tm={1/(4*fc)} trel={2.3*tm} tstop={trel+24*tm}


* ---- supplies: pgen + ctl on their own source, so its current is theirs alone
vdp vdp 0 {vdd}
vcm vcm 0 {vcm}

* ---- master clock, differential, rail to rail, 25 ps edges, 50 ohm each
vckp ckps 0 pulse(0 {vdd} {tm} 25p 25p {duty*tm-25p} {tm})
vckn ckns 0 pulse({vdd} 0 {tm} 25p 25p {duty*tm-25p} {tm})
rckp ckps ckp 50
rckn ckns ckn 50
* ---- RSTB released early, between master-clock edges
vrst rsts 0 pwl(0 0 {trel} 0 {trel+100p} {vdd})
rrst rsts rstb 50

xpgen vdp 0 ckp ckn rstb run fc l0 l1 l2 l3 l4 l5 l6 l7 apus_pgen
xctl vdp 0 fc rstb run apus_ctl

* ---- loads: two core sides (apus_core_side); S through about the RF amplifier's output
* resistance, history nodes at VCM (they sit on 3 pF).
rsp vcm sp 200
rsn vcm sn 200
xsidep 0 sp l0 l1 l2 l3 l4 l5 l6 l7 vcm vcm vcm vcm vcm vdp apus_core_side
xsiden 0 sn l0 l1 l2 l3 l4 l5 l6 l7 vcm vcm vcm vcm vcm vdp apus_core_side
* a 10 Gohm shunt on every node gives the plates a DC path for the operating point; it names no
* inner net, so it serves the schematic and the extracted side alike
.option rshunt=1e10

* parameters made visible to the control script
vpfc pfc 0 {fc}
vpdu pdu 0 {duty}
vpsw psw 0 {vsw}
vptr ptr 0 {trel}

.save v(ckp) v(ckn) v(rstb) v(run) v(fc) v(l0) v(l1) v(l2) v(l3) v(l4) v(l5) v(l6) v(l7)
.save v(xpgen.ckg) v(xpgen.ckbg) v(xpgen.we0) v(xpgen.we1) v(xpgen.we2) v(xpgen.we3)
.save v(xpgen.wo0) v(xpgen.wo1) v(xpgen.wo2) v(xpgen.wo3) i(vdp) v(vdp) v(pfc) v(pdu) v(psw) v(ptr)

.tran 5p {tstop}

.control
run
let fcv = v(pfc)[0]
let tm = 0.25/fcv
let vs = v(vdp)[0]
let vh = vs/2
let v10 = 0.1*vs
let v90 = 0.9*vs
let vth = v(psw)[0]
let trl = v(ptr)[0]
* ---- the measured carrier period starts at the first rise of L0 ten master periods after release
let tdx = trl + 10*tm
meas tran tr_0 when v(l0)=$&vh rise=1 td=$&tdx
let tprev = tr_0 - tm/4
let order = 1
let edge = 0
* ---- each phase: rise, fall and next rise at half supply, 10-90% fall, crossings of vth
foreach k 0 1 2 3 4 5 6 7
  meas tran tr_$k when v(l$k)=$&vh rise=1 td=$&tprev
  let tx = tr_$k
  meas tran tf_$k when v(l$k)=$&vh fall=1 td=$&tx
  meas tran ft_$k trig v(l$k) val=$&v90 fall=1 td=$&tx targ v(l$k) val=$&v10 fall=1 td=$&tx
  meas tran nf_$k when v(l$k)=$&vth fall=1 td=$&tx
  let tx = tf_$k
  meas tran tn_$k when v(l$k)=$&vh rise=1 td=$&tx
  let tdx = tr_$k - tm/2
  meas tran nr_$k when v(l$k)=$&vth rise=1 td=$&tdx
  meas tran ckr_$k when v(ckp)=$&vh rise=1 td=$&tdx
  meas tran ckn_$k when v(ckn)=$&vh rise=1 td=$&tdx
  let track_ps = (tf_$k - tr_$k)*1e12
  echo "track_l{$k}_ps = $&track_ps"
  let fall_ps = ft_$k*1e12
  echo "fall_l{$k}_ps = $&fall_ps"
  if ft_$k > edge
    let edge = ft_$k
  end
  * one pulse a carrier period, about half a master period long
  let per = tn_$k - tr_$k
  if abs(per - 4*tm) > 0.1*tm
    let order = 0
  end
  if abs(tf_$k - tr_$k - tm/2) > tm/4
    let order = 0
  end
  let off_$k = (tf_$k - tr_0) - $k*tm/2
  let tprev = tr_$k + tm/4
end
let edge_ps = edge*1e12
* ---- rise delay from the master-clock edge that opens the phase: CKP rise (even), CKN rise (odd)
foreach k 0 2 4 6
  let rd_ps = (tr_$k - ckr_$k)*1e12
  echo "rise_delay_l{$k}_ps = $&rd_ps"
end
foreach k 1 3 5 7
  let rd_ps = (tr_$k - ckn_$k)*1e12
  echo "rise_delay_l{$k}_ps = $&rd_ps"
end
* ---- order of the falling edges: each half a master period after the one before
let prevf = tf_0
foreach k 1 2 3 4 5 6 7
  if abs(tf_$k - prevf - tm/2) > tm/4
    let order = 0
  end
  let prevf = tf_$k
end
let phase_order = order
* ---- odd/even systematic skew of the falling edges against a uniform grid of 1/(8 fc)
let skew = (off_1 + off_3 + off_5 + off_7 - off_0 - off_2 - off_4 - off_6)/4
let skew_signed_ps = skew*1e12
let skew_ps = abs(skew)*1e12
* ---- non-overlap at vth: L(k-1) falls through vth before Lk rises through it (L7 before next L0)
let tx = tf_7
meas tran nn_0 when v(l0)=$&vth rise=1 td=$&tx
let nonov = nn_0 - nf_7
let prevnf = nf_0
foreach k 1 2 3 4 5 6 7
  let d = nr_$k - prevnf
  if d < nonov
    let nonov = d
  end
  let prevnf = nf_$k
end
let nonoverlap_ps = nonov*1e12
* ---- window edges, each inside the half in which its gate's clock is low:
* We(j) inside CK low (ckg), Wo(j) inside CKB low (ckbg); margin to the nearer clock edge
let tdw = tr_0 - 0.75*tm
let wmargin = 1
foreach j 0 1 2 3
  meas tran wer_$j when v(xpgen.we$j)=$&vh rise=1 td=$&tdw
  let tx = wer_$j
  meas tran wef_$j when v(xpgen.we$j)=$&vh fall=1 td=$&tx
  meas tran wor_$j when v(xpgen.wo$j)=$&vh rise=1 td=$&tdw
  let tx = wor_$j
  meas tran wof_$j when v(xpgen.wo$j)=$&vh fall=1 td=$&tx
  let tdx = wer_$j - tm
  meas tran a1_$j when v(xpgen.ckg)=$&vh fall=1 td=$&tdx
  let tx = a1_$j
  meas tran b1_$j when v(xpgen.ckg)=$&vh rise=1 td=$&tx
  let tdx = wef_$j - tm
  meas tran a2_$j when v(xpgen.ckg)=$&vh fall=1 td=$&tdx
  let tx = a2_$j
  meas tran b2_$j when v(xpgen.ckg)=$&vh rise=1 td=$&tx
  let tdx = wor_$j - tm
  meas tran a3_$j when v(xpgen.ckbg)=$&vh fall=1 td=$&tdx
  let tx = a3_$j
  meas tran b3_$j when v(xpgen.ckbg)=$&vh rise=1 td=$&tx
  let tdx = wof_$j - tm
  meas tran a4_$j when v(xpgen.ckbg)=$&vh fall=1 td=$&tdx
  let tx = a4_$j
  meas tran b4_$j when v(xpgen.ckbg)=$&vh rise=1 td=$&tx
  let m_e = wer_$j - a1_$j
  if b1_$j - wer_$j < m_e
    let m_e = b1_$j - wer_$j
  end
  if wef_$j - a2_$j < m_e
    let m_e = wef_$j - a2_$j
  end
  if b2_$j - wef_$j < m_e
    let m_e = b2_$j - wef_$j
  end
  let m_o = wor_$j - a3_$j
  if b3_$j - wor_$j < m_o
    let m_o = b3_$j - wor_$j
  end
  if wof_$j - a4_$j < m_o
    let m_o = wof_$j - a4_$j
  end
  if b4_$j - wof_$j < m_o
    let m_o = b4_$j - wof_$j
  end
  let me_ps = m_e*1e12
  let mo_ps = m_o*1e12
  echo "margin_we{$j}_ps = $&me_ps"
  echo "margin_wo{$j}_ps = $&mo_ps"
  if m_e < wmargin
    let wmargin = m_e
  end
  if m_o < wmargin
    let wmargin = m_o
  end
end
* ---- the first window edge after RUN rises (start of the phases): the earliest first rise of
* we0..we3 after release, against the CK-low half that holds it
let tw_first = 1
foreach j 0 1 2 3
  meas tran tw1_$j when v(xpgen.we$j)=$&vh rise=1 td=$&trl
  let tx = tw1_$j
  if tx < tw_first
    let tw_first = tx
  end
end
let tdx = tw_first - tm
meas tran ckf_first when v(xpgen.ckg)=$&vh fall=1 td=$&tdx
let tx = ckf_first
meas tran ckr_first when v(xpgen.ckg)=$&vh rise=1 td=$&tx
let m = tw_first - ckf_first
if ckr_first - tw_first < m
  let m = ckr_first - tw_first
end
let run_margin_ps = m*1e12
if m < wmargin
  let wmargin = m
end
let window_margin_ps = wmargin*1e12
* ---- supply power of pgen + ctl over the measured carrier period
let tdx = tr_0 + 4*tm
meas tran ivdp avg i(vdp) from=$&tr_0 to=$&tdx
let pgen_power_mw = -ivdp*vs*1e3
let duty_in = v(pdu)[0]
echo "duty = $&duty_in"
echo "run_margin_ps = $&run_margin_ps"
echo "window_margin_ps = $&window_margin_ps"
echo "edge_ps = $&edge_ps"
echo "phase_order = $&phase_order"
echo "skew_signed_ps = $&skew_signed_ps"
echo "skew_ps = $&skew_ps"
echo "nonoverlap_ps = $&nonoverlap_ps"
echo "pgen_power_mw = $&pgen_power_mw"
.endc
.end
