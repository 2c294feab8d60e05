# LOGAB: biphasic current stimulator channel on IHP SG13G2

LOGAB is one channel of biphasic current stimulator IP for an epiretinal implant, on
IHP SG13G2 (`ihp-sg13g2`). It delivers charge-balanced cathodic and anodic current
pulses of up to 75 uA (4-bit code, 5 uA steps) into a 10 kOhm + 0.1 uF electrode from
rails of +/-1.35..1.65 V around the return, and shorts the electrode to the return after
each pulse. Four full-scale ranges (75, 37.5, 15 and 7.5 uA) give finer steps near
threshold. Two 4-bit NMOS current DACs (sg13_lv, 0..7.5 uA) work from a 1.2 V logic
rail that floats on vss. sg13_hv wide-swing cascode mirrors scale them x10 into the
push-pull output, the cathodic path through a 1:1 PMOS fold. Each mirror's ten output
units form range groups of 1, 1, 3 and 5 units, and a range enables the first groups, so
every selected unit runs at the full-range current density. The mirrors' gate lines stay
at their operating point and each phase is switched at the mirror's output, so the
balance holds at every code and range. Every switch is driven between its own rail and
the return, so no sg13_hv gate sees more than about one rail (the process
specification rates them at 3.3 V). A SystemVerilog sequencer times the
phases in 10 us ticks. There is no trim, so every figure is untrimmed. The three leaves
(the output core, the bias with the DAC pair, the switch drive) are drawn from the kit's
PCells, and the channel is simulated on their extracted netlists. A Verilog-A model of the whole
channel, fitted from block simulations at each corner, serves system simulation (`make
model`), the logic is placed and routed on the kit's standard cells (`make seq`), and
the datasheet carries the error budget ([doc/datasheet.md](doc/datasheet.md), `make
datasheet`).

## Block diagram

```
   vdd ──┬────────────────────────────────┬──────────────────────────────┐
         │ PMOS x10 (hv, wide-swing)      │ fold 1:1 (hv, no switch)     │ short switch (hv PMOS)
         │  gate line pin ◄── DAC_A ◄ ca  │  fin ◄── DAC_C ◄ cc          │  shortg ◄ stacked driver
         │  groups 1,1,3,5 ◄ pout_bk      │  fout ──► NMOS x10 (hv)      │
         │        │                       │   groups 1,1,3,5 ◄ noutk     │
         │        ▼                       │            │                 │
         │      elec ◄────────────────────┴────────────┘                 │
         │        │                                                      │
         │     10 kOhm ── 0.1 uF ── ret (ground) ◄────────────────────────┘
   vss ──┴── vddl = vss + 1.2 V: DACs, switch-drive inputs, sequencer (d_cosim in benches)
   iref 5 uA ──► bias ──► ndac ndcas nhv (DACs), pcas ncas fcas (core cascodes), vpb
   switch drive (logab_lvshift): pout_bk, pdump_bk on ret..vdd from anod_en; noutk,
   ndumpk on vss..ret from cath_en; grp2..grp4 enable groups 2..4 (the range)
```

Each DAC runs while any bit of its code is set; the sequencer gives each DAC its code
from one tick before its phase to the phase's end (the break tick before the first
phase, the gap before the second), so the mirrors' gate lines settle at their operating
point before the phase starts, and the phase is switched on the output side of each x10
mirror, between its bottom units and their cascodes. The gate lines are never pulled to
a rail, so the edge charge hardly depends on the code or the phase width (design
review R10, doc/design-notes.md note 8).

Blocks, one hand-written subcircuit a file in `ip/`: `logab_bias`, `logab_dac` (x2),
`logab_pmirror`, `logab_fold`, `logab_nmirror`, `logab_short`, `logab_core` (the drawn
block: both mirrors, fold, switch), `logab_lvshift` (the switch drive, with the level
shifters `logab_lvshift_hi` and `logab_lvshift_lo`, the group drivers `logab_drv_p` and
`logab_drv_n` and the short switch's `logab_drv_short`), `logab_dacbias` (the bias and
the DAC pair as one drawn cell), `logab_channel`, and `logab_comp` (the window comparator
of the active charge balancing, with its latch `logab_comp_latch`; not yet in the channel).

