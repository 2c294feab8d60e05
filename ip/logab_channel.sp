* logab_channel: one stimulator channel: bias, DAC_A (anodic), DAC_C (cathodic), the
* output core and three level shifters from the logic domain (vss..vddl) to the rails.
* Ports: vdd vss ret vddl iref elec cath_en anod_en short_en ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0
*   vdd, vss   rails, +/-1.35..1.65 V around the return ret (ground)
*   vddl       logic rail, vss + 1.2 V (DACs and sequencer)
*   iref       5 uA reference, sunk from vdd into this pin
*   elec       electrode; cath_en, anod_en, short_en and the codes come from the sequencer
.subckt logab_channel vdd vss ret vddl iref elec cath_en anod_en short_en ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0
XBIAS vdd vss vddl iref ndac ndcas nhv pcas ncas fcas logab_bias
XDACA pin vss vddl ndac ndcas nhv anod_en ca3 ca2 ca1 ca0 logab_dac
XDACC fin vss vddl ndac ndcas nhv cath_en cc3 cc2 cc1 cc0 logab_dac
* level shifters: offa_b = LS(anod_en).out, offc_b = LS(cath_en).out,
* offn = LS(cath_en).outb, shortg = LS(short_en).outb (design review R1)
XLSA vdd vss vddl anod_en offa_b lsa_b logab_lvshift
XLSC vdd vss vddl cath_en offc_b offn logab_lvshift
XLSS vdd vss vddl short_en lss_o shortg logab_lvshift
XCORE vdd vss ret elec pin fin pcas ncas fcas offa_b offc_b offn shortg logab_core
.ends logab_channel
