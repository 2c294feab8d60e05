* logab_dacbias: the bias block and the DAC pair, drawn as one cell so that the bias
* replica sits inside the DACs' interleaved unit array (integration rule R11 in
* ip/logab_dac.sp). retd is the bias block's return (its ret port).
.include logab_bias.sp
.include logab_dac.sp
.subckt logab_dacbias vdd vss vddl retd iref pin fin pcas ncas fcas vpb
+ ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0
XBIAS vdd vss vddl retd iref ndac ndcas nhv pcas ncas fcas vpb logab_bias
XDACA pin vss vddl ndac ndcas nhv ca3 ca2 ca1 ca0 logab_dac
XDACC fin vss vddl ndac ndcas nhv cc3 cc2 cc1 cc0 logab_dac
.ends logab_dacbias
