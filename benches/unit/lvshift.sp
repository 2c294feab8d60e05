LOGAB switch drive: delays, dead times and static current of logab_lvshift at one corner
.include ../../ip/logab_bias.sp

vdd   vdd 0 {vdd}
vss   vss 0 {-vdd}
vl    vddl vss {vlogic}
iref  vdd irefp 5u
rrefp irefp iref 10k
XBIAS vdd vss vddl 0 iref ndac ndcas nhv pcas ncas fcas vpb logab_bias

* the drive block on its own supplies, so its static current is read alone
vddd  vddd 0 {vdd}
vld   vddld vss {vlogic}
vretd retd 0 0

* logic lines through the kit's buffers
vcath bcath vss pwl(0 0 4u 0 4.01u {vlogic} 8u {vlogic} 8.01u 0)
vanod banod vss pwl(0 0 10u 0 10.01u {vlogic} 14u {vlogic} 14.01u 0)
vshrt bshort vss pwl(0 {vlogic} 2u {vlogic} 2.01u 0 16u 0 16.01u {vlogic})
vgrp  bgrp vss pwl(0 {vlogic} 18u {vlogic} 18.01u 0)
XBC cath_en bcath vddl vss sg13g2_buf_1
XBA anod_en banod vddl vss sg13g2_buf_1
XBS short_en bshort vddl vss sg13g2_buf_1
XBG grp bgrp vddl vss sg13g2_buf_1

XDUT vddd vss vddld retd vpb cath_en anod_en short_en grp grp grp
+ pout_b1 pout_b2 pout_b3 pout_b4 pdump_b1 pdump_b2 pdump_b3 pdump_b4
+ nout1 nout2 nout3 nout4 ndump1 ndump2 ndump3 ndump4 shortg logab_lvshift

* switch gate loads: 0.11 pF a PMOS unit, 0.03 pF an NMOS unit, 0.25 pF the short switch
CP1 pout_b1 0 0.12p
CP2 pout_b2 0 0.12p
CP3 pout_b3 0 0.34p
CP4 pout_b4 0 0.56p
CD1 pdump_b1 0 0.12p
CD2 pdump_b2 0 0.12p
CD3 pdump_b3 0 0.34p
CD4 pdump_b4 0 0.56p
CN1 nout1 0 0.04p
CN2 nout2 0 0.04p
CN3 nout3 0 0.1p
CN4 nout4 0 0.16p
CE1 ndump1 0 0.04p
CE2 ndump2 0 0.04p
CE3 ndump3 0 0.1p
CE4 ndump4 0 0.16p
CS  shortg 0 0.26p

.option method=gear reltol=1e-3

.control
set num_threads=1
save v(cath_en) v(anod_en) v(short_en) v(vss) v(vdd) v(vddl) v(pout_b4) v(pdump_b4) v(nout4) v(ndump4) v(shortg) v(pout_b1) v(nout1)
save i(vddd) i(vld) i(vretd)
tran 2n 22u
* each line as a share of its own swing
let span = v(vddl) - v(vss)
let la = (v(anod_en) - v(vss)) / span
let lc = (v(cath_en) - v(vss)) / span
let ls = (v(short_en) - v(vss)) / span
let po = v(pout_b4) / v(vdd)
let pd = v(pdump_b4) / v(vdd)
let no = (v(nout4) - v(vss)) / (0 - v(vss))
let nd = (v(ndump4) - v(vss)) / (0 - v(vss))
let sg = (v(shortg) - v(vss)) / (v(vdd) - v(vss))
let isup = abs(i(vddd)) + abs(i(vld)) + abs(i(vretd))
let nbad = 0

* delays from each logic edge to the group-4 lines
let ta_on = -1e30
meas tran ta_on TRIG la VAL=0.5 RISE=1 TARG po VAL=0.5 FALL=1
let ta_off = -1e30
meas tran ta_off TRIG la VAL=0.5 FALL=1 TARG po VAL=0.5 RISE=1
let tc_on = -1e30
meas tran tc_on TRIG lc VAL=0.5 RISE=1 TARG no VAL=0.5 RISE=1
let tc_off = -1e30
meas tran tc_off TRIG lc VAL=0.5 FALL=1 TARG no VAL=0.5 FALL=1
let ts_off = -1e30
meas tran ts_off TRIG ls VAL=0.5 FALL=1 TARG sg VAL=0.5 RISE=1

* dead time at half swing: dump open before the output closes
let tpd = -1e30
meas tran tpd WHEN pd=0.5 RISE=1
let tpo = -1e30
meas tran tpo WHEN po=0.5 FALL=1
let tnd = -1e30
meas tran tnd WHEN nd=0.5 FALL=1
let tno = -1e30
meas tran tno WHEN no=0.5 RISE=1

* static current of the block in five held states
let is1 = -1e30
meas tran is1 AVG isup FROM=1.4u TO=1.9u
let is2 = -1e30
meas tran is2 AVG isup FROM=3.4u TO=3.9u
let is3 = -1e30
meas tran is3 AVG isup FROM=7.4u TO=7.9u
let is4 = -1e30
meas tran is4 AVG isup FROM=13.4u TO=13.9u
let is5 = -1e30
meas tran is5 AVG isup FROM=21.4u TO=21.9u

if ta_on > 0 & ta_off > 0 & tc_on > 0 & tc_off > 0 & ts_off > 0
  let lvs_anod_on_ns = ta_on * 1e9
  let lvs_anod_off_ns = ta_off * 1e9
  let lvs_cath_on_ns = tc_on * 1e9
  let lvs_cath_off_ns = tc_off * 1e9
  let lvs_short_off_ns = ts_off * 1e9
  echo "lvs_anod_on_ns = $&lvs_anod_on_ns"
  echo "lvs_anod_off_ns = $&lvs_anod_off_ns"
  echo "lvs_cath_on_ns = $&lvs_cath_on_ns"
  echo "lvs_cath_off_ns = $&lvs_cath_off_ns"
  echo "lvs_short_off_ns = $&lvs_short_off_ns"
else
  let nbad = nbad + 1
end
if tpd > 0 & tpo > 0 & tnd > 0 & tno > 0
  let lvs_p_dead_ns = (tpo - tpd) * 1e9
  let lvs_n_dead_ns = (tno - tnd) * 1e9
  echo "lvs_p_dead_ns = $&lvs_p_dead_ns"
  echo "lvs_n_dead_ns = $&lvs_n_dead_ns"
else
  let nbad = nbad + 1
end
if is1 > -1e29 & is2 > -1e29 & is3 > -1e29 & is4 > -1e29 & is5 > -1e29
  let lvs_static_na = is1
  if is2 > lvs_static_na
    let lvs_static_na = is2
  end
  if is3 > lvs_static_na
    let lvs_static_na = is3
  end
  if is4 > lvs_static_na
    let lvs_static_na = is4
  end
  if is5 > lvs_static_na
    let lvs_static_na = is5
  end
  let lvs_static_na = lvs_static_na * 1e9
  echo "lvs_static_na = $&lvs_static_na"
else
  let nbad = nbad + 1
end
if nbad > 0
  echo "lvs: $&nbad measure group(s) failed"
  quit 1
end
quit 0
.endc
.end
