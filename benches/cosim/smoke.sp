LOGAB sequencer in ngspice through d_cosim (Icarus): smoke bench, resistors only

* The logic domain floats on vss: every bridge is referenced to vss, so the
* levels are 0 / vlogic above vss and follow the rail.
* Run from any folder with ROOT set to the repository root, after
* `make cosim-vvp` (rtl/rtl.mk); the .control part links the compiled top into
* the run folder, because d_cosim takes sim_args literally (no environment
* expansion) and lower-cases it.

.param vrail = 1.5
.param vlogic = 1.2       $ also vl in .control
.param tbr = 1n          $ bridge delays (XSPICE default 1 ns, set here explicitly)
.param tcq = 5n          $ d_cosim output delay: above ngspice's first step, so the outputs at t = 0 schedule cleanly
.param tck = 10u         $ one tick: 100 kHz clock

Vvss  vss  0   {-vrail}
Vvddl vddl vss {vlogic}

* Clock, reset and start as analog sources above vss.
* The clock starts high with no delay. With td = 5u, ngspice stepped over the
* ramp of 94 of the 535 rising edges here (by 0.1*tmax, 100 ns late), which
* moves a phase end; with td = 0 it missed none in 5000 periods.
* Rising edges at 5 us + k*10 us; rst_n rises at 12 us; the top raises
* wr_en at the 15 us edge and the register takes the word at 25 us, so start
* may rise after 25 us.
* The start at 1 ms falls inside busy and must be ignored.
* The word asks for range x1, so grp2..grp4 stay high (reset) until the start
* is taken at 45 us and are low from then on.
Vclk   clk_a   vss PULSE({vlogic} 0 0 10n 10n {tck/2-10n} {tck})
Vrst   rst_a   vss PWL(0 0 12u 0 12.01u {vlogic})
Vstart start_a vss PWL(0 0 42u 0 42.01u {vlogic} 62u {vlogic} 62.01u 0
+                      1000u 0 1000.01u {vlogic} 1020u {vlogic} 1020.01u 0)

* comparator decisions held low
Rcmphi cmp_hi vss 1g
Rcmplo cmp_lo vss 1g

ain [%vd(cmp_hi vss) %vd(cmp_lo vss) %vd(clk_a vss) %vd(rst_a vss) %vd(start_a vss)]
+   [d_cmp_hi d_cmp_lo d_clk d_rst_n d_start] abr
.model abr adc_bridge in_low={vlogic/2} in_high={vlogic/2}
+                     rise_delay={tbr} fall_delay={tbr}

* Sequencer: configuration from plusargs (the defaults but for the range).
aseq [d_cmp_hi d_cmp_lo d_clk d_rst_n d_start]
+    [d_bal_err d_cmp_strobe d_cmp_en
+     d_cath_en d_anod_en d_short_en d_busy d_ca3 d_ca2 d_ca1 d_ca0
+     d_cc3 d_cc2 d_cc1 d_cc0 d_armed d_grp2 d_grp3 d_grp4] seq
.model seq d_cosim simulation="ivlng" delay={tcq}
+     sim_args=["logab_cosim_top.vvp" "+code=15" "+t_phase=10" "+t_gap=2"
+               "+t_short=500" "+cath_first=1" "+range=3"]

aout [d_bal_err d_cmp_strobe d_cmp_en
+     d_cath_en d_anod_en d_short_en d_busy d_ca3 d_ca2 d_ca1 d_ca0
+     d_cc3 d_cc2 d_cc1 d_cc0 d_armed d_grp2 d_grp3 d_grp4]
+    [%vd(bal_err vss) %vd(cmp_strobe vss) %vd(cmp_en vss)
+     %vd(cath_en vss) %vd(anod_en vss) %vd(short_en vss) %vd(busy vss)
+     %vd(ca3 vss) %vd(ca2 vss) %vd(ca1 vss) %vd(ca0 vss)
+     %vd(cc3 vss) %vd(cc2 vss) %vd(cc1 vss) %vd(cc0 vss) %vd(armed vss)
+     %vd(grp2 vss) %vd(grp3 vss) %vd(grp4 vss)] dbr
.model dbr dac_bridge out_low=0 out_high={vlogic} out_undef=0
+                     t_rise={tbr} t_fall={tbr}

