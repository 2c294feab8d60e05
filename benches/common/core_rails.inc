* written by `make layout` (klayout -zz -r layout/logab_core.py); do not edit
* source-rail resistance (ohm) from each mirror's supply tap to each unit's source:
* Metal2 rail squares x Rsh plus the unit's Via1 cuts (layout/core_plan.py)
.param rs_p0=0.1875
.param rs_p1=2.9907
.param rs_p2=2.4300
.param rs_p3=1.8694
.param rs_p4=1.3088
.param rs_p5=0.7481
.param rs_p6=0.7481
.param rs_p7=1.3088
.param rs_p8=1.8694
.param rs_p9=2.4300
.param rs_p10=2.9907
.param rs_n0=0.2500
.param rs_n1=4.1752
.param rs_n2=3.3901
.param rs_n3=2.6051
.param rs_n4=1.8201
.param rs_n5=1.0350
.param rs_n6=1.0350
.param rs_n7=1.8201
.param rs_n8=2.6051
.param rs_n9=3.3901
.param rs_n10=4.1752
.param rs_f0=0.4908
.param rs_f1=0.2886
