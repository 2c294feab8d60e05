LOGAB terms: share of each block in the systematic charge imbalance (design review R3)
* Four equal channels in one transient, on the same rails and the same control lines,
* each with its own 5 uA reference and its own electrode (10 kOhm + 0.1 uF from 0 V):
*   A  logab_channel as is
*   B  the fold replaced by an ideal 1:1 current-controlled source
*   C  the PMOS x10 replaced by an ideal x10 current-controlled source
*   D  the NMOS x10 replaced by an ideal x10 current-controlled source
* One pulse at code 15, timed as the sequencer times it (rtl/logab_seq.sv, 10 us ticks,
* t_phase 10, t_gap 2): short_en falls at 10 us and cc (DAC_C's code) rises with it, one
* tick before the cathodic phase (20..120 us); cc falls and ca rises at 120 us, the
* start of the 20 us gap, the whole gap before the anodic phase (140..240 us); ca falls
* at 240 us and short_en rises at 250 us, one tick after the last phase. The control
* lines are pulse sources against vss (no sequencer).
* A block's share is imb(A) - imb(channel with that block ideal); meas/bench_terms.py
* turns terms.dat into the figures.
.include ../ip/logab_channel.sp
* the blocks of the core as subcircuits, for the cores with one block ideal: the core
* itself is drawn and simulated extracted (flat), so these come from ip/ here; run with
* --schematic for shares of one netlist (channel A extracted otherwise)
.include ../ip/logab_pmirror.sp
.include ../ip/logab_fold.sp
.include ../ip/logab_nmirror.sp
.include ../ip/logab_short.sp
.include common/supplies.inc

* ---- ideal blocks --------------------------------------------------------------------
* Each takes its input current through a sense source that holds the input node where
* the real block's diode sits, and gives gain x that current at its output. The ideal
* blocks follow the real ones (design review R10): each x10 mirror is gated by its
* output switch's control line, the fold is always on and follows DAC_C alone.
*     on = 1/2 * (1 + tanh((v(control) - v(vss) - 1.5 V) / 50 mV))  (NMOS x10, on high)
*     on = 1/2 * (1 + tanh((1.5 V - v(control) + v(vss)) / 50 mV))  (PMOS x10, on low)
* 1.5 V is the middle of the 2.7..3.3 V control swing; its edge takes a few ns, so the
* gate's moment moves by well under 1 ns over the rail range.

* fold, 1:1: DAC_C sinks from fin; the same current is sourced into fout, always
.subckt terms_fold_ideal vdd fin fout fcas
vsf vdd fin 1.03                                        ; fin where the real fold holds it at 7.5 uA (tt, 1.03 V below vdd)
bf  vdd fout i = i(vsf)                                 ; gain 1 from vdd into fout
.ends terms_fold_ideal

* PMOS x10: DAC_A sinks from pin; ten times that current is sourced into elec while onb is low
.subckt terms_pmirror_ideal vdd vss pin elec pcas onb on
vsp vdd pin 0.84                                        ; pin where the real wide-swing input sits at 7.5 uA (tt, 0.84 V below vdd)
bp  vdd elec i = 10 * i(vsp) * 0.5 * (1 + tanh((1.5 - v(onb, vss)) / 0.05))  ; gain 10 from vdd into elec, on when onb = vss
.ends terms_pmirror_ideal

* NMOS x10: the fold sources into nin; ten times that current is sunk from elec while on
* is high. With DAC_C off the fold, and so nin, carries nothing.
.subckt terms_nmirror_ideal vdd vss nin elec ncas on onb
vsn nin vss 0.70                                        ; nin where the real wide-swing input sits at 7.5 uA (tt, 0.70 V above vss)
bn  elec vss i = 10 * i(vsn) * 0.5 * (1 + tanh((v(on, vss) - 1.5) / 0.05))    ; gain 10 from elec into vss, on when on = vdd
.ends terms_nmirror_ideal

* ---- cores with one block ideal (same ports and wiring as logab_core) ---------------
.subckt terms_core_idealfold vdd vss ret elec pin fin pcas ncas fcas ona_b ona onc onc_b shortg
XP vdd vss pin elec pcas ona_b ona logab_pmirror
XF vdd fin fout fcas terms_fold_ideal
XN vdd vss fout elec ncas onc onc_b logab_nmirror
XS elec ret vdd shortg logab_short
.ends terms_core_idealfold

.subckt terms_core_idealpmir vdd vss ret elec pin fin pcas ncas fcas ona_b ona onc onc_b shortg
XP vdd vss pin elec pcas ona_b ona terms_pmirror_ideal
XF vdd fin fout fcas logab_fold
XN vdd vss fout elec ncas onc onc_b logab_nmirror
XS elec ret vdd shortg logab_short
.ends terms_core_idealpmir

.subckt terms_core_idealnmir vdd vss ret elec pin fin pcas ncas fcas ona_b ona onc onc_b shortg
XP vdd vss pin elec pcas ona_b ona logab_pmirror
XF vdd fin fout fcas logab_fold
XN vdd vss fout elec ncas onc onc_b terms_nmirror_ideal
XS elec ret vdd shortg logab_short
.ends terms_core_idealnmir

* ---- channels around them (the same wiring as logab_channel) ------------------------
.subckt terms_channel_idealfold vdd vss ret vddl iref elec cath_en anod_en short_en ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0
XBIAS vdd vss vddl iref ndac ndcas nhv pcas ncas fcas logab_bias
XDACA pin vss vddl ndac ndcas nhv ca3 ca2 ca1 ca0 logab_dac
XDACC fin vss vddl ndac ndcas nhv cc3 cc2 cc1 cc0 logab_dac
XLSA vdd vss vddl anod_en ona ona_b logab_lvshift
XLSC vdd vss vddl cath_en onc onc_b logab_lvshift
XLSS vdd vss vddl short_en lss_o shortg logab_lvshift
XCORE vdd vss ret elec pin fin pcas ncas fcas ona_b ona onc onc_b shortg terms_core_idealfold
.ends terms_channel_idealfold

.subckt terms_channel_idealpmir vdd vss ret vddl iref elec cath_en anod_en short_en ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0
XBIAS vdd vss vddl iref ndac ndcas nhv pcas ncas fcas logab_bias
XDACA pin vss vddl ndac ndcas nhv ca3 ca2 ca1 ca0 logab_dac
XDACC fin vss vddl ndac ndcas nhv cc3 cc2 cc1 cc0 logab_dac
XLSA vdd vss vddl anod_en ona ona_b logab_lvshift
XLSC vdd vss vddl cath_en onc onc_b logab_lvshift
XLSS vdd vss vddl short_en lss_o shortg logab_lvshift
XCORE vdd vss ret elec pin fin pcas ncas fcas ona_b ona onc onc_b shortg terms_core_idealpmir
.ends terms_channel_idealpmir

.subckt terms_channel_idealnmir vdd vss ret vddl iref elec cath_en anod_en short_en ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0
XBIAS vdd vss vddl iref ndac ndcas nhv pcas ncas fcas logab_bias
XDACA pin vss vddl ndac ndcas nhv ca3 ca2 ca1 ca0 logab_dac
XDACC fin vss vddl ndac ndcas nhv cc3 cc2 cc1 cc0 logab_dac
XLSA vdd vss vddl anod_en ona ona_b logab_lvshift
XLSC vdd vss vddl cath_en onc onc_b logab_lvshift
XLSS vdd vss vddl short_en lss_o shortg logab_lvshift
XCORE vdd vss ret elec pin fin pcas ncas fcas ona_b ona onc onc_b shortg terms_core_idealnmir
.ends terms_channel_idealnmir

* ---- the four channels --------------------------------------------------------------
* A: rails, reference and electrode from common/supplies.inc (vsense, ecap)
X1 vdd vss 0 vddl iref elec cath_en anod_en short_en ca ca ca ca cc cc cc cc logab_channel
* B, C, D: their own 5 uA reference (through the pad's 10 kOhm) and their own electrode
irefb vdd irefbp 5u
rrefb irefbp irefb 10k
vsenseb elecb eab 0
rtisb eab ecapb 10k
cdlb ecapb 0 0.1u
X2 vdd vss 0 vddl irefb elecb cath_en anod_en short_en ca ca ca ca cc cc cc cc terms_channel_idealfold
irefc vdd irefcp 5u
rrefc irefcp irefc 10k
vsensec elecc eac 0
rtisc eac ecapc 10k
cdlc ecapc 0 0.1u
X3 vdd vss 0 vddl irefc elecc cath_en anod_en short_en ca ca ca ca cc cc cc cc terms_channel_idealpmir
irefd vdd irefdp 5u
rrefd irefdp irefd 10k
vsensed elecd ead 0
rtisd ead ecapd 10k
cdld ecapd 0 0.1u
X4 vdd vss 0 vddl irefd elecd cath_en anod_en short_en ca ca ca ca cc cc cc cc terms_channel_idealnmir
.ic v(elec)=0 v(ea)=0 v(ecap)=0 v(elecb)=0 v(eab)=0 v(ecapb)=0 v(elecc)=0 v(eac)=0 v(ecapc)=0 v(elecd)=0 v(ead)=0 v(ecapd)=0

* ---- control lines, 0/{vlogic} against vss, the sequencer's timing --------------------
* code 15 on both DACs (every bit of a DAC on one line), each in its DAC's window
.param tr=100n
vcc   cc       vss pulse(0 {vlogic} 10u  {tr} {tr} 110u 1)     ; DAC_C: 10..120 us (BBM0 and the cathodic phase)
vca   ca       vss pulse(0 {vlogic} 120u {tr} {tr} 120u 1)     ; DAC_A: 120..240 us (the gap and the anodic phase)
vcath cath_en  vss pulse(0 {vlogic} 20u  {tr} {tr} 100u 1)
vanod anod_en  vss pulse(0 {vlogic} 140u {tr} {tr} 100u 1)
vshrt short_en vss pulse({vlogic} 0 10u  {tr} {tr} 240u 1)

.save i(vsense) i(vsenseb) i(vsensec) i(vsensed) v(cath_en) v(anod_en) v(vss) v(vdd)
.save v(ecap) v(ecapb) v(ecapc) v(ecapd) v(x1.pin) v(x1.fin) v(x1.xcore.fout)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
* trtol 1 (default 7): with the default the level shifters' trip at the cathodic
* turn-off moved by ~20 ns with the step sequence, 0.02% of imb(A) from run to run
* (within 0.003% of a run with 2 ns steps forced over every edge)
option trtol=1
tran 0.1u 270u 0 0.5u
* the electrodes at t = 0: sum of |V(cap)| of the four (design review R6, bounds each)
let vcap0 = 1e6 * vecmax(abs(v(ecap)[0]))
let vcap0 = vcap0 + 1e6 * vecmax(abs(v(ecapb)[0]))
let vcap0 = vcap0 + 1e6 * vecmax(abs(v(ecapc)[0]))
let vcap0 = vcap0 + 1e6 * vecmax(abs(v(ecapd)[0]))
echo "vcap_t0_uv = $&vcap0"
let iload_a = i(vsense)
let iload_b = i(vsenseb)
let iload_c = i(vsensec)
let iload_d = i(vsensed)
let cath = v(cath_en) - v(vss)
let anod = v(anod_en) - v(vss)
* the real channel's input nodes, against which the ideal blocks' held voltages are set
let pin_v = v(vdd) - v(x1.pin)
let fin_v = v(vdd) - v(x1.fin)
let nin_v = v(x1.xcore.fout) - v(vss)
wrdata terms.dat iload_a iload_b iload_c iload_d cath anod pin_v fin_v nin_v
.endc
.end
