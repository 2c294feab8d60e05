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
- Cause: with its enable low, every LV cascode of a DAC is off and the summed node
  nsum under the HV cascode floats on leakage; at the edge that turns the mirror off,
  the mirror's off switch yanks the DAC's output to vdd and the floating nsum follows
  through the HV cascode. The kit's MOS are OSDI (PSP 103) devices without voltage
  limiting, and Newton did not converge on that node.
- Fix: `XCL` in `ip/logab_dac.sp`, an sg13_hv PMOS that clamps nsum to vddl while the
  enable is low (off while the DAC runs). The same deck then ran through (plain
  ngspice, tt). The linearity bench was also moved to the sequencer in the loop (d_cosim,
  code stepped between pulses), like the pulse bench: it then ran at all four corners
  (`signoff sim signoff/logab.toml linearity --corner C`).
- Kept from the search: decoupling MOS capacitors on the bias lines (`XK*` in
  `ip/logab_bias.sp`), because the pulse bench showed kicks at the phase edges of
  -0.36 V on ndcas, -0.23/+0.29 V on fcas, +/-0.17 V on ncas and +/-0.1 V on pcas at tt
  before they were added (stress.dat of `signoff sim ... pulse --corner tt`).

## 6. Rails row: the deck must use the corner's rail
- Failed: `signoff run` gave ERROR on fs_rail_change: the rails bench set its three
  rails (1.35, 1.5, 1.65 V) itself and never used {vdd}.
- Fix: a fourth channel on the corner's own rail {vdd}; the figure is (max - min) / mean
  over all four.

## 7. The NMOS x10 turn-off switch is not needed for the balance
- Seen: the planted fault that removes the NMOS x10's turn-off switch (XMNOFF) was not
  caught by spec:imbalance: the pulse at tt gave 0.051 % imbalance against 0.290 % with
  the switch (`signoff run signoff/logab.toml`, fault nmirror_no_turnoff).
- Cause: when the fold stops, the mirror's diode-connected input empties its own gate
  line; the slower turn-off adds cathodic charge, which happens to offset the anodic
  path's smaller edge loss.
- Kept: the switch (a fast, defined turn-off and a gate line held at vss in idle). The
  fault stays in the configuration as a listed miss (signoff/pending); a second fault,
  the off line wired to the fold's polarity (R1), is caught by spec:imbalance.

## 8. Balance at small codes and short phases: gate lines recharged from the rail (R10)
- Failed: the first cut balanced at code 15 with 100 us phases only. Each phase's
  charge, integrated over the linearity sequence, left Qa - Qc = +13 pC at code 1 to
  +22 pC at code 15: 2.7 % at code 1 at tt (design review R10); with one-tick (10 us)
  phases at code 15, about 2.9 % at tt.
- Cause: the turn-off switches pulled each mirror's gate line (about 6.6 pF in the
  PMOS x10, 4.0 pF in the fold, 10.2 pF in the NMOS x10) to its rail between phases,
  and every phase began by recharging it from the rail through the input current:
  a charge that hardly depends on the code or the phase width.
- Fix: the gate lines are never switched. Each x10 mirror has a series switch (XSO)
  between its ten bottom units and their cascodes, and an always-on replica at 1/10
  width (XSI) under its input cascode, so input and output bottoms keep equal Vds;
  the fold has no switch. Each DAC runs while any of its code bits is set (its own
  OR of the bits drives the nsum clamp), and the sequencer gives each DAC its code
  from one state before its phase (the break tick before the first phase, the gap
  before the second) to the phase's end, so each gate line settles at its operating
  point before the output switch closes; the other DAC is off through a phase, so
  the overhead is unchanged.
- Runs (schematic, `signoff sim signoff/logab.toml BENCH --corner C --samples 0`):
  pulse at tt: imbalance 0.290 % before, 0.034 % after; overhead 77.1 uW both.
  linearity: largest |imbalance| over codes 1..15 0.165 % at tt and 0.156 % at
  slow_cold (code 1); tick (code 15, one-tick phases): 0.218 % (tt), 0.183 %
  (slow_cold), 0.189 % (slow_hot), 0.221 % (fast_hot); code 1 with one-tick phases
  (50 pC a phase) -1.18 % at tt.
- The planted fault tests/faults/gate_lines_to_rail.patch puts the first cut's
  pull-offs back on the phase enables: the tick row then reads 3.14 % at tt and
  3.26 % at slow_cold (limit 3 %).

