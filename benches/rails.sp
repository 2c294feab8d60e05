LOGAB rails: full-scale current of both polarities at rails of 1.35, 1.5 and 1.65 V
* Four equal channels, each on its own rails around ground (+/-1.35, +/-1.5, +/-1.65 V
* and the corner's own +/-{vdd}), vddl = vss + vlogic following its vss, each with its
* own 5 uA reference and electrode (10 kOhm + 0.1 uF from 0 V), at the corner's process
* and temperature. Code 15; the control lines are pulse sources against each channel's
* vss, each through a kit buffer: short off at 5 us, cathodic 10..110 us, anodic
* 130..230 us.
* meas/bench_rails.py turns rails.dat into ifs_*_ua at each rail and fs_change_pct.
.include ../ip/logab_channel.sp
.option method=gear reltol=1e-3
.param tr=1n
.subckt rails_fixture vdd vss vddl iref elec cath_en anod_en short_en b ecap vrail=1.5
vdd  vdd 0 {vrail}
vss  vss 0 {-vrail}
vl   vddl vss {vlogic}
iref vdd irefp 5u
rrefp irefp iref 10k
vsense elec ea 0
rtis ea ecap 10k
cdl  ecap 0 0.1u
vcath bcath vss pulse(0 {vlogic} 10u  {tr} {tr} 100u 1)
vanod banod vss pulse(0 {vlogic} 130u {tr} {tr} 100u 1)
vshrt bshort vss pulse({vlogic} 0 5u   {tr} {tr} 230u 1)
* the enables through the kit's buffers, as the logic drives them
XBCATH  cath_en  bcath  vddl vss sg13g2_buf_1
XBANOD  anod_en  banod  vddl vss sg13g2_buf_1
XBSHORT short_en bshort vddl vss sg13g2_buf_1
vb    b vss {vlogic}
X1 vdd vss 0 0 vddl iref elec cath_en anod_en short_en b b b b b b b b b b b logab_channel
.ends rails_fixture
XR1 vdd1 vss1 vddl1 iref1 elec1 cath1 anod1 short1 b1 ecap1 rails_fixture vrail=1.35
XR2 vdd2 vss2 vddl2 iref2 elec2 cath2 anod2 short2 b2 ecap2 rails_fixture vrail=1.5
XR3 vdd3 vss3 vddl3 iref3 elec3 cath3 anod3 short3 b3 ecap3 rails_fixture vrail=1.65
XR4 vdd4 vss4 vddl4 iref4 elec4 cath4 anod4 short4 b4 ecap4 rails_fixture vrail={vdd}
.ic v(elec1)=0 v(ecap1)=0 v(elec2)=0 v(ecap2)=0 v(elec3)=0 v(ecap3)=0 v(elec4)=0 v(ecap4)=0
* each channel's switch drive held through the operating point as its lines start
* (phases off, short on, groups on; design note 35)
.ic v(xr1.x1.xdrv.xha_x)=0 v(xr1.x1.xdrv.xha_xb)=1.35 v(xr1.x1.xdrv.xlc_x)=-1.35 v(xr1.x1.xdrv.xlc_xb)=0
.ic v(xr1.x1.xdrv.xhs_x)=1.35 v(xr1.x1.xdrv.xhs_xb)=0 v(xr1.x1.xdrv.xls_x)=0 v(xr1.x1.xdrv.xls_xb)=-1.35
.ic v(xr1.x1.xdrv.xhg2_x)=1.35 v(xr1.x1.xdrv.xhg2_xb)=0 v(xr1.x1.xdrv.xlg2_x)=0 v(xr1.x1.xdrv.xlg2_xb)=-1.35
.ic v(xr1.x1.xdrv.xhg3_x)=1.35 v(xr1.x1.xdrv.xhg3_xb)=0 v(xr1.x1.xdrv.xlg3_x)=0 v(xr1.x1.xdrv.xlg3_xb)=-1.35
.ic v(xr1.x1.xdrv.xhg4_x)=1.35 v(xr1.x1.xdrv.xhg4_xb)=0 v(xr1.x1.xdrv.xlg4_x)=0 v(xr1.x1.xdrv.xlg4_xb)=-1.35
.ic v(xr2.x1.xdrv.xha_x)=0 v(xr2.x1.xdrv.xha_xb)=1.5 v(xr2.x1.xdrv.xlc_x)=-1.5 v(xr2.x1.xdrv.xlc_xb)=0
.ic v(xr2.x1.xdrv.xhs_x)=1.5 v(xr2.x1.xdrv.xhs_xb)=0 v(xr2.x1.xdrv.xls_x)=0 v(xr2.x1.xdrv.xls_xb)=-1.5
.ic v(xr2.x1.xdrv.xhg2_x)=1.5 v(xr2.x1.xdrv.xhg2_xb)=0 v(xr2.x1.xdrv.xlg2_x)=0 v(xr2.x1.xdrv.xlg2_xb)=-1.5
.ic v(xr2.x1.xdrv.xhg3_x)=1.5 v(xr2.x1.xdrv.xhg3_xb)=0 v(xr2.x1.xdrv.xlg3_x)=0 v(xr2.x1.xdrv.xlg3_xb)=-1.5
.ic v(xr2.x1.xdrv.xhg4_x)=1.5 v(xr2.x1.xdrv.xhg4_xb)=0 v(xr2.x1.xdrv.xlg4_x)=0 v(xr2.x1.xdrv.xlg4_xb)=-1.5
.ic v(xr3.x1.xdrv.xha_x)=0 v(xr3.x1.xdrv.xha_xb)=1.65 v(xr3.x1.xdrv.xlc_x)=-1.65 v(xr3.x1.xdrv.xlc_xb)=0
.ic v(xr3.x1.xdrv.xhs_x)=1.65 v(xr3.x1.xdrv.xhs_xb)=0 v(xr3.x1.xdrv.xls_x)=0 v(xr3.x1.xdrv.xls_xb)=-1.65
.ic v(xr3.x1.xdrv.xhg2_x)=1.65 v(xr3.x1.xdrv.xhg2_xb)=0 v(xr3.x1.xdrv.xlg2_x)=0 v(xr3.x1.xdrv.xlg2_xb)=-1.65
.ic v(xr3.x1.xdrv.xhg3_x)=1.65 v(xr3.x1.xdrv.xhg3_xb)=0 v(xr3.x1.xdrv.xlg3_x)=0 v(xr3.x1.xdrv.xlg3_xb)=-1.65
.ic v(xr3.x1.xdrv.xhg4_x)=1.65 v(xr3.x1.xdrv.xhg4_xb)=0 v(xr3.x1.xdrv.xlg4_x)=0 v(xr3.x1.xdrv.xlg4_xb)=-1.65
.ic v(xr4.x1.xdrv.xha_x)=0 v(xr4.x1.xdrv.xha_xb)={vdd} v(xr4.x1.xdrv.xlc_x)={-vdd} v(xr4.x1.xdrv.xlc_xb)=0
.ic v(xr4.x1.xdrv.xhs_x)={vdd} v(xr4.x1.xdrv.xhs_xb)=0 v(xr4.x1.xdrv.xls_x)=0 v(xr4.x1.xdrv.xls_xb)={-vdd}
.ic v(xr4.x1.xdrv.xhg2_x)={vdd} v(xr4.x1.xdrv.xhg2_xb)=0 v(xr4.x1.xdrv.xlg2_x)=0 v(xr4.x1.xdrv.xlg2_xb)={-vdd}
.ic v(xr4.x1.xdrv.xhg3_x)={vdd} v(xr4.x1.xdrv.xhg3_xb)=0 v(xr4.x1.xdrv.xlg3_x)=0 v(xr4.x1.xdrv.xlg3_xb)={-vdd}
.ic v(xr4.x1.xdrv.xhg4_x)={vdd} v(xr4.x1.xdrv.xhg4_xb)=0 v(xr4.x1.xdrv.xlg4_x)=0 v(xr4.x1.xdrv.xlg4_xb)={-vdd}
.save i(v.xr1.vsense) i(v.xr2.vsense) i(v.xr3.vsense) i(v.xr4.vsense) v(cath1) v(vss1) v(anod1) v(ecap1)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
* trtol 1, as ngspice takes in the co-simulated decks: at the default 7 a level shifter's
* flip at the short switch's turn-off stopped with 'timestep too small' (design note 44)
option trtol=1
tran 0.1u 250u 0 0.5u
let vcap0 = v(ecap1)[0] * 1e6
echo "vcap_t0_uv = $&vcap0"
let i135 = i(v.xr1.vsense)
let i150 = i(v.xr2.vsense)
let i165 = i(v.xr3.vsense)
let icorner = i(v.xr4.vsense)
let cath = v(cath1) - v(vss1)
let anod = v(anod1) - v(vss1)
wrdata rails.dat i135 i150 i165 icorner cath anod
.endc
.end
