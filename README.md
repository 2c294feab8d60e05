# LOGAB: biphasic current stimulator channel on IHP SG13G2

LOGAB is one channel of biphasic current stimulator IP for an epiretinal implant, on
IHP SG13G2 (`ihp-sg13g2`). It delivers charge-balanced cathodic and anodic current
pulses of up to 75 uA (4-bit code, 5 uA steps) into a 10 kOhm + 0.1 uF electrode from
rails of +/-1.35..1.65 V around the return, and shorts the electrode to the return after
each pulse. Two 4-bit NMOS current DACs (sg13_lv, 0..7.5 uA) work from a 1.2 V logic
rail that floats on vss; sg13_hv wide-swing cascode mirrors scale them x10 into the
push-pull output, the cathodic path through a 1:1 PMOS fold. The balance holds at every
code and phase width: the mirrors' gate lines stay at their operating point and each
phase is switched at the mirror's output. A SystemVerilog sequencer
times the phases in 10 us ticks. No trim: every figure is untrimmed. This is the first
cut: schematic level, every block simulated at transistor level at the four locked
corners; layout, extraction, the Verilog-A model and the logic flow are later stages.

## Block diagram

```
   vdd ──┬────────────────────────────────┬──────────────────────────────┐
         │ PMOS x10 (hv, wide-swing)      │ fold 1:1 (hv, no switch)     │ short switch (hv PMOS)
         │  gate line pin ◄── DAC_A ◄ ca  │  fin ◄── DAC_C ◄ cc          │  shortg ◄ LS(short_en).outb
         │  output switch ◄ ona_b         │  fout ──► NMOS x10 (hv)      │
         │        │                       │   output switch ◄ onc        │
         │        ▼                       │            │                 │
         │      elec ◄────────────────────┴────────────┘                 │
         │        │                                                      │
         │     10 kOhm ── 0.1 uF ── ret (ground) ◄────────────────────────┘
   vss ──┴── vddl = vss + 1.2 V: DACs, level-shifter inputs, sequencer (d_cosim in benches)
   iref 5 uA ──► bias ──► ndac ndcas nhv (DACs), pcas ncas fcas (core cascodes)
   ona_b = LS(anod_en).outb, onc = LS(cath_en).out
```

Each DAC runs while any bit of its code is set; the sequencer gives each DAC its code
from one tick before its phase to the phase's end (the break tick before the first
phase, the gap before the second), so the mirrors' gate lines settle at their operating
point before the phase starts, and the phase is switched on the output side of each x10
mirror, between its bottom units and their cascodes. The gate lines are never pulled to
a rail, so the edge charge hardly depends on the code or the phase width (design
review R10, docs/design-notes.md note 8).

Blocks, one hand-written subcircuit a file in `ip/`: `logab_bias`, `logab_dac` (x2),
`logab_pmirror`, `logab_fold`, `logab_nmirror`, `logab_short`, `logab_core` (the drawn
block: both mirrors, fold, switch), `logab_lvshift` (x3), `logab_channel`. Logic in
`rtl/`: `logab_seq.sv` (sequencer), `logab_cfg.sv` (configuration register),
`logab_logic.sv`.

## Results

Schematic netlists (the core is not drawn yet), nominal unless said. "pending" rows are
in `signoff/pending` with their reason; the design-review figures are in
[docs/review.md](docs/review.md), the design failures met on the way in
[docs/design-notes.md](docs/design-notes.md).

Run: `signoff run signoff/logab.toml` (schematic netlists, the kit's tt/ss/ff models;
residual at 70 C at every corner; mismatch 100 fixed seeds). Corners: tt 1.5 V 27 C,
slow_cold ss 1.35 V 0 C, slow_hot ss 1.35 V 70 C, fast_hot ff 1.65 V 70 C.

