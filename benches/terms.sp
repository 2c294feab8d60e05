LOGAB terms: share of each block in the systematic charge imbalance (design review R3)
* Four equal channels in one transient, on the same rails and the same control lines,
* each with its own 5 uA reference and its own electrode (10 kOhm + 0.1 uF from 0 V):
*   A  logab_channel as is
*   B  the fold replaced by an ideal 1:1 current-controlled source
*   C  the PMOS x10 replaced by an ideal x10 current-controlled source
*   D  the NMOS x10 replaced by an ideal x10 current-controlled source
* One pulse at code 15: cathodic 10..110 us, 20 us gap, anodic 130..230 us; short_en
* low from 5 us to 235 us. The control lines are pulse sources against vss (no sequencer).
* A block's share is imb(A) - imb(channel with that block ideal); meas/bench_terms.py
* turns terms.dat into the figures.
.include ../ip/logab_channel.sp
.include common/supplies.inc

* ---- ideal blocks --------------------------------------------------------------------
* Each takes its input current through a sense source that holds the input node where
* the real block's diode would sit, and gives gain x that current at its output:
*     i_out = gain * i_in * on,   on = 1/2 * (1 + tanh((1.5 V - |v(control) - v(on level)|) / 50 mV))
* With the DAC off (or, for the NMOS, the fold off) i_in is zero, so i_out is zero; the
* gate 'on' makes the block's own control line switch it off as the real turn-off
* switch does, so an off block cannot pass a glitch of its input x10 into the electrode
* (without it the fold's turn-off glitch came out of the ideal NMOS as a -370 uA spike).
* 1.5 V is the middle of the 2.7..3.3 V control swing; its edge takes a few ns, so the
* gate's moment moves by well under 1 ns over the rail range.

* fold, 1:1: DAC_C sinks from fin; the same current is sourced into fout while offb is high
.subckt terms_fold_ideal vdd fin fout fcas offb
vsf vdd fin 1.03                                        ; fin 1.03 V below vdd, where the real fold holds it at 7.5 uA (tt)
bf  vdd fout i = 1 * i(vsf) * 0.5 * (1 + tanh((1.5 - v(vdd, offb)) / 0.05))   ; gain 1 from vdd into fout, on when offb = vdd
.ends terms_fold_ideal

* PMOS x10: DAC_A sinks from pin; ten times that current is sourced into elec while offb is high
.subckt terms_pmirror_ideal vdd pin elec pcas offb
vsp vdd pin 0.84                                        ; pin 0.84 V below vdd, where the real wide-swing input sits at 7.5 uA (tt)
bp  vdd elec i = 10 * i(vsp) * 0.5 * (1 + tanh((1.5 - v(vdd, offb)) / 0.05))  ; gain 10 from vdd into elec, on when offb = vdd
.ends terms_pmirror_ideal

* NMOS x10: the fold sources into nin; ten times that current is sunk from elec while off
* is low. The output follows the input only: with the fold off nin carries nothing.
.subckt terms_nmirror_ideal vss nin elec ncas off
vsn nin vss 0.70                                        ; nin 0.70 V above vss, where the real wide-swing input sits at 7.5 uA (tt)
bn  elec vss i = 10 * i(vsn) * 0.5 * (1 + tanh((1.5 - v(off, vss)) / 0.05))    ; gain 10 from elec into vss, on when off = vss
.ends terms_nmirror_ideal

* ---- cores with one block ideal (same ports and wiring as logab_core) ---------------
.subckt terms_core_idealfold vdd vss ret elec pin fin pcas ncas fcas offa_b offc_b offn shortg
XP vdd pin elec pcas offa_b logab_pmirror
XF vdd fin fout fcas offc_b terms_fold_ideal
XN vss fout elec ncas offn logab_nmirror
XS elec ret vdd shortg logab_short
Cwel elec ret 40f                                       ; the same wire load estimate as logab_core
.ends terms_core_idealfold

.subckt terms_core_idealpmir vdd vss ret elec pin fin pcas ncas fcas offa_b offc_b offn shortg
XP vdd pin elec pcas offa_b terms_pmirror_ideal
XF vdd fin fout fcas offc_b logab_fold
XN vss fout elec ncas offn logab_nmirror
XS elec ret vdd shortg logab_short
Cwel elec ret 40f                                       ; the same wire load estimate as logab_core
.ends terms_core_idealpmir

.subckt terms_core_idealnmir vdd vss ret elec pin fin pcas ncas fcas offa_b offc_b offn shortg
XP vdd pin elec pcas offa_b logab_pmirror
XF vdd fin fout fcas offc_b logab_fold
XN vss fout elec ncas offn terms_nmirror_ideal
XS elec ret vdd shortg logab_short
Cwel elec ret 40f                                       ; the same wire load estimate as logab_core
.ends terms_core_idealnmir

* ---- channels around them (the same wiring as logab_channel) ------------------------
.subckt terms_channel_idealfold vdd vss ret vddl iref elec cath_en anod_en short_en ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0
XBIAS vdd vss vddl iref ndac ndcas nhv pcas ncas fcas logab_bias
XDACA pin vss vddl ndac ndcas nhv anod_en ca3 ca2 ca1 ca0 logab_dac
XDACC fin vss vddl ndac ndcas nhv cath_en cc3 cc2 cc1 cc0 logab_dac
XLSA vdd vss vddl anod_en offa_b lsa_b logab_lvshift
XLSC vdd vss vddl cath_en offc_b offn logab_lvshift
XLSS vdd vss vddl short_en lss_o shortg logab_lvshift
XCORE vdd vss ret elec pin fin pcas ncas fcas offa_b offc_b offn shortg terms_core_idealfold
.ends terms_channel_idealfold

.subckt terms_channel_idealpmir vdd vss ret vddl iref elec cath_en anod_en short_en ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0
XBIAS vdd vss vddl iref ndac ndcas nhv pcas ncas fcas logab_bias
XDACA pin vss vddl ndac ndcas nhv anod_en ca3 ca2 ca1 ca0 logab_dac
XDACC fin vss vddl ndac ndcas nhv cath_en cc3 cc2 cc1 cc0 logab_dac
XLSA vdd vss vddl anod_en offa_b lsa_b logab_lvshift
XLSC vdd vss vddl cath_en offc_b offn logab_lvshift
XLSS vdd vss vddl short_en lss_o shortg logab_lvshift
XCORE vdd vss ret elec pin fin pcas ncas fcas offa_b offc_b offn shortg terms_core_idealpmir
.ends terms_channel_idealpmir

.subckt terms_channel_idealnmir vdd vss ret vddl iref elec cath_en anod_en short_en ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0
XBIAS vdd vss vddl iref ndac ndcas nhv pcas ncas fcas logab_bias
XDACA pin vss vddl ndac ndcas nhv anod_en ca3 ca2 ca1 ca0 logab_dac
XDACC fin vss vddl ndac ndcas nhv cath_en cc3 cc2 cc1 cc0 logab_dac
XLSA vdd vss vddl anod_en offa_b lsa_b logab_lvshift
XLSC vdd vss vddl cath_en offc_b offn logab_lvshift
XLSS vdd vss vddl short_en lss_o shortg logab_lvshift
XCORE vdd vss ret elec pin fin pcas ncas fcas offa_b offc_b offn shortg terms_core_idealnmir
.ends terms_channel_idealnmir

* ---- the four channels --------------------------------------------------------------
* A: rails, reference and electrode from common/supplies.inc (vsense, ecap)
X1 vdd vss 0 vddl iref elec cath_en anod_en short_en d d d d d d d d logab_channel
* B, C, D: their own 5 uA reference (through the pad's 10 kOhm) and their own electrode
irefb vdd irefbp 5u
rrefb irefbp irefb 10k
vsenseb elecb eab 0
rtisb eab ecapb 10k
cdlb ecapb 0 0.1u
X2 vdd vss 0 vddl irefb elecb cath_en anod_en short_en d d d d d d d d terms_channel_idealfold
irefc vdd irefcp 5u
rrefc irefcp irefc 10k
vsensec elecc eac 0
rtisc eac ecapc 10k
cdlc ecapc 0 0.1u
X3 vdd vss 0 vddl irefc elecc cath_en anod_en short_en d d d d d d d d terms_channel_idealpmir
irefd vdd irefdp 5u
rrefd irefdp irefd 10k
vsensed elecd ead 0
rtisd ead ecapd 10k
cdld ecapd 0 0.1u
X4 vdd vss 0 vddl irefd elecd cath_en anod_en short_en d d d d d d d d terms_channel_idealnmir
.ic v(elec)=0 v(ea)=0 v(ecap)=0 v(elecb)=0 v(eab)=0 v(ecapb)=0 v(elecc)=0 v(eac)=0 v(ecapc)=0 v(elecd)=0 v(ead)=0 v(ecapd)=0

* ---- control lines, 0/{vlogic} against vss -------------------------------------------
.param tr=100n
vcode d vss {vlogic}                                    ; code 15 on both DACs: every bit high
vcath cath_en  vss pulse(0 {vlogic} 10u  {tr} {tr} 100u 1)
vanod anod_en  vss pulse(0 {vlogic} 130u {tr} {tr} 100u 1)
vshrt short_en vss pulse({vlogic} 0 5u   {tr} {tr} 230u 1)

.save i(vsense) i(vsenseb) i(vsensec) i(vsensed) v(cath_en) v(anod_en) v(vss)
.save v(ecap) v(ecapb) v(ecapc) v(ecapd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
* trtol 1 (default 7): with the default the level shifters' trip at the cathodic
* turn-off moved by ~20 ns with the step sequence, 0.02% of imb(A) from run to run
* (within 0.003% of a run with 2 ns steps forced over every edge)
option trtol=1
tran 0.1u 260u 0 0.5u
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
wrdata terms.dat iload_a iload_b iload_c iload_d cath anod
.endc
.end
