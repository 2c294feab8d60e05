LOGAB model bench: the DAC pair's code sweep for the fit
* A template: meas/bench_model.py fills in the fields between at signs and runs it in the run folder.
* One DC operating point a code 0..15. The channel runs one DAC at a time, and the idle
* one still loads the bias lines, so each DAC is swept in a half of its own: a bias block
* with its 5 uA reference, the DAC at the code and the other DAC idle (code 0). Each
* running DAC's output is held by a source at the voltage its mirror input takes at that
* code's current (the core run's ratio sweep, vin); ia and ic are the currents DAC_A and
* DAC_C sink there. dac.dat has one row a code.
.include @HEADER@
.include @NETLIST@
vdd  vdd 0 {vdd}
vss  vss 0 {-vdd}
vl   vddl vss {vlogic}
* code bits: 0 or vlogic above vss as vs0..vs3 are 0 or 1
vs3 s3 0 0
vs2 s2 0 0
vs1 s1 0 0
vs0 s0 0 0
bb3 b3 vss v={vlogic}*v(s3)
bb2 b2 vss v={vlogic}*v(s2)
bb1 b1 vss v={vlogic}*v(s1)
bb0 b0 vss v={vlogic}*v(s0)
* DAC_A's half
irefa vdd irefap 5u
rrefa irefap irefa 10k
XDBA vdd vss vddl 0 irefa outa idlec pcasa ncasa fcasa vpba b3 b2 b1 b0 vss vss vss vss logab_dacbias
vha outa vss 0
vhic idlec vss @IDLE_C@
* DAC_C's half
irefc vdd irefcp 5u
rrefc irefcp irefc 10k
XDBC vdd vss vddl 0 irefc idlea outc pcasc ncasc fcasc vpbc vss vss vss vss b3 b2 b1 b0 logab_dacbias
vhc outc vss 0
vhia idlea vss @IDLE_A@
.control
set num_threads=1
set wr_singlescale
option numdgt=12
@POINTS@
.endc
.end
