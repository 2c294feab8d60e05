# LOGAB design notes

Each design failure met while building the channel: what failed, the cause, the fix
and the run that showed it. Scratch runs named "plain ngspice" used the kit's
`cornerMOSlv.lib`/`cornerMOShv.lib` at the corner named, outside the sign-off harness;
every other run is `signoff sim signoff/logab.toml BENCH --corner C`.

## 1. Fold ratio 0.24 % high (cascode output resistance)
- Failed: the 1:1 fold delivered 7.518 uA for 7.5 uA in (DC, ideal 7.5 uA sink at fin,
  cascode gates forced 1.0 V from the rails; plain ngspice, tt, 27 C).
- Cause: the fold's output cascode sees about 2 V more Vds than its input cascode; at
  L = 0.5 um its DIBL moved the bottom drains 4 mV apart.
- Fix: fold cascodes L = 2 um, and fcas 1.2 V below vdd (bottom units 0.28 V into
  saturation): 7.5007 uA, 0.01 %.

## 2. Full scale 3.4 % high (bias mirror ratios)
- Failed: 77.5 uA anodic, 77.6 uA cathodic at code 15 into elec = 0 V (DC operating
  point, plain ngspice, tt).
- Cause: the bias block's 1:5 and 1:2 mirrors at L = 4 um, with Vds 1 V on the diodes
  and 2..2.7 V on the outputs: channel-length modulation put the DAC replica 3.4 % high.
- Fix: every bias mirror device L = 10 um: 75.8 uA both polarities (+1.0 %).

## 3. A port named gnd is ngspice's ground
- Failed: the short switch's return could not be read through a series source: a
  subcircuit port named `gnd` is tied to the global ground whatever the parent connects.
- Fix: the return port of logab_short, logab_core and logab_channel is called `ret`
  (same position as the plan's `gnd`); the benches read its current through `vret`.

## 4. DAC NAND: floating stack node 0.15 V below vss
- Failed: lv_vmax_settled_v = 1.346 V (> 1.32 V) on the NAND2 series device of every
  bit switch (`signoff sim ... pulse --corner tt`, first cut).
- Cause: with en low, the node between the NAND's series NMOS floats and the falling
  bit line kicks it 0.15 V below vss through Cgd.
- Fix: the AND of bit and enable is made in the analog switch: two NMOS passes in series
  from ndcas and two NMOS pull-downs; the only series node lies between vss and ndcas.
  lv_vmax_settled_v = 1.200 V at tt (same bench).

## 5. Transient stops with 'timestep too small' at phase edges
- Failed: the linearity bench (16 codes, both polarities, 4.8 ms) stopped at an enable
  edge, at a time that moved from run to run with any change, naming node iref,
  elec, fcas or ndcas (`signoff sim ... linearity --corner tt`).
- What did not help (plain ngspice, same deck): method trap, maxord 1 and 2, reltol
  1e-3, abstol/vntol, gmin 1e-10 and 1e-14, rshunt 1e10/1e12, itl4 100, trtol 40,
  chgtol 1e-12, KLU, slower source edges (1 us), capacitance on iref, a 10 kOhm
  series resistor in the reference feed.
- Isolation (plain ngspice, tt, full 4.8 ms): an ideal DAC (behavioural current
  source) with the transistor level shifters ran through; the transistor DAC with a
  level shifter whose outputs rise slowly also ran through.
