LOGAB power-up: an electrode left at +0.5 V is drained before the first phase
* The sequencer holds short_en high from reset, so the switch shorts the electrode
* (10 kOhm + 0.1 uF, tau >= 1.0 ms) from t = 0; start comes at 8 ms, about 7.6 tau.
* Design review R6. meas/bench_powerup.py prints the capacitor's voltage at t = 0 and
* when the first (cathodic) phase begins, and the pulse's imbalance.
.include ../ip/logab_channel.sp
.include common/supplies.inc
.param tstart=8m
.include common/sequencer.inc
vstart start_a vss pwl(0 0 {tstart} 0 {tstart+0.01u} {vlogic} {tstart+20u} {vlogic} {tstart+20.01u} 0)
.model seq d_cosim simulation="ivlng" delay={tcq}
+     sim_args=["logab_cosim_top.vvp" "+code=15" "+t_phase=10" "+t_gap=2" "+t_short=500" "+cath_first=1"]
vret ret 0 0
vretd retd 0 0
X1 vdd vss ret retd vddl iref elec cath_en anod_en short_en ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0 grp2 grp3 grp4 logab_channel
.include common/latch_ic.inc
* the electrode left charged
.ic v(elec)=0.5 v(ea)=0.5 v(ecap)=0.5
.save i(vsense) v(ecap) v(cath_en) v(anod_en) v(short_en) v(vss)
.control
set num_threads=1
shell ln -sf "$ROOT/build/rtl/logab_cosim_top.vvp" logab_cosim_top.vvp
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.1u 8.3m 0 2u
let iload = i(vsense)
let vcap = v(ecap)
let cath = v(cath_en) - v(vss)
let anod = v(anod_en) - v(vss)
let short = v(short_en) - v(vss)
wrdata powerup.dat iload vcap cath anod short
.endc
.end
