LOGAB mcterms: mismatch terms of the charge balance at each range, DC operating points
.include ../ip/logab_channel.sp
.include ../ip/logab_pmirror.sp
.include ../ip/logab_fold.sp
.include ../ip/logab_nmirror.sp
.param ifs=75u rtis=10k cdl=0.1u tph=100u
.param vc={-(ifs*rtis + ifs*tph/(2*cdl))} va={ifs*rtis - ifs*tph/(2*cdl)}

* rails and reference
vdd  vdd 0 {vdd}
vss  vss 0 {-vdd}
vl   vddl vss {vlogic}
iref vdd irefp 5u
rrefp irefp iref 10k

* code 15 on both DACs, bits 3..1 on dh
vcode d vss {vlogic}
vcodeh dh vss {vlogic}

* range groups 2..4 selected by vg2..vg4 (1 = on); group 1 is always on
vg2 g2 0 1
vg3 g3 0 1
vg4 g4 0 1
bpo2 po2 0 v=v(vdd)*(1-v(g2))
bpo3 po3 0 v=v(vdd)*(1-v(g3))
bpo4 po4 0 v=v(vdd)*(1-v(g4))
bno2 no2 0 v=v(vss)*(1-v(g2))
bno3 no3 0 v=v(vss)*(1-v(g3))
bno4 no4 0 v=v(vss)*(1-v(g4))

* blocks, with a 0 V source in every branch between them
XDB vdd vss vddl 0 iref pina finc pcas ncas fcas vpb dh dh dh d dh dh dh d logab_dacbias
vsa pin pina 0
vsc fin finc 0
XP vdd vss 0 pin eleca pcas 0 po2 po3 po4 vdd vdd vdd vdd logab_pmirror
XF vdd fin fout fcas logab_fold
vsf fout nin 0
XN vdd vss 0 nin elecc ncas 0 no2 no3 no4 vss vss vss vss logab_nmirror

* electrode nodes at the phase's mid-point voltage
vea eleca 0 {va}
vec elecc 0 {vc}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
let va10 = @vea[dc]
let vc10 = @vec[dc]
let vlog = @vcodeh[dc]

* x10 at code 15, mid-phase
op
let idaca = i(vsa)
let idacc = i(vsc)
let ifold = i(vsf)
let ipout = i(vea)
let inout = -i(vec)
let veleca = v(eleca)
let velecc = v(elecc)
wrdata mcterms.dat idaca idacc ifold ipout inout veleca velecc

* x10 at code 15, electrodes at 0 V
alter vea dc=0
alter vec dc=0
op
let idaca = i(vsa)
let idacc = i(vsc)
let ifold = i(vsf)
let ipout = i(vea)
let inout = -i(vec)
let veleca = v(eleca)
let velecc = v(elecc)
wrdata mcterms0v.dat idaca idacc ifold ipout inout veleca velecc

* x10 at code 1, its own mid-phase
let vset = va10 / 15
set vset = "$&vset"
alter vea dc=$vset
let vset = vc10 / 15
set vset = "$&vset"
alter vec dc=$vset
alter vcodeh dc=0
op
let idaca = i(vsa)
let idacc = i(vsc)
let ifold = i(vsf)
let ipout = i(vea)
let inout = -i(vec)
let veleca = v(eleca)
let velecc = v(elecc)
wrdata mcterms1.dat idaca idacc ifold ipout inout veleca velecc

* x5, x2 and x1 at code 15, mid-phase
set vset = "$&vlog"
alter vcodeh dc=$vset
foreach range 5 2 1
  if $range = 5
    alter vg4 dc=0
  end
  if $range = 2
    alter vg3 dc=0
  end
  if $range = 1
    alter vg2 dc=0
  end
  let vset = va10 * $range / 10
  set vset = "$&vset"
  alter vea dc=$vset
  let vset = vc10 * $range / 10
  set vset = "$&vset"
  alter vec dc=$vset
  op
  let idaca = i(vsa)
  let idacc = i(vsc)
  let ifold = i(vsf)
  let ipout = i(vea)
  let inout = -i(vec)
  let veleca = v(eleca)
  let velecc = v(elecc)
  wrdata mcterms_x{$range}.dat idaca idacc ifold ipout inout veleca velecc
end
.endc
.end