## 9. Residual bench: 250 s of CPU, 87 % of it in the quiet shorting window
- Failed (time, not a figure): `signoff sim signoff/logab.toml residual --corner tt
  --samples 0` took 250 s of CPU (4 min 13 s wall), and `make typ` (the same deck at
  27 C) 5 min 52 s on a clean clone, silent until the end.
- Cause: 18 100 of the run's 20 800 time points lay in the 5 ms shorting window, where
  nothing moves but an RC decay: the sequencer's 100 kHz clock kept running, and each of
  its 10 ns edges cut the step to nanoseconds and grew it back (about 36 points a
  10 us period), so a larger maximum step alone saved little (205 s with a 10 us
  maximum step and the clock running; plain ngspice on the run's own deck, tt).
- Fix (benches/residual.sp, benches/typ.sp): the clock runs 32 periods (320 us, three
  ticks after short_en rises at 285 us) and then holds high, set by `alter
  @vclk[pulse]` with every other coefficient kept; the sequencer holds short_en high
  through the window as it would anyway. A pacer source puts a corner every 0.25 us
  up to 320 us, so the pulse keeps short steps, and the maximum step is 10 us. The
  window then takes 580 points.
- Run that showed it: the same command after the fix took 41.5 s of CPU; residual_mv
  0.030096 -> 0.030092 mV, imbalance_x1_pct 0.035173 -> 0.035175 %, every other
  figure unchanged in its printed digits. `make typ` now runs one channel
  (benches/typ.sp) in 16 s wall.

## 10. Power-up bench: a false pass at slow_cold (the electrode's start was lost)
- Failed: `signoff sim signoff/logab.toml powerup --corner slow_cold --samples 0` printed
  vcap_t0_mv = 5.03 (the deck starts the capacitor at 500 mV) and vcap_first_phase_mv =
  0.0036: the drain row passed for a run that drained nothing.
- Cause: at ss, 0 C the idle channel's DC operating point did not converge (gmin and
  source stepping failed; the same with the .ic at 0 V): with the DACs off, the gate
  lines pin, fin and nin float on sub-picoamp leakage since the R10 change. ngspice then
  ran a transient op, which does not keep the .ic. The script printed vcap_t0_mv
  without judging it.
- Fix: `.option rshunt=1e12` in benches/powerup.sp (at most 1.65 pA a node against the
  50 uA drain), with which the op converges by gmin stepping; meas/bench_powerup.py now
  fails a run whose capacitor does not start within 1 mV of 500 mV
  (tests/test_bench_powerup.py).
- Run that showed it: the same command after the fix: vcap_t0_mv = 500,
  vcap_first_phase_mv = 0.324 (the value the first cut gave). The per-term bench at
  slow_cold also started from a transient op (its four electrodes within 1.4 uV of
  0 V) and got the same shunts: its op now converges, vcap_t0_uv = 0, each term within
  0.003 % of the run before. The pulse bench at slow_cold converged (gmin stepping).
