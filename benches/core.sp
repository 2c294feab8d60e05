LOGAB core: one cathodic-first pulse through the output core alone
* The harness supplies the models, .temp, .param vdd vlogic and logab_core (the drawn,
* extracted core under signoff/logab_core.toml). The bias block is not a listed cell
* of that configuration, so the deck includes it: it gives the core's cascode gates
* pcas, ncas and fcas from the 5 uA reference, as in the channel.
* Inputs: 7.5 uA sinks at fin (cathodic, DAC_C) and pin (anodic, DAC_A), each on
* from one tick (10 us) before its phase to the phase's end, as the sequencer runs the
* DACs (design review R10). Switches: onc, ona_b and shortg are pulse sources against
* vss swinging vss..vdd through a series resistance, as the level shifters drive them;
* the dumps' gates ona and onc_b are the complements of ona_b and onc (the level
* shifters' other outputs), so each x10 output runs into its dump whenever its phase
* is off.
*   0..10 us     shortg low: the electrode shorted to the return
*   10 us        short off; fin on
*   20..120 us   onc high: cathodic phase (fin off at 120 us)
*   130 us       pin on
*   140..240 us  ona_b low: anodic phase (pin off at 240 us)
*   250 us       short on again; the run ends at 260 us
* Electrode: 10 kOhm in series with 0.1 uF from 0 V (.ic, design review R6).
* Charge: the load current integrated over each phase's window with its edges, split
* at the gap's middle (130 us): Qc over 15..130 us, Qa over 130..248 us.
*   core_qc_nc, core_qa_nc, core_imbalance_pct = |Qa - Qc| / Qc, and its signed value.
* A failed measure prints nothing under its name and the deck exits with code 1.

.include ../ip/logab_bias.sp

vdd  vdd 0 {vdd}
vss  vss 0 {-vdd}
vl   vddl vss {vlogic}
* 5 uA reference into the bias block through the pad's 10 kOhm, as in the channel
iref vdd irefp 5u
rrefp irefp iref 10k
XBIAS vdd vss vddl iref ndac ndcas nhv pcas ncas fcas logab_bias

* DAC currents, sunk from the mirror inputs; each DAC's HV cascode output is about
* 1 GOhm, and its drain and route about 0.1 pF
ifin fin vss PULSE(0 7.5u 10u 100n 100n 110u 1)
rfin fin vss 1g
cfin fin vss 0.1p
ipin pin vss PULSE(0 7.5u 130u 100n 100n 110u 1)
rpin pin vss 1g
cpin pin vss 0.1p
* switch drives against vss, through the on-resistance of a level shifter's output
* inverter (about 2 kOhm at 3 V)
vonc  oncs  vss PULSE(0 {2*vdd} 20u 10n 10n 100u 1)
voncb oncbs vss PULSE({2*vdd} 0 20u 10n 10n 100u 1)
vona  onabs vss PULSE({2*vdd} 0 140u 10n 10n 100u 1)
vonat onas  vss PULSE(0 {2*vdd} 140u 10n 10n 100u 1)
vshg  shorts vss PWL(0 0 10u 0 10.01u {2*vdd} 250u {2*vdd} 250.01u 0)
ronc  oncs   onc    2k
roncb oncbs  onc_b  2k
rona  onabs  ona_b  2k
ronat onas   ona    2k
rshg  shorts shortg 2k

* electrode: vsense reads the current into it (cathodic negative)
vsense elec ea 0
rtis ea ecap 10k
cdl  ecap 0 0.1u
.ic v(elec)=0 v(ea)=0 v(ecap)=0

X1 vdd vss 0 elec pin fin pcas ncas fcas ona_b ona onc onc_b shortg logab_core

.option method=gear reltol=1e-4
.save i(vsense) v(ecap)

.control
set num_threads=1
let nbad = 0
tran 0.1u 260u 0 0.5u
let vcap0 = v(ecap)[0] * 1e6
echo "core_vcap_t0_uv = $&vcap0"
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
