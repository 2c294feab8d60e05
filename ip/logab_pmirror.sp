* logab_pmirror: sg13_hv PMOS wide-swing cascode current mirror, gain 10 (1 + 10 equal units).
* Sources the anodic current into elec. The input unit takes DAC_A's current (up to
* 7.5 uA) at pin; each output unit carries the same current, so elec gets up to 75 uA.
* Wide-swing (Sooch) connection: the bottom gates are tied to pin, above the input
* cascode, so each bottom device sits at Vds = (vdd - pcas) - Vsg(cascode), which the
* bias block sets a little above its Vdsat; the output keeps about 0.45 V of headroom.
* Switching (second stage, design review R10): the gate line pin is never pulled to a
* rail. DAC_A runs from one tick before the anodic phase, so pin sits at its operating
* point when the phase starts; the phase is switched on the output side by XSO, in
* series between the output bottoms (xo) and their cascodes (xm). onb low (vss) = on.
* Off, the current is steered by XSD into the dump cascode XMD (drain at vss), so the
* output bottoms stay saturated at the same Vds: were they left at Vds = 0 (triode),
* each turn-on would hand back a third of their channel charge to the gate line, which
* the x10 gain turns into about 5 pC of extra anodic charge at code 15 (doc/design-
* notes.md). The dump runs only while DAC_A runs ahead of its phase (the gap).
* XSI, the same switch at 1/10 width, always on, puts the same drop under the input
* cascode, so input and output bottoms keep equal Vds.
* Ports: vdd vss pin elec pcas onb on (vss: XSI's gate and the dump's drain)
.subckt logab_pmirror vdd vss pin elec pcas onb on
* input unit
XMB0  xin pin  vdd vdd sg13_hv_pmos w=30u l=4.5u ng=3 ; bottom unit: 135 um2 at W/L 6.7, strong inversion (gm/Id 6.7, Vdsat 0.21 V, Vds 0.34 V at slow_cold; 5.8, 0.24, 0.38 V at slow_hot): ratio sigma 0.29 % (mcterms, slow_cold, 100 samples; 0.43 % at 40u/3u, gm/Id 9); small area keeps the edge charge of its inversion layer low; 3 fingers of 10 um
XSI   xin vss  xmi vdd sg13_hv_pmos w=12u l=0.45u ng=2 ; replica of XSO at 1/10 width, always on (gate at vss): the input bottom sees the same switch drop as the outputs (6.21 against 6.27 mV at slow_hot, pulse bench)
XMC0  pin pcas xmi vdd sg13_hv_pmos w=40u l=0.5u ng=4 ; cascode: W/L 80 puts it near weak inversion (gm/Id ~20), Vdsat ~0.1 V, leaving room for the bottom unit
* ten output units, equal instances of the input unit (matched units are never a scaled W)
XMB1  xo pin vdd vdd sg13_hv_pmos w=30u l=4.5u ng=3 ; output unit 1 of 10, equal to XMB0
XMB2  xo pin vdd vdd sg13_hv_pmos w=30u l=4.5u ng=3 ; output unit 2
XMB3  xo pin vdd vdd sg13_hv_pmos w=30u l=4.5u ng=3 ; output unit 3
XMB4  xo pin vdd vdd sg13_hv_pmos w=30u l=4.5u ng=3 ; output unit 4
XMB5  xo pin vdd vdd sg13_hv_pmos w=30u l=4.5u ng=3 ; output unit 5
XMB6  xo pin vdd vdd sg13_hv_pmos w=30u l=4.5u ng=3 ; output unit 6
XMB7  xo pin vdd vdd sg13_hv_pmos w=30u l=4.5u ng=3 ; output unit 7
XMB8  xo pin vdd vdd sg13_hv_pmos w=30u l=4.5u ng=3 ; output unit 8
XMB9  xo pin vdd vdd sg13_hv_pmos w=30u l=4.5u ng=3 ; output unit 9
XMB10 xo pin vdd vdd sg13_hv_pmos w=30u l=4.5u ng=3 ; output unit 10
* output switch: on while anodic (onb = vss); |Vgs| = 2 vdd - 0.25 V, at most 3.05 V at fast_hot
XSO   xo onb xm vdd sg13_hv_pmos w=120u l=0.45u ng=12 ; 83 Ohm at slow_hot (6.3 mV of the output's headroom at 75 uA; 57 Ohm at tt), pulse bench, extracted; 12 fingers of 10 um
* dump: on while the anodic phase is off (on = LS(anod_en).out, low when anod_en is low)
XSD   xo on xd vdd sg13_hv_pmos w=120u l=0.45u ng=12  ; equal to XSO, so xo keeps its voltage when the current changes path
XMD   vss pcas xd vdd sg13_hv_pmos w=400u l=0.5u ng=40 ; dump cascode: the ten output cascodes' width at their L; drain at vss. xo sits 8 mV lower in the dump than in the phase (365 against 357 mV below vdd at tt, pulse bench, extracted)
XMC1  elec pcas xm vdd sg13_hv_pmos w=40u l=0.5u ng=4 ; output cascode 1 of 10, equal to XMC0
XMC2  elec pcas xm vdd sg13_hv_pmos w=40u l=0.5u ng=4 ; output cascode 2
XMC3  elec pcas xm vdd sg13_hv_pmos w=40u l=0.5u ng=4 ; output cascode 3
XMC4  elec pcas xm vdd sg13_hv_pmos w=40u l=0.5u ng=4 ; output cascode 4
XMC5  elec pcas xm vdd sg13_hv_pmos w=40u l=0.5u ng=4 ; output cascode 5
XMC6  elec pcas xm vdd sg13_hv_pmos w=40u l=0.5u ng=4 ; output cascode 6
XMC7  elec pcas xm vdd sg13_hv_pmos w=40u l=0.5u ng=4 ; output cascode 7
XMC8  elec pcas xm vdd sg13_hv_pmos w=40u l=0.5u ng=4 ; output cascode 8
XMC9  elec pcas xm vdd sg13_hv_pmos w=40u l=0.5u ng=4 ; output cascode 9
XMC10 elec pcas xm vdd sg13_hv_pmos w=40u l=0.5u ng=4 ; output cascode 10
.ends logab_pmirror
