LOGAB comp: window comparator trip points under the sequencer's strobe, kickback, power and noise
.include ../ip/logab_bias.sp
.include ../ip/logab_comp.sp
.param ovd=50m range=2m start=2.2m
.csparam vlogicv={vlogic}
.csparam startv={start}

* rails and reference
vdd vdd 0 {vdd}
vss vss 0 {-vdd}
vl vddl vss {vlogic}
iref vdd irefp 5u
rrefp irefp iref 10k
XBIAS vdd vss vddl 0 iref ndac ndcas nhv pcas ncas fcas vpb logab_bias

* the comparator's own supplies, so that its power is read alone
vdc vddc 0 {vdd}
vlc vddlc vss {vlogic}
vrc retc 0 0

* Logic lines through the kit's buffers on their own rail. en rises one tick before the
* break tick, in the last tick of the second phase, so the block has powered up before
* the strobe first rises. The strobe falls 2 us before each quiet tick ends, so every
* decision is taken at the settling margin the logic needs. A last window with the
* electrode steady gives the charge at power-up and at a strobe's rise.
vld vddld vss {vlogic}
ven enr vss pwl(
+ 0.000u 0 10.000u 0 10.020u {vlogic} 250.000u {vlogic} 250.020u 0 260.000u 0
+ 260.020u {vlogic} 280.000u {vlogic} 280.020u 0)
vst str vss pwl(
+ 0.000u 0 20.000u 0 20.020u {vlogic} 28.000u {vlogic} 28.020u 0 40.000u 0
+ 40.020u {vlogic} 48.000u {vlogic} 48.020u 0 60.000u 0 60.020u {vlogic}
+ 68.000u {vlogic} 68.020u 0 80.000u 0 80.020u {vlogic} 88.000u {vlogic} 88.020u 0
+ 100.000u 0 100.020u {vlogic} 108.000u {vlogic} 108.020u 0 120.000u 0 120.020u {vlogic}
+ 128.000u {vlogic} 128.020u 0 140.000u 0 140.020u {vlogic} 148.000u {vlogic} 148.020u 0
+ 160.000u 0 160.020u {vlogic} 168.000u {vlogic} 168.020u 0 180.000u 0 180.020u {vlogic}
+ 188.000u {vlogic} 188.020u 0 200.000u 0 200.020u {vlogic} 208.000u {vlogic} 208.020u 0
+ 220.000u 0 220.020u {vlogic} 228.000u {vlogic} 228.020u 0 240.000u 0 240.020u {vlogic}
+ 248.000u {vlogic} 248.020u 0 270.000u 0 270.020u {vlogic} 278.000u {vlogic} 278.020u 0)
vst2 stq str dc 0
ven2 enq enr dc 0
XBEN en enq vddld vss sg13g2_buf_1
XBST strobe stq vddld vss sg13g2_buf_1
CWEN en vss 30f
CWST strobe vss 30f

