startup: supply ramp of the whole circuit, core common mode settling
* The second review of the plan, case 4: the history nodes charge only through the core while the
* phases run, so the whole circuit runs here with every capacitor connected and discharged at the
* start (no .ic): VDD ramps from 0 in 100 ns, the master clock runs from the start, RSTB is
* released 100 ns after the ramp ends. measure.startup takes settle_ns from the slowest of the
* RFA outputs, SP, SN, VCM and the four history nodes: the time after the start of the ramp from
* which each node's carrier-period mean stays within 5 mV of its final value (the mean of the last
* carrier period). fc = 100 MHz is the slowest case: the switched-capacitor path from SP/SN to the
* history nodes has its highest resistance at the lowest fc.
.include $ROOT/spice/apus_top.spice
.param fc=100e6
* the run ends at 700 ns, 300 ns after the slowest node's 400 ns at ss_hot (run lead_su_ssh, the
* RF amplifier's common-mode loop; 760 ns before it, with a 1.2 us run): measure.settle wants every
* node within 5 mV over the last quarter (175 ns) and gives no figure otherwise, so a node still
* settling at the end voids the run and never passes by the run's end
.param tramp=100n trst=200n tstop=700n
.param tck={1/(4*fc)} tedge=25p
.csparam fcv={fc}
.csparam trampv={tramp}
.csparam tstopv={tstop}
VDD vdd 0 pwl(0 0 {tramp} {vdd})
* the bias current source follows the supply (a reference that starts with it)
IIB vdd ibias pwl(0 0 {tramp} 20u)
* RF source at rest: two 50 ohm halves, floating centre (1 Gohm for DC)
RCTR ctr 0 1G
RSP ctr rfp 50
RSN ctr rfn 50
* master clock at 4 fc, rail to rail once the supply is up, 25 ps edges, through 50 ohm each
VCKP ckp0 0 pulse(0 {vdd} {tck/4} {tedge} {tedge} {tck/2-tedge} {tck})
VCKN ckn0 0 pulse({vdd} 0 {tck/4} {tedge} {tedge} {tck/2-tedge} {tck})
RCKP ckp0 ckp 50
RCKN ckn0 ckn 50
VRST rst0 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})
RRST rst0 rstb 50
* mode pin EQ high (equal shares), tied to the ramping supply
XT vdd 0 rfp rfn ckp ckn ibias rstb vdd ip in qp qn apus_top
CLIP ip 0 1p
CLIN in 0 1p
CLQP qp 0 1p
CLQN qn 0 1p
.save v(xt.vcm) v(xt.sp) v(xt.sn) v(xt.hip) v(xt.hin) v(xt.hqp) v(xt.hqn)
.save v(xt.xrfa.op) v(xt.xrfa.on)
.tran {1/(16*fc)} {tstop} 0 {1/(16*fc)} uic
.control
run
write startup.raw
echo "fc=$&fcv tramp=$&trampv tstop=$&tstopv" > startup.par
* CPU seconds and accepted time points of the transient, for the record of runs
rusage trantime tranpoints
.endc
.end