* Loads: 100 kOhm from each line to vss.
Rcath  cath_en  vss 100k
Ranod  anod_en  vss 100k
Rshort short_en vss 100k
Rbusy  busy     vss 100k
Rca3   ca3      vss 100k
Rca2   ca2      vss 100k
Rca1   ca1      vss 100k
Rca0   ca0      vss 100k
Rcc3   cc3      vss 100k
Rcc2   cc2      vss 100k
Rcc1   cc1      vss 100k
Rcc0   cc0      vss 100k
Rarmed armed    vss 100k
Rgrp2  grp2     vss 100k
Rgrp3  grp3     vss 100k
Rgrp4  grp4     vss 100k
Rberr  bal_err  vss 100k
Rcmpen cmp_en   vss 100k
Rstrb  cmp_strobe vss 100k

.control
set num_threads=1
shell ln -sf "$ROOT/build/rtl/logab_cosim_top.vvp" logab_cosim_top.vvp
save cath_en anod_en short_en busy ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0 armed grp2 grp3 grp4 bal_err cmp_en cmp_strobe vss
tran 0.1u 5.35m 0 1u

let vl = 1.2
let fails = 0

* Levels of every logic line against vss.
foreach n cath_en anod_en short_en busy ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0 armed grp2 grp3 grp4
  let x = v($n) - v(vss)
  let lmin = -99
  let lmax = -99
  meas tran lmin MIN x
  meas tran lmax MAX x
  echo {$n}_min_v = $&lmin
  echo {$n}_max_v = $&lmax
  if abs(lmin) > 1e-6
    let fails = fails + 1
  end
  if abs(lmax - vl) > 1e-6
    let fails = fails + 1
  end
end

* balancing lines stay low in mode 0
foreach n bal_err cmp_en cmp_strobe
  let x = v($n) - v(vss)
  let lmax = -99
  meas tran lmax MAX x
  echo {$n}_max_v = $&lmax
  if abs(lmax) > 1e-6
    let fails = fails + 1
  end
end

let c  = v(cath_en)  - v(vss)
let a  = v(anod_en)  - v(vss)
let s  = v(short_en) - v(vss)
let b  = v(busy)     - v(vss)
let cc = (8*(v(cc3)-v(vss)) + 4*(v(cc2)-v(vss)) + 2*(v(cc1)-v(vss)) + (v(cc0)-v(vss)))/vl
let ca = (8*(v(ca3)-v(vss)) + 4*(v(ca2)-v(vss)) + 2*(v(ca1)-v(vss)) + (v(ca0)-v(vss)))/vl
let g = ((v(grp2)-v(vss)) + (v(grp3)-v(vss)) + (v(grp4)-v(vss)))/vl
let h = vl/2

