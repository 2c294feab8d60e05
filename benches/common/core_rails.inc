* written by `make layout` (klayout -zz -r layout/logab_core.py); do not edit
* source-rail resistance (ohm) from each mirror's supply tap to each unit's source:
* Metal2 rail squares x Rsh plus the unit's Via1 cuts (layout/core_plan.py)
.param rs_p0=0.2500
.param rs_p1=1.6085
.param rs_p2=1.3368
.param rs_p3=1.0651
.param rs_p4=0.7934
.param rs_p5=0.5217
.param rs_p6=0.5217
.param rs_p7=0.7934
.param rs_p8=1.0651
.param rs_p9=1.3368
.param rs_p10=1.6085
.param rs_n0=0.2500
.param rs_n1=2.3418
.param rs_n2=1.9235
.param rs_n3=1.5051
.param rs_n4=1.0867
.param rs_n5=0.6684
.param rs_n6=0.6684
.param rs_n7=1.0867
.param rs_n8=1.5051
.param rs_n9=1.9235
.param rs_n10=2.3418
.param rs_f0=0.4908
.param rs_f1=0.2886
