LOGAB raildrop: source-rail drops of the x10 mirrors and the fold (R8), vss sharing (R11)
* DC operating points at code 15, no transient. meas/bench_raildrop.py turns
* raildrop.dat (written below) into the figures.
*
* (a) R8. Each mirror unit by unit with a resistor from the supply pin to each bottom
* unit's source, values from common/core_rails.inc (the layout's rails). Each mirror runs
* twice in the same operating point, k = 1 (the rails) and k = 0 (1 uOhm a source), with
* an ideal 7.5 uA input and its output held at its mid-phase voltage by a source:
*     change_pct = (I_out(k = 1) / I_out(k = 0) - 1) * 100   (same input current)
* The bench-local copies below keep every device line of ip/ (tests/test_bench_raildrop.py
* compares them); only the bottom units' source node is renamed.
*
* (b) R11. The bias block, DAC_A, DAC_C and the core on their own vss leads, joined to
* the channel's vss pin through resistors; two channels, one held in its cathodic state
* (cc = 15, NMOS groups on, elec at -0.80 V) and one in its anodic state (ca = 15, PMOS
* groups on, elec at +0.72 V): imbalance_dc = (I_anodic / I_cathodic - 1) * 100. Each
* resistor in turn takes 1 and 2 Ohm (the others 1 uOhm):
*     rs  shared: between the vss pin (where the bias replica and DAC_A join) and the node
*         where DAC_C and the NMOS x10 source join: it carries the NMOS x10 return and
*         lies on the replica-to-DAC_C path (the case of design review R11)
*     rb  the bias block's own lead      ra  DAC_A's own lead
*     rc  DAC_C's own lead               rn  the core's (NMOS x10 source) own lead
*
* (c) R11 on the drawn cell. The same two states with logab_dacbias as drawn (its one
* vss pin, the extracted netlist): its lead rd and the core's lead rn meet at a node
* joined to the vss pin through rj, the lead that carries the NMOS x10 return. Each of
* rd and rj in turn takes 1 and 2 Ohm.
.include common/core_rails.inc
.param vea=0.72 vec=-0.80 vnin=0.70 iin=7.5u rz=1u

vdd  vdd 0 {vdd}
vss  vss 0 {-vdd}
vl   vddl vss {vlogic}

