LOGAB model bench: DC sweeps of the output core for the fit
* meas/bench_model.py fills in the fields between at signs and runs it in the run folder.
.include @HEADER@
.include @NETLIST@
vdd  vdd 0 {vdd}
vss  vss 0 {-vdd}
vl   vddl vss {vlogic}
iref vdd irefp 5u
rrefp irefp iref 10k
XBIAS vdd vss vddl 0 iref ndac ndcas nhv pcas ncas fcas vpb logab_bias
ipin pin vss 0
ifin fin vss 0
* switch selects: 1 turns the anodic output, the cathodic output or the short on
vsela sela 0 0
vselc selc 0 0
vsels sels 0 0
bpout  pout_b  0 v={vdd}*(1-v(sela))
bpdump pdump_b 0 v={vdd}*v(sela)
bnout  nout    0 v={-vdd}*(1-v(selc))
bndump ndump   0 v={-vdd}*v(selc)
bshg   shortg  0 v={vdd}*(1-2*v(sels))
XCORE vdd vss 0 elec pin fin pcas ncas fcas
+ pout_b pout_b pout_b pout_b pdump_b pdump_b pdump_b pdump_b
+ nout nout nout nout ndump ndump ndump ndump shortg logab_core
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
.endc
.end
