* logab_short: shorting switch, electrode to the return after each pulse.
* One sg13_hv PMOS, bulk at vdd: its junctions to the n-well stay reverse biased
* over the electrode's -0.85..+0.8 V swing. On when g = vss (Vgs about -vdd),
* off when g = vdd (Vgs >= vdd - 0.9 V > 0). g comes from a level shifter's outb.
*
* Size: at slow_cold (ss, 1.35 V, 0 C), with Vsb = vdd, one um of L = 0.4u gives
* 53 kOhm*um near elec = 0 and 88 kOhm*um at elec = -0.1 V (ret is then the
* source, Vgs = -1.35 V); 60 um gives 0.9 and 1.5 kOhm, under the 2 kOhm target.
* Off at fast_hot (ff, 1.65 V, 70 C) 10 um leak 12.5 pA at elec = -0.9 V, so
* 60 um leak about 75 pA, under the 1 nA target. The gate takes 0.17 pC over its
* 3 V swing at tt (56 fF effective), well inside the level shifter's 0.5 pF load.

.subckt logab_short elec ret vdd g
XMS elec g ret vdd sg13_hv_pmos w=60u l=0.4u ng=6 m=1   ; min hv pmos L for the lowest on-resistance; 6 fingers of 10 um (kit's finger max); W from the 2 kOhm target with 25% margin at elec = -0.1 V
.ends logab_short
