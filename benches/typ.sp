LOGAB typ: the whole channel at typical, one pulse and the 5 ms shorting window (make typ)
* One channel with the sequencer in the loop: a cathodic-first pulse at code 15, 100 us
* phases, 20 us gap (10/2 ticks), then 5 ms of shorting; the electrode (10 kOhm +
* 0.1 uF) starts at 0 V. The residual bench runs the same sequence on three channels
* (electrodes from 0 V and +/-3.75 mV) for the residual row; this deck is the first
* command's one channel, so it prints the pulse's figures and its residual, and writes
* typ.dat for the plots (meas/plot_typ.py). meas/bench_typ.py prints the figures.
* Time steps as in the residual bench: at most 0.25 us through the pulse (the pacer),
* up to 10 us in the quiet shorting window, the clock stopped after 32 periods (320 us,
* three ticks after short_en rises; the sequencer then holds short_en high).
.include ../ip/logab_channel.sp
.include common/supplies.inc
.param tstart=42u
.include common/sequencer.inc
vstart start_a vss pwl(0 0 {tstart} 0 {tstart+0.01u} {vlogic} {tstart+20u} {vlogic} {tstart+20.01u} 0)
.model seq d_cosim simulation="ivlng" delay={tcq}
+     sim_args=["logab_cosim_top.vvp" "+code=15" "+t_phase=10" "+t_gap=2" "+t_short=500" "+cath_first=1"]
vret ret 0 0
vretd retd 0 0
X1 vdd vss ret retd vddl iref elec cath_en anod_en short_en ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0 grp2 grp3 grp4 logab_channel
.include common/latch_ic.inc
* step pacer: a corner every 0.25 us from 0 to 320 us holds the pulse's steps short
vpace pace 0 pulse(0 1 0 0.25u 0.25u 0 0.5u 640)
rpace pace 0 1meg
.ic v(elec)=0 v(ea)=0 v(ecap)=0
.save i(vsense) i(vret) i(vdd) i(vss) i(vl) v(ecap) v(elec) v(vdd) v(vss) v(vddl)
.save v(cath_en) v(anod_en) v(short_en) v(ca3) v(ca2) v(ca1) v(ca0) v(cc3) v(cc2) v(cc1) v(cc0)
.control
set num_threads=1
shell ln -sf "$ROOT/build/rtl/logab_cosim_top.vvp" logab_cosim_top.vvp
set wr_singlescale
set wr_vecnames
option numdgt=10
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
wrdata typ.dat iload iret ivdd ivss ivl vvdd vvl vcap velec cath anod short lca3 lca2 lca1 lca0 lcc3 lcc2 lcc1 lcc0
.endc
.end
