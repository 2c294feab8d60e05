LOGAB model bench: one pulse, the transistor channel and the Verilog-A model side by side
* A template: meas/bench_model.py fills in the fields between at signs and runs it in the run folder.
* The sequencer (d_cosim, benches/common/sequencer.inc) runs one cathodic-first pulse at
* code 15 with 100 us phases and a 20 us gap (10/2 ticks), as the pulse bench does, and its
* logic lines drive two channels, each with its own rails, 5 uA reference and electrode
* (10 kOhm + 0.1 uF from 0 V):
*   X1  the transistor channel (ip/logab_channel.sp; its cells from $SIGNOFF_NETLIST)
*   N1  the Verilog-A model (model/logab_channel.va) with the corner's card
* The logic lines are driven against vss; vssm sits at the same voltage.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/logab_channel.sp
.include @PARAMS@
.include @ROOT@/benches/common/supplies.inc
.param tstart=42u
.include @ROOT@/benches/common/sequencer.inc
vstart start_a vss pwl(0 0 {tstart} 0 {tstart+0.01u} {vlogic} {tstart+20u} {vlogic} {tstart+20.01u} 0)
.model seq d_cosim simulation="ivlng" delay={tcq}
+     sim_args=["logab_cosim_top.vvp" "+code=15" "+t_phase=10" "+t_gap=2" "+t_short=500" "+cath_first=1"]
vret ret 0 0
X1 vdd vss ret ret vddl iref elec cath_en anod_en short_en ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0 grp2 grp3 grp4 logab_channel
* the model, on rails of its own (same voltages) so that its supply currents are read apart
vddm vddm 0 {vdd}
vssm vssm 0 {-vdd}
vlm  vddlm vssm {vlogic}
irefm vddm irefpm 5u
rrefpm irefpm irefm 10k
vsensem elecm eam 0
rtism eam ecapm 10k
cdlm ecapm 0 0.1u
N1 vddm vssm 0 vddlm irefm elecm cath_en anod_en short_en ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0 grp2 grp3 grp4 @CARD@
* latches as the sequencer starts, in reset with every line low
* The latch nodes are held by .ic through the operating point and let go at the first step.
* As .nodeset they were lost in gmin stepping, whose large gmin leaves the weak latches
* without gain, and at fast_hot the compare run's operating point then failed every
* stepping method.
.ic v(x1.xdrv.xha_x)=0 v(x1.xdrv.xha_xb)={vdd}
.ic v(x1.xdrv.xlc_x)={-vdd} v(x1.xdrv.xlc_xb)=0
.ic v(x1.xdrv.xhs_x)=0 v(x1.xdrv.xhs_xb)={vdd}
.ic v(x1.xdrv.xls_x)={-vdd} v(x1.xdrv.xls_xb)=0
.ic v(x1.xdrv.xhg2_x)=0 v(x1.xdrv.xhg2_xb)={vdd}
.ic v(x1.xdrv.xlg2_x)={-vdd} v(x1.xdrv.xlg2_xb)=0
.ic v(x1.xdrv.xhg3_x)=0 v(x1.xdrv.xhg3_xb)={vdd}
.ic v(x1.xdrv.xlg3_x)={-vdd} v(x1.xdrv.xlg3_xb)=0
.ic v(x1.xdrv.xhg4_x)=0 v(x1.xdrv.xhg4_xb)={vdd}
.ic v(x1.xdrv.xlg4_x)={-vdd} v(x1.xdrv.xlg4_xb)=0
.ic v(elec)=0 v(ea)=0 v(ecap)=0 v(elecm)=0 v(eam)=0 v(ecapm)=0
.save i(vsense) i(vsensem) v(ecap) v(ecapm) v(vss) v(vdd) v(vddl) v(cath_en) v(anod_en) v(short_en)
.save v(cc3) v(ca3) i(vdd) i(vss) i(vl) i(vddm) i(vssm) i(vlm)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 0.1u 300u 0 0.5u
let itr = i(vsense)
let imod = i(vsensem)
let vcaptr = v(ecap)
let vcapm = v(ecapm)
let cath = v(cath_en) - v(vss)
let anod = v(anod_en) - v(vss)
let short = v(short_en) - v(vss)
let cc = v(cc3) - v(vss)
let ca = v(ca3) - v(vss)
let vvdd = v(vdd)
let vvl = v(vddl) - v(vss)
let ivdd = i(vdd)
let ivss = i(vss)
let ivl = i(vl)
let ivddm = i(vddm)
let ivssm = i(vssm)
let ivlm = i(vlm)
wrdata compare.dat itr imod vcaptr vcapm cath anod short cc ca vvdd vvl ivdd ivss ivl ivddm ivssm ivlm
.endc
.end