* Electrode: the double layer is a stiff source over one decision, behind the 10 kOhm
* tissue. A cathodic and an anodic phase at 0.9 V come first, then each quiet tick holds
* a test level and each correction tick before it an overload of correction size. Ticks
* alternate between the two trip points, each approached from the far side.
vov ovl 0 pwl(
+ 0.000u 0 1.000u 0 1.010u -0.9 5.000u -0.9 5.010u 0.9 20.000u 0.9 20.010u 0 30.000u 0
+ 30.010u {ovd} 40.000u {ovd} 40.010u 0 50.000u 0 50.010u {-ovd} 60.000u {-ovd}
+ 60.010u 0 70.000u 0 70.010u {ovd} 80.000u {ovd} 80.010u 0 90.000u 0 90.010u {-ovd}
+ 100.000u {-ovd} 100.010u 0 110.000u 0 110.010u {ovd} 120.000u {ovd} 120.010u 0
+ 130.000u 0 130.010u {-ovd} 140.000u {-ovd} 140.010u 0 150.000u 0 150.010u {ovd}
+ 160.000u {ovd} 160.010u 0 170.000u 0 170.010u {-ovd} 180.000u {-ovd} 180.010u 0
+ 190.000u 0 190.010u {ovd} 200.000u {ovd} 200.010u 0 210.000u 0 210.010u {-ovd}
+ 220.000u {-ovd} 220.010u 0 230.000u 0 230.010u {ovd} 240.000u {ovd} 240.010u 0)
vmh modh 0 pwl(
+ 0.000u 0 20.000u 0 20.010u 1 30.000u 1 30.010u 0 60.000u 0 60.010u 1 70.000u 1
+ 70.010u 0 100.000u 0 100.010u 1 110.000u 1 110.010u 0 140.000u 0 140.010u 1 150.000u 1
+ 150.010u 0 180.000u 0 180.010u 1 190.000u 1 190.010u 0 220.000u 0 220.010u 1
+ 230.000u 1 230.010u 0)
vml model 0 pwl(
+ 0.000u 0 40.000u 0 40.010u 1 50.000u 1 50.010u 0 80.000u 0 80.010u 1 90.000u 1
+ 90.010u 0 120.000u 0 120.010u 1 130.000u 1 130.010u 0 160.000u 0 160.010u 1 170.000u 1
+ 170.010u 0 200.000u 0 200.010u 1 210.000u 1 210.010u 0 240.000u 0 240.010u 1
+ 250.000u 1 250.010u 0)
vuh steph 0 pwl(
+ 0.000u 0 31.000u 0 31.010u {range/2} 32.000u {range/2} 32.010u 0 71.000u 0
+ 71.010u {range/4} 72.000u {range/4} 72.010u 0 111.000u 0 111.010u {range/8}
+ 112.000u {range/8} 112.010u 0 151.000u 0 151.010u {range/16} 152.000u {range/16}
+ 152.010u 0 191.000u 0 191.010u {range/32} 192.000u {range/32} 192.010u 0 231.000u 0
+ 231.010u {range/64} 232.000u {range/64} 232.010u 0)
vul stepl 0 pwl(
+ 0.000u 0 51.000u 0 51.010u {range/2} 52.000u {range/2} 52.010u 0 91.000u 0
+ 91.010u {range/4} 92.000u {range/4} 92.010u 0 131.000u 0 131.010u {range/8}
+ 132.000u {range/8} 132.010u 0 171.000u 0 171.010u {range/16} 172.000u {range/16}
+ 172.010u 0 211.000u 0 211.010u {range/32} 212.000u {range/32} 212.010u 0 251.000u 0
+ 251.010u {range/64} 252.000u {range/64} 252.010u 0)

* Binary search of each trip point, one step after each of its decisions: the level
* moves away from a set flag by range/2, range/4 and so on (1 us of 1 mA per volt of
* step into 1 nF). The flag is read through a smooth sign, since a step in a source's
* function stops the simulator when the flag changes. Test equipment only.
Cth trh 0 1n
Ctl trl 0 1n
Bth 0 trh I = -v(steph) * 1m * tanh((v(hib) - v(vss) - 0.6) / 0.05)
Btl 0 trl I = v(stepl) * 1m * tanh((v(lob) - v(vss) - 0.6) / 0.05)
Bes es 0 V = v(ovl) + v(modh) * v(trh) + v(model) * v(trl)
.ic v(trh)={start} v(trl)={-start}

vsw es2 es dc 0 ac 1
rtis es2 elecn 10k
vk elecn elecp 0
CWEL elecp vss 20f

X1 vddc vss vddlc retc elecp iref en strobe hi lo logab_comp

* the logic's inputs
XBHI hib hi vddld vss sg13g2_buf_1
XBLO lob lo vddld vss sg13g2_buf_1
CWHI hi vss 30f
CWLO lo vss 30f

* latches start empty, as after a disabled window
.ic v(x1.xqh.m)={-vdd} v(x1.xqh.mb)={vlogic-vdd} v(x1.xql.m)={-vdd} v(x1.xql.mb)={vlogic-vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

tran 10n 292u 0 100n
let strel = v(strobe) - v(vss)
let enrel = v(en) - v(vss)
let hirel = v(hi) - v(vss)
let lorel = v(lo) - v(vss)
let ikick = i(vk)
let idd = -i(vdc)
let idl = -i(vlc)
let iret = -i(vrc)
let vddv = v(vddc)
let vlv = v(vddlc) - v(vss)
let ves = v(es)
wrdata comp_tran.dat strel enrel hirel lorel ikick idd idl iret vddv vlv ves

* Input noise, an estimate from .noise: ngspice has no periodic noise. The block is
* enabled with the electrode near the upper trip point, and the first stage's
* differential output is referred to the electrode.
reset
alter ven2 dc = $&vlogicv
alter vst2 dc = $&vlogicv
alter vsw dc = $&startv
noise v(x1.d2h, x1.d1h) vsw dec 20 10 10meg
setplot noise1
wrdata comp_noise.dat inoise_spectrum onoise_spectrum
.endc
.end
