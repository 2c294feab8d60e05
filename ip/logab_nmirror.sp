* logab_nmirror: sg13_hv NMOS wide-swing cascode current mirror, gain 10 (1 + 10 equal units).
* Sinks the cathodic current from elec. The input unit takes the fold's output (up to
* 7.5 uA) at nin; each output unit carries the same current, so elec gives up to 75 uA.
* Wide-swing (Sooch) connection: the bottom gates are tied to nin, above the input
* cascode, so each bottom device sits at Vds = (ncas - vss) - Vgs(cascode), which the
* bias block sets a little above its Vdsat; the output keeps about 0.40 V of headroom.
* off high (vdd) closes MNOFF, which pulls the gate line (nin) to vss: the mirror is off.
* Ports: vss nin elec ncas off
.subckt logab_nmirror vss nin elec ncas off
* input unit
XMB0  xin nin vss vss sg13_hv_nmos w=40u l=5u ng=4   ; bottom unit: 200 um2 for 0.55% sigma at slow_cold; W/L 8 gives gm/Id ~11 at 7.5 uA, Vdsat ~0.18 V
XMC0  nin ncas xin vss sg13_hv_nmos w=40u l=0.5u ng=4 ; cascode: W/L 80, near weak inversion (gm/Id ~20), Vdsat ~0.1 V
* ten output units, equal instances of the input unit
XMB1  xo nin vss vss sg13_hv_nmos w=40u l=5u ng=4   ; output unit 1 of 10, equal to XMB0
XMB2  xo nin vss vss sg13_hv_nmos w=40u l=5u ng=4   ; output unit 2
XMB3  xo nin vss vss sg13_hv_nmos w=40u l=5u ng=4   ; output unit 3
XMB4  xo nin vss vss sg13_hv_nmos w=40u l=5u ng=4   ; output unit 4
XMB5  xo nin vss vss sg13_hv_nmos w=40u l=5u ng=4   ; output unit 5
XMB6  xo nin vss vss sg13_hv_nmos w=40u l=5u ng=4   ; output unit 6
XMB7  xo nin vss vss sg13_hv_nmos w=40u l=5u ng=4   ; output unit 7
XMB8  xo nin vss vss sg13_hv_nmos w=40u l=5u ng=4   ; output unit 8
XMB9  xo nin vss vss sg13_hv_nmos w=40u l=5u ng=4   ; output unit 9
XMB10 xo nin vss vss sg13_hv_nmos w=40u l=5u ng=4   ; output unit 10
XMC1  elec ncas xo vss sg13_hv_nmos w=40u l=0.5u ng=4 ; output cascode 1 of 10, equal to XMC0
XMC2  elec ncas xo vss sg13_hv_nmos w=40u l=0.5u ng=4 ; output cascode 2
XMC3  elec ncas xo vss sg13_hv_nmos w=40u l=0.5u ng=4 ; output cascode 3
XMC4  elec ncas xo vss sg13_hv_nmos w=40u l=0.5u ng=4 ; output cascode 4
XMC5  elec ncas xo vss sg13_hv_nmos w=40u l=0.5u ng=4 ; output cascode 5
XMC6  elec ncas xo vss sg13_hv_nmos w=40u l=0.5u ng=4 ; output cascode 6
XMC7  elec ncas xo vss sg13_hv_nmos w=40u l=0.5u ng=4 ; output cascode 7
XMC8  elec ncas xo vss sg13_hv_nmos w=40u l=0.5u ng=4 ; output cascode 8
XMC9  elec ncas xo vss sg13_hv_nmos w=40u l=0.5u ng=4 ; output cascode 9
XMC10 elec ncas xo vss sg13_hv_nmos w=40u l=0.5u ng=4 ; output cascode 10
* turn-off switch: pulls the gate line to vss when off = vdd
XMNOFF nin off vss vss sg13_hv_nmos w=2u l=0.45u      ; a few kOhm on: empties the ~10 pF gate line in well under 0.1 us
* estimated wire load until the core is drawn: the gate line runs along 11 units, ~150 um of Metal2
Cwng  nin vss 30f                                      ; estimate, removed once the core is extracted
.ends logab_nmirror
