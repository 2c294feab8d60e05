LOGAB terms: share of each block in the systematic charge imbalance at code 15
.include ../ip/logab_channel.sp
.include ../ip/logab_pmirror.sp
.include ../ip/logab_fold.sp
.include ../ip/logab_nmirror.sp
.include ../ip/logab_short.sp
.include common/supplies.inc

* Ideal blocks. Each holds its input where the real block's input sits at 7.5 uA at tt
* (hold_*_v reads channel A's), so the DAC it loads works as in the channel.
.subckt terms_fold_ideal vdd fin fout fcas
vsf vdd fin 1.03
bf  vdd fout i = i(vsf)
.ends terms_fold_ideal

* PMOS x10 group k on while out_bk sits below the middle of ret..vdd
.subckt terms_pmirror_ideal vdd vss ret pin elec pcas out_b1 out_b2 out_b3 out_b4 dump_b1 dump_b2 dump_b3 dump_b4
vsp vdd pin 0.94
bp1 vdd elec i = 0.5 * i(vsp) * (1 + tanh((0.5 * v(vdd, ret) - v(out_b1, ret)) / 0.05))
bp2 vdd elec i = 0.5 * i(vsp) * (1 + tanh((0.5 * v(vdd, ret) - v(out_b2, ret)) / 0.05))
bp3 vdd elec i = 1.5 * i(vsp) * (1 + tanh((0.5 * v(vdd, ret) - v(out_b3, ret)) / 0.05))
bp4 vdd elec i = 2.5 * i(vsp) * (1 + tanh((0.5 * v(vdd, ret) - v(out_b4, ret)) / 0.05))
.ends terms_pmirror_ideal

* NMOS x10 group k on while outk sits above the middle of vss..ret
.subckt terms_nmirror_ideal vdd vss ret nin elec ncas out1 out2 out3 out4 dump1 dump2 dump3 dump4
vsn nin vss 0.86
bn1 elec vss i = 0.5 * i(vsn) * (1 + tanh((v(out1, ret) - 0.5 * v(vss, ret)) / 0.05))
bn2 elec vss i = 0.5 * i(vsn) * (1 + tanh((v(out2, ret) - 0.5 * v(vss, ret)) / 0.05))
bn3 elec vss i = 1.5 * i(vsn) * (1 + tanh((v(out3, ret) - 0.5 * v(vss, ret)) / 0.05))
bn4 elec vss i = 2.5 * i(vsn) * (1 + tanh((v(out4, ret) - 0.5 * v(vss, ret)) / 0.05))
.ends terms_nmirror_ideal

* wire loads, as in logab_channel
.subckt terms_wires vss pin fin pcas ncas fcas vpb
+ pout_b1 pout_b2 pout_b3 pout_b4 pdump_b1 pdump_b2 pdump_b3 pdump_b4
+ nout1 nout2 nout3 nout4 ndump1 ndump2 ndump3 ndump4 shortg
+ cath_en anod_en short_en ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0 grp2 grp3 grp4
CWPIN pin vss 15f
CWFIN fin vss 15f
CWPCAS pcas vss 20f
CWNCAS ncas vss 20f
CWFCAS fcas vss 20f
CWVPB  vpb  vss 20f
CWPOUT_B1 pout_b1 vss 10f
CWPOUT_B2 pout_b2 vss 10f
CWPOUT_B3 pout_b3 vss 10f
CWPOUT_B4 pout_b4 vss 10f
CWPDUMP_B1 pdump_b1 vss 10f
CWPDUMP_B2 pdump_b2 vss 10f
CWPDUMP_B3 pdump_b3 vss 10f
CWPDUMP_B4 pdump_b4 vss 10f
CWNOUT1 nout1 vss 10f
CWNOUT2 nout2 vss 10f
CWNOUT3 nout3 vss 10f
CWNOUT4 nout4 vss 10f
CWNDUMP1 ndump1 vss 10f
CWNDUMP2 ndump2 vss 10f
CWNDUMP3 ndump3 vss 10f
CWNDUMP4 ndump4 vss 10f
CWSHORTG shortg vss 10f
CWCATH cath_en vss 30f
CWANOD anod_en vss 30f
CWSHEN short_en vss 30f
CWCA3 ca3 vss 30f
CWCA2 ca2 vss 30f
CWCA1 ca1 vss 30f
CWCA0 ca0 vss 30f
CWCC3 cc3 vss 30f
CWCC2 cc2 vss 30f
CWCC1 cc1 vss 30f
CWCC0 cc0 vss 30f
CWGRP2 grp2 vss 30f
CWGRP3 grp3 vss 30f
CWGRP4 grp4 vss 30f
.ends terms_wires

* core and channel, fold ideal
.subckt terms_core_idealfold vdd vss ret elec pin fin pcas ncas fcas
+ pout_b1 pout_b2 pout_b3 pout_b4 pdump_b1 pdump_b2 pdump_b3 pdump_b4
+ nout1 nout2 nout3 nout4 ndump1 ndump2 ndump3 ndump4 shortg
XP vdd vss ret pin elec pcas pout_b1 pout_b2 pout_b3 pout_b4 pdump_b1 pdump_b2 pdump_b3 pdump_b4 logab_pmirror
XF vdd fin fout fcas terms_fold_ideal
XN vdd vss ret fout elec ncas nout1 nout2 nout3 nout4 ndump1 ndump2 ndump3 ndump4 logab_nmirror
XS elec ret vdd shortg logab_short
.ends terms_core_idealfold

.subckt terms_channel_idealfold vdd vss ret retd vddl iref elec cath_en anod_en short_en ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0 grp2 grp3 grp4
XDB vdd vss vddl retd iref pin fin pcas ncas fcas vpb ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0 logab_dacbias
XDRV vdd vss vddl retd vpb cath_en anod_en short_en grp2 grp3 grp4
+ pout_b1 pout_b2 pout_b3 pout_b4 pdump_b1 pdump_b2 pdump_b3 pdump_b4
+ nout1 nout2 nout3 nout4 ndump1 ndump2 ndump3 ndump4 shortg logab_lvshift
XCORE vdd vss ret elec pin fin pcas ncas fcas
+ pout_b1 pout_b2 pout_b3 pout_b4 pdump_b1 pdump_b2 pdump_b3 pdump_b4
+ nout1 nout2 nout3 nout4 ndump1 ndump2 ndump3 ndump4 shortg terms_core_idealfold
XW vss pin fin pcas ncas fcas vpb pout_b1 pout_b2 pout_b3 pout_b4 pdump_b1 pdump_b2 pdump_b3 pdump_b4 nout1 nout2 nout3 nout4 ndump1 ndump2 ndump3 ndump4 shortg cath_en anod_en short_en ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0 grp2 grp3 grp4 terms_wires
.ends terms_channel_idealfold

* core and channel, pmir ideal
.subckt terms_core_idealpmir vdd vss ret elec pin fin pcas ncas fcas
+ pout_b1 pout_b2 pout_b3 pout_b4 pdump_b1 pdump_b2 pdump_b3 pdump_b4
+ nout1 nout2 nout3 nout4 ndump1 ndump2 ndump3 ndump4 shortg
XP vdd vss ret pin elec pcas pout_b1 pout_b2 pout_b3 pout_b4 pdump_b1 pdump_b2 pdump_b3 pdump_b4 terms_pmirror_ideal
XF vdd fin fout fcas logab_fold
XN vdd vss ret fout elec ncas nout1 nout2 nout3 nout4 ndump1 ndump2 ndump3 ndump4 logab_nmirror
XS elec ret vdd shortg logab_short
.ends terms_core_idealpmir

.subckt terms_channel_idealpmir vdd vss ret retd vddl iref elec cath_en anod_en short_en ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0 grp2 grp3 grp4
XDB vdd vss vddl retd iref pin fin pcas ncas fcas vpb ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0 logab_dacbias
XDRV vdd vss vddl retd vpb cath_en anod_en short_en grp2 grp3 grp4
+ pout_b1 pout_b2 pout_b3 pout_b4 pdump_b1 pdump_b2 pdump_b3 pdump_b4
+ nout1 nout2 nout3 nout4 ndump1 ndump2 ndump3 ndump4 shortg logab_lvshift
XCORE vdd vss ret elec pin fin pcas ncas fcas
+ pout_b1 pout_b2 pout_b3 pout_b4 pdump_b1 pdump_b2 pdump_b3 pdump_b4
+ nout1 nout2 nout3 nout4 ndump1 ndump2 ndump3 ndump4 shortg terms_core_idealpmir
XW vss pin fin pcas ncas fcas vpb pout_b1 pout_b2 pout_b3 pout_b4 pdump_b1 pdump_b2 pdump_b3 pdump_b4 nout1 nout2 nout3 nout4 ndump1 ndump2 ndump3 ndump4 shortg cath_en anod_en short_en ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0 grp2 grp3 grp4 terms_wires
.ends terms_channel_idealpmir

* core and channel, nmir ideal
.subckt terms_core_idealnmir vdd vss ret elec pin fin pcas ncas fcas
+ pout_b1 pout_b2 pout_b3 pout_b4 pdump_b1 pdump_b2 pdump_b3 pdump_b4
+ nout1 nout2 nout3 nout4 ndump1 ndump2 ndump3 ndump4 shortg
XP vdd vss ret pin elec pcas pout_b1 pout_b2 pout_b3 pout_b4 pdump_b1 pdump_b2 pdump_b3 pdump_b4 logab_pmirror
XF vdd fin fout fcas logab_fold
XN vdd vss ret fout elec ncas nout1 nout2 nout3 nout4 ndump1 ndump2 ndump3 ndump4 terms_nmirror_ideal
XS elec ret vdd shortg logab_short
.ends terms_core_idealnmir

.subckt terms_channel_idealnmir vdd vss ret retd vddl iref elec cath_en anod_en short_en ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0 grp2 grp3 grp4
XDB vdd vss vddl retd iref pin fin pcas ncas fcas vpb ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0 logab_dacbias
XDRV vdd vss vddl retd vpb cath_en anod_en short_en grp2 grp3 grp4
+ pout_b1 pout_b2 pout_b3 pout_b4 pdump_b1 pdump_b2 pdump_b3 pdump_b4
+ nout1 nout2 nout3 nout4 ndump1 ndump2 ndump3 ndump4 shortg logab_lvshift
XCORE vdd vss ret elec pin fin pcas ncas fcas
+ pout_b1 pout_b2 pout_b3 pout_b4 pdump_b1 pdump_b2 pdump_b3 pdump_b4
+ nout1 nout2 nout3 nout4 ndump1 ndump2 ndump3 ndump4 shortg terms_core_idealnmir
XW vss pin fin pcas ncas fcas vpb pout_b1 pout_b2 pout_b3 pout_b4 pdump_b1 pdump_b2 pdump_b3 pdump_b4 nout1 nout2 nout3 nout4 ndump1 ndump2 ndump3 ndump4 shortg cath_en anod_en short_en ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0 grp2 grp3 grp4 terms_wires
.ends terms_channel_idealnmir

* channel A, every block real, on the fixture's reference and electrode
X1 vdd vss 0 0 vddl iref elec cath_en anod_en short_en ca ca ca ca cc cc cc cc grp grp grp logab_channel

* channel B, fold ideal
irefb vdd irefbp 5u
rrefb irefbp irefb 10k
vsenseb elecb eab 0
rtisb eab ecapb 10k
cdlb ecapb 0 0.1u
X2 vdd vss 0 0 vddl irefb elecb cath_en anod_en short_en ca ca ca ca cc cc cc cc grp grp grp terms_channel_idealfold

* channel C, PMOS x10 ideal
irefc vdd irefcp 5u
rrefc irefcp irefc 10k
vsensec elecc eac 0
rtisc eac ecapc 10k
cdlc ecapc 0 0.1u
X3 vdd vss 0 0 vddl irefc elecc cath_en anod_en short_en ca ca ca ca cc cc cc cc grp grp grp terms_channel_idealpmir

* channel D, NMOS x10 ideal
irefd vdd irefdp 5u
rrefd irefdp irefd 10k
vsensed elecd ead 0
rtisd ead ecapd 10k
cdld ecapd 0 0.1u
X4 vdd vss 0 0 vddl irefd elecd cath_en anod_en short_en ca ca ca ca cc cc cc cc grp grp grp terms_channel_idealnmir
.ic v(elec)=0 v(ea)=0 v(ecap)=0 v(elecb)=0 v(eab)=0 v(ecapb)=0 v(elecc)=0 v(eac)=0 v(ecapc)=0 v(elecd)=0 v(ead)=0 v(ecapd)=0

* logic lines with the sequencer's timing, code 15, range x10
.param tr=1n
vgrp  grp      vss {vlogic}
vcc   cc       vss pulse(0 {vlogic} 10u  {tr} {tr} 110u 1)
vca   ca       vss pulse(0 {vlogic} 120u {tr} {tr} 120u 1)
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
* with the default trtol of 7 the shifters' trip at the cathodic turn-off moved by
* about 20 ns with the step sequence, so trtol is tightened to 1
option trtol=1
tran 0.1u 270u 0 0.5u

* electrodes at the start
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
let pin_v = v(vdd) - v(x1.pin)
let fin_v = v(vdd) - v(x1.fin)
let nin_v = v(x1.xcore.fout) - v(vss)
wrdata terms.dat iload_a iload_b iload_c iload_d cath anod pin_v fin_v nin_v
.endc
.end
