# LOGAB review table

The findings R1 to R9 of the plan's design review (`shared/design-review.md`), each with
the file and the command that shows it closed, or the stage that will close it. "Figures"
are what the named run printed; the corner is given with each. Every command runs from
the repository root after `make cosim-vvp`.

| id | finding | where it is fixed | shown by | status |
|---|---|---|---|---|
| R1 | short switch polarity; NMOS x10 off line without a source | `ip/logab_channel.sp` (offa_b = LS(anod_en).out, offc_b = LS(cath_en).out, offn = LS(cath_en).outb, shortg = LS(short_en).outb), `ip/logab_nmirror.sp` (XMNOFF, sg13_hv) | `signoff sim signoff/logab.toml pulse --corner C --samples 0` and `... residual ...`: `short_i_cath_na`, `short_i_anod_na` (< 1 nA), `lv_vmax_settled_v` (<= 1.32 V), `hv_vmax_settled_v` (<= 3.3 V); raw maxima `lv_vmax_v`, `hv_vmax_v` include edge spikes under 20 ns | short switch current closed at all four corners (0.025..0.036 nA); LV closed (raw <= 1.28 V, settled <= 1.26 V); HV settled 3.0001 V at tt and 3.3001 V at fast_hot, where the rails themselves are 3.30 V apart (an off device across both rails); raw HV spikes to 3.347 V for under 20 ns at fast_hot edges: open, listed in signoff/pending |
| R2 | bridges referenced to ground | `benches/common/sequencer.inc`: every `adc_bridge` input and `dac_bridge` output is `%vd(line vss)`, out_low 0, out_high {vlogic} | pulse bench: `logic_low_max_v` = 0, `logic_high_min_v` = `logic_high_max_v` = 1.2 at all four corners | closed |
| R3 | systematic shares added to 2.2 % | re-split in the plan; the per-term bench replaces fold, PMOS x10 and NMOS x10 in turn by ideal current-controlled blocks | `signoff sim signoff/logab.toml terms --corner C --samples 0`: term_fold_pct / term_pmirror_pct / term_nmirror_pct / term_rest_pct = 0.248 / -0.301 / 0.343 / -0.002 % (tt), 0.259 / -0.316 / 0.385 / -0.010 % (slow_cold), 0.264 / -0.309 / 0.365 / -0.004 % (slow_hot), 0.233 / -0.265 / 0.299 / 0.018 % (fast_hot). The flat-top currents agree within about 0.02 %: the shares are edge charge (gate lines charged by the 7.5 uA inputs), not ratio error, so they cannot be read against the plan's ratio budget one for one. Pulse: imbalance_signed_pct 0.290 / 0.320 / 0.317 / 0.286 % (<= 1.2 %); `signoff run`: mismatch \|mean\| + 3 sigma 3.70 % at slow_cold (plan target 4 %) | closed for the typical part and the corners; edge_diff_pct (anodic less cathodic edge loss, pulse bench) is -0.30 % at tt and -0.31 % at slow_cold and slow_hot, at the plan's 0.3 % budget |
| R4 | mismatch sized at typical gm/Id; per-instance W/L draw | unit areas from the plan, units >= 2 um wide, the 15 DAC units and the 11 units of each x10 mirror as separate instances (`ip/logab_dac.sp`, `ip/logab_pmirror.sp`, `ip/logab_nmirror.sp`) | per-block MC bench (DAC_A/DAC_C full scale, fold, PMOS and NMOS ratios per sample) | not built yet: next stage (corners and mismatch); `make mc` gives the total |
| R5 | worst compliance hot at the low rail | corner slow_hot in the lock; wide-swing cascodes biased from `ip/logab_bias.sp` | knee sweep bench (elec swept at code 15) | not built yet as a bench: next stage; the rails bench at slow_hot and fast_hot gives `fs_change_pct` <= 0.44 % |
| R6 | electrode start undefined | `.ic` 0 V on elec and the capacitor in `benches/common/supplies.inc` and every deck; sequencer holds short_en high in reset and idle | every bench prints `vcap_t0_uv` (0 at every run); the residual bench starts two electrodes at +/-3.75 mV | closed: `signoff sim signoff/logab.toml powerup --corner C --samples 0` starts the capacitor at +0.5 V (vcap_t0_mv = 500) with start at 8 ms; vcap_first_phase_mv = 0.234 (tt), 0.324 (slow_cold), 0.306 (slow_hot), 0.210 (fast_hot). With the 10 kOhm tissue in series tau >= 1.0 ms, so an electrode left at 0.5 V needs about 7 ms of shorting after power-up (ln(500) tau) before the first pulse |
| R7 | codes straight from outside | `rtl/logab_seq.sv` latches code and times at start and drives ca/cc gated by the phase; `rtl/logab_cfg.sv` refuses words whose phase charges differ | `sh tb/run_seq.sh` (seq bench, `failures = 0`): random code changes while busy, ca/cc change only while idle | closed in RTL; the transistor run with a code step between phases is not built (the sequencer makes that impossible) |
| R8 | source-rail drops invisible to C-only extraction | layout stage | DC ratio bench with the layout's rail resistors | not built yet (layout) |
| R9 | no good configuration after reset; wrapping counters | `rtl/logab_cfg.sv` reset word code 0, 10/2/500 ticks; `start` ignored until a good word is held; saturating counters in `rtl/logab_seq.sv` | `sh tb/run_seq.sh`: start right after reset, t_phase = 0, t_short = 0, largest values, start while busy; no enable high for more than t_phase ticks | closed in RTL |
