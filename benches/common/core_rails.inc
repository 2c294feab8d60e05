* written by `make layout` (klayout -zz -r layout/logab_core.py); do not edit
* source-rail resistance (ohm) from each mirror's supply tap to each unit's source:
* Metal2 rail squares x Rsh plus the unit's Via1 cuts (layout/core_plan.py)
.param rs_p0=0.3750
.param rs_p1=1.8362
.param rs_p2=1.5439
.param rs_p3=1.2517
.param rs_p4=0.9595
.param rs_p5=0.6672
.param rs_p6=0.6672
.param rs_p7=0.9595
.param rs_p8=1.2517
.param rs_p9=1.5439
.param rs_p10=1.8362
.param rs_n0=0.3750
.param rs_n1=2.3972
.param rs_n2=1.9927
.param rs_n3=1.5883
.param rs_n4=1.1839
.param rs_n5=0.7794
.param rs_n6=0.7794
.param rs_n7=1.1839
.param rs_n8=1.5883
.param rs_n9=1.9927
.param rs_n10=2.3972
.param rs_f0=0.4908
.param rs_f1=0.2886
