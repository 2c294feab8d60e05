LOGAB knee: output current against electrode voltage at code 15, both polarities
.include ../ip/logab_channel.sp
vdd  vdd 0 {vdd}
vss  vss 0 {-vdd}
vl   vddl vss {vlogic}
vhi  hi vss {vlogic}

* anodic channel, every range group on
irefa vdd irefap 5u
rrefa irefap irefa 10k
XA vdd vss 0 0 vddl irefa eleca vss hi vss hi hi hi hi vss vss vss vss hi hi hi logab_channel
vma eleca ea 0
ea  ea 0 vsw 0 {vdd}

* cathodic channel
irefc vdd irefcp 5u
rrefc irefcp irefc 10k
XC vdd vss 0 0 vddl irefc elecc hi vss vss vss vss vss vss hi hi hi hi hi hi hi logab_channel
vmc ec elecc 0
ec  ec 0 vsw 0 {vdd}

* electrode from rail to rail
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
