LOGAB model bench: DC sweeps of the output core for the fit
* A template: meas/bench_model.py fills in the fields between at signs and runs it in the run folder.
* The bias block and the extracted core. Each mirror input is fed by a DC sink in the
* DAC's place, the electrode is held by a source, and the switch gates are driven
* against vss (vss..vdd, as the level shifters drive them). Sweeps, one file each:
*   ratio_cath.dat  NMOS x10 (through the fold) on, fin swept 0.25..7.75 uA, elec at the return
*   knee_cath.dat   fin at 7.5 uA, elec from vss up to 0.1 vdd above the return
*   ratio_anod.dat  PMOS x10 on, pin swept 0.25..7.75 uA, elec at the return
*   knee_anod.dat   pin at 7.5 uA, elec from 0.1 vdd below the return up to vdd
*   short.dat       both outputs off, short switch on, elec at -50, 0 and +50 mV
* iout is the current from the core into the electrode (anodic positive); vin is the
* mirror input's voltage above vss.
.include @HEADER@
.include @NETLIST@
vdd  vdd 0 {vdd}
vss  vss 0 {-vdd}
vl   vddl vss {vlogic}
iref vdd irefp 5u
rrefp irefp iref 10k
XBIAS vdd vss vddl iref ndac ndcas nhv pcas ncas fcas logab_bias
ipin pin vss 0
ifin fin vss 0
* switch selects: 1 turns the anodic output, the cathodic output or the short on
vsela sela 0 0
vselc selc 0 0
vsels sels 0 0
bonab ona_b  vss v={2*vdd}*(1-v(sela))
bona  ona    vss v={2*vdd}*v(sela)
bonc  onc    vss v={2*vdd}*v(selc)
boncb onc_b  vss v={2*vdd}*(1-v(selc))
bshg  shortg vss v={2*vdd}*(1-v(sels))
XCORE vdd vss 0 elec pin fin pcas ncas fcas ona_b ona onc onc_b shortg logab_core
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
