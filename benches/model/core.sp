LOGAB model bench: DC sweeps of the output core for the fit
* meas/bench_model.py fills in the fields between at signs and runs it in the run folder.
.include @HEADER@
.include @NETLIST@
vdd  vdd 0 {vdd}
vss  vss 0 {-vdd}
vl   vddl vss {vlogic}
iref vdd irefp 5u
rrefp irefp iref 10k
* the DACs idle (every bit low): the core's own inputs are ipin and ifin
XDB vdd vss vddl 0 iref idlea idlec pcas ncas fcas vpb vss vss vss vss vss vss vss vss logab_dacbias
ipin pin vss 0
ifin fin vss 0
* switch selects: 1 turns the anodic output, the cathodic output or the short on
vsela sela 0 0
vselc selc 0 0
vsels sels 0 0
bshg  shortg 0 v={vdd}*(1-2*v(sels))
* range groups 2..4: 1 selects the group, 0 turns its output and dump switches both off
vsel2 sel2 0 1
vsel3 sel3 0 1
vsel4 sel4 0 1
bpout1  pout_b1  0 v={vdd}*(1-v(sela))
bpdump1 pdump_b1 0 v={vdd}*v(sela)
bnout1  nout1    0 v={-vdd}*(1-v(selc))
bndump1 ndump1   0 v={-vdd}*v(selc)
bpout2  pout_b2  0 v={vdd}*(1-v(sela)*v(sel2))
bpdump2 pdump_b2 0 v={vdd}*(1-(1-v(sela))*v(sel2))
bnout2  nout2    0 v={-vdd}*(1-v(selc)*v(sel2))
bndump2 ndump2   0 v={-vdd}*(1-(1-v(selc))*v(sel2))
bpout3  pout_b3  0 v={vdd}*(1-v(sela)*v(sel3))
bpdump3 pdump_b3 0 v={vdd}*(1-(1-v(sela))*v(sel3))
bnout3  nout3    0 v={-vdd}*(1-v(selc)*v(sel3))
bndump3 ndump3   0 v={-vdd}*(1-(1-v(selc))*v(sel3))
bpout4  pout_b4  0 v={vdd}*(1-v(sela)*v(sel4))
bpdump4 pdump_b4 0 v={vdd}*(1-(1-v(sela))*v(sel4))
bnout4  nout4    0 v={-vdd}*(1-v(selc)*v(sel4))
bndump4 ndump4   0 v={-vdd}*(1-(1-v(selc))*v(sel4))
XCORE vdd vss 0 elec pin fin pcas ncas fcas
+ pout_b1 pout_b2 pout_b3 pout_b4 pdump_b1 pdump_b2 pdump_b3 pdump_b4
+ nout1 nout2 nout3 nout4 ndump1 ndump2 ndump3 ndump4 shortg logab_core
* electrode at vdd v(vsw) + v(vsh)
vme elec eh 0
belec eh 0 v={vdd}*v(vsw)+v(vsh)
vsw vsw 0 0
vsh vsh 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

alter vselc dc=1
dc ifin 0.25u 7.75u 0.25u
let vin = v(fin) - v(vss)
let iout = i(vme)
wrdata ratio_cath.dat vin iout
alter ifin dc=7.5u
dc vsw -1 0.1 0.003
let velec = v(elec)
let iout = i(vme)
let vrail = v(vdd)
wrdata knee_cath.dat velec iout vrail

alter vselc dc=0
alter ifin dc=0
alter vsela dc=1
dc ipin 0.25u 7.75u 0.25u
let vin = v(pin) - v(vss)
let iout = i(vme)
wrdata ratio_anod.dat vin iout
alter ipin dc=7.5u
dc vsw -0.1 1 0.003
let velec = v(elec)
let iout = i(vme)
let vrail = v(vdd)
wrdata knee_anod.dat velec iout vrail

alter vsela dc=0
alter ipin dc=0
alter vsels dc=1
alter vsw dc=0
dc vsh -0.05 0.05 0.05
let velec = v(elec)
let iout = i(vme)
wrdata short.dat velec iout
alter vsels dc=0
alter vsh dc=0

* range x5
alter vsel2 dc=1
alter vsel3 dc=1
alter vsel4 dc=0
alter vselc dc=1
dc ifin 0.25u 7.75u 0.25u
let vin = v(fin) - v(vss)
let iout = i(vme)
wrdata ratio_cath_x5.dat vin iout
alter vselc dc=0
alter vsela dc=1
dc ipin 0.25u 7.75u 0.25u
let vin = v(pin) - v(vss)
let iout = i(vme)
wrdata ratio_anod_x5.dat vin iout
alter vsela dc=0

* range x2
alter vsel2 dc=1
alter vsel3 dc=0
alter vsel4 dc=0
alter vselc dc=1
dc ifin 0.25u 7.75u 0.25u
let vin = v(fin) - v(vss)
let iout = i(vme)
wrdata ratio_cath_x2.dat vin iout
alter vselc dc=0
alter vsela dc=1
dc ipin 0.25u 7.75u 0.25u
let vin = v(pin) - v(vss)
let iout = i(vme)
wrdata ratio_anod_x2.dat vin iout
alter vsela dc=0

* range x1
alter vsel2 dc=0
alter vsel3 dc=0
alter vsel4 dc=0
alter vselc dc=1
dc ifin 0.25u 7.75u 0.25u
let vin = v(fin) - v(vss)
let iout = i(vme)
wrdata ratio_cath_x1.dat vin iout
alter vselc dc=0
alter vsela dc=1
dc ipin 0.25u 7.75u 0.25u
let vin = v(pin) - v(vss)
let iout = i(vme)
wrdata ratio_anod_x1.dat vin iout
alter vsela dc=0
.endc
.end
