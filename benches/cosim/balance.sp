LOGAB logic through d_cosim in mode 2 on a behavioural electrode: balancing smoke bench

* Run from any folder with ROOT set to the repository root, after `make cosim-vvp`.
* The electrode and the window comparator are behavioural, so this checks the logic's
* loop and the fixture's vectors, not the channel.

.param vrail = 1.5
.param vlogic = 1.2
.param tbr = 1n
.param tcq = 5n
.param tck = 10u

Vvss  vss  0   {-vrail}
Vvddl vddl vss {vlogic}

* clock, reset and a start every millisecond
Vclk   clk_a   vss PULSE({vlogic} 0 0 10n 10n {tck/2-10n} {tck})
Vrst   rst_a   vss PWL(0 0 12u 0 12.01u {vlogic})
Vstart start_a vss PULSE(0 {vlogic} 42u 10n 10n 20u 1m)

ain [%vd(cmp_hi vss) %vd(cmp_lo vss) %vd(clk_a vss) %vd(rst_a vss) %vd(start_a vss)]
+   [d_cmp_hi d_cmp_lo d_clk d_rst_n d_start] abr
.model abr adc_bridge in_low={vlogic/2} in_high={vlogic/2}
+                     rise_delay={tbr} fall_delay={tbr}

aseq [d_cmp_hi d_cmp_lo d_clk d_rst_n d_start]
+    [d_bal_err d_cmp_strobe d_cmp_en
+     d_cath_en d_anod_en d_short_en d_busy d_ca3 d_ca2 d_ca1 d_ca0
+     d_cc3 d_cc2 d_cc1 d_cc0 d_armed d_grp2 d_grp3 d_grp4] seq
.model seq d_cosim simulation="ivlng" delay={tcq}
+     sim_args=["logab_cosim_top.vvp" "+code=15" "+t_phase=10" "+t_gap=2" "+t_short=500"
+               "+cath_first=1" "+mode=2" "+max_corrections=32"]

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

* electrode: 5 uA a code step at x10, the anodic path 5 % strong
Bcc  ccode 0 V = (8*(v(cc3)-v(vss))+4*(v(cc2)-v(vss))+2*(v(cc1)-v(vss))+(v(cc0)-v(vss)))/{vlogic}
Bca  acode 0 V = (8*(v(ca3)-v(vss))+4*(v(ca2)-v(vss))+2*(v(ca1)-v(vss))+(v(ca0)-v(vss)))/{vlogic}
Bkc  kc    0 V = (v(cath_en)-v(vss))/{vlogic}
Bka  ka    0 V = (v(anod_en)-v(vss))/{vlogic}
Bks  ks    0 V = (v(short_en)-v(vss))/{vlogic}
Bout ecap  0 I = 5u*(v(ccode)*v(kc) - 1.05*v(acode)*v(ka))
Cel  ecap  0 100n
Rel  ecap  0 1e12
Bsh  ecap  0 I = v(ecap)/11.5k*v(ks)
Bel  elec  0 V = v(ecap) - 10k*5u*(v(ccode)*v(kc) - 1.05*v(acode)*v(ka))

* window comparator, +/-2 mV
Bhi cmp_hi vss V = {vlogic}*(v(elec) > 2m ? 1 : 0)
Blo cmp_lo vss V = {vlogic}*(v(elec) < -2m ? 1 : 0)
.ic v(ecap)=0

.control
set num_threads=1
shell ln -sf "$ROOT/build/rtl/logab_cosim_top.vvp" logab_cosim_top.vvp
save ecap cath_en anod_en short_en cmp_en bal_err vss
tran 0.1u 5.05m 0 1u

let fails = 0
let corrections = -1
let short_max = -1
let bal_err_max = -1
let correction = (v(cath_en)-v(vss))*(v(cmp_en)-v(vss))/1.44
let short = (v(short_en)-v(vss))/1.2
let error = (v(bal_err)-v(vss))/1.2
meas tran corrections INTEG correction FROM=0 TO=5.05m
meas tran short_max MAX short FROM=40u TO=5.05m
meas tran bal_err_max MAX error
let correction_ticks = corrections/10u
echo corrections = $&correction_ticks
echo short_max = $&short_max
echo bal_err_max = $&bal_err_max

* 3.75 mV a pulse, 0.5 mV a correction: 4, 8, 7, 8, 7 corrections
if abs(correction_ticks - 34) > 0.01
  let fails = fails + 1
end
if short_max > 0.01
  let fails = fails + 1
end
if bal_err_max > 0.01
  let fails = fails + 1
end

* frame ends inside the window
foreach t 1.0m 2.0m 3.0m 4.0m 5.0m
  let vend = -99
  meas tran vend FIND v(ecap) AT=$t
  let vend_mv = vend*1e3
  echo vcap_end_mv = $&vend_mv
  if abs(vend_mv) > 2
    let fails = fails + 1
  end
end

echo balance_failures = $&fails
if fails > 0
  quit 1
end
.endc
.end
