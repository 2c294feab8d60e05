* LOGAB bench fixture: the logic's output buffers. Each line from the sequencer's bridge
* (b*) reaches the channel through the kit's sg13g2_buf_1 on the logic rail, the cell
* the routed logic ends in, so the level shifters and DAC bits see a real source
* impedance and edge. The kit's cell netlists come in through [spice] include.
.subckt logab_line_drivers vddl vss cath_en anod_en short_en ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0
+ bcath banod bshort bca3 bca2 bca1 bca0 bcc3 bcc2 bcc1 bcc0
XBCATH  cath_en  bcath  vddl vss sg13g2_buf_1
XBANOD  anod_en  banod vddl vss sg13g2_buf_1
XBSHORT short_en bshort vddl vss sg13g2_buf_1
XBCA3 ca3 bca3 vddl vss sg13g2_buf_1
XBCA2 ca2 bca2 vddl vss sg13g2_buf_1
XBCA1 ca1 bca1 vddl vss sg13g2_buf_1
XBCA0 ca0 bca0 vddl vss sg13g2_buf_1
XBCC3 cc3 bcc3 vddl vss sg13g2_buf_1
XBCC2 cc2 bcc2 vddl vss sg13g2_buf_1
XBCC1 cc1 bcc1 vddl vss sg13g2_buf_1
XBCC0 cc0 bcc0 vddl vss sg13g2_buf_1
.ends logab_line_drivers

* The range's group lines are buffered in a subcircuit of their own, so decks that drive
* extra channels with logab_line_drivers (sag.sp) keep their instances.
.subckt logab_group_drivers vddl vss grp2 grp3 grp4 bgrp2 bgrp3 bgrp4
XBGRP2 grp2 bgrp2 vddl vss sg13g2_buf_1
XBGRP3 grp3 bgrp3 vddl vss sg13g2_buf_1
XBGRP4 grp4 bgrp4 vddl vss sg13g2_buf_1
.ends logab_group_drivers