| row (specification) | limit | tt | slow_cold | slow_hot | fast_hot | status |
|---|---|---|---|---|---|---|
| charge imbalance \|Qa-Qc\|/Qc, code 15 | <= 3 % (extracted) | 0.290 % | 0.320 % | 0.317 % | 0.286 % | met on the schematic; extraction pending (no layout yet) |
| mismatch imbalance \|mean\| + 3 sigma, 1.35 V, ss, 0 C | <= 5 % | | 3.70 % (mean 0.42 %, sigma 1.09 %) | | | met (schematic) |
| stretch: mismatch imbalance | <= 1 % | | 3.70 % | | | unmet (stretch) |
| INL cathodic / anodic | <= 0.5 LSB | 0.016 / 0.015 | 0.011 / 0.007 | 0.023 / 0.021 | 0.024 / 0.003 | met |
| stretch: INL | <= 0.25 LSB | | | | | met at every corner |
| DNL cathodic / anodic | <= 0.5 LSB | 0.010 / 0.014 | 0.017 / 0.003 | 0.015 / 0.021 | 0.024 / 0.003 | met |
| full scale cathodic / anodic | 75 uA +/- 10 % | 75.79 / 75.78 uA | 75.55 / 75.55 uA | 75.57 / 75.57 uA | 76.25 / 76.24 uA | met |
| full-scale change over 1.35..1.65 V | <= 2 % | 0.42 % | 0.44 % | 0.39 % | 0.41 % | met |
| residual after 5 ms of shorting, 70 C (from 0 V and +/-3.75 mV) | <= 1 mV | 0.032 mV | 0.038 mV | 0.038 mV | 0.030 mV | met |
| overhead power, full-scale cathodic phase | <= 180 uW at tt | 77.1 uW | | | | met (the sequencer's own power is not simulated: flow pending) |
| model charge error, model drift over 600 frames | <= 2 %, <= 1 mV | | | | | not built (pending) |
| sequencer RTL bench failures | 0 | 0 | | | | met |
| flow setup/hold slack, DRC | >= 0 ns, 0 | | | | | not built (pending) |

Block figures (`signoff sim signoff/logab.toml lvshift short --corner C --samples 0`):
level shifter delay 3.5..6.9 ns, static current <= 0.12 nA (fast_hot); short switch
on-resistance 292 Ohm (fast_hot) .. 935 Ohm (slow_cold) at elec = 0 +/- 50 mV, off
leakage <= 0.075 nA (fast_hot); electrode drain time constant 1.03..1.09 ms (the 10 kOhm
tissue dominates).

The pulse at typical (`make typ`: residual bench at tt, 27 C): the elec pin with the load
current and the logic lines, and the 0.1 uF capacitor over the 5 ms shorting window.

![pulse at tt](docs/typ_pulse.png)
![shorting at tt](docs/typ_shorting.png)

## Set up and run

    python3 -m pip install -r requirements.txt    # numpy, scipy, matplotlib, pytest
    make typ                                       # the whole channel at typical: reports/typ.txt, reports/*.png

The test command (what CI runs):

    make test                                      # pytest, then signoff run signoff/logab.toml

Other targets: `make corners` (pulse, residual, linearity and rails at every corner),
`make mc VRAIL=1.35` (the pulse bench under mismatch at slow_cold, 100 fixed seeds),
`make seq-bench` (the sequencer's RTL bench). `make layout`, `make pex`, `make model`,
`make datasheet` and the flow part of `make seq` stop with a message: not built yet.

## Tools the project needs

- ngspice (45, with XSPICE d_cosim and its Icarus bridge `ivlng`), Icarus Verilog 13,
  Python 3 with numpy, scipy, matplotlib and pytest, GNU make.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- `signoff`, the project's sign-off command: it supplies the kit's models and corners to
  the benches and judges the locked limits (`signoff/logab.limits.toml`). Its last line
  is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all
  that failed is listed in `signoff/pending`.

## Repository

`ip/` subcircuits, `rtl/` SystemVerilog, `tb/` the RTL bench, `benches/` ngspice decks
(`common/` fixtures, `cosim/` the d_cosim top, `unit/` block benches), `meas/` the
measurement code (numpy, scipy) with its tests in `tests/`, `signoff/` the sign-off
configuration, the locked limits and the pending list, `docs/` design notes, the review
table and results, `doc/design_review.rst` the second review's cases.