* Sequence timing (TD skips the outputs' start-up at t = 0).
let cath_w = -1
let gap_w = -1
let anod_w = -1
let bbm_pre = -1
let bbm_post = -1
let short_w = -1
let busy_w = -1
let cath_on = -1
let anod_on = -1
let cc_in_cath = -1
let ca_in_cath = -1
let cc_in_anod = -1
let ca_in_anod = -1
let grp_before = -1
let grp_after = -1
let grp_end = -1
meas tran cath_w   TRIG c VAL=0.6 RISE=1 TD=30u TARG c VAL=0.6 FALL=1 TD=30u
meas tran gap_w    TRIG c VAL=0.6 FALL=1 TD=30u TARG a VAL=0.6 RISE=1 TD=30u
meas tran anod_w   TRIG a VAL=0.6 RISE=1 TD=30u TARG a VAL=0.6 FALL=1 TD=30u
meas tran bbm_pre  TRIG s VAL=0.6 FALL=1 TD=30u TARG c VAL=0.6 RISE=1 TD=30u
meas tran bbm_post TRIG a VAL=0.6 FALL=1 TD=30u TARG s VAL=0.6 RISE=1 TD=30u
meas tran short_w  TRIG s VAL=0.6 RISE=1 TD=30u TARG b VAL=0.6 FALL=1 TD=30u
meas tran busy_w   TRIG b VAL=0.6 RISE=1 TD=30u TARG b VAL=0.6 FALL=1 TD=30u
meas tran cath_on  INTEG c FROM=0 TO=5.35m
meas tran anod_on  INTEG a FROM=0 TO=5.35m
meas tran cc_in_cath FIND cc AT=105u
meas tran ca_in_cath FIND ca AT=105u
meas tran cc_in_anod FIND cc AT=225u
meas tran ca_in_anod FIND ca AT=225u
meas tran grp_before FIND g AT=40u
meas tran grp_after FIND g AT=55u
meas tran grp_end FIND g AT=5.3m
let cath_on = cath_on/vl
let anod_on = anod_on/vl

* Expected (ticks of 10 us): phases 10, gap 2, one tick on each side of the
* shorting, shorting 500, busy 1+10+2+10+1+500; one pulse only.
let tk = 10e-6
if abs(cath_w - 10*tk) > 1e-9
  let fails = fails + 1
end
if abs(gap_w - 2*tk) > 1e-9
  let fails = fails + 1
end
if abs(anod_w - 10*tk) > 1e-9
  let fails = fails + 1
end
if abs(bbm_pre - tk) > 1e-9
  let fails = fails + 1
end
if abs(bbm_post - tk) > 1e-9
  let fails = fails + 1
end
if abs(short_w - 500*tk) > 1e-9
  let fails = fails + 1
end
if abs(busy_w - 524*tk) > 1e-9
  let fails = fails + 1
end
if abs(cath_on - 10*tk) > 5e-9
  let fails = fails + 1
end
if abs(anod_on - 10*tk) > 5e-9
  let fails = fails + 1
end
if abs(cc_in_cath - 15) > 1e-6
  let fails = fails + 1
end
if abs(ca_in_cath) > 1e-6
  let fails = fails + 1
end
if abs(cc_in_anod) > 1e-6
  let fails = fails + 1
end
if abs(ca_in_anod - 15) > 1e-6
  let fails = fails + 1
end
if abs(grp_before - 3) > 1e-6
  let fails = fails + 1
end
if abs(grp_after) > 1e-6
  let fails = fails + 1
end
if abs(grp_end) > 1e-6
  let fails = fails + 1
end

let cath_width_us = cath_w*1e6
let gap_us = gap_w*1e6
let anod_width_us = anod_w*1e6
let bbm_before_us = bbm_pre*1e6
let bbm_after_us = bbm_post*1e6
let short_window_us = short_w*1e6
let busy_us = busy_w*1e6
let cath_on_total_us = cath_on*1e6
let anod_on_total_us = anod_on*1e6
echo cath_width_us = $&cath_width_us
echo gap_us = $&gap_us
echo anod_width_us = $&anod_width_us
echo bbm_before_us = $&bbm_before_us
echo bbm_after_us = $&bbm_after_us
echo short_window_us = $&short_window_us
echo busy_us = $&busy_us
echo cath_on_total_us = $&cath_on_total_us
echo anod_on_total_us = $&anod_on_total_us
echo cc_in_cath = $&cc_in_cath
echo ca_in_cath = $&ca_in_cath
echo cc_in_anod = $&cc_in_anod
echo ca_in_anod = $&ca_in_anod
echo groups_on_before_start = $&grp_before
echo groups_on_in_pulse = $&grp_after
echo groups_on_at_end = $&grp_end
echo smoke_failures = $&fails
if fails > 0
  quit 1
end
.endc
.end
