* logab_short unit bench: on-resistance, off leakage and the electrode's drain time at one corner
* The harness supplies the models, .temp and .param vdd vlogic; logab_short is not a
* listed cell (the core holds it), so the deck includes it. Rails: vdd = +{vdd}, vss = -{vdd}; gnd is node 0.
* Xon  (g = vss): DC sweep of elec over -0.1..+0.1 V against gnd.
*   short_ron_ohm     = 0.1 V / (I(elec = +50 mV) - I(elec = -50 mV))
*   short_ron_max_ohm = the larger of 0.1 V / |I| at elec = +0.1 V and -0.1 V
* Xoff (g = vdd): DC sweep of elec over -0.9..+0.9 V; short_leak_na = max |I(elec)|.
* Xa, Xb (g = vss) drain the electrode model, 10 kOhm in series with 0.1 uF:
*   short_tau_us        from 5 mV on the capacitor (the residual after a pulse pair), time to 1/e
*   short_tau_500mv_us  from 0.5 V (an electrode left charged at power-up), time to 1/e
*   short_t1mv_500mv_ms from 0.5 V, time to 1 mV
* These two capacitors start charged on purpose (.ic); no pulse is run here.
* A figure that fails to measure is not printed and the deck exits with code 1.

.include ../../ip/logab_short.sp
Vvdd vdd 0 {vdd}
Vvss vss 0 {-vdd}

Veon eon 0 0
Xon eon 0 vdd vss logab_short
Veoff eoff 0 0
Xoff eoff 0 vdd vdd logab_short

Xa ea 0 vdd vss logab_short
Rela ea capa 10k
Cela capa 0 0.1u
Xb eb 0 vdd vss logab_short
Relb eb capb 10k
Celb capb 0 0.1u
.ic v(capa)=0.5 v(capb)=5m

.option method=gear reltol=1e-3

.control
set num_threads=1
let nbad = 0

dc veon -0.1 0.1 0.005
let ion = -i(veon)
let ip50 = -1e30
meas dc ip50 FIND ion AT=0.05
let im50 = -1e30
meas dc im50 FIND ion AT=-0.05
let ip100 = -1e30
meas dc ip100 FIND ion AT=0.1
let im100 = -1e30
meas dc im100 FIND ion AT=-0.1
if ip50 > 0 & im50 > -1e29 & im50 < 0
  let short_ron_ohm = 0.1 / (ip50 - im50)
  echo "short_ron_ohm = $&short_ron_ohm"
else
  let nbad = nbad + 1
end
if ip100 > 0 & im100 > -1e29 & im100 < 0
  let short_ron_max_ohm = 0.1 / ip100
  if -0.1 / im100 > short_ron_max_ohm
    let short_ron_max_ohm = -0.1 / im100
  end
  echo "short_ron_max_ohm = $&short_ron_max_ohm"
else
  let nbad = nbad + 1
end

dc veoff -0.9 0.9 0.01
let ileak = abs(i(veoff))
let lk = -1e30
meas dc lk MAX ileak
if lk > -1e29
  let short_leak_na = lk * 1e9
  echo "short_leak_na = $&short_leak_na"
else
  let nbad = nbad + 1
end

tran 10u 10m 0 10u
let na = v(capa) / 0.5
let nb = v(capb) / 5m
let ta = -1e30
meas tran ta WHEN na=0.36787944 FALL=1
let tb = -1e30
meas tran tb WHEN nb=0.36787944 FALL=1
let t1 = -1e30
meas tran t1 WHEN v(capa)=1m FALL=1
if tb > 0
  let short_tau_us = tb * 1e6
  echo "short_tau_us = $&short_tau_us"
else
  let nbad = nbad + 1
end
if ta > 0
  let short_tau_500mv_us = ta * 1e6
  echo "short_tau_500mv_us = $&short_tau_500mv_us"
else
  let nbad = nbad + 1
end
if t1 > 0
  let short_t1mv_500mv_ms = t1 * 1e3
  echo "short_t1mv_500mv_ms = $&short_t1mv_500mv_ms"
else
  let nbad = nbad + 1
end

if nbad > 0
  echo "short: $&nbad measure(s) failed"
  quit 1
end
quit 0
.endc
.end