| range (word bits [58:57]) | groups on | full scale | LSB at the electrode |
|---|---|---|---|
| 0 = x10 (reset) | 1, 2, 3, 4 (10 units) | 75 uA | 5 uA |
| 1 = x5 | 1, 2, 3 (5 units) | 37.5 uA | 2.5 uA |
| 2 = x2 | 1, 2 (2 units) | 15 uA | 1 uA |
| 3 = x1 | 1 (1 unit) | 7.5 uA | 0.5 uA |

The sequencer latches the range with the code at `start`, so a range written while busy
takes effect at the next pulse. Logic in
`rtl/`: `logab_seq.sv` (sequencer), `logab_cfg.sv` (configuration register),
`logab_logic.sv`.

| mode (word bits [65:64]) | after the second phase |
|---|---|
| 0 (reset) | the shorting window only; idle shorts the electrode |
| 1 | the balancing window, then the shorting window |
| 2 | the balancing window only; the electrode floats in idle |

In the balancing window each correction is one tick at code 1 of the range in the
direction that the window comparator asks, then a quiet tick at whose end the comparator
is read. The window ends inside the comparator's +/-2 mV, or with the sticky `bal_err`
after K corrections (word bits [79:72], reset 32) or when both of its flags are set. The
register refuses a phase that would take the 10 kOhm + 0.1 uF electrode within 50 mV of
the NMOS x10 knee at slow_hot (err[5]); the datasheet tabulates the longest accepted
phase. The logic and the comparator are built and checked on their own benches; the
loop through the channel is not closed yet (`signoff/pending`, mode-active-balancing).

## Results

