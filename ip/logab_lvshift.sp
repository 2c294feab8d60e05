* logab_lvshift: the core's switch lines from the logic (vss..vddl).
* PMOS x10 lines swing ret..vdd and NMOS x10 lines vss..ret, so no switch or driver
* sees more than one rail across its gate; only shortg swings vss..vdd, from a stack.
.include logab_lvshift_hi.sp
.include logab_lvshift_lo.sp
.include logab_drv_p.sp
.include logab_drv_n.sp
.include logab_drv_short.sp
.subckt logab_lvshift vdd vss vddl ret vpb cath_en anod_en short_en grp2 grp3 grp4
+ pout_b1 pout_b2 pout_b3 pout_b4 pdump_b1 pdump_b2 pdump_b3 pdump_b4
+ nout1 nout2 nout3 nout4 ndump1 ndump2 ndump3 ndump4 shortg
* phase enables
XHA vdd vss vddl ret vpb anod_en a ab logab_lvshift_hi
XLC vss vddl ret cath_en c cb logab_lvshift_lo
* c and cb each rise fast and fall late; inverted, the edge that closes a switch comes
* first, so every change of path closes the new switch before it opens the old one
XIC1P cf cb ret ret sg13_hv_pmos w=4u l=0.45u ; drives ten units of NOR input
XIC1N cf cb vss vss sg13_hv_nmos w=2u l=0.45u ; drives ten units of NOR input
XIC2P cbf c ret ret sg13_hv_pmos w=4u l=0.45u ; equal to XIC1P
XIC2N cbf c vss vss sg13_hv_nmos w=2u l=0.45u ; equal to XIC1N

* range groups 2..4, static while a pulse runs
XHG2 vdd vss vddl ret vpb grp2 gu2 gu2b logab_lvshift_hi
XHG3 vdd vss vddl ret vpb grp3 gu3 gu3b logab_lvshift_hi
XHG4 vdd vss vddl ret vpb grp4 gu4 gu4b logab_lvshift_hi
XLG2 vss vddl ret grp2 gl2 gl2b logab_lvshift_lo
XLG3 vss vddl ret grp3 gl3 gl3b logab_lvshift_lo
XLG4 vss vddl ret grp4 gl4 gl4b logab_lvshift_lo

* PMOS x10 group drivers, group 1 always enabled
XDP1 vdd ret a ab vdd pout_b1 pdump_b1 logab_drv_p k=1
XDP2 vdd ret a ab gu2 pout_b2 pdump_b2 logab_drv_p k=1
XDP3 vdd ret a ab gu3 pout_b3 pdump_b3 logab_drv_p k=3
XDP4 vdd ret a ab gu4 pout_b4 pdump_b4 logab_drv_p k=5

* NMOS x10 group drivers
XDN1 vss ret cbf cf vss nout1 ndump1 logab_drv_n k=2 ; one unit, sized for two: holds the line against the opposite line's wiring coupling
XDN2 vss ret cbf cf gl2b nout2 ndump2 logab_drv_n k=2 ; as XDN1
XDN3 vss ret cbf cf gl3b nout3 ndump3 logab_drv_n k=3
XDN4 vss ret cbf cf gl4b nout4 ndump4 logab_drv_n k=5

* short switch
XHS vdd vss vddl ret vpb short_en su sub logab_lvshift_hi
XLS vss vddl ret short_en sl slb logab_lvshift_lo
XDS vdd vss ret su sl shortg logab_drv_short
.ends logab_lvshift
