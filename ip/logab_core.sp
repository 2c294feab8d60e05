* logab_core: the drawn output core, PMOS x10, fold, NMOS x10 and the shorting switch.
* Each mirror's range group k has an output switch line and a dump switch line:
* pout_bk and pdump_bk swing between the return (on) and vdd; noutk and ndumpk between
* vss and the return (on). shortg swings vss (short on) to vdd.
* The port is called ret rather than gnd because ngspice ties any node named gnd to ground.
.include logab_pmirror.sp
.include logab_fold.sp
.include logab_nmirror.sp
.include logab_short.sp
.subckt logab_core vdd vss ret elec pin fin pcas ncas fcas
+ pout_b1 pout_b2 pout_b3 pout_b4 pdump_b1 pdump_b2 pdump_b3 pdump_b4
+ nout1 nout2 nout3 nout4 ndump1 ndump2 ndump3 ndump4 shortg
XP vdd vss ret pin elec pcas pout_b1 pout_b2 pout_b3 pout_b4 pdump_b1 pdump_b2 pdump_b3 pdump_b4 logab_pmirror
XF vdd fin fout fcas logab_fold
XN vdd vss ret fout elec ncas nout1 nout2 nout3 nout4 ndump1 ndump2 ndump3 ndump4 logab_nmirror
XS elec ret vdd shortg logab_short
.ends logab_core
