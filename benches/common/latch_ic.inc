* X1's switch drive as the sequencer starts, in reset with every line low. The latch
* nodes are held by .ic through the operating point and let go at the first step
* (design note 35): as .nodeset they were lost in gmin stepping, whose large gmin leaves
* the weak latches without gain.
.ic v(x1.xdrv.xha.x)=0 v(x1.xdrv.xha.xb)={vdd}
.ic v(x1.xdrv.xlc.x)={-vdd} v(x1.xdrv.xlc.xb)=0
.ic v(x1.xdrv.xhs.x)=0 v(x1.xdrv.xhs.xb)={vdd}
.ic v(x1.xdrv.xls.x)={-vdd} v(x1.xdrv.xls.xb)=0
.ic v(x1.xdrv.xhg2.x)=0 v(x1.xdrv.xhg2.xb)={vdd}
.ic v(x1.xdrv.xlg2.x)={-vdd} v(x1.xdrv.xlg2.xb)=0
.ic v(x1.xdrv.xhg3.x)=0 v(x1.xdrv.xhg3.xb)={vdd}
.ic v(x1.xdrv.xlg3.x)={-vdd} v(x1.xdrv.xlg3.xb)=0
.ic v(x1.xdrv.xhg4.x)=0 v(x1.xdrv.xhg4.xb)={vdd}
.ic v(x1.xdrv.xlg4.x)={-vdd} v(x1.xdrv.xlg4.xb)=0
