* LOGAB bench fixture: the sequencer (rtl/, built by `make cosim-vvp`) in the loop through
* ngspice's d_cosim (Icarus). The logic domain floats on vss: every bridge is referenced
* to vss, so the levels are 0 / vlogic above vss and follow the rail (design review R2).
* The channel's lines (cath_en .. cc0, grp2 .. grp4) are the outputs of the kit's buffers
* (drivers.inc) that the bridges drive.
* Clock 100 kHz (one tick = 10 us), starting high with no delay (a delayed PULSE made
* ngspice step over clock ramps); rst_n rises at 12 us and the bench top writes the
* configuration at the next edges, so start may rise from 35 us on.
* The including deck gives the start source `vstart start_a vss ...` and the model
* `seq` (its plusargs).
.param tck=10u tbr=1n tcq=5n
vclk   clk_a   vss pulse({vlogic} 0 0 10n 10n {tck/2-10n} {tck})
vrst   rst_a   vss pwl(0 0 12u 0 12.01u {vlogic})
ain [%vd(clk_a vss) %vd(rst_a vss) %vd(start_a vss)] [d_clk d_rst_n d_start] abr
.model abr adc_bridge in_low={vlogic/2} in_high={vlogic/2} rise_delay={tbr} fall_delay={tbr}
aseq [d_clk d_rst_n d_start]
+    [d_cath_en d_anod_en d_short_en d_busy d_ca3 d_ca2 d_ca1 d_ca0
+     d_cc3 d_cc2 d_cc1 d_cc0 d_armed d_grp2 d_grp3 d_grp4] seq
aout [d_cath_en d_anod_en d_short_en d_busy d_ca3 d_ca2 d_ca1 d_ca0
+     d_cc3 d_cc2 d_cc1 d_cc0 d_armed d_grp2 d_grp3 d_grp4]
+    [%vd(bcath vss) %vd(banod vss) %vd(bshort vss) %vd(busy vss)
+     %vd(bca3 vss) %vd(bca2 vss) %vd(bca1 vss) %vd(bca0 vss)
+     %vd(bcc3 vss) %vd(bcc2 vss) %vd(bcc1 vss) %vd(bcc0 vss) %vd(armed vss)
+     %vd(bgrp2 vss) %vd(bgrp3 vss) %vd(bgrp4 vss)] dbr
.include drivers.inc
XDRV vddl vss cath_en anod_en short_en ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0
+ bcath banod bshort bca3 bca2 bca1 bca0 bcc3 bcc2 bcc1 bcc0 logab_line_drivers
XGRP vddl vss grp2 grp3 grp4 bgrp2 bgrp3 bgrp4 logab_group_drivers
.model dbr dac_bridge out_low=0 out_high={vlogic} out_undef=0 t_rise={tbr} t_fall={tbr}