Every row below comes from one sign-off run, `signoff run signoff/logab.toml` on a clean
clone (`.ci/run`, 2026-12-25, commit c93acf0). Its verdict is SIGNOFF OPEN, so the channel
is not signed off: its spec check passed 64 of 66 items, and the comparator's two offset
rows gave no value because 4 of their 100 mismatch samples stopped (`signoff/pending`).
Its fault check caught 7 of 7 planted faults. The three drawn blocks pass their own
configurations in the same run (`signoff/logab_core.toml`, `logab_dacbias.toml`,
`logab_lvshift.toml`: DRC, LVS, extraction, LEF and each block's row, SIGNOFF PASS).
Every transistor row simulates all three leaves extracted with capacitance only (the
output core, the bias with the DAC pair, and the switch drive), each in the netlist that
`make netlists` makes from Magic's extraction by merging its parallel fingers into the
schematic's devices. The short switch's two rows run its schematic (its unit bench), the
comparator's rows run its schematic (it is not drawn yet), and signoff's own table labels
the channel's rows "on the schematic" because the kit's `sg13g2_buf_1`, which drives the
logic lines after each co-simulation bridge, has no layout of ours. The model rows compare
the Verilog-A model, fitted in the same run from block simulations at the same corner,
with the transistor channel. Corners: tt 1.5 V 27 C, slow_cold ss 1.35 V 0 C, slow_hot ss
1.35 V 70 C, fast_hot ff 1.65 V 70 C, with the residual row at 70 C at each. Rows still
open are listed in `signoff/pending` (CI prints it), the design-review findings in
[doc/design_review.rst](doc/design_review.rst), and the design failures met on the way in
[doc/design-notes.md](doc/design-notes.md). That CI run took 1 h 7 min 48 s on 8 cores and 432
CPU-minutes (user and system time, `/usr/bin/time -v`), against the project's 200
CPU-minute budget (`signoff/pending`, ci-budget).

| row (specification) | limit | tt | slow_cold | slow_hot | fast_hot | status |
|---|---|---|---|---|---|---|
| charge imbalance \|Qa-Qc\|/Qc, code 15 (every leaf extracted) | <= 3 % | 0.039 % | 0.016 % | 0.043 % | 0.070 % | met |
| mismatch imbalance, 100 samples: signoff's 3-sigma figure (mean -0.055 %, sigma 0.541 %, \|mean\| + 3 sigma 1.68 %) | <= 5 % | | 1.68 % | | | met |
| stretch: mismatch imbalance | <= 1 % | | 1.68 % | | | unmet (pending, design note 19) |
| INL cathodic / anodic | <= 0.5 LSB | 0.003 / 0.002 | 0.004 / 0.002 | 0.004 / 0.002 | 0.002 / 0.002 | met |
| stretch: INL | <= 0.25 LSB | | | | | met at every corner |
| DNL cathodic / anodic | <= 0.5 LSB | 0.001 / 0.001 | 0.001 / 0.001 | 0.001 / 0.001 | 0.001 / 0.001 | met |
| full scale cathodic / anodic | 75 uA +/- 10 % | 75.89 / 75.88 uA | 75.58 / 75.59 uA | 75.60 / 75.60 uA | 76.46 / 76.43 uA | met |
| full-scale change over 1.35..1.65 V | <= 2 % | 0.41 % | 0.42 % | 0.39 % | 0.38 % | met |
| residual after 5 ms of shorting, 70 C (from 0 V and +/-3.75 mV) | <= 1 mV | 0.031 mV | 0.037 mV | 0.037 mV | 0.029 mV | met |
| overhead power, full-scale cathodic phase | <= 180 uW at tt | 77.5 uW | | | | met; the logic adds 2.05 uW at 100 kHz (flow bench, typical cells) |
| model charge error against the transistors, worse phase | <= 2 % | 0.013 % | 0.009 % | 0.017 % | 0.025 % | met (model bench) |
| model drift, largest \|V(0.1 uF)\| at frame ends, 600 frames at 60 Hz | <= 1 mV | 5.9e-7 mV | 1.4e-6 mV | 1.1e-6 mV | 4.6e-7 mV | met (model) |
| sequencer RTL bench failures | 0 | 0 | | | | met |
| flow setup / hold slack, worse cell corner, 5 % derate | >= 0 ns | 7,993 ns / 0.097 ns | | | | met (flow bench) |
| flow DRC violations (the kit's KLayout deck, routed logic) | 0 | 0 | | | | met |

Project rows (`signoff/logab.toml`: the specification's limits carried to cases it does
not name, the design budgets and the design review's targets), same run:

| row | limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| largest raw \|Vgs\| or \|Vgd\| of any sg13_hv device over the pulse (R14) | <= 3.3 V | 2.34 V | 2.18 V | 2.18 V | 2.49 V |
| largest excursion of a core switch line past its rails (R15) | <= 50 mV | 29.1 mV | 26.3 mV | 26.8 mV | 44.1 mV |
| imbalance at x5, larger of codes 1 and 15, 100 us phases | <= 3 % | 0.100 % | 0.085 % | 0.128 % | 0.125 % |
| imbalance at x2, larger of codes 1 and 15 | <= 3 % | 0.150 % | 0.136 % | 0.186 % | 0.163 % |
| imbalance at x1, larger of codes 1 and 15 | <= 3 % | 0.177 % | 0.173 % | 0.214 % | 0.233 % |
| imbalance at x1, code 1, one-tick phases (R29) | <= 3 % | 0.51 % | 0.40 % | 0.59 % | 0.31 % |
| imbalance at x10, larger of codes 1 and 15 (ranges bench) | <= 3 % | 0.064 % | 0.050 % | 0.081 % | 0.099 % |
| INL of x10, x5, x2, x1, DC code sweep, larger polarity (rangedc bench) | <= 0.5 LSB | 0.003, 0.002, 0.003, 0.004 | 0.004, 0.001, 0.003, 0.004 | 0.004, 0.002, 0.005, 0.006 | 0.002, 0.002, 0.004, 0.005 |
| DNL of x10, x5, x2, x1, DC code sweep | <= 0.5 LSB | 0.001, 0.001, 0.002, 0.002 | 0.001, 0.001, 0.001, 0.002 | 0.001, 0.001, 0.002, 0.003 | 0.001, 0.001, 0.002, 0.002 |
| full-scale error of x10, x5, x2, x1 against 75, 37.5, 15, 7.5 uA, DC | +/-10 % | +1.18, +1.29, +1.37, +1.42 % | +0.79, +0.88, +0.97, +1.02 % | +0.80, +0.92, +1.01, +1.06 % | +1.93, +2.03, +2.11, +2.16 % |
| mismatch terms at code 15 of x10, x5, x2, x1, signoff's 3-sigma figure, operating points, 100 samples | <= 5 % | | 1.55, 1.50, 1.57, 1.69 % | | |
| imbalance with the link sagging: rails stepping 1.65 <-> 1.35 V in the gap, drooping or recovering across the pulse, worst case | <= 3 % | 0.436 % | 0.438 % | 0.428 % | 0.433 % |
| the model's own imbalance at code 15 (model fitted at the corner) | <= 3 % | 0.016 % | 0.004 % | 0.016 % | 0.032 % |
| model drift growth over the last 100 frames | <= 1e-8 mV | 2.4e-10 mV | 1.9e-10 mV | 3.8e-11 mV | 5.2e-12 mV |
| largest imbalance over codes 1..15, 100 us phases (R10) | <= 3 % | 0.062 % | 0.048 % | 0.079 % | 0.098 % |
| imbalance, code 15, one-tick (10 us) phases (R10) | <= 3 % | 0.33 % | 0.30 % | 0.56 % | 0.48 % |
| imbalance, code 1, one-tick phases | <= 3 % | 0.35 % | 0.25 % | 0.57 % | 0.54 % |
| imbalance at the longest phase the register accepts, code 15, x10, 32 ticks (R30) | <= 3 % | | | 0.056 % | |
| window comparator trip points, upper / lower | 2 +/- 1 mV | 2.11 / -2.11 mV | 1.98 / -1.98 mV | 2.42 / -2.42 mV | 2.17 / -2.17 mV |
| window comparator kickback per decision | <= 10 fC | 0.30 fC | 0.30 fC | 0.41 fC | 0.29 fC |
| window comparator supply power in its window | <= 5 uW at tt | 4.13 uW | | | |
| current at code 0, larger polarity (R13) | <= 0.1 LSB | 0.10 nA | 0.03 nA | 0.08 nA | 0.20 nA |
| knee margin to the full-scale swing, worse polarity (R5, R12) | >= 50 mV | 387 mV | 249 mV | 212 mV | 513 mV |
| source-rail drop, largest ratio change, ladder model (R8, R17) | <= 0.1 % | 0.0003 % | 0.0003 % | 0.0003 % | 0.0003 % |
| short switch on-resistance, elec +/-0.1 V | <= 2 kOhm | 616 Ohm | 1907 Ohm | 1423 Ohm | 363 Ohm |
| short switch off leakage | <= 1 nA | 0.002 nA | 0.001 nA | 0.005 nA | 0.101 nA |
| static current of the whole switch drive | <= 10 nA | 4.3 nA | 4.2 nA | 5.6 nA | 5.0 nA |
| power-up drain, capacitor from +0.5 V at the first phase, after 8 ms of shorting from reset (R6) | +/-1 mV | | 0.36 mV | | |
| mismatch terms' sigma: DAC pair, fold, PMOS x10, NMOS x10, 100 samples (R4) | 0.66, 0.35, 0.45, 0.55 % | | 0.223, 0.154, 0.268, 0.349 % | | |
| routed logic violations (R34) | 0 | 0 | | | |
| the core alone, 7.5 uA inputs (`signoff/logab_core.toml`) | <= 3 % | 0.004 % | 0.016 % | | 0.021 % |

The pulse bench also prints the charge that its phase windows miss: the electrode
capacitor's charge when shorting starts less the windowed Qa - Qc (`cv_diff_pc`) is
0.014 / 0.007 / -0.003 / 0.020 pC at tt / slow_cold / slow_hot / fast_hot, under 0.0003 %
of Qc. The largest sg13_hv voltage of any kind over the pulse is 2.99 V raw at fast_hot
(`hv_vmax_v`); every gate stays under 2.5 V. The short switch's
on-resistance at slow_cold (1907 Ohm) has 5 % of margin to its 2 kOhm target since its
length went to the rated 0.5 um. Every co-simulated deck holds the switch drive's
latches at their start through the operating point (design note 35), and no operating
point of this run took ngspice's transient fallback.

The datasheet ([doc/datasheet.md](doc/datasheet.md), `make datasheet`) is generated from
the same sign-off run, with the error budget of the imbalance, a table a range and the
phase-current imbalance against code at every range (rangedc bench).

The logic (`rtl/logab_logic.sv`, with the balancing window and the phase limit) as a
hard macro (`make seq FLOW_CORES=2`, the flow bench's script, same sign-off run): 2,192
cells, 27,652 um2 of cells in a 68,938 um2 block (core sized for 45 % utilisation),
2.05 uW at 100 kHz over one 60 Hz frame in mode 0 (typical cells, 0.40 uW of it
leakage). Every cell and net delay is derated by 5 % (early 0.95, late 1.05) at the slow
and fast cell corners, in the flow's repair and in the sign-off STA alike (design review
R21). Setup slack is 7,993 ns (slow corner) and hold slack 0.097 ns (fast corner; the
flow repairs hold to 0.1 ns), with no DRC violation and no routed violation. The routed
netlist runs every range, code and phase-width word through the register and two mode-2
windows in its gate-level bench (gate_failures = 0).

The core (`make layout`, `layout/logab_core.py`): 137.0 x 185.9 um = 25,474 um2. Each
x10 mirror's bottom units are split into single fingers and drawn as a two-dimensional
common-centroid array in three rows with a ring of dummy fingers (PMOS 3 x 11, 79 x 53 um;
NMOS 3 x 8, 116 x 53 um). Every finger has the same orientation, and the centroid of the
input unit's fingers and of each range's output fingers (x1, x2, x5, x10) coincide
(`tests/test_layout_centroid.py`, limit 1 um). The switch pairs and the cascodes sit in
rows beside each array, the fold's bottoms are a cross-quad and its cascodes ABBA, and tap
strips run between the array rows. Source rails follow a ladder model in which each
segment carries the current of every finger beyond it. The unit source resistances are
12.1..19.8 Ohm for the PMOS x10, 13.4..22.1 Ohm for the NMOS x10 and 2.3 Ohm for the fold,
mostly in the tap shared with the input unit (`benches/common/core_rails.inc`, written by
`make layout`). Every pin lies on the outline on Metal2 or Metal3.

![core layout](doc/layout_core.png)

The bias with the DAC pair (`logab_dacbias`, `layout/logab_dacbias.py`): 270.8 x 90.2 um
= 24,413 um2. The 2 x 15 DAC units sit in two columns of 16 rows with a dummy row at each
end; every row holds one DAC_A and one DAC_C unit, the sides swapping from row to row,
and the bias replica is in the middle row. The units' sources, the replica's and the
array's ring form a local Metal3 bus that meets vss only at the vss pin, and the switched
gate lines cross the array on Metal4 only. A substrate-tie strip runs under the bus
between the two columns of units, and another across the bias's HV NMOS region, so that
every part of every Activ lies within 20 um of its region's ring or strip (the kit's LU.a
and LU.b); the floor plan stops if any point of an Activ, taken at most 0.25 um apart,
lies beyond 19.5 um. Its own sign-off (`signoff run
signoff/logab_dacbias.toml`: DRC, LVS, extraction) holds the DAC pair's full-scale ratio
at 0.0005 % (tt, slow_cold) and 0.0014 % (fast_hot) against a 0.05 % row.

![bias and DAC pair layout](doc/layout_dacbias.png)

The switch drive (`logab_lvshift`, `layout/logab_lvshift.py`): 136.4 x 96.5 um =
13,165 um2. Each level shifter is one tile whose latch nodes run on about 3 fF of Metal2,
and the NMOS with bulk on the return sit in an isolated p-well over nBuLay. Lines that
switch against each other never share neighbouring tracks. Extracted, its delays and
make-before-break overlaps are within 1.25 times the schematic's at tt and slow_cold
(design note 47).

![switch drive layout](doc/layout_lvshift.png)

**vss integration rule (design review R11).** The DAC units set the charge balance
through their vss, and the NMOS x10 returns 82.5 uA more into vss in the cathodic phase
than in the anodic one, so every ohm it shares with the path from the bias replica
(XRU/XRC in `ip/logab_bias.sp`) to DAC_C's units moves the imbalance by about 0.09 %
(raildrop bench, same sign-off run: vss_sens_shared_pct_per_ohm 0.089 % at tt,
0.077..0.096 % over the corners), always with the same sign. Place the replica beside the DAC units in one array;
interleave DAC_A and DAC_C units (A B A B ..., the replica in the middle); put both DACs
and the replica on a local vss bus of wide metal, joined to the channel's vss at one
point away from the NMOS x10 source rail (keep that shared resistance under 1 Ohm for a
0.1 % share of the imbalance); keep ndac and ndcas short and away from the switched gate lines. The drawn
logab_dacbias follows this rule: held on one vss lead, the lead it shares with the NMOS x10
return moves the imbalance by 0.0002 % per ohm at tt (`vss_sens_drawn_shared_pct_per_ohm`).

Block figures (lvshift and short benches, same sign-off run; the switch drive extracted,
the short switch's schematic): switch drive delay from anod_en to the PMOS x10 lines
13.1..37.1 ns (on) and 35.9..86.9 ns (off), from cath_en to the NMOS x10 lines 1.8..4.5 ns
(on) and 8.4..17.8 ns (off); each group's new switch closes 6.1..49.9 ns before the old
one opens; short switch on-resistance 315 Ohm (fast_hot) .. 1104 Ohm (slow_cold) at
elec = 0 +/- 50 mV; electrode drain time constant 1.03..1.11 ms (the 10 kOhm tissue
dominates).

The pulse at typical (`make typ`: the typ bench, one channel at tt, 27 C; on a fresh clone about 80 s and 1 CPU-minute, drawing and extracting the core first):
the elec pin with the load current and the logic lines, and |V(0.1 uF)| on a log axis
with the 1 mV line over the 5 ms shorting window.

![pulse at tt](doc/typ_pulse.png)
![shorting at tt](doc/typ_shorting.png)

## Set up and run

    python3 -m pip install -r requirements.txt    # numpy, scipy, matplotlib, pytest
    make typ                                       # the whole channel at typical: reports/typ.txt, reports/*.png

The test command:

    make test                                      # draws the blocks, pytest, signoff run of each drawn block's configuration, then signoff/logab.toml

CI (`.ci/run`) installs what is missing, runs `make typ` on the clean clone, then `make
test`, and prints `signoff/pending`.

Other targets: `make layout` (the drawn blocks with KLayout from the kit's PCells:
build/layout/logab_core.gds, logab_dacbias.gds and logab_lvshift.gds, never committed,
with benches/common/core_rails.inc and doc/layout_core.png, layout_dacbias.png and
layout_lvshift.png), `make netlists` (the netlists of the drawn blocks that the
configurations simulate, build/layout/<cell>_merged.spice; every target that simulates
builds them first), `make pex` (DRC, LVS, extraction, LEF and each drawn block's own row,
then the pulse bench at every corner on the extracted blocks), `make corners` (the corner, review,
sag, ranges and block benches at every corner), `make mc VRAIL=1.35` (the pulse bench under
mismatch at slow_cold, 100 fixed seeds), `make seq-bench` (the sequencer's RTL bench).

- `make model`: the model bench at every corner (`signoff sim signoff/logab.toml model
  --corner tt,slow_cold,slow_hot,fast_hot --samples 0 -j 2`), then the same fit from the
  same runs into the generated, committed `model/logab_channel_params.inc`, and the plots
  doc/model_pulse.png and doc/model_drift.png from the tt run. At each corner the bench
  simulates the blocks itself: DC sweeps of the extracted bias block and core (each
  path's ratio, output conductance and knee with the electrode held by a source, the
  short switch's resistance), an operating point of each DAC at every code with its
  output held at its mirror input's voltage, and one short channel pulse for the edges
  and supply currents. It fits the model there (`model/fit.py`, scipy), writes the card
  into its run folder, and then holds that model against the transistor channel on one
  pulse and runs its 600 frames. The bench reads nothing from the committed card, so a
  slip in a circuit moves the model's own figures (its imbalance, row imbalance_model).
  Its figures in the sign-off run are in the results table above. The committed card is
  the same fit, made by `make model` at the source its header names (the design of the
  results table); CI fits its own card and never reads the committed one, so refit it
  with `make model` after a change to any block. The model has the
  channel's range lines (grp2..grp4) and one gain for each path and range, fitted from the
  core's ratio sweeps at each range, and the bench prints the model's own imbalance at
  every range (imbalance_model_x10_pct .. imbalance_model_x1_pct). `make osdi` alone compiles
  `model/logab_channel.va` with OpenVAF; every target that runs signoff builds it first.
  To use the model: load build/model/logab_channel.osdi (`osdi` in .spiceinit or a
  control block), include model/logab_channel_params.inc and instantiate an N device
  with the channel's pins and the card of the corner (benches/model/drift.sp runs
  600 frames that way).
- `make seq`: the sequencer's RTL bench, then the logic through the OpenROAD flow
  (`flow/config.mk`, ORFS on ihp-sg13g2 at 100 kHz with the slow and fast cell corners),
  the routed netlist through one 60 Hz frame (Icarus, the kit's cell models), OpenSTA
  per corner with the 5 % derate of `flow/logab_logic.sdc` and the kit's KLayout DRC,
  one thread (`flow/run_flow.sh`; about 8 minutes and 8 CPU-minutes with
  FLOW_CORES=2); figures in reports/seq.txt and reports/flow.txt, work in build/flow.
- `make datasheet`: doc/datasheet.md and doc/ds_*.png from the last sign-off run
  (build/signoff/logab; `signoff run signoff/logab.toml` is run first when there is
  none, about 25 minutes on 8 cores) and the per-term and mismatch-term benches at every
  corner (build/datasheet, about 5 minutes).

## Tools the project needs

- ngspice (45, with XSPICE d_cosim and its Icarus bridge `ivlng`), Icarus Verilog 13,
  Python 3 with numpy, scipy, matplotlib and pytest, GNU make.
- OpenVAF (`openvaf`), which compiles the Verilog-A model for ngspice.
- OpenROAD-flow-scripts at `$FLOW_HOME` (default /opt/orfs/flow) with Yosys (its
  built-in read_slang reads the SystemVerilog) and OpenROAD, for the logic's flow.
- KLayout (with the kit's PCell library SG13_dev), Magic and Netgen (signoff's DRC, LVS
  and extraction of the drawn core).
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- `signoff`, the project's sign-off command: it supplies the kit's models and corners to
  the benches and judges the locked limits (`signoff/logab.limits.toml`). Its last line
  is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all
  that failed is listed in `signoff/pending`.

## Repository

`ip/` subcircuits, `layout/` the core's KLayout script (`core_plan.py` places and wires,
`logab_core.py` draws the PCells), `rtl/` SystemVerilog, `tb/` the RTL bench, `benches/` ngspice decks
(`common/` fixtures, `cosim/` the d_cosim top, `unit/` block benches, `model/` the model
bench's decks), `model/` the Verilog-A model, its fit and its generated cards, `flow/` the
logic's OpenROAD flow (configuration, constraints, STA and the gate-level frame bench),
`meas/` the measurement code (numpy, scipy; also the datasheet's generator) with its
tests in `tests/`, `signoff/` the sign-off configuration, the locked limits and the
pending list, `doc/` the datasheet, the design notes, the review table
(`doc/design_review.rst`) and the plots.
