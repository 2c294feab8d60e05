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
  (in the position `gnd` had); the benches read its current through `vret`.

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
- Kept: the switch (a fast, defined turn-off and a gate line held at vss in idle), with
  the fault listed as a miss; a second fault, the off line wired to the fold's polarity
  (R1), is caught by spec:imbalance.
- Later: the mirrors are switched at their outputs (stage 5) and have no turn-off
  switch. The fault of that name now ties the NMOS x10's output switch lines to the
  return, and spec:imbalance_tick catches it.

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
- The planted fault tests/faults/gate_lines_to_rail.patch puts the first cut's edge
  back where the simulation reads it (the channel and the sequencer; the core itself is
  simulated from its drawn layout): pull-offs on the PMOS x10's and the fold's gate
  lines on the phase enables, and the DAC codes gated by the phase. On the final design
  (extracted core, dump path, `signoff sim signoff/logab.toml tick --corner C --samples
  0` in a patched copy) it gives 13.5 % (tt) and 8.0 % (slow_cold) at code 1 with
  one-tick phases, against the 3 % row imbalance_tick_code1 it is aimed at; at code 15
  with one-tick phases it gives 2.72 % (tt) and 2.39 % (slow_cold), so that row alone
  would not catch it there (the NMOS x10's gate line is inside the drawn core, out of a
  channel patch's reach).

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
  mirror units at gm/Id 9 (PMOS) and 11 (NMOS).
- Fix, DAC: units 2u/24u (gm/Id 10.4 at slow_cold, 48 um2 of LV gate; the DAC output sits
  under the HV cascode, so only area is spent), with the bias replica XRU and the nhv
  diode XDH2 equal to the unit; XDC 0.5u/20u and XDH1 1u/12u raise ndcas and nhv so that
  the unit keeps Vds 0.24 V for Vdsat 0.18 V at slow_cold (0.30 / 0.22 V at fast_hot) and
  its LV cascode stays saturated. On the way: 2u/24u units with the old XDC (0.5u/8u) sat
  at Vds 0.144 V for Vdsat 0.187 V at slow_cold (plain ngspice operating point of the
  mcterms deck): in triode, their current would have followed their cascodes' Vth.
- Fix, mirrors (the second try; the first is section 18): units in strong inversion at
  the first cut's gate area, PMOS x10 30u/4.5u (135 um2, gm/Id 6.7 at slow_cold) with
  the pcas diode XDP 2u/7u so that the bottoms keep Vds 0.34 V for Vdsat 0.21 V; NMOS
  x10 20u/10u (200 um2, gm/Id 6.6, Vds 0.35 V for Vdsat 0.25 V under the unchanged
  ncas). The fold (400 um2 a device, 0.15 %) is kept. The knee bench keeps 217 mV at
  slow_hot (`signoff sim signoff/logab.toml knee --corner tt,slow_cold,slow_hot,fast_hot
  --samples 0`; 267 mV before).
- After (`... mcterms --corner slow_cold --samples 100`): DAC pair 0.229 %, fold 0.168 %,
  PMOS x10 0.285 %, NMOS x10 0.353 %; rss 0.54 %, predicted imbalance sigma 0.565 %
  (the fold's figure moved from 0.153 to 0.168 % only because the new devices reorder the
  seeds' draws). The pulse bench under mismatch: section 17.

## 15. Code-1 step 6.33 uA at fast_hot: the off bits' cascodes leaked (R13)
- Failed: at fast_hot the phase-mean current at code 1 was 6.33 uA cathodic and 6.32 uA
  anodic for an LSB of 4.99 uA, so DNL 0.245 LSB on both polarities (half the 0.5 LSB
  limit). Code 0 gave 0.1 nA (`signoff sim signoff/logab.toml linearity --corner
  fast_hot --samples 0`, commit 0b67923; per-code currents from its linearity.dat). The
  first cut's 1.37 uA at code 0 was the same path: then the DAC ran at code 0 with all 15
  bits off; since R10 a DAC at code 0 is off, so the error moved to the codes with off
  bits.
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
- After (`... linearity --corner fast_hot --samples 0`, final sizes): code 0 +0.07 nA
  cathodic, -0.10 nA anodic; code-1 step 5.033 uA cathodic, 5.030 uA anodic for an LSB of
  5.026 uA (0.007 LSB from 5 uA); DNL 0.0013 / 0.0010 LSB, INL 0.0024 / 0.0025 LSB.

## 16. The dump's idle pull-down saw 1.33 V on its gate for a nanosecond
- Failed: lv_vmax_v = 1.333 V raw (limit 1.32 V; settled 1.215 V) on XPD3, the LV NMOS
  that holds gd at vss while the DAC is idle, gate on enb (`signoff sim
  signoff/logab.toml pulse --corner tt --samples 0`, first version of the steering DAC).
- Cause: when the code rises, the bit lines kick the NOR4 output enb to 1.33 V through
  its pull-downs' Cgd before it falls; before the dump, only sg13_hv gates hung on enb.
- Fix: XPD3 is an sg13_hv NMOS (0.5u/0.45u, like the NOR gates): lv_vmax_v 1.266 V raw
  at tt (same bench).

## 17. Mismatch after the resize (R4): 3.34 % to 1.5 %
- Run: `signoff sim signoff/logab.toml pulse --corner slow_cold --samples 100` on the
  final schematic (sections 14 to 16): imbalance_signed_pct mean +0.011 %, sigma 0.542 %,
  |mean| + 3 sigma = 1.64 % (target 2.5 %, limit 5 %; 3.34 % before); the nominal
  sample 0.036 %. The terms' prediction for the same seeds (mcterms) is sigma 0.565 %;
  the two benches draw different devices for one seed (their netlists differ), and a
  sigma from 100 samples is uncertain by about 7 %, so the two agree.
- Cost: unit gate area PMOS x10 11 x 135 um2, NMOS x10 11 x 200 um2 (about the first
  cut's 120 and 200), DAC 30 x 48 um2 of thin oxide (were 12); overhead_uw 77.02 at tt
  (77.1 before; `... pulse --corner tt --samples 0`); pulse imbalance -0.067 % at tt,
  -0.059 % slow_hot, -0.101 % fast_hot (+0.034 % at tt before).

## 18. Larger mirror units at the same gm/Id quadrupled a one-tick phase's edge loss
- Failed: the first mirror resize (PMOS x10 60u/4.5u, same W/L 13; NMOS x10 40u/10u,
  W/L 4; 270 and 400 um2) met the mismatch target (mcterms sigma 0.293 / 0.327 %, pulse
  MC |mean| + 3 sigma 1.52 %: mean -0.058 %, sigma 0.489 %), but a one-tick (10 us)
  phase at code 15 gave imbalance_signed_pct -0.83 % at tt (edge_cath_pct -1.36 %,
  edge_anod_pct -0.68 %) against -0.22 % on the first cut (-0.50 / -0.30 %). Run: the
  pulse deck with `+t_phase=1` and a 150 us transient (a scratch copy, not committed;
  section A's short-phase bench is the project's), `signoff sim ... --corner tt`.
- Cause: each x10 output switch moves the ten bottoms between Vds = 0 and saturation at
  every edge, and the charge that costs scales with the bottoms' inversion charge, about
  W L (Vgs - Vth). Reverting one mirror at a time put the extra loss on the NMOS x10
  (cathodic -0.56 % with 40u/5u) and the PMOS x10 (anodic -0.30 % with 40u/3u).
- Fix: mismatch sigma goes as (gm/Id) / sqrt(W L), about 1 / (Vov sqrt(W L)), and the
  edge charge as W L Vov, so for a given sigma a smaller unit in stronger inversion costs
  less edge charge: PMOS x10 30u/4.5u (with pcas lowered, XDP 2u/7u), NMOS x10 20u/10u
  (section 14). Same mismatch (mcterms sigma 0.285 / 0.353 %), one-tick phase -0.61 % at
  tt and -0.49 % at slow_cold (-0.18 % on the first cut), 100 us phases -0.067 % at tt.
  Going further (NMOS 10u/10u, Vdsat ~0.4 V) would need ncas about 0.15 V higher and
  leave about 70 mV of knee margin at slow_hot: not taken.

## 19. The 1 % stretch row: three attempts, none sane at its area
- Need: |mean| + 3 sigma <= 1 % at slow_cold with a mean near -0.06 % asks sigma
  <= 0.31 %, about 0.55 times the final design's 0.565 % (mcterms); at a fixed gm/Id
  sigma goes as 1 / sqrt(area), so about 3.3 times every unit's gate area, and a mean
  edge term that stays under about 0.1 %.
- Attempt 1, every unit about 2.5 times the area at its W/L (PMOS x10 100u/7.5u,
  NMOS x10 60u/15u, fold 60u/15u, DAC 3u/36u; on the first resize's W/L): mcterms
  predicts sigma 0.362 %, 3 sigma 1.09 % before any mean (scratch plain-ngspice runs of
  the mcterms deck at slow_cold, seeds 1..100).
- Attempt 2, every unit 4 times (PMOS x10 120u/9u, NMOS x10 80u/20u, fold 80u/20u, DAC
  4u/48u): mcterms predicts sigma 0.282 %; the pulse bench under mismatch gave sigma
  0.215 % but mean -1.33 % (|mean| + 3 sigma 1.98 %, 49 samples before the run was
  stopped), because the 11 x 1600 um2 of NMOS gate lose 1.65 % of the cathodic charge at
  the switch edges (pulse at tt -1.62 %), and the linearity run at tt gave +17.8 % at
  code 1 (a gate line of about 80 pF that 0.5 uA cannot settle in the one-tick lead) and
  DNL 0.17 LSB. Unit gate area about 38 000 um2 against 9 600 um2.
- Attempt 3, the final design (strong-inversion mirror units, sections 14 and 18): pulse
  MC |mean| + 3 sigma 1.64 % (mean +0.011 %, sigma 0.542 %; section 17). Later
  sign-off runs of the same units gave 1.58 % (commit ded13d6, the core extracted) and
  1.68 % (commit cad8932, every leaf extracted, whose netlists draw the seeds onto the
  devices in another order). The first resize (section 18) gave 1.52 %
  (sigma 0.489 %) but four times the one-tick edge loss.
- Verdict: the sigma can be bought with area, but the x10 mirrors' switch-edge charge
  grows with the same area and sets a mean of the same size as the target; a 1 % design
  needs edge charge matched to about 0.1 % (the design estimate), for example the two
  paths' edges made equal by construction, before more area is worth spending.

## 20. Rails bench: 'timestep too small' at the cathodic phase's end on the extracted core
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

## 21. The output switch's own edge: idle output bottoms in triode (dump path)
- Failed: with the larger mirror units (40u/10u NMOS, 60u/4.5u PMOS, section 18) and
  the extracted core, code 15 with one-tick phases gave -0.87 % at tt and -1.05 % at
  fast_hot, and code 1 with one-tick phases -3.4 % at tt and -3.6 % at fast_hot
  (`signoff sim signoff/logab.toml tick --corner C --samples 0`). The linearity bench's
  edge charges grew with the code: the cathodic path gained 3.0 pC at code 1 and 11.8 pC
  at code 15, the anodic 1.2 and 5.1 pC (tt).
- Cause: with the output switch open, the ten output bottoms sat at Vds = 0 (triode),
  where their channel charge is Cox W L Vov; in saturation it is two thirds of that. At
  each turn-on they handed a third back to the gate line, which the input diode took
  away with its own time constant while the x10 outputs ran ahead of it: about
  10 x 1/3 Cox W L Vov x 10 units, by hand 6.7 pC (PMOS) and 12.4 pC (NMOS) at code 15,
  against the 5.1 and 11.8 pC measured.
- Fix: current steering at the output. Each x10 mirror has a dump switch XSD (equal to
  XSO) from the bottoms' node xo to a dump cascode XMD (the ten output cascodes' width,
  gate on pcas / ncas, drain on the opposite rail); XSD takes the complement of XSO's
  line, so while the phase is off and the DAC runs ahead of it the bottoms stay
  saturated at the same Vds. The dump runs only in the lead tick (the break tick or the
  gap), so the mid-phase overhead is unchanged. The core gains the ports ona and onc_b
  (the level shifters' other outputs). Together with the strong-inversion units of
  section 18.
- Runs after (extracted core, final sizes, same command): tick 0.222 / 0.128 / 0.334 /
  0.374 % at code 15 and 0.264 / 0.173 / 0.436 / 0.450 % at code 1 (tt / slow_cold /
  slow_hot / fast_hot); linearity's edge charges at tt: cathodic -0.08 pC (code 1),
  -1.59 pC (code 15), anodic +0.03 and +0.05 pC; pulse 0.028 % and overhead 77.03 uW
  at tt.

## 22. The sag row: signoff refused the configuration until the row said why vdd is unused
- Failed: with the `sag` bench and its project row `sag_imbalance` (max 3 %), `signoff
  sim signoff/logab.toml sag --corner tt --samples 0` ended SIGNOFF ERROR: the deck sets
  its own rails, stepping and drooping between +/-1.65 and +/-1.35 V, so it never uses
  the corner's `{vdd}`.
- Cause: signoff expects a bench to take the corner's supply unless the row gives its
  reason for not doing so.
- Fix: the row carries `reason` (the bench sets its own rails; the corner gives process
  and temperature). Same command: worst imbalance 0.422 % (tt, the step down in the gap),
  0.405..0.423 % over the four corners.

## 23. A stage's rows closed in one commit and their pending rows left in another
- Failed: the CI run of stop 9 (`bash .ci/run`, clean clone, 1482 s) ended SIGNOFF FAIL:
  `flow_setup_slack`, `flow_hold_slack` and `flow_drc` were met but still listed in
  signoff/pending ("nothing fails under the pending row: remove the row"), and the model
  rows had no `model` bench because the model's merge had not been committed.
- Cause: the flow was merged and committed before the pending list was brought up to
  date, and the model's merge was left uncommitted when the work stopped.
- Fix: the model landed (its bench, the osdi that every signoff target now builds
  first), and the pending rows of each closed part go in the commit that closes it.
  `signoff run signoff/logab.toml` then meets model_charge, model_drift and the three
  flow rows (section 9 of doc/datasheet.md, run named there).

## 24. No feedback amplifier and no self-biased block in the channel
- The specification asks for each feedback amplifier's stability and each self-biased
  block's start-up to be shown. The channel has neither, so no stability or start-up
  bench exists.
- The bias generator (`ip/logab_bias.sp`) is a set of diode-connected devices and
  mirrors fed from the 5 uA reference at iref. Every branch current is a copy of that
  reference, and no node biases itself: with the reference at zero every branch is at
  zero, and with the reference present there is one operating point. Nothing has to be
  started.
- The DACs, the fold and both x10 mirrors are open-loop current mirrors and cascodes
  with diode-connected inputs. The only loop in each is the diode's own gate-to-drain
  connection, a single pole at gm/C that is stable by construction.
- The level shifter (`ip/logab_lvshift.sp`) is a cross-coupled latch. Its regeneration
  is meant, its state is set by its input on every edge, and the lvshift bench reads
  both states and the static current of each.
- A block with an amplifier in a loop (the comparator of active balancing, a regulated
  cascode) or a self-biased reference would need its own stability or start-up bench
  at the corners.

## 25. The RTL bench read an unknown output as 0
- Failed: with the sequencer's cc register left out of the reset
  (`tests/faults/seq_cc_no_reset.patch`), `sh tb/run_seq.sh` found cc unknown from
  power-up to the first clock after reset, yet the first check in reset passed. The run
  failed only 3 checks, all at resets in the random part where cc held a code.
- Cause: the bench's output structure had `bit` fields and compared with `==`, so x and
  z were read as 0 (LOGAB design review R21).
- Fix: `logic` fields compared with `===`, every check counts anything but a known 1 as a
  failure, and every output of both devices is checked for x and z in reset and on every
  tick after it. Same command with the patch applied: failures = 7, the first two
  "in reset: logic cc unknown" and "in reset: seq cc unknown"; without it, failures = 0.

## 26. Model bench: the DAC pair swept on one bias block read 0.1 % high (R18)
- Failed: the first cut of the model bench's DAC run set DAC_A and DAC_C to each code
  together on one bias block. The fitted full scale came out 75.737 / 75.700 uA
  (cathodic / anodic) and the model's charge error rose from 0.013 % to 0.108 %
  (`signoff sim signoff/logab.toml model --corner tt --samples 0`, extracted core).
- Cause: while the other DAC runs, the shared ndac line sits 0.1 mV higher at DC and
  each DAC sinks 0.1 % more (7.5697 against 7.5625 uA at code 15). The sequencer never
  runs both DACs at once, so the channel's pulse does not see that.
- Fix: benches/model/dac.sp sweeps each DAC in a half of its own: a bias block with its
  own reference, the DAC at the code and the other DAC idle beside it, as in the phase.
  Same command: full scale 75.665 / 75.628 uA, charge error 0.013 %.

## 27. Model bench: a code sweep into the mirrors cost seconds a code
- Failed: sweeping the DAC codes with the core as their load (a DC sweep of a code level,
  or an operating point a code) started ngspice's gmin stepping at every code, about
  1500 Newton iterations and 4 to 6 s of CPU each, two minutes a corner. A transient
  staircase instead still moved by 1e-4 after 10 us a code, as ndac recovered from each
  code edge.
- Cause: at each code the DAC's bit switches and its enable logic swing from rail to
  rail and the current moves between the dump and the output, and Newton from the last
  code's solution did not converge with the mirror input node in the loop.
- Fix: each DAC output is held by a source at the voltage its mirror input takes at that
  code's current, read from the core run's ratio sweep. The mirror ratio comes from that
  DC sweep of the core. An operating point then takes 200 to 500 iterations, and the
  DAC run costs about 13 s at tt.

## 28. Three planted faults ended as errors, not catches
- Failed: the clean-clone CI run (`bash .ci/run`, 2026-12-22) ended SIGNOFF FAIL in
  the faults check, 4 of 7 caught. The two logic faults gave "no value" for
  seq_failures, and the model fault gave "no value" for imbalance_model at fast_hot.
- Cause: `tb/run_seq.sh` exited 1 whenever the bench counted failures, so signoff read
  a crash instead of a count. The model bench treated ngspice's "Warning: singular
  matrix" as fatal, and with the faulted NMOS x10 one point of the core's DC sweep at
  fast_hot met a singular matrix that gmin stepping then solved.
- Fix: the script exits 0 once the bench has printed its count, and non-zero only
  when the bench cannot be built or stops early. In the DC sweeps of the model bench a
  recovered singular matrix is accepted, while a failed gmin or source stepping, a DC
  solution that fails and every other error still stop the bench. Checked on copies
  with each patch applied: `signoff sim signoff/logab.toml seq` gives 7 and 514,262
  failures, and `signoff sim signoff/logab.toml model --corner fast_hot,tt` gives the
  model's own imbalance 121.99 % and 121.97 %, each a missed row.

## 29. Upper level shifter: a cascode gate at the return cannot flip at slow_cold
- Failed: the first cut of `logab_lvshift_hi` took its PMOS cascodes' gate at ret. A
  hand-run ngspice deck of the shifter alone (0.5 pF load, four corners, not committed)
  never flipped at slow_cold and drew 3.5 uA in the fight. With the gate at vddl it
  flipped at slow_cold in 184 ns but leaked 230 nA from ret at fast_hot.
- Cause: the cascode stops the pulled-down node at ret + |Vtp|, and the latch flips only
  below vdd - |Vtp|. At 1.35 V and |Vtp| 0.69 V (ss, 0 C) that window is empty. vddl sits
  0.15 V below ret at 1.35 V but 0.45 V below it at 1.65 V, where the cascode conducts
  at the return.
- Fix: the gate vpb comes from a PMOS diode below ret at 200 times the cascodes' W/L and
  0.25 uA (logab_bias), so it tracks |Vtp| and sits in deep subthreshold. The same deck
  with vpb at ret - 0.3 V flipped in 58 / 79 ns at slow_cold with 50 pA static. The whole
  drive block's static current is 4.2 to 5.6 nA (`signoff sim signoff/logab.toml lvshift
  --corner C`, all four corners).

## 30. The short switch's phase current read the drive's return current
- Failed: the first pulse run of the new channel printed short_i_cath_na = 235.8 at tt
  (pulse bench, schematic core), against 0.0006 before.
- Cause: the bench reads the short switch through the return's source, and the vpb
  diode's 0.25 uA and the drivers' edge currents now flow into the same return.
- Fix: the channel has a second return pin retd for the switch drive and the bias,
  joined to ret at the pad, so the drivers' edge currents stay out of the electrode's
  return. Same bench: 0.004 nA at tt.

## 31. Switch lines kicked past their rails by the switch edges
- Failed: the PMOS x10 lines went 75.6 mV below the return at fast_hot (pulse bench,
  schematic core) with 1 um a unit in the NAND pull-down. With the drawn core the NMOS x10
  lines then went 60.8 mV below vss at slow_cold from a two-stage driver, and 71.4 mV
  above the return at fast_hot from a one-stage NOR.
- Cause: when a group's switch or dump closes, xo and xm step and couple through the
  other switch's channel into its gate line. In the two-stage driver the large output
  inverter also coupled its own input edge into the line (Miller), worst for the one-unit
  groups.
- Fix: the NAND pull-down is 3 um a unit, the NOR driver's devices 4 and 1.5 um a unit,
  and every NMOS x10 line carries a MIM capacitor of 30 fF a unit to vss. Largest
  excursion 18.2 to 33.6 mV over the four corners (pulse bench, extracted core).

## 32. A digital clock did not shorten the co-simulated benches
- Failed: the ranges bench (nine pulses, 2.74 ms) took 9 min 56 s of CPU at tt, 28,841
  time points of which 19,366 were shorter than 10 ns, about 35 around each clock edge.
  Driving the sequencer's clock from an XSPICE d_osc instead of the analog source stopped
  the transient with "timestep too small" at the first phase edge (55 us). A clock ramp
  of 1 us instead of 10 ns took the tick bench from 7,795 to 7,368 points (3 min 21 s to
  3 min 10 s at tt).
- Cause: each clock edge is a breakpoint of the analog solver, which restarts from a short
  step there. At a phase edge the kit's transistor buffers switch within that short step,
  which the digital clock no longer gave.
- Fix: none kept; the analog clock source stays. The bench's cost is recorded against the
  CI budget.

## 33. The switch and dump of a range group change make before break
- Failed: the design review asked for switch and dump drives that never overlap (R15).
  With a break between them, a group's node xo carries the full current with nowhere to
  go. At 75 uA and about 0.6 pF on the PMOS x10's xo, a 30 ns break moves xo by more than
  the bottom units' headroom, so they leave saturation and take channel charge from the
  gate line at every edge (the case of note 21).
- Cause: the kick that R15 found comes from weak drivers and the node steps at the
  edges, not from the two switches conducting together, which only shares the current
  between two paths for some ns.
- Fix: each group's new switch closes before its old one opens. The lvshift bench gives
  the interval at half swing: PMOS x10 lines 20.9 to 46.8 ns, NMOS x10 lines 4.1 to
  8.8 ns (`signoff sim signoff/logab.toml lvshift --corner C`, all four corners).
  The kick is held by the drivers and the line capacitors (note 31). The wording of R15
  stays open in `signoff/pending` (review-R15-nonoverlap).

## 34. Operating points of the channel with the new switch drive
- Failed: the model bench's edge run stopped at tt because its operating point failed
  dynamic gmin, true gmin and source stepping and fell back to a transient operating
  point, which the bench refuses. A DC code sweep of the channel (first cut of the
  rangelin bench) failed at codes 4, 6, 10 and 14 and gave currents a unit short there.
- Cause: the ten level-shifter latches of the switch drive have weak cross-coupled
  devices, and with the decks' `.ic` on the electrode the operating point found no
  state for them. As `.nodeset` the states were lost in gmin stepping, whose large gmin
  leaves the weak latches without gain.
- Fix: the model bench's decks hold every latch node at the state its logic line gives
  at the start with `.ic`, released at the first step. The model bench then met its rows
  at tt and fast_hot (`signoff sim signoff/logab.toml model --corner tt,fast_hot`). The
  co-simulated benches reach their operating point by dynamic gmin stepping without it.
  The DC code sweep of every range is not in the sign-off yet (`signoff/pending`,
  mode-ranges-dc).

## 35. Two mismatch samples and the sag bench lost their operating point
- Failed: in the clean-clone sign-off run (`signoff run signoff/logab.toml`, commit
  4310ffc) the pulse bench's mismatch samples 10 and 90 (slow_cold) and the sag bench at
  tt stopped with "Transient op failed, timestep too small" after dynamic gmin, true gmin
  and source stepping had failed, and the power-up bench at slow_cold started its
  electrode at 58.6 mV instead of its `.ic` of 500 mV, which the bench refuses. In the
  same run signoff noted that some operating points of the pulse, residual, linearity,
  tick, rails, sag and ranges benches converged only through ngspice's transient
  fallback, so a latch may have started unsettled there; their figures met their rows.
- Cause: the case of note 34. The co-simulated decks give the switch drive's latches no
  start, and with some mismatch draws, or with four channels in one deck, gmin stepping
  loses their state.
- Fix: every co-simulated deck, and the rails bench, holds each latch node of its
  channels at the state that its line has at the start with `.ic`, as the model bench's
  decks do (`benches/common/latch_ic.inc` for X1). The operating points then converge by
  dynamic gmin stepping: the sag bench at tt met its row at 0.428 % (`signoff sim
  signoff/logab.toml sag --corner tt`), the power-up bench at slow_cold started at
  500 mV and met its row at 0.360 mV (`signoff sim signoff/logab.toml powerup --corner
  slow_cold`), and mismatch samples 10 and 90 of the pulse bench ran to the end (their
  run decks from the sign-off run with the same `.ic` lines, by hand with ngspice). In
  the next clean-clone CI run (commit db33656) no operating point took the transient
  fallback, and the linearity bench's code-0 current at fast_hot fell from 6.5 nA to
  0.20 nA, so a latch had started unsettled there before.

## 36. Two planted faults were not caught in the sign-off run of stage 5
- Failed: in CI's sign-off run of commit 4f66d4a the faults check failed. The build of
  nmirror_unit_on_input stopped in the layout script ("drain xin is not a group node
  xoK"), and with gate_lines_to_rail applied the tick bench at slow_cold stopped with
  "cathodic charge 1.25e-16 C is not negative", so neither row went from pass to fail.
- Cause: the layout script drew an output unit only on a range group's node, so it
  refused a unit wired to the input line, which the schematic allows and LVS checks. The
  charge measure took a phase of the wrong sign for a reversed sense source, but with the
  fault the one-tick cathodic phase at slow_cold delivers no charge of its own while the
  anodic phase still delivers its charge, which is the circuit's result.
- Fix: the layout script draws a unit whose drain is on xin on the input line, as the
  schematic has it. The charge measure raises only when both phases have the wrong sign
  (a reversed sense source or swapped windows), and a dead phase gives its large
  imbalance. With each fault applied to a copy: imbalance_model 122 % at tt (`signoff sim
  signoff/logab.toml model --corner tt`), imbalance_tick_code1 1.6e7 % at slow_cold
  (`signoff sim signoff/logab.toml tick --corner slow_cold`).

## 37. Relative tolerance 1e-3 for the benches
- Failed: the clean-clone CI of commit 4310ffc ran past its budget (ci-budget in
  `signoff/pending`). The pulse bench at tt, run alone, took 86 s, of which 70 s was
  device evaluation, over 3764 accepted and 844 rejected time points.
- Cause: reltol 1e-4, in the options since the first benches, holds the steps short at
  every edge. The "timestep too small" stops of note 5 had their cause in the DAC, and
  reltol did not bear on them.
- Fix: reltol 1e-3 in the sign-off options and in the decks. The pulse bench at tt took
  56 s. Its imbalance moved from 0.03046 % to 0.03042 %, hv_vgs_max_v stayed at
  2.333 V and line_overshoot_mv, a peak at an edge, fell from 22.47 to 21.75 mV (both
  runs by hand with ngspice on the sign-off run's deck at tt). Looser still, chgtol
  1e-13 took 45 s but read the overshoot at 20.03 mV, and method trap took 47 s; neither
  was kept.
- Failed next: in a clean-clone CI run of commit db33656 the model bench's edge run
  (the channel driven by 1 ns PWL sources, without the kit's buffers) stopped at tt with
  "timestep too small" at node irefp, 90 us in.
- Fix: that deck alone keeps reltol 1e-4, as before; the model bench then met its rows at
  tt (`signoff sim signoff/logab.toml model --corner tt`, charge error 0.014 %).
- Tried and reverted: the rails bench without its fourth channel (the corner's own vdd,
  which repeats one of the three fixed rails). The clean-clone CI run of commit 1c06d4c
  then refused fs_rail_change, because the deck no longer used the corner's vdd.

## 38. The DC code sweep of every range without the switch drive
- Failed: the first cut's DC sweep of the whole channel lost the switch drive's latch
  states at some codes (note 34), and `.ic` holds a node only through a transient's
  operating point.
- Cause: at DC the drive's outputs are its rails, but its weak latches still have to be
  solved at every operating point.
- Fix: the rangedc bench has the bias, the DAC pair and the drawn core, with each switch
  line held at the rail its driver gives, one operating point a code, polarity and
  range (128 a corner, about 2.3 CPU-min). At x10 it agrees with the transient linearity
  bench at tt: INL 0.0028 LSB against 0.0028 LSB (cathodic), full scale 75.63 uA against
  75.63 uA. Worst of the four corners (`signoff sim signoff/logab.toml rangedc --corner
  tt` and `--corner slow_cold,slow_hot,fast_hot`): INL 0.0064 LSB and DNL 0.0028 LSB
  (x1, slow_hot), full scale +0.95 % (x1, slow_hot).

## 39. The model's range guard hid the planted model fault
- Failed: in the clean-clone CI run of commit 1c06d4c the fault nmirror_unit_on_input
  was not caught: the model fit stopped with "gain_c = -54.57 %: the x10 sweep does not
  have 10 output units on", so imbalance_model gave no value instead of failing.
- Cause: the fit refused any range gain past 25 %, x10's own included, so a slip in the
  circuit stopped the fit before it reached the model.
- Fix: each smaller range's gain is held within 25 % of x10's, which still shows a group
  line that did not act, and x10's gain is taken as fitted. Not rerun in CI yet; pytest
  passes (411).

## 40. The default trtol in the co-simulated benches stopped two Monte Carlo samples
- Failed: ngspice cuts trtol from 7 to 1 in any deck that holds XSPICE devices ("Reducing
  trtol to 1 for xspice 'A' devices"), so every co-simulated bench steps about twice as
  finely at each edge as a purely analog deck; `.option trtol` and itl4 had no effect on
  the pulse bench. `set xtrtol=7` restored the default: the pulse bench at slow_cold took
  4390 instead of 8674 Newton iterations with its imbalance at 0.0053 % against
  0.0066 % (by hand on the sign-off run's deck). But the 100 mismatch samples
  (`signoff sim signoff/logab.toml pulse --corner slow_cold`, 38 instead of 51 CPU-min)
  lost 2 samples (71 and 94) to "timestep too small" at node irefp, 12 to 54 ns after a
  phase edge. A 1 pF source capacitance at irefp, an absolute tolerance of 1e-10 A and
  itl4 = 40 each saved some samples and lost others; the model's edge run (note 37)
  stopped the same way with PWL drives and no XSPICE device.
- Cause: not found. The stops follow the edges that kick vpb (-27 / +16 mV) and ndcas
  (down to -446 mV at a code change, slow_cold); four times the decoupling on either
  iref or vpb let sample 71 run, which points at the bias lines' kicks, not at the
  co-simulation. A rerun inside the deck at trtol 1 is not possible: a second transient
  does not restart the Icarus sequencer.
- Tried next: the tick clock made inside the bench top (Verilog delays, no analog clock
  source) took the pulse bench at slow_cold from 2494 to 1787 time points at trtol 1,
  but in the mismatch run 90 of 100 samples stopped the same way at the first output
  edge (55.005 us), which the clock's breakpoint 5 ns before had prepared with short
  steps (note 32 saw the same with a digital oscillator). A clock whose falling edge,
  which the logic does not use, is a slow ramp saved 5 % of the Newton iterations.
- Fix: none kept; the benches keep the analog clock and trtol 1. The cost stays in the
  ci-budget row of `signoff/pending`.

## 41. The bias block's MOS capacitors were off transistors
- Failed: drawing the bias with the DAC pair showed that the eight MOS capacitors of
  logab_bias (XKP, XKF, XKN, XKI, XKA, XKC, XKH, XKB) had their drain on the line and
  their gate on the rail. The kit's port order is d g s b, so each was an off transistor
  and the line saw only junction and overlap capacitance. At slow_cold the cathodic
  pulse's code change kicked ndcas by -446 mV, ncas by -204 mV and vpb by -27 mV (pulse
  bench, every node saved).
- Cause: the gate and the drain were given in the wrong order when the capacitors were
  added.
- Fix: gate on the line, drain, source and bulk on the rail, so each capacitor is
  inverted as its comment says. The kicks fell to -86, -101 and -9 mV. The pulse
  bench's imbalance moved from 0.030 / 0.007 / 0.029 / 0.060 % to 0.037 / 0.011 / 0.038 /
  0.068 % (tt / slow_cold / slow_hot / fast_hot), the edge charge of both phases now
  including the larger bias lines' share (`signoff sim signoff/logab.toml pulse --corner
  tt,slow_cold,slow_hot,fast_hot --samples 0`, before and after).

## 42. The per-term bench stopped on a 100 ns input ramp
- Failed: `make datasheet` stopped in the per-term bench at every corner with "timestep
  too small", 20 ns into the cathodic enable's ramp, at irefp or inside the NMOS-side
  level shifter. The bench is not in the sign-off run, so CI did not show it.
- Cause: the bench drove the logic lines with 100 ns ramps. The level shifters' latches
  are made for logic edges, and a slow input holds a latch near its trip point, where
  the Newton iteration does not converge. Reltol 1e-4 mended three corners of four, and
  a 1 pF source capacitance at irefp none.
- Fix: 1 ns edges, as the logic gives. All four corners ran, and the bench's imbalance
  with every block real agrees with the pulse bench (-0.0367 % against 0.0366 % at tt).

## 43. The bias with the DAC pair and the switch drive drawn
- The bias block and the DAC pair are one cell, logab_dacbias (ip/logab_dacbias.sp,
  layout/logab_dacbias.py). The 2 x 15 units sit in two columns of 16 rows with a dummy
  row at each end; each row holds one DAC_A and one DAC_C unit and the sides swap from
  row to row, and the replica is in the middle row. The units' sources, the replica's
  and the array's ring form a Metal3 bus that reaches vss only at the vss pin.
  Its own configuration (signoff/logab_dacbias.toml) passes DRC, LVS, extraction and
  the DAC pair's full-scale ratio (0.0005 % at tt, 0.0014 % at fast_hot, limit 0.05 %).
  Nets routed one after another boxed each other in and four stayed open; the router
  now rips up and reroutes.
- The switch drive is drawn as logab_lvshift (layout/logab_lvshift.py): the NMOS with
  bulk on ret sit in an isolated p-well over nBuLay, every other well has its own ring.
  Its configuration (signoff/logab_lvshift.toml) passes DRC, LVS, extraction and the
  static current (4.4 to 5.3 nA, limit 10 nA). Extracted, the shifters are about
  2.3 times slower than the schematic (anod_off 95 against 41 ns at tt, 162 against
  67 ns at slow_cold), mostly from the wiring on the high-side latch nodes x and xb, and
  the make-before-break overlap grows to 54 ns at tt and 83 ns at slow_cold. The channel
  still simulates both blocks as schematics; the switch drive waits for a redraw that
  shortens x and xb.

## 44. The rails bench stopped at the short switch's turn-off
- Failed: in the clean-clone CI run of commit 1f81c7f the rails bench stopped at tt and
  fast_hot with "timestep too small" 25 ns after short_en fell (5 us), inside the short
  switch's high-side level shifter of the 1.5 V channel.
- Cause: the rails bench has no XSPICE device, so it ran at ngspice's default trtol of 7,
  where the co-simulated benches run at 1 (note 40). It had passed by the step sequence
  alone; the bias capacitors of note 41 changed that sequence.
- Fix: trtol 1 in the rails bench. All four corners ran (`signoff sim
  signoff/logab.toml rails --corner tt,slow_cold,slow_hot,fast_hot --samples 0`, 11.3
  CPU-minutes), fs_rail_change 0.38 to 0.42 %.

## 45. The channel simulates the drawn bias with the DAC pair
- The channel instantiates logab_dacbias (one cell for the bias and both DACs) and every
  bench of signoff/logab.toml simulates its extracted netlist with capacitance. The three
  estimated loads on ndac, ndcas and nhv are gone with the schematic instances.
- Failed first: the pulse bench's stress figures stopped on 88 nodes missing from the
  saved data. Netgen leaves the 28 source nets of the DAC units unnamed (net_...),
  because the units of a bit are interchangeable, and the saved node list is written
  from the schematic.
- Fix: layout/merge_fingers.py now serves any cell. It gives each unnamed net the
  schematic name of a net with the same devices on it, taking interchangeable nets in
  order, and merges the bias block's fingers as it does the core's. Magic's 261 devices
  become the schematic's 235, and meas/savelist.py saves the extracted spelling of
  x1.xdb's inner nets as it does for x1.xcore.
- The pulse at tt on this netlist (`signoff sim signoff/logab.toml pulse --corner tt
  --samples 0`) gave an imbalance of 0.0387 % against 0.0366 % on the schematics, in
  51 s of analysis as before (3,515 equations, 8,454 transient iterations).
- The raildrop bench's split vss leads (review R11) still use the schematics of the bias
  and the DACs, because the drawn cell has one vss pin. A third part now holds the drawn
  cell on its own lead, joined with the core's lead at a node that reaches the vss pin
  through the lead carrying the NMOS x10 return. That shared lead moves the imbalance by
  0.0002 % per ohm at tt and 0.0006 % at fast_hot, against 0.089 and 0.080 % per ohm
  with the schematic blocks split (`signoff sim signoff/logab.toml raildrop --corner
  tt,fast_hot --samples 0`). The cell's own bus resistance is extracted only with
  parasitics "rc", which the merge does not read yet.

## 46. A clock inside the bench top still stops after the bias fix
- Failed: note 40 traced the "timestep too small" stops to the kicks on the bias lines,
  which note 41 cut by a factor of two to five. The bench-top clock (Verilog delays, the
  analog clock source at 0 V) was tried again on mismatch samples 71 and 94 of the
  pulse bench at slow_cold, by hand on the sign-off run's deck. Both stopped at an
  output edge (55.005 us, then 155.005 us and 275.005 us at trtol 7) with a step of
  6.25e-19 s at node irefp. A reference source limited to its rail
  (5 uA x tanh(V/0.2 V)) in place of the ideal one stopped the same way.
- With the analog clock, `set xtrtol=7` now ran both samples (41.9 s of CPU against
  51.8 s at trtol 1 for sample 71, 6,277 against 8,559 transient iterations). It is not
  taken, because note 40's terms bench showed that trtol 7 moves a shifter's trip by
  about 20 ns with the step sequence. At 75 uA that is 0.02 % of a phase's charge, half
  the typical imbalance being measured.
- Cause: not found. The edge after a long step, with no clock breakpoint before it, does
  not converge at any step size.
- Fix: none kept. The ci-budget row keeps this as its fourth attempt.

## 47. The switch drive redrawn for speed, and the NMOS group lines' kicks
- Failed: extracted, the switch drive's shifters were about 2.3 times slower than the
  schematic (note 43). The latch nodes x and xb ran about 80 um through three routing
  channels (15 to 19 fF each), charged only by a weak 0.3/2 PMOS. The drivers' gate lines
  a, ab, cf and cbf added 86 to 120 fF, and a and ab sat on neighbouring tracks with
  18 fF between them while switching against each other.
- Fix: each level shifter is one tile whose latch is four PMOS-over-NMOS columns with x
  and xb on short Metal2 (3.0 to 3.3 fF). The driver rows are packed separately, and nets
  that switch against each other, or a gate line and a rail, never share neighbouring
  tracks. `signoff run signoff/logab_lvshift.toml` then gave anod_off 46.0 against
  42.0 ns (schematic) at tt and 76.2 against 68.1 ns at slow_cold, with every delay and
  overlap within 1.25 times the schematic's.
- Failed next: with the redrawn core (note 48) and the drawn switch drive in the channel,
  line_overshoot reached 59.2 mV at fast_hot on ndump2 (row 50 mV; `signoff sim
  signoff/logab.toml pulse --corner fast_hot,slow_hot --samples 0`).
- Cause: wiring couples each NMOS group's output line to the opposite dump line
  (ndump2 to nout1 5.8 fF in the switch drive, ndump2 to nout2 3.3 fF on the core's
  Metal4 tracks). Make before break lets the rising line kick the one still held on, and
  groups 1 and 2 have the weakest drivers and the smallest MIM capacitors.
- Fix: the drivers of NMOS groups 1 and 2 are sized for two units (k = 2), which doubles
  their drive and their capacitor. The same run at fast_hot gave 44.1 mV, now on nout3.

## 48. The core as two-dimensional common-centroid arrays
- Each x10 mirror's bottom units are single fingers in a three-row array with a ring of
  dummies, every range's output fingers centred on the input unit's
  (`tests/test_layout_centroid.py`). The fold is a cross-quad.
- Failed first: `signoff run signoff/logab_core.toml --only drc` gave 40 LU.a and 18 LU.b
  items, because with ties only on the guard rings the middle of the 80 to 116 um wide
  arrays was more than 20 um from a tie. Tap strips now run in both inner channels of
  each array and between the array and its switch row, and the DRC run was clean.
- Failed next: LVS reported "port vss lacks 17 sg13_hv_nmos body". The ring-to-spine vias
  were skipped wherever a Metal3 vertical shared their x at any y, so the ptap ring
  reached no vss metal. A via is now skipped only where a vertical crosses the ring, and
  LVS matched 69 devices and 26 ports.
- The rails are a ladder model (each segment carries every finger beyond it): 12 to
  22 Ohm a unit, mostly in the tap shared with the input unit, so rail_drop_ratio is
  0.0003 % at tt (`signoff sim signoff/logab.toml raildrop --corner tt --samples 0`;
  0.008 % with the star model). The core grew from 20,810 to 25,474 um2. The pulse at
  tt gave an imbalance of 0.036 % (0.037 % before).

## 49. A clock inside the logic with a marker line ahead of each output edge
- Tried for the CI budget: the tick clock made inside the bench top (no analog clock
  source), and a marker output of the top that toggles 1 ns before every change of the
  logic's outputs, so that its bridge's breakpoint prepares the output edge with short
  steps as the analog clock's ramp did. By hand on the pulse deck at slow_cold, mismatch
  samples 71 and 94 ran in 33.5 and 31.0 s of CPU against 51.8 s (1,785 against 2,473
  accepted time points), and the pulse and tick benches at tt gave 0.0390 % and
  0.331 % with every row met. With the marker 5 ns ahead, sample 71 stopped at its
  output edge as in note 46.
- Failed: the residual bench (10 us largest step) stopped at 25 us with "time reversal
  (2.5e-05->1.95e-05) in Icarus Shim VPI". d_cosim has no support for abandoning a time
  step: it runs the Verilog simulation up to each trial time, so a trial step that
  crosses an internal clock edge and is then rejected asks the Verilog simulation to go
  back. With the analog clock the edges are breakpoints, which no step crosses.
- Fix: none kept. Every co-simulated bench keeps the analog clock, and the ci-budget row
  keeps this as its fifth attempt.

## 50. The corner crossings of the specification
- `make crossings` runs each block's shortest bench outside CI (pulse, knee, lvshift,
  short, rangedc, raildrop, powerup) at ff, 70 C and 1.35 V, and with the 1.2 V rail at
  1.08 V (slow_cold) and 1.32 V (fast_hot). Slow and cold alone is the locked corner
  slow_cold, which the sign-off run covers. The short switch has no 1.2 V rail, so it
  runs at the first crossing only.
- Every row was met and no bench stopped (`make crossings` on the design of commit
  cad8932 with the balancing logic, reports/crossings.txt, about 30 CPU-minutes). The
  smallest margins were the knee at ff, 70 C and 1.35 V (215 mV, row 50 mV) and the
  switch-line overshoot with the logic rail at 1.32 V (44.1 mV, row 50 mV). The
  imbalance stayed between 0.015 and 0.069 %, and every range's full scale between 0.74
  and 3.12 % high.
- Passives against transistors was not run: the harness takes res, cap and hbt only
  from a corner, and the switch drive's MIM capacitors are the channel's only kit
  passives.

## 51. The planted edge fault ran with the unpatched sequencer
- Failed: in the clean-clone CI run of commit cad8932 the faults check missed
  gate_lines_to_rail. Its tick bench stopped at slow_cold with "timestep too small" at
  85.4 us, so spec:imbalance_tick_code1 gave no value there instead of failing.
- Cause: the fault patches the channel and the sequencer, but its entry had no build
  step, so the patched copy simulated the sequencer compiled before the patch. Only the
  channel's half of the slip was in the run, and that half alone stops at slow_cold. The
  same deck with the patched sequencer ran through (by hand on the sign-off's own deck).
- Fix: the fault's entry builds the co-simulation top (`make cosim-vvp`), and the patch
  follows the sequencer of the balancing logic. With it applied, the tick bench gave
  1.5e7 % at slow_cold and 8.2e5 % at tt on code 1 (`signoff sim signoff/logab.toml tick
  --corner slow_cold,tt --samples 0` on a patched copy).

## 52. The balancing logic and the register's phase limit
- Failed first: the phase limit written as two multipliers inside the register took
  synthesis to 3,308 cells and 36,428 um2, against about 1,400 cells before, and routing
  to 210 s (`bash flow/run_flow.sh build/hF/flow`). The register now compares the ticks
  against a table of the longest accepted phase at each range and code, worked out from
  ELECTRODE_LIMIT at elaboration: 2,178 cells and 27,679 um2 routed, routing in 129 s,
  setup slack 7,994 ns, hold slack 0.097 ns, no DRC or routed violation (`make seq
  FLOW_CORES=2`).
- Failed next: the flow's DRC ran KLayout on eight threads although the script asked for
  one process. The kit's deck takes its thread count from --density_thr, which defaults
  to the number of CPUs; the flow now passes --density_thr=1.
- Failed next: vvp stopped with a segmentation fault and no output on the first build of
  the RTL bench. The cause was not isolated; the bench's longest-phase function, written
  with case statements instead of two 16-entry array initialisers, runs (`make
  seq-bench`, failures = 0).
- The logic in mode 2 closes a loop in `benches/cosim/balance.sp` (`make cosim-smoke`),
  with a behavioural electrode whose anodic path is 5 % strong: five pulses took 4, 8, 7,
  8 and 7 corrections, the frame ends stayed between 1.50 and 1.75 mV, and bal_err
  stayed low.

## 53. The window comparator
- The comparator (ip/logab_comp.sp) has one continuous-time channel a threshold: a
  sg13_hv PMOS input pair of 1280 um2 a device on diode loads, with the threshold set
  by a current about a fortieth of the tail injected on one side, then a second pair into
  a mirror and a small switching stage into the latch that strobe closes. Both stages
  are held at balance through each correction tick and for about 2 us after strobe rises.
- Failed first: a first cut with sampled loads found no trip point at slow_cold, every
  decision reading "hi". The deck forced trapezoidal integration with a 50 ns largest
  step, under which the output latch flipped at each strobe fall; with the harness's gear
  integration the same netlist gave +/-1.98 mV. The sampled loads also could not fit the
  logic, because cmp_en and strobe rise together, so the load gates were never sampled
  before the first decision. The preamplifier became continuous-time.
- Failed next: after a 50 mV overload and the electrode's step into the quiet tick, the
  first-stage outputs carried 21 mV for several microseconds and a decision at 0.2 mV of
  overdrive failed at slow_cold. The equalizers above fixed it. A large switching device
  on the high-impedance node moved the trip points out by 0.5 to 1.8 mV; a 2.5 um2
  device at the balanced W/L did not.
- Failed next: the first stage needs about 5 us to power up at slow_cold, and with
  cmp_en rising with the break tick the first decision was wrong at 0.17 mV of
  overdrive. The logic now raises cmp_en at the start of the second phase's last tick
  (`make seq-bench`, failures = 0), and the bench times en that way. The 61 to 75 fC
  drawn at power-up then falls inside the phase current.
- Figures (`signoff sim signoff/logab.toml comp --corner tt,slow_cold,slow_hot,fast_hot
  --samples 0`): trip points +/-2.11, 1.98, 2.42 and 2.17 mV, kickback 0.29 to 0.41 fC,
  power 4.13 uW at tt, input noise about 23 to 28 uV rms (an estimate from `.noise`,
  10 Hz to 100 kHz). Mismatch at slow_cold, 100 samples: 96 ran, |mean| + 3 sigma
  0.84 mV (upper) and 0.97 mV (lower); samples 19, 24, 54 and 74 stopped with "timestep
  too small" at the latch's logic edges, which a MIM capacitor on the delay node, a
  NAND and inverter before the latch and 1 to 2 fF on the stacked nodes reduced from 27
  of 100.