* ---- (a) mirrors with their source rails ---------------------------------------------
* logab_pmirror with a source resistor at each bottom unit
.subckt rd_pmirror vdd vss ret pin elec pcas out_b1 out_b2 out_b3 out_b4 dump_b1 dump_b2 dump_b3 dump_b4 k=1
R0    vdd sp0   {k*rs_p0 + rz}
R1    vdd sp1   {k*rs_p1 + rz}
R2    vdd sp2   {k*rs_p2 + rz}
R3    vdd sp3   {k*rs_p3 + rz}
R4    vdd sp4   {k*rs_p4 + rz}
R5    vdd sp5   {k*rs_p5 + rz}
R6    vdd sp6   {k*rs_p6 + rz}
R7    vdd sp7   {k*rs_p7 + rz}
R8    vdd sp8   {k*rs_p8 + rz}
R9    vdd sp9   {k*rs_p9 + rz}
R10   vdd sp10  {k*rs_p10 + rz}
XMB0  xin pin sp0 vdd sg13_hv_pmos w=30u l=4.5u ng=3
XSI   xin ret xmi vdd sg13_hv_pmos w=40u l=0.45u ng=4
XMC0  pin pcas xmi vdd sg13_hv_pmos w=40u l=0.5u ng=4
XMB1  xo1 pin sp1 vdd sg13_hv_pmos w=30u l=4.5u ng=3
XMB2  xo2 pin sp2 vdd sg13_hv_pmos w=30u l=4.5u ng=3
XMB3  xo3 pin sp3 vdd sg13_hv_pmos w=30u l=4.5u ng=3
XMB4  xo3 pin sp4 vdd sg13_hv_pmos w=30u l=4.5u ng=3
XMB5  xo3 pin sp5 vdd sg13_hv_pmos w=30u l=4.5u ng=3
XMB6  xo4 pin sp6 vdd sg13_hv_pmos w=30u l=4.5u ng=3
XMB7  xo4 pin sp7 vdd sg13_hv_pmos w=30u l=4.5u ng=3
XMB8  xo4 pin sp8 vdd sg13_hv_pmos w=30u l=4.5u ng=3
XMB9  xo4 pin sp9 vdd sg13_hv_pmos w=30u l=4.5u ng=3
XMB10 xo4 pin sp10 vdd sg13_hv_pmos w=30u l=4.5u ng=3
XSO1  xo1 out_b1 xm vdd sg13_hv_pmos w=40u l=0.45u ng=4
XSD1  xo1 dump_b1 xd vdd sg13_hv_pmos w=40u l=0.45u ng=4
XSO2  xo2 out_b2 xm vdd sg13_hv_pmos w=40u l=0.45u ng=4
XSD2  xo2 dump_b2 xd vdd sg13_hv_pmos w=40u l=0.45u ng=4
XSO3  xo3 out_b3 xm vdd sg13_hv_pmos w=120u l=0.45u ng=12
XSD3  xo3 dump_b3 xd vdd sg13_hv_pmos w=120u l=0.45u ng=12
XSO4  xo4 out_b4 xm vdd sg13_hv_pmos w=200u l=0.45u ng=20
XSD4  xo4 dump_b4 xd vdd sg13_hv_pmos w=200u l=0.45u ng=20
XMD   vss pcas xd vdd sg13_hv_pmos w=400u l=0.5u ng=40
XMC1  elec pcas xm vdd sg13_hv_pmos w=40u l=0.5u ng=4
XMC2  elec pcas xm vdd sg13_hv_pmos w=40u l=0.5u ng=4
XMC3  elec pcas xm vdd sg13_hv_pmos w=40u l=0.5u ng=4
XMC4  elec pcas xm vdd sg13_hv_pmos w=40u l=0.5u ng=4
XMC5  elec pcas xm vdd sg13_hv_pmos w=40u l=0.5u ng=4
XMC6  elec pcas xm vdd sg13_hv_pmos w=40u l=0.5u ng=4
XMC7  elec pcas xm vdd sg13_hv_pmos w=40u l=0.5u ng=4
XMC8  elec pcas xm vdd sg13_hv_pmos w=40u l=0.5u ng=4
XMC9  elec pcas xm vdd sg13_hv_pmos w=40u l=0.5u ng=4
XMC10 elec pcas xm vdd sg13_hv_pmos w=40u l=0.5u ng=4
.ends rd_pmirror

* logab_fold with a source resistor at each bottom unit
.subckt rd_fold vdd fin fout fcas k=1
R0   vdd sf0 {k*rs_f0 + rz}                              ; rail to the input unit's source
R1   vdd sf1 {k*rs_f1 + rz}                              ; rail to the output unit's source
XMB0 xin fin sf0 vdd sg13_hv_pmos w=40u l=10u ng=4
XMC0 fin fcas xin vdd sg13_hv_pmos w=40u l=2u ng=4
XMB1 xo fin sf1 vdd sg13_hv_pmos w=40u l=10u ng=4
XMC1 fout fcas xo vdd sg13_hv_pmos w=40u l=2u ng=4
.ends rd_fold

