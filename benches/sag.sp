LOGAB sag: the pulse bench's sequence while the inductive link sags and recovers
* Four equal channels, each on its own rails, run by one sequencer (d_cosim) through
* its own bridges referenced to its own vss, so each channel's logic levels follow its
* rail (design review R2). Each channel has its own 5 uA reference (fed from its own
* vdd through 10 kOhm, as benches/common/supplies.inc) and its own electrode
* (10 kOhm + 0.1 uF from 0 V). The sequence is the pulse bench's: code 15, 100 us
* phases, 20 us gap (+t_phase=10 +t_gap=2), cathodic first; the phases run
* 55..155 us (cathodic) and 175..275 us (anodic), short_en rises at 285 us; the run
* stops at 292 us, past the anodic window widened by the 8 us guard (283 us).
* Rails, symmetric about the return, vddl = vss + vlogic following vss:
*   channel 1  step down  +/-1.65 V, stepping to +/-1.35 V in the gap (164.5..165.5 us)
*   channel 2  step up    +/-1.35 V, stepping to +/-1.65 V in the gap
*   channel 3  droop      +/-1.65 V at the cathodic start falling linearly to
*                         +/-1.35 V at the anodic end (1.36 V/ms on each rail)
*   channel 4  recovery   the reverse: +/-1.35 V rising to +/-1.65 V
* The 1 us step is a rectified link's rail when a frame's carrier drops or comes back
* (the storage capacitor holds it no faster than that); it sits in the middle of the
* gap, 9.5 us before the anodic phase and while DAC_A's code is already up, so the
* anodic mirror's input must settle again across the step. The corner sets process
* and temperature; its own vdd is not used (the rails bench covers static rails).
* meas/bench_sag.py turns sag.dat into each channel's phase charges and the net charge
* left on the electrode (gap included) and prints the worst imbalance.
.include ../ip/logab_channel.sp
.param tstart=42u
.param tg=164.5u tstep=1u
.param tc0=55u ta1=275u
* ---- rails (channel 1 carries the sequencer's clock, reset and start lines) ----------
vdd  vdd  0 pwl(0 1.65 {tg} 1.65 {tg+tstep} 1.35)
vss  vss  0 pwl(0 -1.65 {tg} -1.65 {tg+tstep} -1.35)
vdd2 vdd2 0 pwl(0 1.35 {tg} 1.35 {tg+tstep} 1.65)
vss2 vss2 0 pwl(0 -1.35 {tg} -1.35 {tg+tstep} -1.65)
vdd3 vdd3 0 pwl(0 1.65 {tc0} 1.65 {ta1} 1.35)
vss3 vss3 0 pwl(0 -1.65 {tc0} -1.65 {ta1} -1.35)
vdd4 vdd4 0 pwl(0 1.35 {tc0} 1.35 {ta1} 1.65)
vss4 vss4 0 pwl(0 -1.35 {tc0} -1.35 {ta1} -1.65)
vl   vddl  vss  {vlogic}
vl2  vddl2 vss2 {vlogic}
vl3  vddl3 vss3 {vlogic}
vl4  vddl4 vss4 {vlogic}
* ---- the sequencer, its bridges to channel 1 (benches/common/sequencer.inc) ----------
.include common/sequencer.inc
vstart start_a vss pwl(0 0 {tstart} 0 {tstart+0.01u} {vlogic} {tstart+20u} {vlogic} {tstart+20.01u} 0)
.model seq d_cosim simulation="ivlng" delay={tcq}
+     sim_args=["logab_cosim_top.vvp" "+code=15" "+t_phase=10" "+t_gap=2" "+t_short=500" "+cath_first=1"]
* ... and the same digital lines into channels 2..4, each against its own vss and
* through its own buffers on its own logic rail
aout2 [d_cath_en d_anod_en d_short_en d_ca3 d_ca2 d_ca1 d_ca0 d_cc3 d_cc2 d_cc1 d_cc0]
+     [%vd(bcath2 vss2) %vd(banod2 vss2) %vd(bshort2 vss2)
+      %vd(bca3_2 vss2) %vd(bca2_2 vss2) %vd(bca1_2 vss2) %vd(bca0_2 vss2)
+      %vd(bcc3_2 vss2) %vd(bcc2_2 vss2) %vd(bcc1_2 vss2) %vd(bcc0_2 vss2)] dbr
XDRV2 vddl2 vss2 cath_en2 anod_en2 short_en2 ca3_2 ca2_2 ca1_2 ca0_2 cc3_2 cc2_2 cc1_2 cc0_2
+ bcath2 banod2 bshort2 bca3_2 bca2_2 bca1_2 bca0_2 bcc3_2 bcc2_2 bcc1_2 bcc0_2 logab_line_drivers
aout3 [d_cath_en d_anod_en d_short_en d_ca3 d_ca2 d_ca1 d_ca0 d_cc3 d_cc2 d_cc1 d_cc0]
+     [%vd(bcath3 vss3) %vd(banod3 vss3) %vd(bshort3 vss3)
+      %vd(bca3_3 vss3) %vd(bca2_3 vss3) %vd(bca1_3 vss3) %vd(bca0_3 vss3)
+      %vd(bcc3_3 vss3) %vd(bcc2_3 vss3) %vd(bcc1_3 vss3) %vd(bcc0_3 vss3)] dbr
XDRV3 vddl3 vss3 cath_en3 anod_en3 short_en3 ca3_3 ca2_3 ca1_3 ca0_3 cc3_3 cc2_3 cc1_3 cc0_3
+ bcath3 banod3 bshort3 bca3_3 bca2_3 bca1_3 bca0_3 bcc3_3 bcc2_3 bcc1_3 bcc0_3 logab_line_drivers
aout4 [d_cath_en d_anod_en d_short_en d_ca3 d_ca2 d_ca1 d_ca0 d_cc3 d_cc2 d_cc1 d_cc0]
+     [%vd(bcath4 vss4) %vd(banod4 vss4) %vd(bshort4 vss4)
+      %vd(bca3_4 vss4) %vd(bca2_4 vss4) %vd(bca1_4 vss4) %vd(bca0_4 vss4)
+      %vd(bcc3_4 vss4) %vd(bcc2_4 vss4) %vd(bcc1_4 vss4) %vd(bcc0_4 vss4)] dbr
XDRV4 vddl4 vss4 cath_en4 anod_en4 short_en4 ca3_4 ca2_4 ca1_4 ca0_4 cc3_4 cc2_4 cc1_4 cc0_4
+ bcath4 banod4 bshort4 bca3_4 bca2_4 bca1_4 bca0_4 bcc3_4 bcc2_4 bcc1_4 bcc0_4 logab_line_drivers
* ---- four channels: reference, electrode, return at ground ---------------------------
.subckt sag_load vdd iref elec ecap
iref vdd irefp 5u
rrefp irefp iref 10k
vsense elec ea 0
rtis ea ecap 10k
cdl  ecap 0 0.1u
.ends sag_load
XL1 vdd  iref  elec  ecap  sag_load
XL2 vdd2 iref2 elec2 ecap2 sag_load
XL3 vdd3 iref3 elec3 ecap3 sag_load
XL4 vdd4 iref4 elec4 ecap4 sag_load
X1 vdd  vss  0 0 vddl  iref  elec  cath_en  anod_en  short_en
+  ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0 grp2 grp3 grp4 logab_channel
X2 vdd2 vss2 0 0 vddl2 iref2 elec2 cath_en2 anod_en2 short_en2
+  ca3_2 ca2_2 ca1_2 ca0_2 cc3_2 cc2_2 cc1_2 cc0_2 vddl2 vddl2 vddl2 logab_channel
X3 vdd3 vss3 0 0 vddl3 iref3 elec3 cath_en3 anod_en3 short_en3
+  ca3_3 ca2_3 ca1_3 ca0_3 cc3_3 cc2_3 cc1_3 cc0_3 vddl3 vddl3 vddl3 logab_channel
X4 vdd4 vss4 0 0 vddl4 iref4 elec4 cath_en4 anod_en4 short_en4
+  ca3_4 ca2_4 ca1_4 ca0_4 cc3_4 cc2_4 cc1_4 cc0_4 vddl4 vddl4 vddl4 logab_channel
.ic v(elec)=0 v(ecap)=0 v(elec2)=0 v(ecap2)=0 v(elec3)=0 v(ecap3)=0 v(elec4)=0 v(ecap4)=0
* each channel's switch drive held as the sequencer starts (every line low, the
* group lines of X2..X4 high) through the operating point (design note 35)
.ic v(x1.xdrv.xha_x)=0 v(x1.xdrv.xha_xb)=1.65 v(x1.xdrv.xlc_x)=-1.65 v(x1.xdrv.xlc_xb)=0
.ic v(x1.xdrv.xhs_x)=0 v(x1.xdrv.xhs_xb)=1.65 v(x1.xdrv.xls_x)=-1.65 v(x1.xdrv.xls_xb)=0
.ic v(x1.xdrv.xhg2_x)=0 v(x1.xdrv.xhg2_xb)=1.65 v(x1.xdrv.xlg2_x)=-1.65 v(x1.xdrv.xlg2_xb)=0
.ic v(x1.xdrv.xhg3_x)=0 v(x1.xdrv.xhg3_xb)=1.65 v(x1.xdrv.xlg3_x)=-1.65 v(x1.xdrv.xlg3_xb)=0
.ic v(x1.xdrv.xhg4_x)=0 v(x1.xdrv.xhg4_xb)=1.65 v(x1.xdrv.xlg4_x)=-1.65 v(x1.xdrv.xlg4_xb)=0
.ic v(x2.xdrv.xha_x)=0 v(x2.xdrv.xha_xb)=1.35 v(x2.xdrv.xlc_x)=-1.35 v(x2.xdrv.xlc_xb)=0
.ic v(x2.xdrv.xhs_x)=0 v(x2.xdrv.xhs_xb)=1.35 v(x2.xdrv.xls_x)=-1.35 v(x2.xdrv.xls_xb)=0
.ic v(x2.xdrv.xhg2_x)=1.35 v(x2.xdrv.xhg2_xb)=0 v(x2.xdrv.xlg2_x)=0 v(x2.xdrv.xlg2_xb)=-1.35
.ic v(x2.xdrv.xhg3_x)=1.35 v(x2.xdrv.xhg3_xb)=0 v(x2.xdrv.xlg3_x)=0 v(x2.xdrv.xlg3_xb)=-1.35
.ic v(x2.xdrv.xhg4_x)=1.35 v(x2.xdrv.xhg4_xb)=0 v(x2.xdrv.xlg4_x)=0 v(x2.xdrv.xlg4_xb)=-1.35
.ic v(x3.xdrv.xha_x)=0 v(x3.xdrv.xha_xb)=1.65 v(x3.xdrv.xlc_x)=-1.65 v(x3.xdrv.xlc_xb)=0
.ic v(x3.xdrv.xhs_x)=0 v(x3.xdrv.xhs_xb)=1.65 v(x3.xdrv.xls_x)=-1.65 v(x3.xdrv.xls_xb)=0
.ic v(x3.xdrv.xhg2_x)=1.65 v(x3.xdrv.xhg2_xb)=0 v(x3.xdrv.xlg2_x)=0 v(x3.xdrv.xlg2_xb)=-1.65
.ic v(x3.xdrv.xhg3_x)=1.65 v(x3.xdrv.xhg3_xb)=0 v(x3.xdrv.xlg3_x)=0 v(x3.xdrv.xlg3_xb)=-1.65
.ic v(x3.xdrv.xhg4_x)=1.65 v(x3.xdrv.xhg4_xb)=0 v(x3.xdrv.xlg4_x)=0 v(x3.xdrv.xlg4_xb)=-1.65
.ic v(x4.xdrv.xha_x)=0 v(x4.xdrv.xha_xb)=1.35 v(x4.xdrv.xlc_x)=-1.35 v(x4.xdrv.xlc_xb)=0
.ic v(x4.xdrv.xhs_x)=0 v(x4.xdrv.xhs_xb)=1.35 v(x4.xdrv.xls_x)=-1.35 v(x4.xdrv.xls_xb)=0
.ic v(x4.xdrv.xhg2_x)=1.35 v(x4.xdrv.xhg2_xb)=0 v(x4.xdrv.xlg2_x)=0 v(x4.xdrv.xlg2_xb)=-1.35
.ic v(x4.xdrv.xhg3_x)=1.35 v(x4.xdrv.xhg3_xb)=0 v(x4.xdrv.xlg3_x)=0 v(x4.xdrv.xlg3_xb)=-1.35
.ic v(x4.xdrv.xhg4_x)=1.35 v(x4.xdrv.xhg4_xb)=0 v(x4.xdrv.xlg4_x)=0 v(x4.xdrv.xlg4_xb)=-1.35
.save i(v.xl1.vsense) i(v.xl2.vsense) i(v.xl3.vsense) i(v.xl4.vsense)
.save v(ecap) v(ecap2) v(ecap3) v(ecap4) v(vdd) v(vss) v(vdd2) v(vss2) v(vdd3) v(vss3) v(vdd4) v(vss4)
.save v(cath_en) v(anod_en) v(short_en) v(cath_en4) v(vss4)
.control
set num_threads=1
shell ln -sf "$ROOT/build/rtl/logab_cosim_top.vvp" logab_cosim_top.vvp
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.1u 292u 0 0.5u
let vcap0 = v(ecap)[0] * 1e6
echo "vcap_t0_uv = $&vcap0"
let i1 = i(v.xl1.vsense)
let i2 = i(v.xl2.vsense)
let i3 = i(v.xl3.vsense)
let i4 = i(v.xl4.vsense)
let vc1 = v(ecap)
let vc2 = v(ecap2)
let vc3 = v(ecap3)
let vc4 = v(ecap4)
let r1 = v(vdd) - v(vss)
let r2 = v(vdd2) - v(vss2)
let r3 = v(vdd3) - v(vss3)
let r4 = v(vdd4) - v(vss4)
let cath = v(cath_en) - v(vss)
let anod = v(anod_en) - v(vss)
let short = v(short_en) - v(vss)
let cath4 = v(cath_en4) - v(vss4)
wrdata sag.dat i1 i2 i3 i4 vc1 vc2 vc3 vc4 r1 r2 r3 r4 cath anod short cath4
.endc
.end
