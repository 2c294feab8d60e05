LOGAB mcterms: the mismatch terms of the charge balance, one DC operating point a sample (R4)
* The channel's blocks wired as in logab_channel, each at its operating point at code 15,
* with a 0 V source in every branch between them so that each block's current is read:
*   bias -> DAC_A -> (vsa) -> PMOS x10 input pin ; PMOS x10 output -> elec_a held at va
*   bias -> DAC_C -> (vsc) -> fold input fin ; fold output -> (vsf) -> NMOS x10 input nin
*                                             NMOS x10 output -> elec_c held at vc
* Both output switches are closed (ona_b at vss, onc at vdd) and each path drives its own
* electrode node, held by a DC source at the electrode's mid-phase voltage:
*   cathodic: elec = -(Ifs R + Ifs T / (2 C))          = -(0.75 + 0.0375) V = -0.7875 V
*   anodic:   elec = +(Ifs R - Ifs T / C + Ifs T/(2 C)) = +(0.75 - 0.0375) V = +0.7125 V
* (Ifs 75 uA, R 10 kOhm, C 0.1 uF, T 100 us; the anodic phase starts with the capacitor
* at -Ifs T / C and ends near 0). Two more operating points of the same sample follow,
* for the datasheet's error budget: code 15 with both electrode nodes at 0 V (the ratios
* without the output conductance; mcterms0v.dat), and code 1 (DAC bits 3..1 low) with
* the electrode nodes at code 1's mid-phase voltages, 1/15 of those above (mcterms1.dat).
* Under mismatch (signoff's seed) each block's instances
* draw their own Vth and beta; the bench prints the raw currents, and
* meas/bench_mcterms.py turns them into the terms and the imbalance they predict.
* No transient: a failed operating point writes no mcterms.dat, and the script fails.

.include ../ip/logab_channel.sp
* the core's blocks, instantiated one by one here (the listed cell logab_core holds them);
* the mismatch row is judged on the schematic, so these are always the schematic's
.include ../ip/logab_pmirror.sp
.include ../ip/logab_fold.sp
.include ../ip/logab_nmirror.sp
.param ifs=75u rtis=10k cdl=0.1u tph=100u
.param vc={-(ifs*rtis + ifs*tph/(2*cdl))} va={ifs*rtis - ifs*tph/(2*cdl)}

* rails; the logic rail floats on vss; the 5 uA reference through the pad's 10 kOhm
vdd  vdd 0 {vdd}
vss  vss 0 {-vdd}
vl   vddl vss {vlogic}
iref vdd irefp 5u
rrefp irefp iref 10k
* code 15 on both DACs: every bit at vddl (bits 3..1 go low for code 1 below)
vcode d vss {vlogic}
vcodeh dh vss {vlogic}
* output switches closed: PMOS x10 (onb low = vss), NMOS x10 (on high = vdd); dumps open
XBIAS vdd vss vddl iref ndac ndcas nhv pcas ncas fcas logab_bias
XDACA pina vss vddl ndac ndcas nhv dh dh dh d logab_dac
XDACC finc vss vddl ndac ndcas nhv dh dh dh d logab_dac
vsa pin pina 0                                          ; i(vsa) = DAC_A's sink current
vsc fin finc 0                                          ; i(vsc) = DAC_C's sink current
XP vdd vss pin eleca pcas vss vdd logab_pmirror
XF vdd fin fout fcas logab_fold
vsf fout nin 0                                          ; i(vsf) = the fold's output current
XN vdd vss nin elecc ncas vdd vss logab_nmirror
vea eleca 0 {va}                                        ; i(vea) = PMOS x10 output current, into the source
vec elecc 0 {vc}                                        ; -i(vec) = NMOS x10 output current, out of the source

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
op
let idaca = i(vsa)
let idacc = i(vsc)
let ifold = i(vsf)
let ipout = i(vea)
let inout = -i(vec)
let veleca = v(eleca)
let velecc = v(elecc)
wrdata mcterms.dat idaca idacc ifold ipout inout veleca velecc
* code 15, electrode nodes at 0 V (code 1's mid-phase voltages kept first: 1/15)
let va1 = @vea[dc] / 15
let vc1 = @vec[dc] / 15
set va1 = "$&va1"
set vc1 = "$&vc1"
alter vea dc=0
alter vec dc=0
op
let idaca = i(vsa)
let idacc = i(vsc)
let ifold = i(vsf)
let ipout = i(vea)
let inout = -i(vec)
let veleca = v(eleca)
let velecc = v(elecc)
wrdata mcterms0v.dat idaca idacc ifold ipout inout veleca velecc
* code 1, electrode nodes at code 1's mid-phase voltages
alter vcodeh dc=0
alter vea dc=$va1
alter vec dc=$vc1
op
let idaca = i(vsa)
let idacc = i(vsc)
let ifold = i(vsf)
let ipout = i(vea)
let inout = -i(vec)
let veleca = v(eleca)
let velecc = v(elecc)
wrdata mcterms1.dat idaca idacc ifold ipout inout veleca velecc
.endc
.end