* logab_nmirror with a source resistor at each bottom unit
.subckt rd_nmirror vdd vss ret nin elec ncas out1 out2 out3 out4 dump1 dump2 dump3 dump4 k=1
R0    vss sn0   {k*rs_n0 + rz}
R1    vss sn1   {k*rs_n1 + rz}
R2    vss sn2   {k*rs_n2 + rz}
R3    vss sn3   {k*rs_n3 + rz}
R4    vss sn4   {k*rs_n4 + rz}
R5    vss sn5   {k*rs_n5 + rz}
R6    vss sn6   {k*rs_n6 + rz}
R7    vss sn7   {k*rs_n7 + rz}
R8    vss sn8   {k*rs_n8 + rz}
R9    vss sn9   {k*rs_n9 + rz}
R10   vss sn10  {k*rs_n10 + rz}
XMB0  xin nin sn0 vss sg13_hv_nmos w=20u l=10u ng=2
XSI   xin ret xmi vss sg13_hv_nmos w=10u l=0.45u ng=1
XMC0  nin ncas xmi vss sg13_hv_nmos w=40u l=0.5u ng=4
XMB1  xo1 nin sn1 vss sg13_hv_nmos w=20u l=10u ng=2
XMB2  xo2 nin sn2 vss sg13_hv_nmos w=20u l=10u ng=2
XMB3  xo3 nin sn3 vss sg13_hv_nmos w=20u l=10u ng=2
XMB4  xo3 nin sn4 vss sg13_hv_nmos w=20u l=10u ng=2
XMB5  xo3 nin sn5 vss sg13_hv_nmos w=20u l=10u ng=2
XMB6  xo4 nin sn6 vss sg13_hv_nmos w=20u l=10u ng=2
XMB7  xo4 nin sn7 vss sg13_hv_nmos w=20u l=10u ng=2
XMB8  xo4 nin sn8 vss sg13_hv_nmos w=20u l=10u ng=2
XMB9  xo4 nin sn9 vss sg13_hv_nmos w=20u l=10u ng=2
XMB10 xo4 nin sn10 vss sg13_hv_nmos w=20u l=10u ng=2
XSO1  xo1 out1 xm vss sg13_hv_nmos w=10u l=0.45u ng=1
XSD1  xo1 dump1 xd vss sg13_hv_nmos w=10u l=0.45u ng=1
XSO2  xo2 out2 xm vss sg13_hv_nmos w=10u l=0.45u ng=1
XSD2  xo2 dump2 xd vss sg13_hv_nmos w=10u l=0.45u ng=1
XSO3  xo3 out3 xm vss sg13_hv_nmos w=30u l=0.45u ng=3
XSD3  xo3 dump3 xd vss sg13_hv_nmos w=30u l=0.45u ng=3
XSO4  xo4 out4 xm vss sg13_hv_nmos w=50u l=0.45u ng=5
XSD4  xo4 dump4 xd vss sg13_hv_nmos w=50u l=0.45u ng=5
XMD   vdd ncas xd vss sg13_hv_nmos w=400u l=0.5u ng=40
XMC1  elec ncas xm vss sg13_hv_nmos w=40u l=0.5u ng=4
XMC2  elec ncas xm vss sg13_hv_nmos w=40u l=0.5u ng=4
XMC3  elec ncas xm vss sg13_hv_nmos w=40u l=0.5u ng=4
XMC4  elec ncas xm vss sg13_hv_nmos w=40u l=0.5u ng=4
XMC5  elec ncas xm vss sg13_hv_nmos w=40u l=0.5u ng=4
XMC6  elec ncas xm vss sg13_hv_nmos w=40u l=0.5u ng=4
XMC7  elec ncas xm vss sg13_hv_nmos w=40u l=0.5u ng=4
XMC8  elec ncas xm vss sg13_hv_nmos w=40u l=0.5u ng=4
XMC9  elec ncas xm vss sg13_hv_nmos w=40u l=0.5u ng=4
XMC10 elec ncas xm vss sg13_hv_nmos w=40u l=0.5u ng=4
.ends rd_nmirror

* the cascode gates from one bias block (5 uA reference through the pad's 10 kOhm)
iref vdd irefp 5u
rrefp irefp iref 10k
XB vdd vss vddl 0 iref ndac ndcas nhv pcas ncas fcas vpb logab_bias
* PMOS x10, rails (1) and none (0): 7.5 uA sunk from pin, elec held at vea, every group
* switched to elec (gates at the return) and none to the dump (gates at vdd)
ip1 pin1 vss {iin}
XP1 vdd vss 0 pin1 ep1 pcas 0 0 0 0 vdd vdd vdd vdd rd_pmirror k=1
vp1 ep1 0 {vea}
ip0 pin0 vss {iin}
XP0 vdd vss 0 pin0 ep0 pcas 0 0 0 0 vdd vdd vdd vdd rd_pmirror k=0
vp0 ep0 0 {vea}
* fold: 7.5 uA sunk from fin, fout held where the NMOS x10 input sits (vnin above vss)
if1 fin1 vss {iin}
XF1 vdd fin1 fo1 fcas rd_fold k=1
vf1 fo1 vss {vnin}
if0 fin0 vss {iin}
XF0 vdd fin0 fo0 fcas rd_fold k=0
vf0 fo0 vss {vnin}
* NMOS x10: 7.5 uA sourced into nin, elec held at vec, every group switched to elec
* (gates at the return) and none to the dump (gates at vss)
in1 vdd nin1 {iin}
XN1 vdd vss 0 nin1 en1 ncas 0 0 0 0 vss vss vss vss rd_nmirror k=1
vn1 0 en1 {-vec}
in0 vdd nin0 {iin}
XN0 vdd vss 0 nin0 en0 ncas 0 0 0 0 vss vss vss vss rd_nmirror k=0
vn0 0 en0 {-vec}

* ---- (b) the channel on split vss leads ----------------------------------------------
* the bias and the DACs as schematics, because the drawn logab_dacbias has one vss pin
.include ../ip/logab_bias.sp
.include ../ip/logab_dac.sp
* bias, both DACs and the core, each block's vss on its own node (ports b a c n); the
* core's switch lines are DC levels, one line a kind for all four range groups (no
* level shifters: a DC operating point would leave their latches undefined)
.subckt rd_chan vdd vss vddl iref elec ca cc pout pdump nout ndump b a c n
XBIAS vdd b vddl ret iref ndac ndcas nhv pcas ncas fcas vpb logab_bias
XDACA pin a vddl ndac ndcas nhv ca ca ca ca logab_dac
XDACC fin c vddl ndac ndcas nhv cc cc cc cc logab_dac
XCORE vdd n ret elec pin fin pcas ncas fcas pout pout pout pout pdump pdump pdump pdump
+ nout nout nout nout ndump ndump ndump ndump vdd logab_core
vret ret 0 0
.ends rd_chan
* cathodic state: DAC_C at code 15, NMOS x10 on, PMOS x10 in its dump, elec held at vec
irc vdd ircp 5u
rrc ircp irc 10k
XC vdd vss vddl irc ec vss vddl vdd 0 0 vss bc ac cc nc rd_chan
vmc ec 0 {vec}
rbc bc vss {rz}
rac ac vss {rz}
rsc jc vss {rz}
rcc cc jc {rz}
rnc nc jc {rz}
* anodic state: DAC_A at code 15, PMOS x10 on, NMOS x10 in its dump, elec held at vea
ira vdd irap 5u
rra irap ira 10k
XA vdd vss vddl ira ea vddl vss 0 vdd vss 0 ba aa ca na rd_chan
vma ea 0 {vea}
rba ba vss {rz}
raa aa vss {rz}
rsa ja vss {rz}
rca ca ja {rz}
rna na ja {rz}

