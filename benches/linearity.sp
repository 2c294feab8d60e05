LOGAB linearity: codes 0..15 of both polarities, phase-mean current into the electrode
* The control lines are pulse sources against vss (no sequencer in the loop): code k has
* the slot [k*300 us, (k+1)*300 us): short off at 5 us, cathodic 10..110 us, 20 us gap,
* anodic 130..230 us, short on again at 235 us. The code bits change at slot starts,
* while the electrode is shorted and both enables are low.
* meas/bench_linearity.py turns the written waveform into the figures.
.include ../ip/logab_channel.sp
.include common/supplies.inc
X1 vdd vss 0 vddl iref elec cath_en anod_en short_en b3 b2 b1 b0 b3 b2 b1 b0 logab_channel
.param tslot=300u tr=100n
vcath cath_en  vss pulse(0 {vlogic} 10u  {tr} {tr} 100u {tslot})
vanod anod_en  vss pulse(0 {vlogic} 130u {tr} {tr} 100u {tslot})
vshrt short_en vss pulse({vlogic} 0 5u   {tr} {tr} 230u {tslot})
vb0   b0 vss pulse(0 {vlogic} {1*tslot} {tr} {tr} {1*tslot-tr} {2*tslot})
vb1   b1 vss pulse(0 {vlogic} {2*tslot} {tr} {tr} {2*tslot-tr} {4*tslot})
vb2   b2 vss pulse(0 {vlogic} {4*tslot} {tr} {tr} {4*tslot-tr} {8*tslot})
vb3   b3 vss pulse(0 {vlogic} {8*tslot} {tr} {tr} {8*tslot-tr} {16*tslot})
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save time i(vsense) v(cath_en) v(anod_en) v(vss) v(ecap)
tran 0.2u 4.8m 0 0.5u
let vcap0 = v(ecap)[0] * 1e6
echo "vcap_t0_uv = $&vcap0"
let cath = v(cath_en) - v(vss)
let anod = v(anod_en) - v(vss)
let iload = i(vsense)
wrdata linearity.dat iload cath anod
.endc
.end
