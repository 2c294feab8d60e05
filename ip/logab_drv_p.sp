* logab_drv_p: output and dump switch lines of one PMOS x10 range group, on ret..vdd.
* out_b = nand(a, g) and dump_b = nand(ab, g): low (ret) is on, and a group whose g is
* low has both paths open. k is the group's unit count and scales the drive with its load.
.subckt logab_drv_p vdd ret a ab g out_b dump_b k=1
* output switch line
XOPA out_b a vdd vdd sg13_hv_pmos w={2u*k} l=0.45u ; about 0.1 pF of switch gate a unit
XOPG out_b g vdd vdd sg13_hv_pmos w={2u*k} l=0.45u ; equal to XOPA
XONA out_b a oa ret sg13_hv_nmos w={3u*k} l=0.45u ; series pair holds the line at ret against the switch edges
XONG oa g ret ret sg13_hv_nmos w={3u*k} l=0.45u ; equal to XONA

* dump switch line
XDPA dump_b ab vdd vdd sg13_hv_pmos w={2u*k} l=0.45u ; equal to XOPA
XDPG dump_b g vdd vdd sg13_hv_pmos w={2u*k} l=0.45u ; equal to XOPA
XDNA dump_b ab da ret sg13_hv_nmos w={3u*k} l=0.45u ; equal to XONA
XDNG da g ret ret sg13_hv_nmos w={3u*k} l=0.45u ; equal to XONA
.ends logab_drv_p
