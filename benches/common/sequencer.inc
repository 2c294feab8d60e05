* LOGAB bench fixture: the logic (build/rtl/logab_cosim_top.vvp, `make cosim-vvp`) in the loop
* through d_cosim. The logic floats on vss, so every bridge is referenced to vss (review R2).
* The clock starts high with no delay, because a delayed PULSE made ngspice step over clock
* ramps. rst_n rises at 12 us and the top writes its word at the next edges, so start may
* rise from 35 us on. The including deck gives `vstart start_a vss ...` and the model `seq`.
.param tck=10u tbr=1n tcq=5n
vclk   clk_a   vss pulse({vlogic} 0 0 10n 10n {tck/2-10n} {tck})
vrst   rst_a   vss pwl(0 0 12u 0 12.01u {vlogic})

* comparator decisions: held low unless a deck drives cmp_hi and cmp_lo
rcmphi cmp_hi vss 1g
rcmplo cmp_lo vss 1g

ain [%vd(cmp_hi vss) %vd(cmp_lo vss) %vd(clk_a vss) %vd(rst_a vss) %vd(start_a vss)]
+   [d_cmp_hi d_cmp_lo d_clk d_rst_n d_start] abr
.model abr adc_bridge in_low={vlogic/2} in_high={vlogic/2} rise_delay={tbr} fall_delay={tbr}
aseq [d_cmp_hi d_cmp_lo d_clk d_rst_n d_start]
+    [d_bal_err d_cmp_strobe d_cmp_en
+     d_cath_en d_anod_en d_short_en d_busy d_ca3 d_ca2 d_ca1 d_ca0
+     d_cc3 d_cc2 d_cc1 d_cc0 d_armed d_grp2 d_grp3 d_grp4] seq
aout [d_bal_err d_cmp_strobe d_cmp_en
+     d_cath_en d_anod_en d_short_en d_busy d_ca3 d_ca2 d_ca1 d_ca0
+     d_cc3 d_cc2 d_cc1 d_cc0 d_armed d_grp2 d_grp3 d_grp4]
+    [%vd(bal_err vss) %vd(cmp_strobe vss) %vd(cmp_en vss)
+     %vd(bcath vss) %vd(banod vss) %vd(bshort vss) %vd(busy vss)
+     %vd(bca3 vss) %vd(bca2 vss) %vd(bca1 vss) %vd(bca0 vss)
+     %vd(bcc3 vss) %vd(bcc2 vss) %vd(bcc1 vss) %vd(bcc0 vss) %vd(armed vss)
+     %vd(bgrp2 vss) %vd(bgrp3 vss) %vd(bgrp4 vss)] dbr
.model dbr dac_bridge out_low=0 out_high={vlogic} out_undef=0 t_rise={tbr} t_fall={tbr}

* the kit's buffers between the bridges and the channel's lines
.include drivers.inc
XDRV vddl vss cath_en anod_en short_en ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0
+ bcath banod bshort bca3 bca2 bca1 bca0 bcc3 bcc2 bcc1 bcc0 logab_line_drivers
XGRP vddl vss grp2 grp3 grp4 bgrp2 bgrp3 bgrp4 logab_group_drivers
