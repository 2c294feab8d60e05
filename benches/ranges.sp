LOGAB ranges: codes 15 and 1 at every range and one-tick phases at x1, sequencer in the loop
.include ../ip/logab_channel.sp
.include common/supplies.inc
.ic v(elec)=0 v(ea)=0 v(ecap)=0
.param tstart=42u
.include common/sequencer.inc
vstart start_a vss pwl(0 0 {tstart} 0 {tstart+0.01u} {vlogic} {tstart+20u} {vlogic} {tstart+20.01u} 0)
* the bench top runs its nine words one after another: x10, x5, x2, x1 at codes 15
* and 1 with 100 us phases, then code 1 at x1 with one-tick phases
.model seq d_cosim simulation="ivlng" delay={tcq}
+     sim_args=["logab_cosim_top.vvp" "+ranges" "+t_gap=2" "+t_short=5" "+cath_first=1"]
vret ret 0 0
vretd retd 0 0
X1 vdd vss ret retd vddl iref elec cath_en anod_en short_en ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0 grp2 grp3 grp4 logab_channel
.include common/latch_ic.inc
.save i(vsense) v(cath_en) v(anod_en) v(vss) v(ecap) v(cc3) v(cc2) v(cc1) v(cc0) v(grp2) v(grp3) v(grp4)
.control
set num_threads=1
shell ln -sf "$ROOT/build/rtl/logab_cosim_top.vvp" logab_cosim_top.vvp
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.1u 2740u 0 0.5u
let vcap0 = v(ecap)[0] * 1e6
echo "vcap_t0_uv = $&vcap0"
let cath = v(cath_en) - v(vss)
let anod = v(anod_en) - v(vss)
let iload = i(vsense)
let code = 8*((v(cc3)-v(vss)) gt 0.6) + 4*((v(cc2)-v(vss)) gt 0.6) + 2*((v(cc1)-v(vss)) gt 0.6) + ((v(cc0)-v(vss)) gt 0.6)
let groups = 1 + ((v(grp2)-v(vss)) gt 0.6) + ((v(grp3)-v(vss)) gt 0.6) + ((v(grp4)-v(vss)) gt 0.6)
wrdata ranges.dat iload cath anod code groups
.endc
.end
