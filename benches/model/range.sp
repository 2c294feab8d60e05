LOGAB model bench: one pulse of the Verilog-A model alone at each range
* A template: meas/bench_model.py fills in the fields between at signs and runs it in the run folder.
* The logic lines are pulse sources against vss with 1 ns edges at the sequencer's offsets
* for 10-tick phases and a 2-tick gap (in ticks from @T0@ s): short_en low
* @SHORT_A@..@SHORT_B@, cc @CC_A@..@CC_B@, cath_en @CATH_A@..@CATH_B@, ca @CA_A@..@CA_B@,
* anod_en @ANOD_A@..@ANOD_B@, code 15. One channel a range, group lines tied to vddl or vss.
.include @HEADER@
.include @PARAMS@
.param tck=10u tr=1n t0=@T0@
vdd vdd 0 {vdd}
vss vss 0 {-vdd}
vl  vddl vss {vlogic}
vshort short_en vss pwl(0 {vlogic} {t0+@SHORT_A@*tck} {vlogic} {t0+@SHORT_A@*tck+tr} 0 {t0+@SHORT_B@*tck} 0 {t0+@SHORT_B@*tck+tr} {vlogic})
vcc    cc       vss pwl(0 0 {t0+@CC_A@*tck} 0 {t0+@CC_A@*tck+tr} {vlogic} {t0+@CC_B@*tck} {vlogic} {t0+@CC_B@*tck+tr} 0)
vcath  cath_en  vss pwl(0 0 {t0+@CATH_A@*tck} 0 {t0+@CATH_A@*tck+tr} {vlogic} {t0+@CATH_B@*tck} {vlogic} {t0+@CATH_B@*tck+tr} 0)
vca    ca       vss pwl(0 0 {t0+@CA_A@*tck} 0 {t0+@CA_A@*tck+tr} {vlogic} {t0+@CA_B@*tck} {vlogic} {t0+@CA_B@*tck+tr} 0)
vanod  anod_en  vss pwl(0 0 {t0+@ANOD_A@*tck} 0 {t0+@ANOD_A@*tck+tr} {vlogic} {t0+@ANOD_B@*tck} {vlogic} {t0+@ANOD_B@*tck+tr} 0)

iref10 vdd irefp10 5u
rref10 irefp10 iref10 10k
N10 vdd vss 0 vddl iref10 e10 cath_en anod_en short_en ca ca ca ca cc cc cc cc vddl vddl vddl @CARD@
vsense10 e10 s10 0
rtis10 s10 c10 10k
cdl10  c10 0 0.1u

iref5 vdd irefp5 5u
rref5 irefp5 iref5 10k
N5 vdd vss 0 vddl iref5 e5 cath_en anod_en short_en ca ca ca ca cc cc cc cc vddl vddl vss @CARD@
vsense5 e5 s5 0
rtis5 s5 c5 10k
cdl5  c5 0 0.1u

iref2 vdd irefp2 5u
rref2 irefp2 iref2 10k
N2 vdd vss 0 vddl iref2 e2 cath_en anod_en short_en ca ca ca ca cc cc cc cc vddl vss vss @CARD@
vsense2 e2 s2 0
rtis2 s2 c2 10k
cdl2  c2 0 0.1u

iref1 vdd irefp1 5u
rref1 irefp1 iref1 10k
N1 vdd vss 0 vddl iref1 e1 cath_en anod_en short_en ca ca ca ca cc cc cc cc vss vss vss @CARD@
vsense1 e1 s1 0
rtis1 s1 c1 10k
cdl1  c1 0 0.1u

.ic v(e10)=0 v(c10)=0 v(e5)=0 v(c5)=0 v(e2)=0 v(c2)=0 v(e1)=0 v(c1)=0
.save i(vsense10) i(vsense5) i(vsense2) i(vsense1) v(vss) v(cath_en) v(anod_en)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 0.1u @TSTOP@ 0 0.5u
let i10 = i(vsense10)
let i5 = i(vsense5)
let i2 = i(vsense2)
let i1 = i(vsense1)
let cath = v(cath_en) - v(vss)
let anod = v(anod_en) - v(vss)
wrdata @OUT@ i10 i5 i2 i1 cath anod
.endc
.end
