* X1's switch drive as the sequencer starts, in reset with every line low. The latch
* nodes are held by .ic through the operating point and let go at the first step
* (design note 35): as .nodeset they were lost in gmin stepping, whose large gmin leaves
* the weak latches without gain.
.ic v(x1.xdrv.xha_x)=0 v(x1.xdrv.xha_xb)={vdd}
.ic v(x1.xdrv.xlc_x)={-vdd} v(x1.xdrv.xlc_xb)=0
.ic v(x1.xdrv.xhs_x)=0 v(x1.xdrv.xhs_xb)={vdd}
.ic v(x1.xdrv.xls_x)={-vdd} v(x1.xdrv.xls_xb)=0
.ic v(x1.xdrv.xhg2_x)=0 v(x1.xdrv.xhg2_xb)={vdd}
.ic v(x1.xdrv.xlg2_x)={-vdd} v(x1.xdrv.xlg2_xb)=0
.ic v(x1.xdrv.xhg3_x)=0 v(x1.xdrv.xhg3_xb)={vdd}
.ic v(x1.xdrv.xlg3_x)={-vdd} v(x1.xdrv.xlg3_xb)=0
.ic v(x1.xdrv.xhg4_x)=0 v(x1.xdrv.xhg4_xb)={vdd}
.ic v(x1.xdrv.xlg4_x)={-vdd} v(x1.xdrv.xlg4_xb)=0
