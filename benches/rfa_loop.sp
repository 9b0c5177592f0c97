* rfa_loop: loop-gain phase margin of the RF amplifier's shunt feedback, differential and
* common mode, loaded by the core (two apus_core_side, phase L0 on, and apus_hist), with the
* mixer bench's source: 100 ohm differential as two 50 ohm halves with a floating centre
* (1 Gohm to ground for the DC solution only).
* With the floating centre the source carries no common-mode current: the common-mode feedback
* factor is about 1 and the common-mode loop gain about ten times the differential one, so both
* modes are measured and pm_deg is the lower margin.
* The loop is broken in each half between the inverter output O and the feedback resistor
* (port FB of apus_rfa_half; apus_rfa ties FB to O) by Middlebrook's double injection: a 0 V
* source in series (voltage injection) and a 0 A source into FB (current injection), so the DC
* point is kept. Injections are equal on both halves (common mode) or opposite (differential).
*   Tv = -v(O)/v(FB) (voltage run), Ti = -i(O to FB)/i(into Rf) (current run),
*   T = (Tv Ti - 1)/(Tv + Ti + 2); margin = 180 + phase(T) at each downward unity crossing.
* A mode whose loop gain stays below unity at every frequency has no crossing: it prints
* *_crossings = 0 and its peak loop gain (the reason), and its margin is printed as 180.
* The bench fails (pm_deg = -999) if the loop gain is still above unity at the top of the sweep.
* the RF amplifier file holds apus_rfa_half, which apus_rfa is made of
.include $ROOT/spice/apus_rfa.spice
VDDR vddr 0 {vdd}
VDDB vddb 0 {vdd}
VDDL vddl 0 {vdd}
IIB vddb ibias 20u
XB vddb 0 ibias vcm vbp apus_bias
* the two halves of apus_rfa, each with its feedback loop opened at O/FB
XRP vddr 0 inp op fbp sp vcm vbp apus_rfa_half
XRN vddr 0 inn on fbn sn vcm vbp apus_rfa_half
VIP op fbp dc 0 ac {vp}
VIN on fbn dc 0 ac {vn}
IIP 0 fbp dc 0 ac {ip}
IIN 0 fbn dc 0 ac {in}
.param vp=1 vn=-1 ip=0 in=0
* core load, phase L0 high, the other seven low
XCP 0 sp vddl 0 0 0 0 0 0 0 hip hin hqp hqn dr vddl apus_core_side
XCN 0 sn vddl 0 0 0 0 0 0 0 hin hip hqn hqp dr vddl apus_core_side
XH 0 hip hin hqp hqn apus_hist
RH1 hip vcm 100Meg
RH2 hin vcm 100Meg
RH3 hqp vcm 100Meg
RH4 hqn vcm 100Meg
* source, no AC signal: 100 ohm differential, floating centre
VSP ep cen dc 0
VSN en cen dc 0
RSP ep inp 50
RSN en inn 50
RCEN cen 0 1G
* the core's held plates have no DC path: 10 Gohm from every node to ground (60 pA at 0.6 V)
.option rshunt=1e10
.control
* 1: differential, voltage injection
ac dec 40 10e3 100e9
let tv = -v(op)/v(fbp)
setplot
* 2: differential, current injection
alterparam vp=0
alterparam vn=0
alterparam ip=1
alterparam in=-1
reset
ac dec 40 10e3 100e9
let ti = -i(vip)/(i(vip)+1)
let t = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let tdm = t
* 3: common mode, voltage injection
alterparam vp=1
alterparam vn=1
alterparam ip=0
alterparam in=0
reset
ac dec 40 10e3 100e9
let tv = -v(op)/v(fbp)
* 4: common mode, current injection
alterparam vp=0
alterparam vn=0
alterparam ip=1
alterparam in=1
reset
ac dec 40 10e3 100e9
let ti = -i(vip)/(i(vip)+1)
let t = (ac3.tv*ti-1)/(ac3.tv+ti+2)
let tcm = t
let tdm = ac2.tdm
let f = real(frequency)
let npts = length(f)
let pm_deg = 180
let fails = 0
* scan each mode for downward unity crossings; the margin of a mode is the lowest over them
let ncr = vector(2)
let pmv = vector(2)
let ugv = vector(2)
let pkv = vector(2)
let lfv = vector(2)
foreach m 0 1
  if $m = 0
    let tt = tdm
  else
    let tt = tcm
  end
  let mag = db(tt)
  let ph = 180/pi*cph(tt)
  let ncross = 0
  let pmm = 180
  let ugf = 0
  let k = 1
  while k < npts
    if mag[k-1] >= 0 and mag[k] < 0
      let x = mag[k-1]/(mag[k-1]-mag[k])
      let fc = exp(ln(f[k-1])+x*(ln(f[k])-ln(f[k-1])))
      let pc = ph[k-1]+x*(ph[k]-ph[k-1])
      let pmc = 180+pc
      while pmc > 180
        let pmc = pmc-360
      end
      while pmc <= -180
        let pmc = pmc+360
      end
      if pmc < pmm
        let pmm = pmc
        let ugf = fc
      end
      let ncross = ncross+1
    end
    let k = k+1
  end
  if mag[npts-1] >= 0
    let fails = 1
  end
  let ncr[$m] = ncross
  let pmv[$m] = pmm
  let ugv[$m] = ugf
  let pkv[$m] = vecmax(mag)
  let lfv[$m] = mag[0]
  if pmm < pm_deg
    let pm_deg = pmm
  end
end
let dm_crossings = ncr[0]
let cm_crossings = ncr[1]
let dm_peak_db = pkv[0]
let cm_peak_db = pkv[1]
let dm_lowf_db = lfv[0]
let cm_lowf_db = lfv[1]
let pm_dm_deg = pmv[0]
let pm_cm_deg = pmv[1]
let ugf_dm_hz = ugv[0]
let ugf_cm_hz = ugv[1]
echo "dm_crossings = $&dm_crossings"
echo "dm_peak_db = $&dm_peak_db"
echo "dm_lowf_db = $&dm_lowf_db"
if dm_crossings > 0
  echo "ugf_dm_hz = $&ugf_dm_hz"
end
echo "pm_dm_deg = $&pm_dm_deg"
echo "cm_crossings = $&cm_crossings"
echo "cm_peak_db = $&cm_peak_db"
echo "cm_lowf_db = $&cm_lowf_db"
if cm_crossings > 0
  echo "ugf_cm_hz = $&ugf_cm_hz"
end
echo "pm_cm_deg = $&pm_cm_deg"
if fails > 0
  let pm_deg = -999
end
echo "pm_deg = $&pm_deg"
.endc
.end
