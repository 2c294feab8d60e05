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
.ends logab_channel
