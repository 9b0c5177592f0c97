* model_pgen: the phase edges as the model sees them (the architecture, The model): falling edges of
* L0..L7 at vdd/2, their high times and their 10-90 % fall times, from a short transient of apus_pgen
* and apus_ctl with their real load, both core sides (as in the whole circuit, apus_top).
* Drive as the whole-circuit fixture: master clock at 4 fc, differential, rail to rail, 25 ps edges,
* 50 ohm each; RSTB released through 50 ohm after one carrier period.
* Length: RUN rises on the second FC edge after the release (4.3 ns later at tt) and the phases start
* with the pair L6, L7 about 2.3 ns after it; the measured carrier period is the first whole one,
* from the first rise of L0 at least nper0 master periods after the release (9.71 ns at tt), and the
* run stops 6 master periods after that search starts. At tt on the extracted core this period's
* edges equal the next period's to 0.01 ps (a run 4 master periods longer), so one period settles.
* A sampling switch stops tracking as its falling gate passes its source (VCM) plus its threshold,
* not at vdd/2: the edges of the eight phases differ a little in slope, so the level moves their
* skew (at ss_cold, 400 MHz, read at vdd/2 the model's HR3 on Q was 1.7 dB below the transistors';
* at the turn-off level 1.0 dB; docs/failures.md). A DC sweep of one C_B sampling switch (source at
* VCM, 10 mV across it) gives pg_vthr, the gate voltage at which it passes 1 % of its current with
* the gate at vdd; the falling edges are read there. Each time is one meas's trig-to-targ difference:
* ngspice keeps a meas result to 7 digits, 10 fs on an absolute time near 10 ns, 1 fs on a difference.
* Prints, for k = 0..7 (times in s, from the rise of L0 that opens the measured period):
*   pg_tf_k     the falling edge of Lk at pg_vthr (the sampling instant)
*   pg_high_k   Lk high time (rise at vdd/2 to the fall at pg_vthr)
*   pg_fall_k   10-90 % fall time of Lk
*   edge_off_k_ps  Lk's sampling-edge offset from the ideal spacing, in ps: r_k = pg_tf_k - k/(8 fc),
*                  less the mean of the eight r (a delay common to all lines moves no figure); the
*                  model's edge_s (model.blocks) in s
* and pg_fc (the carrier), pg_vdd, pg_vthr, and edge_off_max_ps, the largest |edge_off_k_ps| (the
* edge_offset row: the design review, N2); then ngspice's analysis CPU time (rusage).
.param fc=400e6 vcm=0.25
.param tm={1/(4*fc)} trel={1/fc} nper0=10.5 tstop={trel+(nper0+6)*tm}

vdp vdp 0 {vdd}
vcm vcm 0 {vcm}
* master clock: CKP high for half a master period from tm/4, CKN its complement
vckp ckps 0 pulse(0 {vdd} {tm/4} 25p 25p {tm/2-25p} {tm})
vckn ckns 0 pulse({vdd} 0 {tm/4} 25p 25p {tm/2-25p} {tm})
rckp ckps ckp 50
rckn ckns ckn 50
vrst rsts 0 pwl(0 0 {trel} 0 {trel+100p} {vdd})
rrst rsts rstb 50

xpgen vdp 0 ckp ckn rstb run fc l0 l1 l2 l3 l4 l5 l6 l7 apus_pgen
xctl vdp 0 fc rstb run apus_ctl

* loads: two core sides; S through about the RF amplifier's output resistance (200 ohm, as the
* pgen_timing bench), history nodes at VCM (they sit on 3 pF)
rsp vcm sp 200
rsn vcm sn 200
xsidep 0 sp l0 l1 l2 l3 l4 l5 l6 l7 vcm vcm vcm vcm vcm vdp apus_core_side
xsiden 0 sn l0 l1 l2 l3 l4 l5 l6 l7 vcm vcm vcm vcm vcm vdp apus_core_side
* a 10 Gohm shunt on every node gives the held plates a DC path for the operating point
.option rshunt=1e10

* the turn-off level: one C_B sampling switch (18 um, 12 fingers), source at VCM, 10 mV across it
vdsw dsw 0 {vcm+0.01}
vgsw gsw 0 0
xsw dsw gsw vcm 0 sg13_lv_nmos w=18u l=0.13u ng=12
vpfc pfc 0 {fc}
vptr ptr 0 {trel}
vpn0 pn0 0 {nper0}
.save v(l0) v(l1) v(l2) v(l3) v(l4) v(l5) v(l6) v(l7) v(vdp) v(pfc) v(ptr) v(pn0) i(vdsw)
.tran 5p {tstop}

.control
set num_threads=1
op
let vsup = v(vdp)
dc vgsw 0 $&vsup 0.002
let idsw = -i(vdsw)
let ion = idsw[length(idsw)-1]
let lvl = 0.01*ion
meas dc vthr when idsw=lvl
set vthr_v = "$&vthr"
echo "pg_vthr = $&vthr"
run
let fcv = v(pfc)[0]
let tm = 0.25/fcv
let vs = v(vdp)[0]
let vh = vs/2
let v10 = 0.1*vs
let v90 = 0.9*vs
let tdx = v(ptr)[0] + v(pn0)[0]*tm
meas tran t0 when v(l0)=$&vh rise=1 td=$&tdx
let tprev = t0 - tm/4
let rsum = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran tr_$k when v(l$k)=$&vh rise=1 td=$&tprev
  let tx = tr_$k
  meas tran tf_$k trig v(l0) val=$&vh rise=1 td=$&tdx targ v(l$k) val=$vthr_v fall=1 td=$&tx
  meas tran th_$k trig v(l$k) val=$&vh rise=1 td=$&tprev targ v(l$k) val=$vthr_v fall=1 td=$&tx
  meas tran ft_$k trig v(l$k) val=$&v90 fall=1 td=$&tx targ v(l$k) val=$&v10 fall=1 td=$&tx
  let a = tf_$k
  let b = th_$k
  let c = ft_$k
  echo "pg_tf_$k = $&a"
  echo "pg_high_$k = $&b"
  echo "pg_fall_$k = $&c"
  let r_$k = a - $k/(8*fcv)
  let rsum = rsum + r_$k
  let tprev = tr_$k + tm/4
end
echo "pg_fc = $&fcv"
echo "pg_vdd = $&vs"
* each line's offset from the ideal spacing, the mean over the eight removed, and the largest
* (ngspice reads $k_ps as one variable's name, so the suffix is a variable of its own)
set ups = "_ps"
let rmean = rsum/8
let omax = 0
foreach k 0 1 2 3 4 5 6 7
  let off = (r_$k - rmean)*1e12
  echo "edge_off_$k$ups = $&off"
  let aoff = abs(off)
  if aoff gt omax
    let omax = aoff
  end
end
echo "edge_off_max_ps = $&omax"
rusage time trantime
.endc
.end
