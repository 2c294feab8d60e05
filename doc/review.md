# LOGAB review table

The findings R1 to R9 of the plan's design review and R10 to R13 of the review of the
first cut (`shared/design-review.md`), each with the file and the command that shows it
closed, or the stage that will close it. "Figures"
are what the named run printed; the corner is given with each. Every command runs from
the repository root after `make cosim-vvp`.

| id | finding | where it is fixed | shown by | status |
|---|---|---|---|---|
| R1 | short switch polarity; NMOS x10 off line without a source | `ip/logab_channel.sp` (second stage: ona_b = LS(anod_en).outb and ona = LS(anod_en).out drive the PMOS x10's output and dump switches, onc = LS(cath_en).out and onc_b = LS(cath_en).outb the NMOS x10's, shortg = LS(short_en).outb) | `signoff sim signoff/logab.toml pulse --corner C --samples 0` and `... residual ...`: `short_i_cath_na`, `short_i_anod_na` (< 1 nA), `lv_vmax_settled_v` (<= 1.32 V), `hv_vmax_settled_v`, raw `lv_vmax_v`, `hv_vmax_v`; planted fault `tests/faults/onc_wrong_polarity.patch` (fails spec:imbalance) | wiring closed: short switch current <= 0.006 nA at all four corners, LV raw <= 1.277 V, settled <= 1.217 V (extracted core). HV: settled 3.300 V at fast_hot, the rail span (2 vdd); raw 3.548 V for under 20 ns on the cathodic level shifter's outb inverter (XLSC.XMBN, Vds, 14 ns after the cathodic edge; 3.347 V before the dump switches joined that line). Rule applied: the models do not check the cards' 3.0 V safe-operating values (SWSOA = 0); the kit's own I/O library runs sg13_hv from 3.0, 3.3 and 3.6 V rails (Liberty sg13g2_io_*_3p0V, _3p3V, _3p6V), so settled stress is held to the nominal 3.3 V rail and raw peaks lie under the 3.6 V characterised rail. Drain-to-bulk of the dump cascodes and of the output cascodes reaches about 2 vdd likewise (card VDB 1.6 V, not checked by the models; the kit's I/O drains swing 3.3 V over their bulk). Kept open in signoff/pending (review-R1-hv-edge-spikes) until the kit's process specification (no PDF reader here) confirms a transient rating |
| R2 | bridges referenced to ground | `benches/common/sequencer.inc`: every `adc_bridge` input and `dac_bridge` output is `%vd(line vss)`, out_low 0, out_high {vlogic} | pulse bench: `logic_low_max_v` = 0, `logic_high_min_v` = `logic_high_max_v` = 1.2 at all four corners | closed |
| R3 | systematic shares added to 2.2 % | per-term bench `benches/terms.sp`: fold, PMOS x10 and NMOS x10 each replaced by an ideal block (ideal mirrors gated by their output switch, ideal fold always on), codes leading their phase as the sequencer gives them | `signoff sim signoff/logab.toml terms --corner tt --samples 0 --schematic`: term_fold_pct -0.036, term_pmirror_pct +0.004, term_nmirror_pct -0.036, term_rest_pct +0.036, all -0.032 % | closed: every share is under 0.04 % at tt (first cut: 0.25, -0.30, 0.34 %); pulse imbalance_signed_pct -0.028 / +0.001 / -0.021 / -0.058 % (tt / slow_cold / slow_hot / fast_hot, extracted), under the plan's 1.2 %; mismatch below (R4) |
| R4 | mismatch sized at typical gm/Id; per-instance W/L draw | `ip/logab_dac.sp` (units 2u/24u, gm/Id about 10 at slow_cold), `ip/logab_bias.sp` (replica follows), `ip/logab_pmirror.sp` (units 30u/4.5u), `ip/logab_nmirror.sp` (units 20u/10u), both mirrors in strong inversion at the first cut's area (design notes 14, 17, 18) | `benches/mcterms.sp`: `signoff sim signoff/logab.toml mcterms --corner slow_cold --samples 100` (rows mcterm_*_sigma); `signoff sim signoff/logab.toml pulse --corner slow_cold --samples 100` (`make mc`) | closed: sigma DAC pair 0.229 %, fold 0.177 %, PMOS x10 0.285 %, NMOS x10 0.378 % (review budget 0.47 x sqrt 2, 0.35, 0.45, 0.55 %), root-sum-square 0.555 % beside the pulse bench's sigma 0.559 % under the same seeds' count (first cut: 0.99 % against 1.075 %); pulse under mismatch \|mean\| + 3 sigma = 1.70 % (mean +0.020 %, sigma 0.559 %) (first cut 3.70 %; stage target 2.5 %). The 1 % stretch stays unmet: design note 19 |
| R5 | worst compliance hot at the low rail | corner slow_hot in the lock; knee bench `benches/knee.sp` (code 15, elec swept rail to rail, 1 % knee and its margin to the full-scale swing I0 x (10 kOhm + 100 us / 0.1 uF)) | `signoff sim signoff/logab.toml knee --corner C --samples 0` (row knee_margin >= 50 mV) | closed: 1 % knees NMOS / PMOS 0.266..0.302 V / 0.232..0.268 V from their rails; margins 392 / 253 / 217 / 526 mV (tt / slow_cold / slow_hot / fast_hot, worse polarity); fs_change_pct 0.39..0.42 % |
| R6 | electrode start undefined | `.ic` 0 V on elec and the capacitor in `benches/common/supplies.inc` and every deck; sequencer holds short_en high in reset and idle | every bench prints `vcap_t0_uv` (0 at every run); the residual bench starts two electrodes at +/-3.75 mV | closed: `signoff sim signoff/logab.toml powerup --corner C --samples 0` starts the capacitor at +0.5 V (vcap_t0_mv = 500) with start at 8 ms; vcap_first_phase_mv 0.324 mV at slow_cold (row powerup_drain, +/-1 mV, at slow_cold where the switch is slowest; design note 10 tells the false pass the shunts mended). With the 10 kOhm tissue in series tau >= 1.0 ms, so an electrode left at 0.5 V needs about 7 ms of shorting after power-up (ln(500) tau) before the first pulse |
| R7 | codes straight from outside | `rtl/logab_seq.sv` latches code and times at start and drives ca/cc gated by each DAC's window (one state before its phase, and the phase); `rtl/logab_cfg.sv` refuses words whose phase charges differ | `sh tb/run_seq.sh` (seq bench, `failures = 0`): random code changes while busy, ca/cc change only while idle | closed in RTL; the transistor run with a code step between phases is not built (the sequencer makes that impossible) |
| R8 | source-rail drops invisible to C-only extraction | `layout/core_plan.py`: each mirror's input unit in the middle of its row, its source the Kelvin tap of the output group's rail; rails on 4.8 um Metal2; unit source resistances written to `benches/common/core_rails.inc` by `make layout` | `benches/raildrop.sp`: `signoff sim signoff/logab.toml raildrop --corner C --samples 0` (row rail_drop_ratio <= 0.1 %) | closed: ratio change PMOS x10 -0.006 %, fold +0.001 %, NMOS x10 -0.008 % at tt; largest 0.008 % at any corner |
| R9 | no good configuration after reset; wrapping counters | `rtl/logab_cfg.sv` reset word code 0, 10/2/500 ticks; `start` ignored until a good word is held; saturating counters in `rtl/logab_seq.sv` | `sh tb/run_seq.sh`: start right after reset, t_phase = 0, t_short = 0, largest values, start while busy; no enable high for more than t_phase ticks | closed in RTL |

