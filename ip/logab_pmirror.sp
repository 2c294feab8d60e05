* logab_pmirror: sg13_hv PMOS wide-swing cascode mirror, gain 10, sourcing the anodic current.
* The gate line pin is never switched: the phase is switched between the output bottoms
* and their cascodes, and off the current runs into the dump cascode XMD, so the bottoms
* stay saturated. The ten output units form groups of 1, 1, 3 and 5 (xo1..xo4), each with
* its own output switch XSOk and dump switch XSDk sized with the group, so every selected
* unit sees the same switch drop as the input's replica XSI. A group with both switches
* open carries no current.
* Switch gates swing between the return (on) and vdd (off).
.subckt logab_pmirror vdd vss ret pin elec pcas out_b1 out_b2 out_b3 out_b4 dump_b1 dump_b2 dump_b3 dump_b4
* input unit
XMB0  xin pin vdd vdd sg13_hv_pmos w=30u l=4.5u ng=3 ; 135 um2 in strong inversion for ratio matching, small for low edge charge
XSI   xin ret xmi vdd sg13_hv_pmos w=40u l=0.45u ng=4 ; one unit's share of the output switch, always on
XMC0  pin pcas xmi vdd sg13_hv_pmos w=40u l=0.5u ng=4 ; W/L 80 near weak inversion, low Vdsat leaves room for the bottom unit

* output units in their range groups
XMB1  xo1 pin vdd vdd sg13_hv_pmos w=30u l=4.5u ng=3 ; output unit, equal to XMB0
XMB2  xo2 pin vdd vdd sg13_hv_pmos w=30u l=4.5u ng=3 ; equal to XMB1
XMB3  xo3 pin vdd vdd sg13_hv_pmos w=30u l=4.5u ng=3 ; equal to XMB1
XMB4  xo3 pin vdd vdd sg13_hv_pmos w=30u l=4.5u ng=3 ; equal to XMB1
XMB5  xo3 pin vdd vdd sg13_hv_pmos w=30u l=4.5u ng=3 ; equal to XMB1
XMB6  xo4 pin vdd vdd sg13_hv_pmos w=30u l=4.5u ng=3 ; equal to XMB1
XMB7  xo4 pin vdd vdd sg13_hv_pmos w=30u l=4.5u ng=3 ; equal to XMB1
XMB8  xo4 pin vdd vdd sg13_hv_pmos w=30u l=4.5u ng=3 ; equal to XMB1
XMB9  xo4 pin vdd vdd sg13_hv_pmos w=30u l=4.5u ng=3 ; equal to XMB1
XMB10 xo4 pin vdd vdd sg13_hv_pmos w=30u l=4.5u ng=3 ; equal to XMB1

* output and dump switches, 40 um a unit for the return-referenced drive
XSO1  xo1 out_b1 xm vdd sg13_hv_pmos w=40u l=0.45u ng=4 ; one unit: 11 mV at 7.5 uA, slow_hot
XSD1  xo1 dump_b1 xd vdd sg13_hv_pmos w=40u l=0.45u ng=4 ; equal to XSO1, so xo1 holds when the path changes
XSO2  xo2 out_b2 xm vdd sg13_hv_pmos w=40u l=0.45u ng=4 ; one unit
XSD2  xo2 dump_b2 xd vdd sg13_hv_pmos w=40u l=0.45u ng=4 ; equal to XSO2
XSO3  xo3 out_b3 xm vdd sg13_hv_pmos w=120u l=0.45u ng=12 ; three units
XSD3  xo3 dump_b3 xd vdd sg13_hv_pmos w=120u l=0.45u ng=12 ; equal to XSO3
XSO4  xo4 out_b4 xm vdd sg13_hv_pmos w=200u l=0.45u ng=20 ; five units
XSD4  xo4 dump_b4 xd vdd sg13_hv_pmos w=200u l=0.45u ng=20 ; equal to XSO4
XMD   vss pcas xd vdd sg13_hv_pmos w=400u l=0.5u ng=40 ; dump cascode: the ten output cascodes' width, drain at vss

* output cascodes
XMC1  elec pcas xm vdd sg13_hv_pmos w=40u l=0.5u ng=4 ; equal to XMC0
XMC2  elec pcas xm vdd sg13_hv_pmos w=40u l=0.5u ng=4 ; equal to XMC0
XMC3  elec pcas xm vdd sg13_hv_pmos w=40u l=0.5u ng=4 ; equal to XMC0
XMC4  elec pcas xm vdd sg13_hv_pmos w=40u l=0.5u ng=4 ; equal to XMC0
XMC5  elec pcas xm vdd sg13_hv_pmos w=40u l=0.5u ng=4 ; equal to XMC0
XMC6  elec pcas xm vdd sg13_hv_pmos w=40u l=0.5u ng=4 ; equal to XMC0
XMC7  elec pcas xm vdd sg13_hv_pmos w=40u l=0.5u ng=4 ; equal to XMC0
XMC8  elec pcas xm vdd sg13_hv_pmos w=40u l=0.5u ng=4 ; equal to XMC0
XMC9  elec pcas xm vdd sg13_hv_pmos w=40u l=0.5u ng=4 ; equal to XMC0
XMC10 elec pcas xm vdd sg13_hv_pmos w=40u l=0.5u ng=4 ; equal to XMC0
.ends logab_pmirror
