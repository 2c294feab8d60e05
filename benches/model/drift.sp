LOGAB model bench: 600 frames at 60 Hz, the Verilog-A model alone
* A template: meas/bench_model.py fills in the fields between at signs and runs it in the run folder.
* Each frame (1/60 s) starts one cathodic-first pulse at code 15 with the sequencer's timing
* (rtl/logab_seq.sv, t_phase 10, t_gap 2, t_short 500 ticks of 10 us; the model bench checks
* these offsets against the co-simulated sequencer of its compare run), counted in ticks
* from the frame's start t0 + (k - 1) / 60 s:
*   short_en low 0..24 (BBM0, PH1, GAP, PH2, BBM1), high from 24 (SHORT, then idle)
*   cc (DAC_C's code) 0..11, cath_en 1..11, ca (DAC_A's code) 11..23, anod_en 13..23
* The lines are periodic piecewise-linear (pulse) sources against vss with 1 ns edges, as
* the sequencer's bridges give. Two channels on the same lines, each with its own 5 uA
* reference and electrode (10 kOhm + 0.1 uF from 0 V), both at x10 (group lines on vddl):
*   N1  the model with the corner's fitted card
*   N2  the same with its anodic gain 5 % higher (@CARD5@): the specification's mismatch limit
.include @HEADER@
.include @PARAMS@
@CARD5_TEXT@
@OPTIONS@
.param tck=10u tr=1n tframe={1/60} t0=@T0@
vdd vdd 0 {vdd}
vss vss 0 {-vdd}
vl  vddl vss {vlogic}
vshort short_en vss pulse({vlogic} 0 {t0+@SHORT_A@*tck} {tr} {tr} {(@SHORT_B@-@SHORT_A@)*tck-tr} {tframe})
vcc    cc       vss pulse(0 {vlogic} {t0+@CC_A@*tck} {tr} {tr} {(@CC_B@-@CC_A@)*tck-tr} {tframe})
vcath  cath_en  vss pulse(0 {vlogic} {t0+@CATH_A@*tck} {tr} {tr} {(@CATH_B@-@CATH_A@)*tck-tr} {tframe})
vca    ca       vss pulse(0 {vlogic} {t0+@CA_A@*tck} {tr} {tr} {(@CA_B@-@CA_A@)*tck-tr} {tframe})
vanod  anod_en  vss pulse(0 {vlogic} {t0+@ANOD_A@*tck} {tr} {tr} {(@ANOD_B@-@ANOD_A@)*tck-tr} {tframe})
* fitted model
iref1 vdd irefp1 5u
rref1 irefp1 iref1 10k
N1 vdd vss 0 vddl iref1 e1 cath_en anod_en short_en ca ca ca ca cc cc cc cc vddl vddl vddl @CARD@
rtis1 e1 c1 10k
cdl1  c1 0 0.1u
* the worst part the implant team may receive
iref2 vdd irefp2 5u
rref2 irefp2 iref2 10k
N2 vdd vss 0 vddl iref2 e2 cath_en anod_en short_en ca ca ca ca cc cc cc cc vddl vddl vddl @CARD5@
rtis2 e2 c2 10k
cdl2  c2 0 0.1u
.ic v(e1)=0 v(c1)=0 v(e2)=0 v(c2)=0
.save v(c1) v(c2)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
* the idle between pulses is an RC decay: steps up to 20 us (about 1200 points a frame)
tran 1u @TSTOP@ 0 20u
let vc1 = v(c1)
let vc2 = v(c2)
wrdata @OUT@ vc1 vc2
.endc
.end
