* logab_core: the output core that `make layout` draws: PMOS x10, fold, NMOS x10 and the
* shorting switch around the electrode node.
*   anodic:   DAC_A sinks from pin; the PMOS x10 sources 10x into elec.
*   cathodic: DAC_C sinks from fin; the fold sources the same into the NMOS x10
*             input (fout), which sinks 10x from elec.
*   shorting: shortg low connects elec to the return ret.
* Control (all swing vss..vdd): ona_b low = PMOS x10 output on, ona its complement
* (dump on when low); onc high = NMOS x10 output on, onc_b its complement (dump on when
* high); shortg low = short on. The gate lines pin, fin and nin are never switched: the
* DACs run from one tick before their phase (design review R10), and until the phase
* the x10 outputs run into their dumps.
* Ports: vdd vss ret elec pin fin pcas ncas fcas ona_b ona onc onc_b shortg
* (ret is the electrode return, ground in use; a port named gnd would be tied to
* ngspice's global ground whatever the parent connects, so it is called ret)
.include logab_pmirror.sp
.include logab_fold.sp
.include logab_nmirror.sp
.include logab_short.sp
.subckt logab_core vdd vss ret elec pin fin pcas ncas fcas ona_b ona onc onc_b shortg
XP vdd vss pin elec pcas ona_b ona logab_pmirror
XF vdd fin fout fcas logab_fold
XN vdd vss fout elec ncas onc onc_b logab_nmirror
XS elec ret vdd shortg logab_short
.ends logab_core
