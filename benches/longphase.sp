LOGAB long phase: one cathodic-first pulse at code 15 and x10 with the longest phases the register accepts
.include ../ip/logab_channel.sp
.include common/supplies.inc
.ic v(elec)=0 v(ea)=0 v(ecap)=0
.save i(vsense) i(vret) i(vdd) i(vss) i(vl) v(ecap) v(vdd) v(vss) v(vddl) v(iref)
.save v(cath_en) v(anod_en) v(short_en) v(ca3) v(ca2) v(ca1) v(ca0) v(cc3) v(cc2) v(cc1) v(cc0)
.save v(x1.pout_b1) v(x1.pout_b2) v(x1.pout_b3) v(x1.pout_b4) v(x1.pdump_b1) v(x1.pdump_b2) v(x1.pdump_b3) v(x1.pdump_b4)
.save v(x1.nout1) v(x1.nout2) v(x1.nout3) v(x1.nout4) v(x1.ndump1) v(x1.ndump2) v(x1.ndump3) v(x1.ndump4) v(x1.shortg)
.param tstart=42u
.include common/sequencer.inc
vstart start_a vss pwl(0 0 {tstart} 0 {tstart+0.01u} {vlogic} {tstart+20u} {vlogic} {tstart+20.01u} 0)
.model seq d_cosim simulation="ivlng" delay={tcq}
+     sim_args=["logab_cosim_top.vvp" "+code=15" "+t_phase=32" "+t_gap=2" "+t_short=500" "+cath_first=1"]
* the return: a 0 V source reads the short switch's current
vret ret 0 0
vretd retd 0 0
X1 vdd vss ret retd vddl iref elec cath_en anod_en short_en ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0 grp2 grp3 grp4 logab_channel
.include common/latch_ic.inc
.control
set num_threads=1
shell ln -sf "$ROOT/build/rtl/logab_cosim_top.vvp" logab_cosim_top.vvp
set wr_singlescale
set wr_vecnames
option numdgt=10

tran 0.1u 740u 0 0.5u
let vcap0 = v(ecap)[0] * 1e6
echo "vcap_t0_uv = $&vcap0"
let iload = i(vsense)
let iret = i(vret)
let ivdd = i(vdd)
let ivss = i(vss)
let ivl = i(vl)
let viref = v(iref)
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
let vcap = v(ecap)
let vvdd = v(vdd)
let vvss = v(vss)
let pout_b1 = v(x1.pout_b1)
let pout_b2 = v(x1.pout_b2)
let pout_b3 = v(x1.pout_b3)
let pout_b4 = v(x1.pout_b4)
let pdump_b1 = v(x1.pdump_b1)
let pdump_b2 = v(x1.pdump_b2)
let pdump_b3 = v(x1.pdump_b3)
let pdump_b4 = v(x1.pdump_b4)
let nout1 = v(x1.nout1)
let nout2 = v(x1.nout2)
let nout3 = v(x1.nout3)
let nout4 = v(x1.nout4)
let ndump1 = v(x1.ndump1)
let ndump2 = v(x1.ndump2)
let ndump3 = v(x1.ndump3)
let ndump4 = v(x1.ndump4)
let shortg = v(x1.shortg)
let vvl = v(vddl) - v(vss)
wrdata pulse.dat iload iret ivdd ivss ivl vvdd vvss vvl viref vcap cath anod short lca3 lca2 lca1 lca0 lcc3 lcc2 lcc1 lcc0 pout_b1 pout_b2 pout_b3 pout_b4 pdump_b1 pdump_b2 pdump_b3 pdump_b4 nout1 nout2 nout3 nout4 ndump1 ndump2 ndump3 ndump4 shortg
.endc
.end
