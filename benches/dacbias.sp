LOGAB dacbias: full-scale currents of the DAC pair at DC, bias and DACs drawn as one cell
.include ../ip/logab_dacbias.sp

* rails and reference
vdd  vdd 0 {vdd}
vss  vss 0 {-vdd}
vl   vddl vss {vlogic}
iref vdd irefp 5u
rrefp irefp iref 10k

* DAC codes, one source a bit
vca3 ca3 vss 0
vca2 ca2 vss 0
vca1 ca1 vss 0
vca0 ca0 vss 0
vcc3 cc3 vss 0
vcc2 cc2 vss 0
vcc1 cc1 vss 0
vcc0 cc0 vss 0

* outputs held at the input voltages of the PMOS x10 (pin) and the fold (fin);
* each source reads its DAC's current
vpin vdd pin 0.94
vfin vdd fin 1.03

X1 vdd vss vddl 0 iref pin fin pcas ncas fcas vpb ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0 logab_dacbias

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
* the first Newton solve from zero never converges here, so gmin stepping starts at once
option noopiter
let vlog = @vl[dc]
let ia = vector(3)
let ic = vector(3)

* code 0 (idle), code 15 on both DACs, then code 15 on DAC_C alone
op
let ia[0] = i(vpin)
let ic[0] = i(vfin)
alter vca3 dc = $&vlog
alter vca2 dc = $&vlog
alter vca1 dc = $&vlog
alter vca0 dc = $&vlog
alter vcc3 dc = $&vlog
alter vcc2 dc = $&vlog
alter vcc1 dc = $&vlog
alter vcc0 dc = $&vlog
op
let ia[1] = i(vpin)
let ic[1] = i(vfin)
alter vca3 dc = 0
alter vca2 dc = 0
alter vca1 dc = 0
alter vca0 dc = 0
op
let ia[2] = i(vpin)
let ic[2] = i(vfin)

setplot new
let step = vector(3)
let idaca = const.ia
let idacc = const.ic
setscale step
wrdata dacbias.dat idaca idacc
.endc
.end
