LOGAB residual: the pulse of the pulse bench, then the 5 ms shorting window
* Three equal channels run the same sequence from one sequencer, each into its own
* electrode (10 kOhm + 0.1 uF): X1 starts at 0 V, X2 at +3.75 mV and X3 at -3.75 mV,
* the charge a pulse leaves at the 5% imbalance limit (the review case of the dead
* shorting switch: a switch that never conducts must fail this row). residual_mv is the
* largest |voltage on the electrode capacitor| at the end of the 5 ms window.
* meas/bench_residual.py turns residual.dat and stress.dat into the figures.
* Time steps (CPU time, not the figures): the pulse runs at steps of at most 0.25 us
* (the pacer's corners, to 320 us), the quiet shorting window at up to 10 us; the clock
* stops after 32 periods (320 us, three ticks after short_en rises at 285 us): the
* sequencer then holds short_en high, as it would through the window and in idle, and
* the clock's 10 ns edges no longer cut the steps of the 5 ms tail. At tt this took the
* run from 250 s to 55 s of CPU with residual_mv 0.030096 -> 0.030092 mV
* (doc/design-notes.md).
.include ../ip/logab_channel.sp
.include common/supplies.inc
.param tstart=42u v0p=3.75m v0n=-3.75m
.include common/sequencer.inc
vstart start_a vss pwl(0 0 {tstart} 0 {tstart+0.01u} {vlogic} {tstart+20u} {vlogic} {tstart+20.01u} 0)
.model seq d_cosim simulation="ivlng" delay={tcq}
+     sim_args=["logab_cosim_top.vvp" "+code=15" "+t_phase=10" "+t_gap=2" "+t_short=500" "+cath_first=1"]
vret ret 0 0
vretd retd 0 0
X1 vdd vss ret retd vddl iref elec cath_en anod_en short_en ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0 grp2 grp3 grp4 logab_channel
.include common/latch_ic.inc
* the two channels whose electrodes start charged
iref2 vdd iref2p 5u
rref2 iref2p iref2 10k
vsense2 elec2 ea2 0
rtis2 ea2 ecap2 10k
cdl2 ecap2 0 0.1u
X2 vdd vss 0 0 vddl iref2 elec2 cath_en anod_en short_en ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0 grp2 grp3 grp4 logab_channel
iref3 vdd iref3p 5u
rref3 iref3p iref3 10k
vsense3 elec3 ea3 0
rtis3 ea3 ecap3 10k
cdl3 ecap3 0 0.1u
X3 vdd vss 0 0 vddl iref3 elec3 cath_en anod_en short_en ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0 grp2 grp3 grp4 logab_channel
* step pacer: a corner every 0.25 us from 0 to 320 us holds the pulse's steps short
vpace pace 0 pulse(0 1 0 0.25u 0.25u 0 0.5u 640)
rpace pace 0 1meg
.ic v(elec)=0 v(ea)=0 v(ecap)=0 v(elec2)={v0p} v(ea2)={v0p} v(ecap2)={v0p} v(elec3)={v0n} v(ea3)={v0n} v(ecap3)={v0n}
* X2's and X3's switch drive as X1's (common/latch_ic.inc)
.ic v(x2.xdrv.xha_x)=0 v(x2.xdrv.xha_xb)={vdd} v(x2.xdrv.xlc_x)={-vdd} v(x2.xdrv.xlc_xb)=0
.ic v(x2.xdrv.xhs_x)=0 v(x2.xdrv.xhs_xb)={vdd} v(x2.xdrv.xls_x)={-vdd} v(x2.xdrv.xls_xb)=0
.ic v(x2.xdrv.xhg2_x)=0 v(x2.xdrv.xhg2_xb)={vdd} v(x2.xdrv.xlg2_x)={-vdd} v(x2.xdrv.xlg2_xb)=0
.ic v(x2.xdrv.xhg3_x)=0 v(x2.xdrv.xhg3_xb)={vdd} v(x2.xdrv.xlg3_x)={-vdd} v(x2.xdrv.xlg3_xb)=0
.ic v(x2.xdrv.xhg4_x)=0 v(x2.xdrv.xhg4_xb)={vdd} v(x2.xdrv.xlg4_x)={-vdd} v(x2.xdrv.xlg4_xb)=0
.ic v(x3.xdrv.xha_x)=0 v(x3.xdrv.xha_xb)={vdd} v(x3.xdrv.xlc_x)={-vdd} v(x3.xdrv.xlc_xb)=0
.ic v(x3.xdrv.xhs_x)=0 v(x3.xdrv.xhs_xb)={vdd} v(x3.xdrv.xls_x)={-vdd} v(x3.xdrv.xls_xb)=0
.ic v(x3.xdrv.xhg2_x)=0 v(x3.xdrv.xhg2_xb)={vdd} v(x3.xdrv.xlg2_x)={-vdd} v(x3.xdrv.xlg2_xb)=0
.ic v(x3.xdrv.xhg3_x)=0 v(x3.xdrv.xhg3_xb)={vdd} v(x3.xdrv.xlg3_x)={-vdd} v(x3.xdrv.xlg3_xb)=0
.ic v(x3.xdrv.xhg4_x)=0 v(x3.xdrv.xhg4_xb)={vdd} v(x3.xdrv.xlg4_x)={-vdd} v(x3.xdrv.xlg4_xb)=0
.save i(vsense) i(vret) i(vdd) i(vss) i(vl) v(ecap) v(ecap2) v(ecap3) v(busy)
.control
set num_threads=1
shell ln -sf "$ROOT/build/rtl/logab_cosim_top.vvp" logab_cosim_top.vvp
set wr_singlescale
set wr_vecnames
option numdgt=10
.include common/save_x1.inc
* the clock (common/sequencer.inc) runs 32 periods, then holds high; every other
* coefficient of its pulse is kept
let clk = @vclk[pulse]
let clk32 = vector(8)
let clk32[0] = clk[0]
let clk32[1] = clk[1]
let clk32[2] = clk[2]
let clk32[3] = clk[3]
let clk32[4] = clk[4]
let clk32[5] = clk[5]
let clk32[6] = clk[6]
let clk32[7] = 32
alter @vclk[pulse] = clk32
tran 0.1u 5.35m 0 10u
let vcap0 = v(ecap)[0] * 1e6
echo "vcap_t0_uv = $&vcap0"
let iload = i(vsense)
let iret = i(vret)
let ivdd = i(vdd)
let ivss = i(vss)
let ivl = i(vl)
let vvdd = v(vdd)
let vvl = v(vddl) - v(vss)
let vcap = v(ecap)
let velec = v(elec)
let vcap2 = v(ecap2)
let vcap3 = v(ecap3)
let cath = v(cath_en) - v(vss)
let anod = v(anod_en) - v(vss)
let short = v(short_en) - v(vss)
let lca3 = v(ca3) - v(vss)
let lca2 = v(ca2) - v(vss)
let lca1 = v(ca1) - v(vss)
let lca0 = v(ca0) - v(vss)
let lcc3 = v(cc3) - v(vss)
let lcc2 = v(cc2) - v(vss)
let lcc1 = v(cc1) - v(vss)
let lcc0 = v(cc0) - v(vss)
wrdata residual.dat iload iret ivdd ivss ivl vvdd vvl vcap velec vcap2 vcap3 cath anod short lca3 lca2 lca1 lca0 lcc3 lcc2 lcc1 lcc0
unset wr_singlescale
wrdata stress.dat all
.endc
.end
