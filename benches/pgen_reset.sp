apus_pgen reset release: the eight phases in order for RSTB released across one master period (R3)
* Eight copies of apus_pgen + apus_ctl on one master clock (each pin through its own 50 ohm), copy
* i released at 2.1 master periods + i/8 of a master period, so the releases cover one period
* evenly. Each phase line carries its wire load (in apus_pgen) and an equivalent of the switch
* gates of two core sides (one 74 um NMOS, source and drain at VCM). Per copy: the first pulses
* after RUN come in the order L0..L7 (cyclically), starting on an even phase (a whole window pair,
* so every carrier period after the start is whole), each pulse about half a master period long
* and repeating once a carrier period.
* reset_fails = number of copies out of order (a missing edge stops ngspice: the bench fails).

.param fc=400e6 vcm=0.25
.param tm={1/(4*fc)} t0={2.1*tm} tstop={t0+tm+20*tm}

.subckt pgen_line_eq VSS S L0 L1 L2 L3 L4 L5 L6 L7
xg0 S L0 S VSS sg13_lv_nmos w=74u l=0.13u ng=8
xg1 S L1 S VSS sg13_lv_nmos w=74u l=0.13u ng=8
xg2 S L2 S VSS sg13_lv_nmos w=74u l=0.13u ng=8
xg3 S L3 S VSS sg13_lv_nmos w=74u l=0.13u ng=8
xg4 S L4 S VSS sg13_lv_nmos w=74u l=0.13u ng=8
xg5 S L5 S VSS sg13_lv_nmos w=74u l=0.13u ng=8
xg6 S L6 S VSS sg13_lv_nmos w=74u l=0.13u ng=8
xg7 S L7 S VSS sg13_lv_nmos w=74u l=0.13u ng=8
.ends pgen_line_eq

vdp vdp 0 {vdd}
vcm vcm 0 {vcm}
vckp ckps 0 pulse(0 {vdd} {tm} 25p 25p {0.5*tm-25p} {tm})
vckn ckns 0 pulse({vdd} 0 {tm} 25p 25p {0.5*tm-25p} {tm})

* copy 0: release at t0 + 0/8 master period
rckp0 ckps ckp0 50
rckn0 ckns ckn0 50
vrst0 rsts0 0 pwl(0 0 {t0+0*tm/8} 0 {t0+0*tm/8+100p} {vdd})
rrst0 rsts0 rstb0 50
xpg0 vdp 0 ckp0 ckn0 rstb0 run0 fc0 p0l0 p0l1 p0l2 p0l3 p0l4 p0l5 p0l6 p0l7 apus_pgen
xct0 vdp 0 fc0 rstb0 run0 apus_ctl
xld0 0 vcm p0l0 p0l1 p0l2 p0l3 p0l4 p0l5 p0l6 p0l7 pgen_line_eq
* copy 1: release at t0 + 1/8 master period
rckp1 ckps ckp1 50
rckn1 ckns ckn1 50
vrst1 rsts1 0 pwl(0 0 {t0+1*tm/8} 0 {t0+1*tm/8+100p} {vdd})
rrst1 rsts1 rstb1 50
xpg1 vdp 0 ckp1 ckn1 rstb1 run1 fc1 p1l0 p1l1 p1l2 p1l3 p1l4 p1l5 p1l6 p1l7 apus_pgen
xct1 vdp 0 fc1 rstb1 run1 apus_ctl
xld1 0 vcm p1l0 p1l1 p1l2 p1l3 p1l4 p1l5 p1l6 p1l7 pgen_line_eq
* copy 2: release at t0 + 2/8 master period
rckp2 ckps ckp2 50
rckn2 ckns ckn2 50
vrst2 rsts2 0 pwl(0 0 {t0+2*tm/8} 0 {t0+2*tm/8+100p} {vdd})
rrst2 rsts2 rstb2 50
xpg2 vdp 0 ckp2 ckn2 rstb2 run2 fc2 p2l0 p2l1 p2l2 p2l3 p2l4 p2l5 p2l6 p2l7 apus_pgen
xct2 vdp 0 fc2 rstb2 run2 apus_ctl
xld2 0 vcm p2l0 p2l1 p2l2 p2l3 p2l4 p2l5 p2l6 p2l7 pgen_line_eq
* copy 3: release at t0 + 3/8 master period
rckp3 ckps ckp3 50
rckn3 ckns ckn3 50
vrst3 rsts3 0 pwl(0 0 {t0+3*tm/8} 0 {t0+3*tm/8+100p} {vdd})
rrst3 rsts3 rstb3 50
xpg3 vdp 0 ckp3 ckn3 rstb3 run3 fc3 p3l0 p3l1 p3l2 p3l3 p3l4 p3l5 p3l6 p3l7 apus_pgen
xct3 vdp 0 fc3 rstb3 run3 apus_ctl
xld3 0 vcm p3l0 p3l1 p3l2 p3l3 p3l4 p3l5 p3l6 p3l7 pgen_line_eq
* copy 4: release at t0 + 4/8 master period
rckp4 ckps ckp4 50
rckn4 ckns ckn4 50
vrst4 rsts4 0 pwl(0 0 {t0+4*tm/8} 0 {t0+4*tm/8+100p} {vdd})
rrst4 rsts4 rstb4 50
xpg4 vdp 0 ckp4 ckn4 rstb4 run4 fc4 p4l0 p4l1 p4l2 p4l3 p4l4 p4l5 p4l6 p4l7 apus_pgen
xct4 vdp 0 fc4 rstb4 run4 apus_ctl
xld4 0 vcm p4l0 p4l1 p4l2 p4l3 p4l4 p4l5 p4l6 p4l7 pgen_line_eq
* copy 5: release at t0 + 5/8 master period
rckp5 ckps ckp5 50
rckn5 ckns ckn5 50
vrst5 rsts5 0 pwl(0 0 {t0+5*tm/8} 0 {t0+5*tm/8+100p} {vdd})
rrst5 rsts5 rstb5 50
xpg5 vdp 0 ckp5 ckn5 rstb5 run5 fc5 p5l0 p5l1 p5l2 p5l3 p5l4 p5l5 p5l6 p5l7 apus_pgen
xct5 vdp 0 fc5 rstb5 run5 apus_ctl
xld5 0 vcm p5l0 p5l1 p5l2 p5l3 p5l4 p5l5 p5l6 p5l7 pgen_line_eq
* copy 6: release at t0 + 6/8 master period
rckp6 ckps ckp6 50
rckn6 ckns ckn6 50
vrst6 rsts6 0 pwl(0 0 {t0+6*tm/8} 0 {t0+6*tm/8+100p} {vdd})
rrst6 rsts6 rstb6 50
xpg6 vdp 0 ckp6 ckn6 rstb6 run6 fc6 p6l0 p6l1 p6l2 p6l3 p6l4 p6l5 p6l6 p6l7 apus_pgen
xct6 vdp 0 fc6 rstb6 run6 apus_ctl
xld6 0 vcm p6l0 p6l1 p6l2 p6l3 p6l4 p6l5 p6l6 p6l7 pgen_line_eq
* copy 7: release at t0 + 7/8 master period
rckp7 ckps ckp7 50
rckn7 ckns ckn7 50
vrst7 rsts7 0 pwl(0 0 {t0+7*tm/8} 0 {t0+7*tm/8+100p} {vdd})
rrst7 rsts7 rstb7 50
xpg7 vdp 0 ckp7 ckn7 rstb7 run7 fc7 p7l0 p7l1 p7l2 p7l3 p7l4 p7l5 p7l6 p7l7 apus_pgen
xct7 vdp 0 fc7 rstb7 run7 apus_ctl
xld7 0 vcm p7l0 p7l1 p7l2 p7l3 p7l4 p7l5 p7l6 p7l7 pgen_line_eq

