LOGAB rangedc: DC code sweep of every range, both polarities, electrode at mid-phase
* The switch drive is left out: at DC its drivers sit at their rails, so each switch line
* is held at its rail here, and no latch can lose its state in the operating point.
.include ../ip/logab_channel.sp
.param rtis=10k cdl=0.1u tph=100u

* rails and reference
vdd  vdd 0 {vdd}
vss  vss 0 {-vdd}
vl   vddl vss {vlogic}
iref vdd irefp 5u
rrefp irefp iref 10k

* DAC codes, one source a bit
vba3 ba3 vss 0
vba2 ba2 vss 0
vba1 ba1 vss 0
vba0 ba0 vss 0
vbc3 bc3 vss 0
vbc2 bc2 vss 0
vbc1 bc1 vss 0
vbc0 bc0 vss 0

* switch lines, each at a rail
vpo1 po1 0 {vdd}
vpo2 po2 0 {vdd}
vpo3 po3 0 {vdd}
vpo4 po4 0 {vdd}
vpd1 pd1 0 {vdd}
vpd2 pd2 0 {vdd}
vpd3 pd3 0 {vdd}
vpd4 pd4 0 {vdd}
vno1 no1 0 {-vdd}
vno2 no2 0 {-vdd}
vno3 no3 0 {-vdd}
vno4 no4 0 {-vdd}
vnd1 nd1 0 {-vdd}
vnd2 nd2 0 {-vdd}
vnd3 nd3 0 {-vdd}
vnd4 nd4 0 {-vdd}
vsg  shg 0 {vdd}

* blocks
XDB vdd vss vddl 0 iref pin fin pcas ncas fcas vpb ba3 ba2 ba1 ba0 bc3 bc2 bc1 bc0 logab_dacbias
XCORE vdd vss 0 elec pin fin pcas ncas fcas po1 po2 po3 po4 pd1 pd2 pd3 pd4
+ no1 no2 no3 no4 nd1 nd2 nd3 nd4 shg logab_core

* electrode held at the phase's mid-point voltage; i(vel) is the current into it
vel elec 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
* the first Newton solve from zero never converges here, so gmin stepping starts at once
option noopiter
let vddv = @vdd[dc]
let vlog = @vl[dc]
let rmid_a = 10k - 100u / (2 * 0.1u)
let rmid_c = 10k + 100u / (2 * 0.1u)

foreach units 10 5 2 1
  let nu = $units
  let ilsb = 0.5u * nu

  * groups of 1, 1, 3 and 5 units: the range enables the first ones
  let g2 = nu ge 2
  let g3 = nu ge 5
  let g4 = nu ge 10
  let ia = vector(16)
  let ic = vector(16)

  let k = 0
  while k < 16
    let b3 = floor(k / 8) - 2 * floor(k / 16)
    let b2 = floor(k / 4) - 2 * floor(k / 8)
    let b1 = floor(k / 2) - 2 * floor(k / 4)
    let b0 = k - 2 * floor(k / 2)

    * anodic: DAC_A at code k, the PMOS x10's selected groups on, the NMOS x10 dumping
    let v3 = vlog * b3
    let v2 = vlog * b2
    let v1 = vlog * b1
    let v0 = vlog * b0
    alter vba3 dc = $&v3
    alter vba2 dc = $&v2
    alter vba1 dc = $&v1
    alter vba0 dc = $&v0
    alter vbc3 dc = 0
    alter vbc2 dc = 0
    alter vbc1 dc = 0
    alter vbc0 dc = 0
    let vp2 = vddv * (1 - g2)
    let vp3 = vddv * (1 - g3)
    let vp4 = vddv * (1 - g4)
    alter vpo1 dc = 0
    alter vpo2 dc = $&vp2
    alter vpo3 dc = $&vp3
    alter vpo4 dc = $&vp4
    alter vpd1 dc = $&vddv
    alter vpd2 dc = $&vddv
    alter vpd3 dc = $&vddv
    alter vpd4 dc = $&vddv
    let vn2 = -vddv * (1 - g2)
    let vn3 = -vddv * (1 - g3)
    let vn4 = -vddv * (1 - g4)
    alter vno1 dc = -$&vddv
    alter vno2 dc = -$&vddv
    alter vno3 dc = -$&vddv
    alter vno4 dc = -$&vddv
    alter vnd1 dc = 0
    alter vnd2 dc = $&vn2
    alter vnd3 dc = $&vn3
    alter vnd4 dc = $&vn4
    let ve = k * ilsb * rmid_a
    alter vel dc = $&ve
    op
    let ia[k] = i(vel)

    * cathodic: DAC_C at code k, the NMOS x10's selected groups on, the PMOS x10 dumping
    alter vba3 dc = 0
    alter vba2 dc = 0
    alter vba1 dc = 0
    alter vba0 dc = 0
    alter vbc3 dc = $&v3
    alter vbc2 dc = $&v2
    alter vbc1 dc = $&v1
    alter vbc0 dc = $&v0
    alter vpo1 dc = $&vddv
    alter vpo2 dc = $&vddv
    alter vpo3 dc = $&vddv
    alter vpo4 dc = $&vddv
    alter vpd1 dc = 0
    alter vpd2 dc = $&vp2
    alter vpd3 dc = $&vp3
    alter vpd4 dc = $&vp4
    alter vno1 dc = 0
    alter vno2 dc = $&vn2
    alter vno3 dc = $&vn3
    alter vno4 dc = $&vn4
    alter vnd1 dc = -$&vddv
    alter vnd2 dc = -$&vddv
    alter vnd3 dc = -$&vddv
    alter vnd4 dc = -$&vddv
    let ve = -k * ilsb * rmid_c
    alter vel dc = $&ve
    op
    let ic[k] = i(vel)

    let k = k + 1
  end

  setplot new
  let code = vector(16)
  let ianod = const.ia
  let icath = const.ic
  setscale code
  wrdata rangedc_x{$units}.dat ianod icath
  setplot const
  destroy all
end
.endc
.end
