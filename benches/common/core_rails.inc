* PLACEHOLDER until layout/logab_core.py writes it
* Source-rail resistances of the output core, one .param per unit source, in ohm: for
* each unit, the drop from the mirror's supply pin to that unit's source with every unit
* of the mirror carrying its current, divided by the unit's own current (so that one
* resistor per source, as benches/raildrop.sp places them, gives the layout's drops).
*   rs_p0..rs_p10  PMOS x10 bottom units to vdd, input unit first
*   rs_n0..rs_n10  NMOS x10 bottom units to vss, input unit first
*   rs_f0, rs_f1   fold bottom units to vdd, input first
* Placeholder values (0.5..3 Ohm): the ten output units rise along a rail fed from one
* end, the input unit sits near their mean (a Kelvin tap at the group's centroid).
.param rs_p0=1.70 rs_p1=0.50 rs_p2=0.75 rs_p3=1.00 rs_p4=1.30 rs_p5=1.60 rs_p6=1.90
+      rs_p7=2.20 rs_p8=2.50 rs_p9=2.75 rs_p10=3.00
.param rs_n0=1.70 rs_n1=0.50 rs_n2=0.75 rs_n3=1.00 rs_n4=1.30 rs_n5=1.60 rs_n6=1.90
+      rs_n7=2.20 rs_n8=2.50 rs_n9=2.75 rs_n10=3.00
.param rs_f0=0.80 rs_f1=1.20
