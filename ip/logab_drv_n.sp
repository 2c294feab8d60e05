* logab_drv_n: output and dump switch lines of one NMOS x10 range group, on vss..ret.
* out = nor(out_b, gb) and dump = nor(dump_b, gb): high (ret) is on, and a group whose gb is
* high has both paths open. k is the group's unit count and scales the drive with its load.
.subckt logab_drv_n vss ret out_b dump_b gb out dump k=1
* output switch line
XOPC oa out_b ret ret sg13_hv_pmos w={4u*k} l=0.45u ; series pair holds the line at ret against the switch edges
XOPG out gb oa ret sg13_hv_pmos w={4u*k} l=0.45u ; equal to XOPC
XONC out out_b vss vss sg13_hv_nmos w={1.5u*k} l=0.45u ; holds the line at vss against the switch edges
XONG out gb vss vss sg13_hv_nmos w={1.5u*k} l=0.45u ; equal to XONC
XCO out vss cap_cmim w=4.5u l={4.5u*k} ; 30 fF a unit, about the switch's own gate: divides the kicks through its channel

* dump switch line
XDPC da dump_b ret ret sg13_hv_pmos w={4u*k} l=0.45u ; equal to XOPC
XDPG dump gb da ret sg13_hv_pmos w={4u*k} l=0.45u ; equal to XOPC
XDNC dump dump_b vss vss sg13_hv_nmos w={1.5u*k} l=0.45u ; equal to XONC
XDNG dump gb vss vss sg13_hv_nmos w={1.5u*k} l=0.45u ; equal to XONC
XCD dump vss cap_cmim w=4.5u l={4.5u*k} ; equal to XCO
.ends logab_drv_n
