* written by `make layout` (klayout -zz -r layout/logab_core.py); do not edit
* source-rail resistance (ohm) from each mirror's supply to each unit's source:
* the mean ladder drop over the unit's fingers at full scale over the unit's
* current (Metal3 tap, Metal2 rail bands, vias; layout/core_plan.py)
.param rs_p0=16.6277
.param rs_p1=16.6277
.param rs_p2=16.5697
.param rs_p3=13.0405
.param rs_p4=17.6613
.param rs_p5=19.8139
.param rs_p6=12.0761
.param rs_p7=14.5466
.param rs_p8=17.3308
.param rs_p9=19.3414
.param rs_p10=19.4686
.param rs_n0=17.6981
.param rs_n1=17.6981
.param rs_n2=16.4133
.param rs_n3=22.1072
.param rs_n4=17.4245
.param rs_n5=15.0020
.param rs_n6=22.0118
.param rs_n7=20.0990
.param rs_n8=16.5680
.param rs_n9=16.7367
.param rs_n10=13.3843
.param rs_f0=2.3459
.param rs_f1=2.3459
