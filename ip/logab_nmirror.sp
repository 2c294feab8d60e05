* logab_nmirror: sg13_hv NMOS wide-swing cascode mirror, gain 10, sinking the cathodic current.
* Switched at its output as logab_pmirror is; groups of 1, 1, 3 and 5 units (xo1..xo4).
* Switch gates swing between vss (off) and the return (on).
.subckt logab_nmirror vdd vss ret nin elec ncas out1 out2 out3 out4 dump1 dump2 dump3 dump4
* input unit
XMB0  xin nin vss vss sg13_hv_nmos w=20u l=10u ng=2 ; 200 um2 in strong inversion for ratio matching, small for low edge charge
XSI   xin ret xmi vss sg13_hv_nmos w=10u l=0.45u ng=1 ; one unit's share of the output switch, always on
XMC0  nin ncas xmi vss sg13_hv_nmos w=40u l=0.5u ng=4 ; W/L 80 near weak inversion, low Vdsat

* output units in their range groups
XMB1  xo1 nin vss vss sg13_hv_nmos w=20u l=10u ng=2 ; output unit, equal to XMB0
XMB2  xo2 nin vss vss sg13_hv_nmos w=20u l=10u ng=2 ; equal to XMB1
XMB3  xo3 nin vss vss sg13_hv_nmos w=20u l=10u ng=2 ; equal to XMB1
XMB4  xo3 nin vss vss sg13_hv_nmos w=20u l=10u ng=2 ; equal to XMB1
XMB5  xo3 nin vss vss sg13_hv_nmos w=20u l=10u ng=2 ; equal to XMB1
XMB6  xo4 nin vss vss sg13_hv_nmos w=20u l=10u ng=2 ; equal to XMB1
XMB7  xo4 nin vss vss sg13_hv_nmos w=20u l=10u ng=2 ; equal to XMB1
XMB8  xo4 nin vss vss sg13_hv_nmos w=20u l=10u ng=2 ; equal to XMB1
XMB9  xo4 nin vss vss sg13_hv_nmos w=20u l=10u ng=2 ; equal to XMB1
XMB10 xo4 nin vss vss sg13_hv_nmos w=20u l=10u ng=2 ; equal to XMB1

* output and dump switches, 10 um a unit for the return-referenced drive
XSO1  xo1 out1 xm vss sg13_hv_nmos w=10u l=0.45u ng=1 ; one unit: 13 mV at 7.5 uA, slow_hot
XSD1  xo1 dump1 xd vss sg13_hv_nmos w=10u l=0.45u ng=1 ; equal to XSO1, so xo1 holds when the path changes
XSO2  xo2 out2 xm vss sg13_hv_nmos w=10u l=0.45u ng=1 ; one unit
XSD2  xo2 dump2 xd vss sg13_hv_nmos w=10u l=0.45u ng=1 ; equal to XSO2
XSO3  xo3 out3 xm vss sg13_hv_nmos w=30u l=0.45u ng=3 ; three units
XSD3  xo3 dump3 xd vss sg13_hv_nmos w=30u l=0.45u ng=3 ; equal to XSO3
XSO4  xo4 out4 xm vss sg13_hv_nmos w=50u l=0.45u ng=5 ; five units
XSD4  xo4 dump4 xd vss sg13_hv_nmos w=50u l=0.45u ng=5 ; equal to XSO4
XMD   vdd ncas xd vss sg13_hv_nmos w=400u l=0.5u ng=40 ; dump cascode: the ten output cascodes' width, drain at vdd

* output cascodes
XMC1  elec ncas xm vss sg13_hv_nmos w=40u l=0.5u ng=4 ; equal to XMC0
XMC2  elec ncas xm vss sg13_hv_nmos w=40u l=0.5u ng=4 ; equal to XMC0
XMC3  elec ncas xm vss sg13_hv_nmos w=40u l=0.5u ng=4 ; equal to XMC0
XMC4  elec ncas xm vss sg13_hv_nmos w=40u l=0.5u ng=4 ; equal to XMC0
XMC5  elec ncas xm vss sg13_hv_nmos w=40u l=0.5u ng=4 ; equal to XMC0
XMC6  elec ncas xm vss sg13_hv_nmos w=40u l=0.5u ng=4 ; equal to XMC0
XMC7  elec ncas xm vss sg13_hv_nmos w=40u l=0.5u ng=4 ; equal to XMC0
XMC8  elec ncas xm vss sg13_hv_nmos w=40u l=0.5u ng=4 ; equal to XMC0
XMC9  elec ncas xm vss sg13_hv_nmos w=40u l=0.5u ng=4 ; equal to XMC0
XMC10 elec ncas xm vss sg13_hv_nmos w=40u l=0.5u ng=4 ; equal to XMC0
.ends logab_nmirror
