* logab_channel: one stimulator channel, bias, DAC_A (anodic), DAC_C (cathodic), the
* switch drive from the logic domain (vss..vddl) and the output core.
* retd is the return of the switch drive and the bias. It is joined to the electrode's
* return ret at the pad, so the drivers' edge currents stay out of the electrode path.
* Each DAC runs while any of its code bits is set. The sequencer gives each DAC its code
* from one tick before its phase, so the mirrors' gate lines settle before the output
* switches close. grp2..grp4 enable the range groups and are static while a pulse runs.
.subckt logab_channel vdd vss ret retd vddl iref elec cath_en anod_en short_en ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0 grp2 grp3 grp4
XDB vdd vss vddl retd iref pin fin pcas ncas fcas vpb ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0 logab_dacbias
XDRV vdd vss vddl retd vpb cath_en anod_en short_en grp2 grp3 grp4
+ pout_b1 pout_b2 pout_b3 pout_b4 pdump_b1 pdump_b2 pdump_b3 pdump_b4
+ nout1 nout2 nout3 nout4 ndump1 ndump2 ndump3 ndump4 shortg logab_lvshift
XCORE vdd vss ret elec pin fin pcas ncas fcas
+ pout_b1 pout_b2 pout_b3 pout_b4 pdump_b1 pdump_b2 pdump_b3 pdump_b4
+ nout1 nout2 nout3 nout4 ndump1 ndump2 ndump3 ndump4 shortg logab_core
* estimated wire loads on the routes between blocks that are not drawn yet, to the
* substrate (vss): Metal2 0.5 um wide at 0.1 fF/um (the kit's extraction rules give
* 18.2 aF/um2 and 34.8 aF/um a side, rounded up for neighbours); each goes when the
* blocks at both of its ends are drawn
* DACs to the core's gate lines, about 150 um
CWPIN pin vss 15f
CWFIN fin vss 15f
* bias to the core's cascodes, about 200 um
CWPCAS pcas vss 20f
CWNCAS ncas vss 20f
CWFCAS fcas vss 20f
CWVPB  vpb  vss 20f
* switch drive to the core's switches, about 100 um
CWPOUT_B1 pout_b1 vss 10f
CWPOUT_B2 pout_b2 vss 10f
CWPOUT_B3 pout_b3 vss 10f
CWPOUT_B4 pout_b4 vss 10f
CWPDUMP_B1 pdump_b1 vss 10f
CWPDUMP_B2 pdump_b2 vss 10f
CWPDUMP_B3 pdump_b3 vss 10f
CWPDUMP_B4 pdump_b4 vss 10f
CWNOUT1 nout1 vss 10f
CWNOUT2 nout2 vss 10f
CWNOUT3 nout3 vss 10f
CWNOUT4 nout4 vss 10f
CWNDUMP1 ndump1 vss 10f
CWNDUMP2 ndump2 vss 10f
CWNDUMP3 ndump3 vss 10f
CWNDUMP4 ndump4 vss 10f
CWSHORTG shortg vss 10f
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
CWGRP2 grp2 vss 30f
CWGRP3 grp3 vss 30f
CWGRP4 grp4 vss 30f
.ends logab_channel