## Review of the first cut (R10 to R13)

Extracted core unless said; commands from the repository root after `make cosim-vvp layout`.

| id | finding | where it is fixed | shown by | status |
|---|---|---|---|---|
| R10 | edge charge from the gate lines, code- and width-independent: 2.7 % at code 1 | gate lines never switched: output series switches XSO and dump switches XSD with a dump cascode XMD in `ip/logab_pmirror.sp`, `ip/logab_nmirror.sp`; no fold switch; each DAC runs from one tick before its phase (`rtl/logab_seq.sv`, `ip/logab_dac.sp`); design notes 8, 18, 21 | `signoff sim signoff/logab.toml linearity --corner C --samples 0` (imbalance_code_max_pct, row imbalance_every_code); `signoff sim signoff/logab.toml tick --corner C --samples 0` (rows imbalance_tick, imbalance_tick_code1); planted fault `tests/faults/gate_lines_to_rail.patch` (the first cut's edge put back) fails imbalance_tick_code1 | closed: every code (100 us phases) at most 0.052 / 0.038 / 0.064 / 0.087 %; one-tick phases 0.22 / 0.13 / 0.33 / 0.37 % (code 15) and 0.26 / 0.17 / 0.44 / 0.45 % (code 1) (tt / slow_cold / slow_hot / fast_hot, extracted; first cut 2.7 % at code 1 and about 2.9 % one-tick at tt) |
| R11 | DAC units near weak inversion sharing vss with the NMOS x10 return; DAC pair budget | DAC units 2u/24u (gm/Id about 10); integration rule in the header of `ip/logab_dac.sp` and in the README (replica beside the units, DAC_A and DAC_C interleaved, a local vss joined at one point away from the NMOS x10 return) | `signoff sim signoff/logab.toml raildrop --corner C --samples 0`: vss_sens_shared_pct_per_ohm; `signoff sim signoff/logab.toml mcterms --corner slow_cold --samples 100`: dac_pair_pct | closed: 0.089 %/Ohm at tt (0.077..0.096 over the corners; R11's estimate 0.13), the DAC's and bias's own leads under 0.02 %/Ohm; DAC pair sigma 0.229 % (first cut 0.70 %) |
| R12 | NMOS x10 knee near the full-scale swing at slow_hot | NMOS x10 units in strong inversion (20u/10u) under the wide-swing bias; knee bench | `signoff sim signoff/logab.toml knee --corner slow_hot --samples 0` | closed: NMOS margin 217 mV at slow_hot, the least of all corners (R12's hand estimate 30..60 mV was pessimistic) |
| R13 | 1.37 uA at code 0 at fast_hot (0.27 LSB); code 1 gave 6.33 uA | `ip/logab_dac.sp`: a DAC with every bit low is off (its OR of the bits drives the nsum clamp), and each unit steers its current to nsum or to an LV dump cascode, so an off bit's cascode sits at Vgs about -0.3 V (it leaked 8.8 nA at Vgs = 0); design note 15 | `signoff sim signoff/logab.toml linearity --corner C --samples 0`: i0_cathodic_na, i0_anodic_na, i0_max_lsb (row code0_current <= 0.1 LSB) | closed: code 0 at most 0.065 nA (fast_hot), code-1 step 5.03 uA at fast_hot, INL <= 0.004 LSB and DNL <= 0.0014 LSB at every corner |

## Stage 3: the model, the logic's flow, the link sagging, the datasheet

No review finding is open against stage 3; these are the issue's own checks, each with
the run that shows it. Commands from the repository root after `make osdi cosim-vvp
layout`; "the sign-off run" is `signoff run signoff/logab.toml` (SIGNOFF PASS, 33 of 33
rows, 4 of 4 planted faults caught, 2026-12-22).

| check | where it is built | shown by | status |
|---|---|---|---|
| the model against the transistors, full-scale charge (model_charge <= 2 %) | `model/logab_channel.va`, `model/fit.py`, `model/logab_channel_params.inc` (generated by `make model`), `meas/bench_model.py` | the sign-off run, model bench: charge_error_pct | met: 0.013 / 0.013 / 0.020 / 0.015 % (tt / slow_cold / slow_hot / fast_hot, extracted core) |
| 600 frames at 60 Hz (model_drift <= 1 mV; project row model_drift_growth) | `benches/model/drift.sp`, `meas/drift.py` | the sign-off run, model bench: drift_mv, drift_growth_mv | met: at most 1.13e-6 mV (slow_cold); growth over the last 100 frames at most 1.4e-11 mV |
| the logic's timing and DRC (flow_setup_slack, flow_hold_slack >= 0; flow_drc = 0) | `flow/config.mk`, `flow/run_flow.sh`, `flow/sta.tcl`, `flow/logab_logic.sdc` | the sign-off run, flow bench (also `make seq`) | met: setup 7,995 ns, hold 0.098 ns (fast corner), 0 DRC violations; 1,586 cells, 1.22 uW at 100 kHz |
| the balance with the link sagging (project row sag_imbalance <= 3 %) | `benches/sag.sp`, `meas/bench_sag.py` | the sign-off run, sag bench | met: 0.422 / 0.421 / 0.405 / 0.423 % |
| the error budget adds up (datasheet) | `meas/datasheet.py` | `make datasheet` (doc/datasheet.md section 1) | code 15: terms within 0.001 % of the measured pulse at every corner; random 0.555 % (terms) against 0.559 % (pulse Monte Carlo). Code 1 under mismatch: predicted sigma 1.59 %, no transistor Monte Carlo run at code 1 (the specification binds code 15) |
