* logab_nmirror: sg13_hv NMOS wide-swing cascode current mirror, gain 10 (1 + 10 equal units).
* Sinks the cathodic current from elec. The input unit takes the fold's output (up to
* 7.5 uA) at nin; each output unit carries the same current, so elec gives up to 75 uA.
* Wide-swing (Sooch) connection: the bottom gates are tied to nin, above the input
* cascode, so each bottom device sits at Vds = (ncas - vss) - Vgs(cascode), which the
* bias block sets a little above its Vdsat; the output keeps about 0.40 V of headroom.
* Switching (second stage, design review R10): the gate line nin is never pulled to a
* rail. DAC_C and the fold run from one tick before the cathodic phase, so nin sits at
* its operating point when the phase starts; the phase is switched on the output side
* by XSO, in series between the output bottoms (xo) and their cascodes (xm). on high
* (vdd) = on. Off, the current is steered by XSD into the dump cascode XMD (drain at
* vdd), so the output bottoms stay saturated (see logab_pmirror.sp); the dump runs
* only while DAC_C runs ahead of its phase (the break tick). XSI, the same switch at 1/10 width, always on, puts the same drop under
* the input cascode, so input and output bottoms keep equal Vds.
* Ports: vdd vss nin elec ncas on onb (vdd: XSI's gate and the dump's drain)
.subckt logab_nmirror vdd vss nin elec ncas on onb
* input unit
XMB0  xin nin vss vss sg13_hv_nmos w=20u l=10u ng=2  ; bottom unit: 200 um2 at W/L 2, strong inversion (gm/Id 6.6, Vdsat 0.25 V, Vds 0.35 V at slow_cold; 5.8, 0.28, 0.39 V at slow_hot): ratio sigma 0.35 % (mcterms, slow_cold, 100 samples; 0.54 % at 40u/5u, gm/Id 11); small area keeps the edge charge of its inversion layer low; 2 fingers of 10 um
XSI   xin vdd xmi vss sg13_hv_nmos w=6u l=0.45u ng=1  ; replica of XSO at 1/10 width, always on (gate at vdd): the input bottom sees the same switch drop as the outputs
XMC0  nin ncas xmi vss sg13_hv_nmos w=40u l=0.5u ng=4 ; cascode: W/L 80, near weak inversion (gm/Id ~20), Vdsat ~0.1 V
* ten output units, equal instances of the input unit
XMB1  xo nin vss vss sg13_hv_nmos w=20u l=10u ng=2  ; output unit 1 of 10, equal to XMB0
XMB2  xo nin vss vss sg13_hv_nmos w=20u l=10u ng=2  ; output unit 2
XMB3  xo nin vss vss sg13_hv_nmos w=20u l=10u ng=2  ; output unit 3
XMB4  xo nin vss vss sg13_hv_nmos w=20u l=10u ng=2  ; output unit 4
XMB5  xo nin vss vss sg13_hv_nmos w=20u l=10u ng=2  ; output unit 5
XMB6  xo nin vss vss sg13_hv_nmos w=20u l=10u ng=2  ; output unit 6
XMB7  xo nin vss vss sg13_hv_nmos w=20u l=10u ng=2  ; output unit 7
XMB8  xo nin vss vss sg13_hv_nmos w=20u l=10u ng=2  ; output unit 8
XMB9  xo nin vss vss sg13_hv_nmos w=20u l=10u ng=2  ; output unit 9
XMB10 xo nin vss vss sg13_hv_nmos w=20u l=10u ng=2  ; output unit 10
* output switch: on while cathodic (on = vdd); Vgs = 2 vdd - 0.3 V, at most 3.0 V at fast_hot
XSO   xo on xm vss sg13_hv_nmos w=60u l=0.45u ng=6 ; 39 Ohm at slow_hot (3.0 mV of the output's headroom at 75 uA; 28 Ohm at tt), pulse bench, extracted; 6 fingers of 10 um
* dump: on while the cathodic phase is off (onb = LS(cath_en).outb, high when cath_en is low)
XSD   xo onb xd vss sg13_hv_nmos w=60u l=0.45u ng=6    ; equal to XSO, so xo keeps its voltage when the current changes path
XMD   vdd ncas xd vss sg13_hv_nmos w=400u l=0.5u ng=40 ; dump cascode: the ten output cascodes' width at their L; drain at vdd. Its 2.9 V drain lowers its Vth (DIBL): xo sits 35 mV higher in the dump than in the phase (402 against 367 mV above vss at tt, pulse bench, extracted), bottoms saturated in both
XMC1  elec ncas xm vss sg13_hv_nmos w=40u l=0.5u ng=4 ; output cascode 1 of 10, equal to XMC0
XMC2  elec ncas xm vss sg13_hv_nmos w=40u l=0.5u ng=4 ; output cascode 2
XMC3  elec ncas xm vss sg13_hv_nmos w=40u l=0.5u ng=4 ; output cascode 3
XMC4  elec ncas xm vss sg13_hv_nmos w=40u l=0.5u ng=4 ; output cascode 4
XMC5  elec ncas xm vss sg13_hv_nmos w=40u l=0.5u ng=4 ; output cascode 5
XMC6  elec ncas xm vss sg13_hv_nmos w=40u l=0.5u ng=4 ; output cascode 6
XMC7  elec ncas xm vss sg13_hv_nmos w=40u l=0.5u ng=4 ; output cascode 7
XMC8  elec ncas xm vss sg13_hv_nmos w=40u l=0.5u ng=4 ; output cascode 8
XMC9  elec ncas xm vss sg13_hv_nmos w=40u l=0.5u ng=4 ; output cascode 9
XMC10 elec ncas xm vss sg13_hv_nmos w=40u l=0.5u ng=4 ; output cascode 10
.ends logab_nmirror
