LOGAB core: one cathodic-first pulse through the output core alone
* The harness supplies the models, .temp, .param vdd vlogic and the extracted logab_core.
* The bias block is not a cell of signoff/logab_core.toml, so it is included here for
* the cascode gates.
.include ../ip/logab_bias.sp

vdd  vdd 0 {vdd}
vss  vss 0 {-vdd}
vl   vddl vss {vlogic}

* bias from the 5 uA reference through the pad's 10 kOhm
iref vdd irefp 5u
rrefp irefp iref 10k
XBIAS vdd vss vddl 0 iref ndac ndcas nhv pcas ncas fcas vpb logab_bias

* DAC currents, each on from one tick before its phase; 1 GOhm and 0.1 pF of DAC output
ifin fin vss PULSE(0 7.5u 10u 100n 100n 110u 1)
rfin fin vss 1g
cfin fin vss 0.1p
ipin pin vss PULSE(0 7.5u 130u 100n 100n 110u 1)
rpin pin vss 1g
cpin pin vss 0.1p

* switch lines, every range group on, each through a driver's 2 kOhm
* cathodic 20..120 us: noutk at ret, ndumpk at vss
vnout  nouts  0 PULSE({-vdd} 0 20u 10n 10n 100u 1)
vndump ndumps 0 PULSE(0 {-vdd} 20u 10n 10n 100u 1)
* anodic 140..240 us: pout_bk at ret, pdump_bk at vdd
vpout  pouts  0 PULSE({vdd} 0 140u 10n 10n 100u 1)
vpdump pdumps 0 PULSE(0 {vdd} 140u 10n 10n 100u 1)
rnout1  nouts  nout1  2k
rnout2  nouts  nout2  2k
rnout3  nouts  nout3  2k
rnout4  nouts  nout4  2k
rndump1 ndumps ndump1 2k
rndump2 ndumps ndump2 2k
rndump3 ndumps ndump3 2k
rndump4 ndumps ndump4 2k
rpout1  pouts  pout_b1  2k
rpout2  pouts  pout_b2  2k
rpout3  pouts  pout_b3  2k
rpout4  pouts  pout_b4  2k
rpdump1 pdumps pdump_b1 2k
rpdump2 pdumps pdump_b2 2k
rpdump3 pdumps pdump_b3 2k
rpdump4 pdumps pdump_b4 2k

* short on (gate at vss) before 10 us and after 250 us
vshg shorts vss PWL(0 0 10u 0 10.01u {2*vdd} 250u {2*vdd} 250.01u 0)
rshg shorts shortg 2k

* electrode from 0 V; vsense reads the current into it, cathodic negative
vsense elec ea 0
rtis ea ecap 10k
cdl  ecap 0 0.1u
.ic v(elec)=0 v(ea)=0 v(ecap)=0

X1 vdd vss 0 elec pin fin pcas ncas fcas
+ pout_b1 pout_b2 pout_b3 pout_b4 pdump_b1 pdump_b2 pdump_b3 pdump_b4
+ nout1 nout2 nout3 nout4 ndump1 ndump2 ndump3 ndump4 shortg logab_core

.option method=gear reltol=1e-3
.save i(vsense) v(ecap)

.control
set num_threads=1
let nbad = 0
tran 0.1u 260u 0 0.5u
let vcap0 = v(ecap)[0] * 1e6
echo "core_vcap_t0_uv = $&vcap0"

* charge of each phase with its edges, split at the gap's middle
let iload = i(vsense)
let qc = -1e30
meas tran qc INTEG iload FROM=15u TO=130u
let qa = -1e30
meas tran qa INTEG iload FROM=130u TO=248u
if qc > -1e29 & qa > -1e29 & qc < 0 & qa > 0
  let qcn = -qc * 1e9
  let qan = qa * 1e9
  let core_imbalance_signed_pct = (qan - qcn) / qcn * 100
  let core_imbalance_pct = abs(core_imbalance_signed_pct)
  echo "core_qc_nc = $&qcn"
  echo "core_qa_nc = $&qan"
  echo "core_imbalance_signed_pct = $&core_imbalance_signed_pct"
  echo "core_imbalance_pct = $&core_imbalance_pct"
else
  let nbad = nbad + 1
end
if nbad > 0
  echo "core: $&nbad measure(s) failed"
  quit 1
end
quit 0
.endc
.end
