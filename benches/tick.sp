LOGAB tick: one-tick (10 us) phases at code 15 and code 1, sequencer in the loop
* The shortest phase the configuration register accepts (t_phase = 1 tick), where a
* fixed edge charge weighs most (design review R10). The sequencer runs three
* cathodic-first pulses, 20 us gap, 50 us of shorting after each; its bench top steps
* the code after each pulse (+code_step=1): 15, then 0 (wraps), then 1. Starts at
* 42, 192 and 342 us; each pulse's next code is written 133 us after its start.
* Electrode 10 kOhm + 0.1 uF from 0 V.
* meas/bench_tick.py integrates each phase over its enable window widened by the pulse
* bench's guard and prints the imbalance at code 15 (the row) and at code 1.
.include ../ip/logab_channel.sp
.include common/supplies.inc
.ic v(elec)=0 v(ea)=0 v(ecap)=0
.param tstart=42u tper=150u
.include common/sequencer.inc
vstart start_a vss pulse(0 {vlogic} {tstart} 10n 10n 20u {tper})
.model seq d_cosim simulation="ivlng" delay={tcq}
+     sim_args=["logab_cosim_top.vvp" "+code=15" "+code_step=1" "+t_phase=1" "+t_gap=2" "+t_short=5" "+cath_first=1"]
vret ret 0 0
vretd retd 0 0
X1 vdd vss ret retd vddl iref elec cath_en anod_en short_en ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0 grp2 grp3 grp4 logab_channel
.include common/latch_ic.inc
.save i(vsense) v(cath_en) v(anod_en) v(vss) v(ecap) v(cc3) v(cc2) v(cc1) v(cc0)
.control
set num_threads=1
shell ln -sf "$ROOT/build/rtl/logab_cosim_top.vvp" logab_cosim_top.vvp
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.1u 460u 0 0.5u
let vcap0 = v(ecap)[0] * 1e6
echo "vcap_t0_uv = $&vcap0"
let cath = v(cath_en) - v(vss)
let anod = v(anod_en) - v(vss)
let iload = i(vsense)
let code = 8*((v(cc3)-v(vss)) gt 0.6) + 4*((v(cc2)-v(vss)) gt 0.6) + 2*((v(cc1)-v(vss)) gt 0.6) + ((v(cc0)-v(vss)) gt 0.6)
wrdata tick.dat iload cath anod code
.endc
.end
