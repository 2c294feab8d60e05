* logab_channel: one stimulator channel: bias, DAC_A (anodic), DAC_C (cathodic), the
* output core and three level shifters from the logic domain (vss..vddl) to the rails.
* Ports: vdd vss ret vddl iref elec cath_en anod_en short_en ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0
*   vdd, vss   rails, +/-1.35..1.65 V around the return ret (ground)
*   vddl       logic rail, vss + 1.2 V (DACs and sequencer)
*   iref       5 uA reference, sunk from vdd into this pin
*   elec       electrode; cath_en, anod_en, short_en and the codes come from the sequencer
.subckt logab_channel vdd vss ret vddl iref elec cath_en anod_en short_en ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0
XBIAS vdd vss vddl iref ndac ndcas nhv pcas ncas fcas logab_bias
* Each DAC runs while any of its code bits is set: the sequencer drives ca (cc) from
* one tick before the anodic (cathodic) phase to the phase's end, so the mirrors' gate
* lines settle before the output switches close (design review R10).
XDACA pin vss vddl ndac ndcas nhv ca3 ca2 ca1 ca0 logab_dac
XDACC fin vss vddl ndac ndcas nhv cc3 cc2 cc1 cc0 logab_dac
* level shifters: ona_b = LS(anod_en).outb (PMOS x10 output switch), ona = LS(anod_en).out
* (its dump), onc = LS(cath_en).out (NMOS x10 output switch), onc_b = LS(cath_en).outb
* (its dump), shortg = LS(short_en).outb
XLSA vdd vss vddl anod_en ona ona_b logab_lvshift
XLSC vdd vss vddl cath_en onc onc_b logab_lvshift
XLSS vdd vss vddl short_en lss_o shortg logab_lvshift
XCORE vdd vss ret elec pin fin pcas ncas fcas ona_b ona onc onc_b shortg logab_core
* estimated wire loads on the routes between blocks that are not drawn yet, to the
* substrate (vss): Metal2 0.5 um wide at 0.1 fF/um (the kit's extraction rules give
* 18.2 aF/um2 and 34.8 aF/um a side, rounded up for neighbours); each goes when the
* blocks at both of its ends are drawn
* bias to both DACs, about 60 um
CWNDAC  ndac  vss 6f
CWNDCAS ndcas vss 6f
CWNHV   nhv   vss 6f
* DACs to the core's gate lines, about 150 um
CWPIN pin vss 15f
CWFIN fin vss 15f
* bias to the core's cascodes, about 200 um
CWPCAS pcas vss 20f
CWNCAS ncas vss 20f
CWFCAS fcas vss 20f
* level shifters to the core's switches, about 100 um
CWONA   ona    vss 10f
CWONAB  ona_b  vss 10f
CWONC   onc    vss 10f
CWONCB  onc_b  vss 10f
CWSHORT shortg vss 10f
* logic macro to the level shifters and DAC bits, about 300 um
CWCATH  cath_en  vss 30f
CWANOD  anod_en  vss 30f
CWSHEN  short_en vss 30f
CWCA3 ca3 vss 30f
CWCA2 ca2 vss 30f
CWCA1 ca1 vss 30f
CWCA0 ca0 vss 30f
CWCC3 cc3 vss 30f
CWCC2 cc2 vss 30f
CWCC1 cc1 vss 30f
CWCC0 cc0 vss 30f
.ends logab_channel
