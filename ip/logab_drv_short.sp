* logab_drv_short: the short switch's gate g swung vss..vdd by a stack in which every
* device sees about one rail. su (ret..vdd) and sl (vss..ret) are both high to short.
.subckt logab_drv_short vdd vss ret su sl g
XP1 np su vdd vdd sg13_hv_pmos w=4u l=0.45u ; about 0.3 pF of short switch gate
XP2 g ret np np sg13_hv_pmos w=4u l=0.45u ; cascode at ret keeps np above the return
XN2 g ret nn vss sg13_hv_nmos w=2u l=0.45u ; cascode at ret keeps nn below the return
XN1 nn sl vss vss sg13_hv_nmos w=2u l=0.45u ; as strong as the PMOS side
.ends logab_drv_short
