LOGAB knee: output current against electrode voltage at code 15, both polarities (R5, R12)
* Two channels on the same rails, each with its own 5 uA reference, held in one phase by
* static logic levels against vss (no sequencer):
*   XA  anodic:   anod_en high, ca = 15, cath_en low, cc = 0, short_en low
*   XC  cathodic: cath_en high, cc = 15, anod_en low, ca = 0, short_en low
* Each electrode pin is held by a DC source at vdd * v(vsw); vsw sweeps -1..+1, so the
* electrode crosses the whole span between the rails at every corner. 0 V sources read
* each output current. meas/bench_knee.py finds where each current falls 1 % below its
* value at elec = 0 V and the margin from there to the electrode's largest swing.

.include ../ip/logab_channel.sp
vdd  vdd 0 {vdd}
vss  vss 0 {-vdd}
vl   vddl vss {vlogic}
vhi  hi vss {vlogic}                                    ; logic high against vss
* anodic channel
irefa vdd irefap 5u
rrefa irefap irefa 10k
XA vdd vss 0 vddl irefa eleca vss hi vss hi hi hi hi vss vss vss vss logab_channel
vma eleca ea 0                                          ; i(vma): current out of the PMOS x10 into the electrode (> 0)
ea  ea 0 vsw 0 {vdd}
* cathodic channel
irefc vdd irefcp 5u
rrefc irefcp irefc 10k
XC vdd vss 0 vddl irefc elecc hi vss vss vss vss vss vss hi hi hi hi logab_channel
vmc ec elecc 0                                          ; i(vmc): current into the NMOS x10 from the electrode (> 0)
ec  ec 0 vsw 0 {vdd}
vsw vsw 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
dc vsw -1 1 1m
let velec = v(eleca)
let vrail = v(vdd)
let ianod = i(vma)
let icath = i(vmc)
wrdata knee.dat velec ianod icath vrail
.endc
.end
