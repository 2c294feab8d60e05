* logab_lvshift_lo: vss..vddl to vss..ret, out high (ret) when in is high.
.subckt logab_lvshift_lo vss vddl ret in out outb
* input inverter
XIP inb in vddl vddl sg13_hv_pmos w=1u l=0.45u ; drives XN2's gate only
XIN inb in vss vss sg13_hv_nmos w=0.5u l=0.45u ; drives XN2's gate only

* input pair and latch on vss..ret
XN1 xb in vss vss sg13_hv_nmos w=2u l=0.45u ; several times XP2's current at every corner
XN2 x inb vss vss sg13_hv_nmos w=2u l=0.45u ; equal to XN1
XP1 x xb ret ret sg13_hv_pmos w=0.3u l=2u ; weak, so the input pair wins
XP2 xb x ret ret sg13_hv_pmos w=0.3u l=2u ; equal to XP1
XK1 xb x vss vss sg13_hv_nmos w=0.3u l=2u ; keeper: holds the low node while the pair hands over
XK2 x xb vss vss sg13_hv_nmos w=0.3u l=2u ; equal to XK1

* outputs
XOP out xb ret ret sg13_hv_pmos w=1u l=0.45u ; drives gate inputs of the switch drivers
XON out xb vss vss sg13_hv_nmos w=0.5u l=0.45u ; drives gate inputs of the switch drivers
XBP outb x ret ret sg13_hv_pmos w=1u l=0.45u ; equal to XOP
XBN outb x vss vss sg13_hv_nmos w=0.5u l=0.45u ; equal to XON
.ends logab_lvshift_lo
