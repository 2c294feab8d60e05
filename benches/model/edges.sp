LOGAB model bench: one short pulse of the transistor channel for the fit's edges and supplies
* A template: meas/bench_model.py fills in the fields between at signs and runs it in the run folder.
* The logic lines are pulse sources against vss with 1 ns edges at the sequencer's offsets
* for two-tick phases and a two-tick gap (in ticks from @T0@ s), each through the kit's
* buffer as in the co-simulated benches: short_en low @SHORT_A@..@SHORT_B@, cc
* @CC_A@..@CC_B@, cath_en @CATH_A@..@CATH_B@, ca @CA_A@..@CA_B@, anod_en
* @ANOD_A@..@ANOD_B@, code 15. The channel idles with the electrode shorted before.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/logab_channel.sp
.include @ROOT@/benches/common/supplies.inc
.include @ROOT@/benches/common/drivers.inc
.param tck=10u tr=1n t0=@T0@
vshort bshort   vss pwl(0 {vlogic} {t0+@SHORT_A@*tck} {vlogic} {t0+@SHORT_A@*tck+tr} 0 {t0+@SHORT_B@*tck} 0 {t0+@SHORT_B@*tck+tr} {vlogic})
vcc    bcc      vss pwl(0 0 {t0+@CC_A@*tck} 0 {t0+@CC_A@*tck+tr} {vlogic} {t0+@CC_B@*tck} {vlogic} {t0+@CC_B@*tck+tr} 0)
vcath  bcath    vss pwl(0 0 {t0+@CATH_A@*tck} 0 {t0+@CATH_A@*tck+tr} {vlogic} {t0+@CATH_B@*tck} {vlogic} {t0+@CATH_B@*tck+tr} 0)
vca    bca      vss pwl(0 0 {t0+@CA_A@*tck} 0 {t0+@CA_A@*tck+tr} {vlogic} {t0+@CA_B@*tck} {vlogic} {t0+@CA_B@*tck+tr} 0)
vanod  banod    vss pwl(0 0 {t0+@ANOD_A@*tck} 0 {t0+@ANOD_A@*tck+tr} {vlogic} {t0+@ANOD_B@*tck} {vlogic} {t0+@ANOD_B@*tck+tr} 0)
vgrp   bgrp     vss {vlogic}
XDRV vddl vss cath_en anod_en short_en ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0
+ bcath banod bshort bca bca bca bca bcc bcc bcc bcc logab_line_drivers
XGRP vddl vss grp2 grp3 grp4 bgrp bgrp bgrp logab_group_drivers
vret ret 0 0
X1 vdd vss ret ret vddl iref elec cath_en anod_en short_en ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0
+ grp2 grp3 grp4 logab_channel
* latches as the lines start: short_en and the groups high, both enables low
* The latch nodes are held by .ic through the operating point and let go at the first step.
* As .nodeset they were lost in gmin stepping, whose large gmin leaves the weak latches
* without gain, and at fast_hot the compare run's operating point then failed every
* stepping method.
.ic v(x1.xdrv.xha_x)=0 v(x1.xdrv.xha_xb)={vdd}
.ic v(x1.xdrv.xlc_x)={-vdd} v(x1.xdrv.xlc_xb)=0
.ic v(x1.xdrv.xhs_x)={vdd} v(x1.xdrv.xhs_xb)=0
.ic v(x1.xdrv.xls_x)=0 v(x1.xdrv.xls_xb)={-vdd}
.ic v(x1.xdrv.xhg2_x)={vdd} v(x1.xdrv.xhg2_xb)=0
.ic v(x1.xdrv.xlg2_x)=0 v(x1.xdrv.xlg2_xb)={-vdd}
.ic v(x1.xdrv.xhg3_x)={vdd} v(x1.xdrv.xhg3_xb)=0
.ic v(x1.xdrv.xlg3_x)=0 v(x1.xdrv.xlg3_xb)={-vdd}
.ic v(x1.xdrv.xhg4_x)={vdd} v(x1.xdrv.xhg4_xb)=0
.ic v(x1.xdrv.xlg4_x)=0 v(x1.xdrv.xlg4_xb)={-vdd}
.ic v(elec)=0 v(ea)=0 v(ecap)=0
.save i(vsense) i(vdd) i(vl) v(iref) v(vss) v(vdd) v(cath_en) v(anod_en)
* at reltol 1e-3 the 1 ns source edges stopped this run with 'timestep too small' at tt
.option reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 0.1u @TSTOP@ 0 0.5u
let iload = i(vsense)
let ivdd = i(vdd)
let ivl = i(vl)
let viref = v(iref) - v(vss)
let cath = v(cath_en) - v(vss)
let anod = v(anod_en) - v(vss)
wrdata @OUT@ iload ivdd ivl viref cath anod
.endc
.end