.save v(p0l0) v(p0l1) v(p0l2) v(p0l3) v(p0l4) v(p0l5) v(p0l6) v(p0l7) v(p1l0) v(p1l1) v(p1l2) v(p1l3) v(p1l4) v(p1l5) v(p1l6) v(p1l7) v(p2l0) v(p2l1) v(p2l2) v(p2l3) v(p2l4) v(p2l5) v(p2l6) v(p2l7) v(p3l0) v(p3l1) v(p3l2) v(p3l3) v(p3l4) v(p3l5) v(p3l6) v(p3l7) v(p4l0) v(p4l1) v(p4l2) v(p4l3) v(p4l4) v(p4l5) v(p4l6) v(p4l7) v(p5l0) v(p5l1) v(p5l2) v(p5l3) v(p5l4) v(p5l5) v(p5l6) v(p5l7) v(p6l0) v(p6l1) v(p6l2) v(p6l3) v(p6l4) v(p6l5) v(p6l6) v(p6l7) v(p7l0) v(p7l1) v(p7l2) v(p7l3) v(p7l4) v(p7l5) v(p7l6) v(p7l7) v(pfc)

* parameters made visible to the control script
vpfc pfc 0 {fc}
vpt0 pt0 0 {t0}
.save v(pt0) v(vdp)

.tran 5p {tstop}

.control
run
let fcv = v(pfc)[0]
let tm = 0.25/fcv
let t0 = v(pt0)[0]
let vh = v(vdp)[0]/2
let fails = 0
foreach i 0 1 2 3 4 5 6 7
  let ok = 1
  let trl = t0 + $i*tm/8
  * first pulse of each line after release: about half a master period long, repeating one
  * carrier period later
  foreach k 0 1 2 3 4 5 6 7
    meas tran f{$i}_$k when v(p{$i}l$k)=$&vh rise=1 td=$&trl
    let t_r = f{$i}_$k
    meas tran d{$i}_$k when v(p{$i}l$k)=$&vh fall=1 td=$&t_r
    let t_f = d{$i}_$k
    meas tran n{$i}_$k when v(p{$i}l$k)=$&vh rise=1 td=$&t_f
    let t_n = n{$i}_$k
    let hi = t_f - t_r
    let per = t_n - t_r
    if abs(hi - tm/2) > tm/4
      let ok = 0
    end
    if abs(per - 4*tm) > 0.1*tm
      let ok = 0
    end
  end
  * order of the first rises: each L(k+1) half a master period after Lk, except one wrap (3.5
  * master periods back) just before the first phase, which must be even (a whole window pair)
  let wraps = 0
  let start = -1
  let fnext = f{$i}_0
  foreach k 7 6 5 4 3 2 1 0
    let fk = f{$i}_$k
    let d = fnext - fk
    let kk = $k
    if abs(d - tm/2) > tm/4
      if abs(d + 3.5*tm) < tm/4
        let wraps = wraps + 1
        let start = kk + 1 - 8*floor((kk + 1)/8)
      else
        let ok = 0
      end
    end
    let fnext = fk
  end
  if wraps <> 1
    let ok = 0
  end
  if start - 2*floor(start/2) <> 0
    let ok = 0
  end
  echo "release{$i}_first_phase = $&start"
  echo "release{$i}_in_order = $&ok"
  if ok < 0.5
    let fails = fails + 1
  end
end
let reset_fails = fails
echo "reset_fails = $&reset_fails"
.endc
.end