* ---- (c) the drawn bias with the DAC pair on one lead ---------------------------------
.subckt rd_drawn vdd vss vddl iref elec ca cc pout pdump nout ndump d n
XDB vdd d vddl ret iref pin fin pcas ncas fcas vpb ca ca ca ca cc cc cc cc logab_dacbias
XCORE vdd n ret elec pin fin pcas ncas fcas pout pout pout pout pdump pdump pdump pdump
+ nout nout nout nout ndump ndump ndump ndump vdd logab_core
vret ret 0 0
.ends rd_drawn
irdc vdd irdcp 5u
rrdc irdcp irdc 10k
XDC vdd vss vddl irdc edc vss vddl vdd 0 0 vss ddc ndc rd_drawn
vmdc edc 0 {vec}
rddc ddc jdc {rz}
rndc ndc jdc {rz}
rjdc jdc vss {rz}
irda vdd irdap 5u
rrda irdap irda 10k
XDA vdd vss vddl irda eda vddl vss 0 vdd vss 0 dda nda rd_drawn
vmda eda 0 {vea}
rdda dda jda {rz}
rnda nda jda {rz}
rjda jda vss {rz}

.control
set num_threads=1
set numdgt=12
* Every current is printed as a magnitude, into raildrop.dat right after its operating
* point, with that point's plot name: a failed op makes no plot and would leave the last
* op's currents, so meas/bench_raildrop.py refuses a file whose eleven plot names are
* not fifteen different ones.
op
echo "plot_0_0 $curplot" > raildrop.dat
* (a) the mirrors: output currents with the rails (1) and without (0)
let ip_rail = abs(i(vp1))
let ip_none = abs(i(vp0))
let if_rail = abs(i(vf1))
let if_none = abs(i(vf0))
let in_rail = abs(i(vn1))
let in_none = abs(i(vn0))
print ip_rail ip_none if_rail if_none in_rail in_none >> raildrop.dat
* (b) phase currents with every vss lead at 1 uOhm, then each lead at 1 and 2 Ohm
let seg_0_0_cath = abs(i(vmc))
let seg_0_0_anod = abs(i(vma))
print seg_0_0_cath seg_0_0_anod >> raildrop.dat
* (c) the drawn cell, every lead at 1 uOhm
let seg_w_0_cath = abs(i(vmdc))
let seg_w_0_anod = abs(i(vmda))
print seg_w_0_cath seg_w_0_anod >> raildrop.dat
* shared lead
alter rsc = 1
alter rsa = 1
op
echo "plot_s_1 $curplot" >> raildrop.dat
let seg_s_1_cath = abs(i(vmc))
let seg_s_1_anod = abs(i(vma))
print seg_s_1_cath seg_s_1_anod >> raildrop.dat
alter rsc = 2
alter rsa = 2
op
echo "plot_s_2 $curplot" >> raildrop.dat
let seg_s_2_cath = abs(i(vmc))
let seg_s_2_anod = abs(i(vma))
print seg_s_2_cath seg_s_2_anod >> raildrop.dat
alter rsc = 1e-6
alter rsa = 1e-6
* bias lead
alter rbc = 1
alter rba = 1
op
echo "plot_b_1 $curplot" >> raildrop.dat
let seg_b_1_cath = abs(i(vmc))
let seg_b_1_anod = abs(i(vma))
print seg_b_1_cath seg_b_1_anod >> raildrop.dat
alter rbc = 2
alter rba = 2
op
echo "plot_b_2 $curplot" >> raildrop.dat
let seg_b_2_cath = abs(i(vmc))
let seg_b_2_anod = abs(i(vma))
print seg_b_2_cath seg_b_2_anod >> raildrop.dat
alter rbc = 1e-6
alter rba = 1e-6
* DAC_A lead
alter rac = 1
alter raa = 1
op
echo "plot_a_1 $curplot" >> raildrop.dat
let seg_a_1_cath = abs(i(vmc))
let seg_a_1_anod = abs(i(vma))
print seg_a_1_cath seg_a_1_anod >> raildrop.dat
alter rac = 2
alter raa = 2
op
echo "plot_a_2 $curplot" >> raildrop.dat
let seg_a_2_cath = abs(i(vmc))
let seg_a_2_anod = abs(i(vma))
print seg_a_2_cath seg_a_2_anod >> raildrop.dat
alter rac = 1e-6
alter raa = 1e-6
* DAC_C lead
alter rcc = 1
alter rca = 1
op
echo "plot_c_1 $curplot" >> raildrop.dat
let seg_c_1_cath = abs(i(vmc))
let seg_c_1_anod = abs(i(vma))
print seg_c_1_cath seg_c_1_anod >> raildrop.dat
alter rcc = 2
alter rca = 2
op
echo "plot_c_2 $curplot" >> raildrop.dat
let seg_c_2_cath = abs(i(vmc))
let seg_c_2_anod = abs(i(vma))
print seg_c_2_cath seg_c_2_anod >> raildrop.dat
alter rcc = 1e-6
alter rca = 1e-6
* core (NMOS x10) lead
alter rnc = 1
alter rna = 1
op
echo "plot_n_1 $curplot" >> raildrop.dat
let seg_n_1_cath = abs(i(vmc))
let seg_n_1_anod = abs(i(vma))
print seg_n_1_cath seg_n_1_anod >> raildrop.dat
alter rnc = 2
alter rna = 2
op
echo "plot_n_2 $curplot" >> raildrop.dat
let seg_n_2_cath = abs(i(vmc))
let seg_n_2_anod = abs(i(vma))
print seg_n_2_cath seg_n_2_anod >> raildrop.dat
alter rnc = 1e-6
alter rna = 1e-6
* (c) the drawn cell's own lead
alter rddc = 1
alter rdda = 1
op
echo "plot_d_1 $curplot" >> raildrop.dat
let seg_d_1_cath = abs(i(vmdc))
let seg_d_1_anod = abs(i(vmda))
print seg_d_1_cath seg_d_1_anod >> raildrop.dat
alter rddc = 2
alter rdda = 2
op
echo "plot_d_2 $curplot" >> raildrop.dat
let seg_d_2_cath = abs(i(vmdc))
let seg_d_2_anod = abs(i(vmda))
print seg_d_2_cath seg_d_2_anod >> raildrop.dat
alter rddc = 1e-6
alter rdda = 1e-6
* (c) the lead shared with the NMOS x10 return
alter rjdc = 1
alter rjda = 1
op
echo "plot_j_1 $curplot" >> raildrop.dat
let seg_j_1_cath = abs(i(vmdc))
let seg_j_1_anod = abs(i(vmda))
print seg_j_1_cath seg_j_1_anod >> raildrop.dat
alter rjdc = 2
alter rjda = 2
op
echo "plot_j_2 $curplot" >> raildrop.dat
let seg_j_2_cath = abs(i(vmdc))
let seg_j_2_anod = abs(i(vmda))
print seg_j_2_cath seg_j_2_anod >> raildrop.dat
quit 0
.endc
.end
