* logab_short: shorting switch, electrode to the return between pulses.
* Bulk at vdd keeps its junctions reverse biased over the electrode's swing. Its gate
* swings vss (on) to vdd (off), so it is drawn at the rated length.
.subckt logab_short elec ret vdd g
XMS elec g ret vdd sg13_hv_pmos w=80u l=0.5u ng=8 ; rated L for a 3.3 V gate swing; W for 2 kOhm at slow_cold with margin
.ends logab_short
