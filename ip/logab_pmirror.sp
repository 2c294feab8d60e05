* logab_pmirror: sg13_hv PMOS wide-swing cascode current mirror, gain 10 (1 + 10 equal units).
* Sources the anodic current into elec. The input unit takes DAC_A's current (up to
* 7.5 uA) at pin; each output unit carries the same current, so elec gets up to 75 uA.
* Wide-swing (Sooch) connection: the bottom gates are tied to pin, above the input
* cascode, so each bottom device sits at Vds = (vdd - pcas) - Vsg(cascode), which the
* bias block sets a little above its Vdsat; the output keeps about 0.45 V of headroom.
* offb low (vss) closes MPOFF, which pulls pin to vdd: the mirror is off.
* Ports: vdd pin elec pcas offb
.subckt logab_pmirror vdd pin elec pcas offb
* input unit
XMB0  xin pin  vdd vdd sg13_hv_pmos w=40u l=3u ng=4  ; bottom unit: 120 um2 for 0.45% sigma at slow_cold; W/L 13 gives gm/Id ~9 at 7.5 uA, Vdsat ~0.22 V
XMC0  pin pcas xin vdd sg13_hv_pmos w=40u l=0.5u ng=4 ; cascode: W/L 80 puts it near weak inversion (gm/Id ~20), Vdsat ~0.1 V, leaving room for the bottom unit
* ten output units, equal instances of the input unit (matched units are never a scaled W)
XMB1  xo pin vdd vdd sg13_hv_pmos w=40u l=3u ng=4  ; output unit 1 of 10, equal to XMB0
XMB2  xo pin vdd vdd sg13_hv_pmos w=40u l=3u ng=4  ; output unit 2
XMB3  xo pin vdd vdd sg13_hv_pmos w=40u l=3u ng=4  ; output unit 3
XMB4  xo pin vdd vdd sg13_hv_pmos w=40u l=3u ng=4  ; output unit 4
XMB5  xo pin vdd vdd sg13_hv_pmos w=40u l=3u ng=4  ; output unit 5
XMB6  xo pin vdd vdd sg13_hv_pmos w=40u l=3u ng=4  ; output unit 6
XMB7  xo pin vdd vdd sg13_hv_pmos w=40u l=3u ng=4  ; output unit 7
XMB8  xo pin vdd vdd sg13_hv_pmos w=40u l=3u ng=4  ; output unit 8
XMB9  xo pin vdd vdd sg13_hv_pmos w=40u l=3u ng=4  ; output unit 9
XMB10 xo pin vdd vdd sg13_hv_pmos w=40u l=3u ng=4  ; output unit 10
XMC1  elec pcas xo vdd sg13_hv_pmos w=40u l=0.5u ng=4 ; output cascode 1 of 10, equal to XMC0
XMC2  elec pcas xo vdd sg13_hv_pmos w=40u l=0.5u ng=4 ; output cascode 2
XMC3  elec pcas xo vdd sg13_hv_pmos w=40u l=0.5u ng=4 ; output cascode 3
XMC4  elec pcas xo vdd sg13_hv_pmos w=40u l=0.5u ng=4 ; output cascode 4
XMC5  elec pcas xo vdd sg13_hv_pmos w=40u l=0.5u ng=4 ; output cascode 5
XMC6  elec pcas xo vdd sg13_hv_pmos w=40u l=0.5u ng=4 ; output cascode 6
XMC7  elec pcas xo vdd sg13_hv_pmos w=40u l=0.5u ng=4 ; output cascode 7
XMC8  elec pcas xo vdd sg13_hv_pmos w=40u l=0.5u ng=4 ; output cascode 8
XMC9  elec pcas xo vdd sg13_hv_pmos w=40u l=0.5u ng=4 ; output cascode 9
XMC10 elec pcas xo vdd sg13_hv_pmos w=40u l=0.5u ng=4 ; output cascode 10
* turn-off switch: pulls the gate line to vdd when offb = vss
XMPOFF pin offb vdd vdd sg13_hv_pmos w=4u l=0.45u    ; about 3 kOhm on: empties the ~6 pF gate line in well under 0.1 us
* estimated wire load until the core is drawn: the gate line runs along 11 units, ~150 um of Metal2
Cwpg  pin vdd 30f                                       ; estimate, removed once the core is extracted
.ends logab_pmirror
