* logab_lvshift unit bench: switching, levels and static current at one corner
* The harness supplies the models, .temp, .param vdd vlogic and the cell logab_lvshift
* (ip/logab_lvshift.sp). Rails: vdd = +{vdd}, vss = -{vdd}, vddl = vss + {vlogic}.
* in: low 0..2 us, high 2..6 us, low 6..10 us (10 ns edges); 0.5 pF on each output.
* Delays from in at half its swing to the output at half its swing (0 V), against vss.
* Levels: worst of out and outb, averaged over the last 0.5 us of each state.
* Static current: |I(vdd)| + |I(vddl)| averaged over 1.4..1.9, 5.4..5.9 and 9.4..9.9 us; the largest.
* A figure that fails to measure is not printed and the deck exits with code 1.

Vvdd vdd 0 {vdd}
Vvss vss 0 {-vdd}
Vvddl vddl vss {vlogic}
Vin in vss PULSE(0 {vlogic} 2u 10n 10n 3.99u 20u)
Xdut vdd vss vddl in out outb logab_lvshift
Cout out vss 0.5p
Coutb outb vss 0.5p

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(in) v(out) v(outb) v(vss) v(vdd) v(vddl) i(vvdd) i(vvddl)
tran 1n 10u
let vin = v(in) - v(vss)
let vo = v(out) - v(vss)
let vob = v(outb) - v(vss)
let isup = abs(i(vvdd)) + abs(i(vvddl))
* edges at half swing: in, out and outb as shares of their own rails
let inn = vin / (v(vddl) - v(vss))
let von = vo / (v(vdd) - v(vss))
let vobn = vob / (v(vdd) - v(vss))
let nbad = 0

let tplh = -1e30
meas tran tplh TRIG inn VAL=0.5 RISE=1 TARG von VAL=0.5 RISE=1
let tphl = -1e30
meas tran tphl TRIG inn VAL=0.5 FALL=1 TARG von VAL=0.5 FALL=1
let btphl = -1e30
meas tran btphl TRIG inn VAL=0.5 RISE=1 TARG vobn VAL=0.5 FALL=1
let btplh = -1e30
meas tran btplh TRIG inn VAL=0.5 FALL=1 TARG vobn VAL=0.5 RISE=1
let ohi = -1e30
meas tran ohi AVG vo FROM=5.4u TO=5.9u
let bhi = -1e30
meas tran bhi AVG vob FROM=9.4u TO=9.9u
let bhi0 = -1e30
meas tran bhi0 AVG vob FROM=1.4u TO=1.9u
let olo = -1e30
meas tran olo AVG vo FROM=9.4u TO=9.9u
let olo0 = -1e30
meas tran olo0 AVG vo FROM=1.4u TO=1.9u
let blo = -1e30
meas tran blo AVG vob FROM=5.4u TO=5.9u
let is1 = -1e30
meas tran is1 AVG isup FROM=1.4u TO=1.9u
let is2 = -1e30
meas tran is2 AVG isup FROM=5.4u TO=5.9u
let is3 = -1e30
meas tran is3 AVG isup FROM=9.4u TO=9.9u

if tplh > 0
  let lvs_tplh_ns = tplh * 1e9
  echo "lvs_tplh_ns = $&lvs_tplh_ns"
else
  let nbad = nbad + 1
end
if tphl > 0
  let lvs_tphl_ns = tphl * 1e9
  echo "lvs_tphl_ns = $&lvs_tphl_ns"
else
  let nbad = nbad + 1
end
if btplh > 0
  let lvs_outb_tplh_ns = btplh * 1e9
  echo "lvs_outb_tplh_ns = $&lvs_outb_tplh_ns"
else
  let nbad = nbad + 1
end
if btphl > 0
  let lvs_outb_tphl_ns = btphl * 1e9
  echo "lvs_outb_tphl_ns = $&lvs_outb_tphl_ns"
else
  let nbad = nbad + 1
end
if ohi > -1e29 & bhi > -1e29 & bhi0 > -1e29
  let lvs_out_high_v = ohi
  if bhi < lvs_out_high_v
    let lvs_out_high_v = bhi
  end
  if bhi0 < lvs_out_high_v
    let lvs_out_high_v = bhi0
  end
  echo "lvs_out_high_v = $&lvs_out_high_v"
else
  let nbad = nbad + 1
end
if olo > -1e29 & olo0 > -1e29 & blo > -1e29
  let lvs_out_low_v = olo
  if olo0 > lvs_out_low_v
    let lvs_out_low_v = olo0
  end
  if blo > lvs_out_low_v
    let lvs_out_low_v = blo
  end
  echo "lvs_out_low_v = $&lvs_out_low_v"
else
  let nbad = nbad + 1
end
if is1 > -1e29 & is2 > -1e29 & is3 > -1e29
  let lvs_static_na = is1
  if is2 > lvs_static_na
    let lvs_static_na = is2
  end
  if is3 > lvs_static_na
    let lvs_static_na = is3
  end
  let lvs_static_na = lvs_static_na * 1e9
  echo "lvs_static_na = $&lvs_static_na"
else
  let nbad = nbad + 1
end
if nbad > 0
  echo "lvs: $&nbad measure(s) failed"
  quit 1
end
quit 0
.endc
.end
