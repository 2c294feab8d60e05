.include logab_comp_latch.sp
.subckt logab_comp vdd vss vddl ret elec iref en strobe hi lo
* bias, on only while en is high
XBE be en vss vss sg13_hv_nmos w=4u l=0.5u ; enable switch, a few mV across it
XBR br iref be vss sg13_hv_nmos w=1u l=40u ; an eighth of a reference unit
XBQ bq iref be vss sg13_hv_nmos w=1u l=40u ; as XBR, for the logic-side loads
XPB br br vdd vdd sg13_hv_pmos w=1u l=5u ; unit of the rail-side sources, small so br settles in a microsecond
XPQ bq bq vddl vddl sg13_lv_pmos w=4u l=4u ; Vsg well under vddl
CWBR br vss 10f
CWBQ bq vss 10f

* The first two stages are held at balance through each correction tick and the first
* 2 us of the quiet tick, so neither the overload nor the input pair's channel charge at
* the electrode's step is remembered. eqg is low while strobe is low and rises about
* 2 us after it.
XDN eqg sb vss vss sg13_lv_nmos w=0.5u l=0.13u ; ends a quiet tick at once
XDP eqg sb dx vddl sg13_lv_pmos w=0.5u l=0.13u ; switch of the delayed rise
XDL dx bq vddl vddl sg13_lv_pmos w=1u l=4u ; a quarter of XPQ, which sets the delay
XDC eqg vss cap_cmim w=4.5u l=9u ; 60 fF, with XDL it sets the delay
CWDX dx vss 1f

* +Vth: input pair on diode loads
XTH th br vdd vdd sg13_hv_pmos w=4u l=5u ; tail, four units
XM1H d1h elec th vdd sg13_hv_pmos w=160u l=8u ng=16 ; 1280 um2 for offset, weak inversion; well on vdd to keep its gate charge off the tail
XM2H d2h ret th vdd sg13_hv_pmos w=160u l=8u ng=16 ; equal to XM1H
XD1H d1h d1h vss vss sg13_hv_nmos w=2u l=100u ; strong inversion, so its offset is divided by the pair's gain
XD2H d2h d2h vss vss sg13_hv_nmos w=2u l=100u ; equal to XD1H
XIH d1h br vdd vdd sg13_hv_pmos w=1u l=48u ; threshold current on the elec side, L set for 2 mV at slow_cold
XEH d1h eqg d2h vddl sg13_lv_pmos w=0.5u l=0.5u ; equalizer, well on vddl above both nodes
CWD1H d1h vss 10f
CWD2H d2h vss 10f

* +Vth: second stage, low when elec is above the threshold
XQTH qh br vdd vdd sg13_hv_pmos w=0.5u l=5u ; half a unit
XQAH pah d1h qh vdd sg13_hv_pmos w=20u l=10u ; 200 um2, its offset divided by the first stage's gain; well on vdd so qh settles fast
XQBH o2h d2h qh vdd sg13_hv_pmos w=20u l=10u ; equal to XQAH
XNAH pah pah vss vss sg13_hv_nmos w=3u l=30u ; mirror, 90 um2 for offset
XNBH o2h pah vss vss sg13_hv_nmos w=3u l=30u ; equal to XNAH
XRH o2h eqg pah vddl sg13_lv_pmos w=0.5u l=0.5u ; holds the output at balance with XEH
XCAH o2h o2h pah vss sg13_lv_nmos w=1u l=1u ; clamp: the output stays within about 0.4 V of balance
XCBH pah pah o2h vss sg13_lv_nmos w=1u l=1u ; clamp, the other way
XN3H o3h o2h vss vss sg13_hv_nmos w=1u l=2.5u ; W/L four times XNAH's at four times its current, so it switches at balance; small for a fast o2h
XP3H o3h bq vddl vddl sg13_lv_pmos w=4u l=4u ; load, equal to XPQ for fast edges into the latch
XB1PH o4h o3h vddl vddl sg13_lv_pmos w=0.5u l=0.13u ; NAND with eqg, so the latch sees sharp edges and a low input while the stages are held
XB1QH o4h eqg vddl vddl sg13_lv_pmos w=0.5u l=0.13u ; as XB1PH
XB1NH o4h o3h xnh vss sg13_lv_nmos w=0.3u l=0.13u ; as XB1PH; no current while o3h rests between the rails
XB1MH xnh eqg vss vss sg13_lv_nmos w=0.3u l=0.13u ; as XB1NH
XB2PH o5h o4h vddl vddl sg13_lv_pmos w=0.5u l=0.13u ; restores the sense
XB2NH o5h o4h vss vss sg13_lv_nmos w=0.3u l=0.13u ; as XB2PH
XQH vddl vss o5h strobe sb enb hi logab_comp_latch
CWO2H o2h vss 3f
CWO3H o3h vss 5f
CWO4H o4h vss 2f
CWO5H o5h vss 2f
CWXH xnh vss 1f

