* logab_lvshift_hi: vss..vddl to ret..vdd, out high when in is high.
* The pull-down chains reach the upper half only through the PMOS cascodes XPC1/XPC2,
* whose gate vpb sits a subthreshold PMOS diode below the return (logab_bias). They stop
* the low node a little above the return, so no device sees more than about one rail,
* and they stay off while the latch holds that node at the return.
.subckt logab_lvshift_hi vdd vss vddl ret vpb in out outb
* input inverter
XIP inb in vddl vddl sg13_hv_pmos w=1u l=0.45u ; drives the chain's gate only
XIN inb in vss vss sg13_hv_nmos w=0.5u l=0.45u ; drives the chain's gate only

* pull-down chains
XN1  m1 in vss vss sg13_hv_nmos w=2u l=0.45u ; Vds held under 1.2 V by its cascode
XN2  m2 inb vss vss sg13_hv_nmos w=2u l=0.45u ; equal to XN1
XNC1 c1 vddl m1 vss sg13_hv_nmos w=2u l=0.45u ; cascode at vddl keeps XN1 on the logic rail
XNC2 c2 vddl m2 vss sg13_hv_nmos w=2u l=0.45u ; equal to XNC1
XPC1 c1 vpb xb xb sg13_hv_pmos w=1u l=1u ; W/L 1, 1/200 of the vpb diode: about 1 nA while xb sits at ret
XPC2 c2 vpb x x sg13_hv_pmos w=1u l=1u ; equal to XPC1

* latch on ret..vdd
XP1 x xb vdd vdd sg13_hv_pmos w=0.3u l=2u ; weak, so a chain flips it at slow_cold
XP2 xb x vdd vdd sg13_hv_pmos w=0.3u l=2u ; equal to XP1
XK1 x xb ret ret sg13_hv_nmos w=0.3u l=2u ; weak keeper: takes the low node from the clamp to ret
XK2 xb x ret ret sg13_hv_nmos w=0.3u l=2u ; equal to XK1

* outputs
XOP out xb vdd vdd sg13_hv_pmos w=1u l=0.45u ; drives gate inputs of the switch drivers
XON out xb ret ret sg13_hv_nmos w=0.5u l=0.45u ; drives gate inputs of the switch drivers
XBP outb x vdd vdd sg13_hv_pmos w=1u l=0.45u ; equal to XOP
XBN outb x ret ret sg13_hv_nmos w=0.5u l=0.45u ; equal to XON
.ends logab_lvshift_hi