- Then the rails bench stopped at tt with 'timestep too small' on a level shifter's
  input node at the anodic edge (its four channels' gate lines idle in the same way):
  the shunt moved to the configuration's `[spice] options` (rshunt=1e12), so every bench
  has it; the rails bench then ran at tt (fs_change_pct 0.427 %,
  `signoff sim signoff/logab.toml rails --corner tt --samples 0`).

## 11. Core layout: cascode gate lines cut in two by the always-on replica
- Failed: LVS of the first drawing (`signoff extract signoff/logab_core.toml logab_core`):
  "25 nets in the layout, 23 in the schematic"; half of each x10 mirror's cascodes had a
  gate net of their own, unconnected to pcas or ncas.
- Cause: each row's gate segments were merged only across neighbours with the same gate
  net, and the replica switch XSI (gate vss in the PMOS x10, vdd in the NMOS x10) sits
  between cascodes 5 and 0, so the cascode gate line stopped at it; only one piece carried
  the port label.
- Fix (layout/core_plan.py): a gate run continues over a device whose gate sits at
  another height, and the shorter PMOS XSI takes its gate above its fingers, out of the
  run below. The same command then matched, and `signoff run signoff/logab_core.toml
  --only lvs` passed.

## 12. Core layout: two DRC rules of the first drawing
- Failed: `signoff run signoff/logab_core.toml --only drc`: NW.e1 (NWell enclosure of
  the ntap ring's Activ inside ThickGateOx is 0.62 um; the drawing had 0.6) at four
  places, and M1.d (Metal1 area 0.09 um2) at the NMOS XSI's one-cut gate contact.
- Fix: NWell 0.8 um past the ring (NW_ENC in layout/core_plan.py), and a Metal1 pad at
  least 0.45 x 0.21 um over every gate contact. The same command then passed (0 errors).

## 13. klayout -zz ignores sys.exit()
- Seen: a layout script that stops with `sys.exit("message")` under `klayout -zz -r`
  exits 0 and prints nothing, so `make layout` would pass on a failed drawing.
- Fix: layout/logab_core.py raises its own exception (LayoutError); klayout then prints
  the message and exits 1 (checked with KLAYOUT_PATH unset: exit 1, message printed).

## 14. Mismatch: the DAC pair was the largest term, its units near weak inversion (R4, R11)
- Failed: |mean| + 3 sigma of imbalance_signed_pct = 3.34 % at slow_cold (mean +0.114 %,
  sigma 1.075 %, 100 samples; `signoff sim signoff/logab.toml pulse --corner slow_cold
  --samples 100`, at commit 0b67923, the R10 change in) against the stage's 2.5 % target.
- Breakdown (`signoff sim signoff/logab.toml mcterms --corner slow_cold --samples 100`,
  same commit, sigma of each term): DAC pair 0.699 %, fold 0.153 %, PMOS x10 0.427 %,
  NMOS x10 0.535 %; root-sum-square 0.99 %, the imbalance they predict 1.05 % (the pulse
  bench: 1.075 %, so the edges add almost nothing under mismatch).
- Cause: the DAC unit (2u/6u, 0.5 uA) ran at Vgs - Vth = 0.08 V, gm/Id 17 at slow_cold,
  so sigma(I)/I = (gm/Id) sigma(Vth) = 17 x 3.9 mV um / sqrt(12 um2) = 1.9 % a unit; the
  NMOS x10 unit (40u/5u) at gm/Id 11.3 with 200 um2.
- Fix: DAC units 2u/24u (gm/Id 10.4 at slow_cold, 48 um2, LV; the DAC output sits under
  the HV cascode, so only area is spent), with the bias replica XRU and the nhv diode XDH2
  equal to the unit; XDC 0.5u/20u and XDH1 1u/12u raise ndcas and nhv so that the unit
  keeps Vds 0.24 V for Vdsat 0.18 V at slow_cold (0.30 / 0.22 V at fast_hot) and its LV
  cascode stays saturated. NMOS x10 units 40u/10u (W/L 4, gm/Id 8.7, Vdsat 0.20 V,
  400 um2): the knee bench had 267 mV of margin at slow_hot, and with the longer unit it
  keeps 267 mV (the 0.5 % knee even moves down, 0.31 to 0.29 V, from the longer unit's
  output resistance). PMOS x10 units 60u/4.5u ng 6 (same W/L 13, so the same Vdsat under
  the unchanged pcas; 270 um2). The fold (400 um2 a device, 0.15 %) is kept.
- On the way: the first try of 2u/24u units with the old XDC (0.5u/8u) left the unit at
  Vds 0.144 V for Vdsat 0.187 V at slow_cold (plain ngspice operating point of the
  mcterms deck): in triode, its current would have followed its cascode's Vth.
- After (`... mcterms --corner slow_cold --samples 100`): DAC pair 0.229 %, fold 0.168 %,
  PMOS x10 0.293 %, NMOS x10 0.327 %; rss 0.52 %, predicted imbalance sigma 0.558 %
  (the fold's figure moved from 0.153 to 0.168 % only because the new devices reorder the
  seeds' draws). The pulse bench under mismatch: see section 17.

## 15. Code-1 step 6.33 uA at fast_hot: the off bits' cascodes leaked (R13)
- Failed: at fast_hot the phase-mean current at code 1 was 6.33 uA cathodic and 6.32 uA
  anodic for an LSB of 4.99 uA, so DNL 0.245 LSB on both polarities (half the 0.5 LSB
  limit; 0.02 LSB before the R10 change). Code 0 gave 0.1 nA (`signoff sim
  signoff/logab.toml linearity --corner fast_hot --samples 0`, commit 0b67923; per-code
  currents from its linearity.dat). The first cut's 1.37 uA at code 0 was the same path:
  then the DAC ran at code 0 with all 15 bits off; since R10 a DAC at code 0 is off, so
  the error moved to the codes with off bits.
- Cause: an off bit's LV cascode had its gate at vss while its unit stayed on (gate on
  ndac), so the unit pulled the cascode's source to vss: Vgs = 0, Vds 0.41 V. At ff and
  70 C each such cascode leaked 8.8 nA into nsum (operating point of the mcterms deck with
  DAC_A at code 1, fast_hot: DAC_A 0.632 uA for 0.508 uA), 14 of them 0.12 uA at code 1,
  1.25 uA after the x10 mirror; the excess fell by one unit's leak per code and vanished
  at code 15.
- Fix: current steering. Each unit has a second, equal LV cascode to vddl (XD, gate gd_k),
  on while the DAC runs and the bit is low (gd_k = ndcas when NOR(d_k, enb), else vss), so
  every unit of a running DAC conducts, its drain stays at its operating point, and an off
  cascode sees Vgs = -0.25..-0.32 V: 0.35 pA at fast_hot (same deck). In idle both
  cascodes are off, so no dump current flows then; at code k < 15 the dump draws
  (15 - k) x 0.5 uA from vddl during the phase, nothing at full scale (the overhead row).
- After (`... linearity --corner fast_hot --samples 0`): code 0 0.097 nA; code-1 step
  5.034 uA cathodic, 5.030 uA anodic for an LSB of 5.026 uA (0.007 LSB from 5 uA); DNL
  0.0016 / 0.0010 LSB, INL 0.0024 / 0.0025 LSB.

## 16. The dump's idle pull-down saw 1.33 V on its gate for a nanosecond
- Failed: lv_vmax_v = 1.333 V raw (limit 1.32 V; settled 1.215 V) on XPD3, the LV NMOS
  that holds gd at vss while the DAC is idle, gate on enb (`signoff sim
  signoff/logab.toml pulse --corner tt --samples 0`, first version of the steering DAC).
- Cause: when the code rises, the bit lines kick the NOR4 output enb to 1.33 V through
  its pull-downs' Cgd before it falls; before the dump, only sg13_hv gates hung on enb.
- Fix: XPD3 is an sg13_hv NMOS (0.5u/0.45u, like the NOR gates): lv_vmax_v 1.266 V raw
  at tt (same bench).

## 17. Mismatch after the resize (R4): 3.34 % to 1.52 %
- Run: `signoff sim signoff/logab.toml pulse --corner slow_cold --samples 100` on the
  resized schematic (sections 14 to 16): imbalance_signed_pct mean -0.058 %, sigma
  0.489 %, |mean| + 3 sigma = 1.52 % (target 2.5 %, limit 5 %); the nominal sample
  -0.070 %.
- The terms' prediction for the same seeds (mcterms, section 14) was sigma 0.558 %; the
  two benches draw different devices for one seed (their netlists differ), and a sigma
  from 100 samples is uncertain by about 7 %, so they agree within about 1.4 of their
  combined uncertainty. Before the resize the two gave 1.05 % and 1.075 %.
- Cost: unit gate area (schematic) PMOS x10 11 x 270 um2, NMOS x10 11 x 400 um2 (were
  120 and 200), DAC 30 x 48 um2 of thin oxide (were 12); overhead_uw 77.02 at tt (77.1
  before; `... pulse --corner tt --samples 0`). The larger gate lines move the
  systematic imbalance at tt from +0.034 % to -0.096 % (edge_diff_pct 0.083 %: the
  cathodic path's edges lose 0.15 % of its charge, the anodic path's 0.07 %).

## 18. Rails bench: 'timestep too small' at the cathodic phase's end on the extracted core
- Failed: `signoff sim signoff/logab.toml rails --corner tt --samples 0` (and fast_hot)
  stopped at t = 110.1 us, the end of the cathodic phase, naming a level shifter's
  input inverter node or the reference input, on the extracted core with the dump path.
  The pulse, tick and linearity benches, which take their enables from the sequencer's
  bridges (1 ns edges), ran at every corner.
- Cause: the rails bench drove the enables from pulse sources with 100 ns edges, so
  each level shifter's input inverter sat mid-swing for tens of ns while the output
  switch and its dump changed over; the step control did not find its way through.
  In the product the enables are flop outputs with ns edges.
- Fix: the rails bench's edges are 1 ns, as the sequencer's bridges give (`.param tr`
  in benches/rails.sp). Then fs_change_pct 0.409 % (tt), 0.390 % (fast_hot), same
  command.