* -Vth: as +Vth, threshold current on the ret side and second stage inputs swapped
XTL tl br vdd vdd sg13_hv_pmos w=4u l=5u ; equal to XTH
XM1L d1l elec tl vdd sg13_hv_pmos w=160u l=8u ng=16 ; equal to XM1H
XM2L d2l ret tl vdd sg13_hv_pmos w=160u l=8u ng=16 ; equal to XM1H
XD1L d1l d1l vss vss sg13_hv_nmos w=2u l=100u ; equal to XD1H
XD2L d2l d2l vss vss sg13_hv_nmos w=2u l=100u ; equal to XD1H
XIL d2l br vdd vdd sg13_hv_pmos w=1u l=48u ; equal to XIH
XEL d1l eqg d2l vddl sg13_lv_pmos w=0.5u l=0.5u ; equal to XEH
CWD1L d1l vss 10f
CWD2L d2l vss 10f

XQTL ql br vdd vdd sg13_hv_pmos w=0.5u l=5u ; equal to XQTH
XQAL pal d2l ql vdd sg13_hv_pmos w=20u l=10u ; equal to XQAH
XQBL o2l d1l ql vdd sg13_hv_pmos w=20u l=10u ; equal to XQAH
XNAL pal pal vss vss sg13_hv_nmos w=3u l=30u ; equal to XNAH
XNBL o2l pal vss vss sg13_hv_nmos w=3u l=30u ; equal to XNAH
XRL o2l eqg pal vddl sg13_lv_pmos w=0.5u l=0.5u ; equal to XRH
XCAL o2l o2l pal vss sg13_lv_nmos w=1u l=1u ; equal to XCAH
XCBL pal pal o2l vss sg13_lv_nmos w=1u l=1u ; equal to XCBH
XN3L o3l o2l vss vss sg13_hv_nmos w=1u l=2.5u ; equal to XN3H
XP3L o3l bq vddl vddl sg13_lv_pmos w=4u l=4u ; equal to XP3H
XB1PL o4l o3l vddl vddl sg13_lv_pmos w=0.5u l=0.13u ; equal to XB1PH
XB1QL o4l eqg vddl vddl sg13_lv_pmos w=0.5u l=0.13u ; equal to XB1QH
XB1NL o4l o3l xnl vss sg13_lv_nmos w=0.3u l=0.13u ; equal to XB1NH
XB1ML xnl eqg vss vss sg13_lv_nmos w=0.3u l=0.13u ; equal to XB1MH
XB2PL o5l o4l vddl vddl sg13_lv_pmos w=0.5u l=0.13u ; equal to XB2PH
XB2NL o5l o4l vss vss sg13_lv_nmos w=0.3u l=0.13u ; equal to XB2NH
XQL vddl vss o5l strobe sb enb lo logab_comp_latch
CWO2L o2l vss 3f
CWO3L o3l vss 5f
CWO4L o4l vss 2f
CWO5L o5l vss 2f
CWXL xnl vss 1f

* local inverters
XSBP sb strobe vddl vddl sg13_lv_pmos w=1u l=0.13u ; drives two latch gates and XDN
XSBN sb strobe vss vss sg13_lv_nmos w=0.5u l=0.13u ; as XSBP
XEBP enb en vddl vddl sg13_lv_pmos w=0.5u l=0.13u ; drives two NOR inputs
XEBN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ; as XEBP
.ends logab_comp
