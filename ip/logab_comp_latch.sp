.subckt logab_comp_latch vddl vss d s sb enb q
* input gate, open while s is high
XTN d s m vss sg13_lv_nmos w=0.5u l=0.13u ; passes the stage's low level
XTP d sb m vddl sg13_lv_pmos w=0.5u l=0.13u ; passes the stage's high level

* storage loop, closed while s is low
XI1P mb m vddl vddl sg13_lv_pmos w=0.3u l=0.13u ; storage inverter, minimum size
XI1N mb m vss vss sg13_lv_nmos w=0.3u l=0.13u ; storage inverter, minimum size
XI2P f mb vddl vddl sg13_lv_pmos w=0.3u l=0.5u ; feedback inverter, drives m only
XI2N f mb vss vss sg13_lv_nmos w=0.3u l=0.5u ; feedback inverter, drives m only
XFN f sb m vss sg13_lv_nmos w=0.3u l=0.13u ; feedback gate
XFP f s m vddl sg13_lv_pmos w=0.3u l=0.13u ; feedback gate

* output, low whenever the comparator is disabled
XOP1 x mb vddl vddl sg13_lv_pmos w=1u l=0.13u ; series pair of the NOR, drives a logic input
XOP2 q enb x vddl sg13_lv_pmos w=1u l=0.13u ; series pair of the NOR
XON1 q mb vss vss sg13_lv_nmos w=0.5u l=0.13u ; NOR pull-down
XON2 q enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; NOR pull-down

* estimated wire loads
CWM m vss 5f
CWMB mb vss 5f
CWF f vss 1f
CWX x vss 1f
.ends logab_comp_latch
