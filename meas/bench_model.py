"""The model bench: the channel's Verilog-A model fitted from block runs at its corner,
then against the transistor channel and over 600 frames.

A command bench (signoff/logab.toml, bench ``model``): signoff runs it once a corner
from the project's root, with SIGNOFF_CORNER, SIGNOFF_DIR (the run folder),
SIGNOFF_HEADER (the kit's models, options, .temp, vdd and vlogic) and SIGNOFF_NETLIST
(the cells, the core extracted) set, and the compiled model loaded into every ngspice
run ([spice] osdi). Nothing is read from the committed model/logab_channel_params.inc.

Runs (decks from benches/model/, written into the run folder):

  core         DC sweeps of the bias block and the core: each path's ratio and knee,
               the short switch's resistance, and each path's ratio at x5, x2 and x1
  dac          DC operating points of the bias block and both DACs, codes 0..15, each
               output held at its mirror input's voltage from the core run
  edges        one code-15 pulse of the channel with two-tick phases, logic lines from
               sources: the edges and the supply currents
  (fit)        model.fit.fit_corner, the card written to logab_channel_params.inc here
  compare      the sequencer (d_cosim) runs one cathodic-first pulse at code 15 (100 us
               phases, 20 us gap) and drives the transistor channel and the model side
               by side, each on its own electrode (10 kOhm + 0.1 uF from 0 V)
  drift        600 frames at 60 Hz of the model alone, driven by periodic
               piecewise-linear sources with the sequencer's timing (TICKS, checked
               against the compare run's sequencer): the fitted card, and the same with
               its anodic gain 5 % higher (the specification's mismatch limit)
  drift_tight  the same with reltol 1e-6, vntol 1 nV, abstol 1 fA (the simulator's error)
  range        one pulse of the model alone at each range (x10, x5, x2, x1), code 15, with
               the sequencer's timing from sources

Figures (charges integrated over each enable window widened by the pulse bench's guard,
meas.charge.phase_charges; frame ends as in meas.drift):

  charge_error_pct               the worse phase's |Q_model - Q_transistors| / Q_transistors
  charge_error_cath_pct, charge_error_anod_pct   each phase, signed
  qc_tr_nc, qa_tr_nc, qc_model_nc, qa_model_nc   the charges
  imbalance_tr_pct, imbalance_model_pct          |Qa - Qc| / Qc of each
  imbalance_tr_signed_pct, imbalance_model_signed_pct   (Qa - Qc) / Qc
  overhead_tr_uw, overhead_model_uw              supplies less |vss| x load, mid-cathodic
  drift_mv                       the worse of drift_fit_mv and drift_gain5_mv: the largest
                                 |V(0.1 uF)| at the 600 frame ends
  drift_growth_mv                the larger of growth_fit_mv, growth_gain5_mv: frame 600's
                                 end less frame 500's, in the direction of the drift
  drift_sim_error_mv             largest |frame-end difference| of drift and drift_tight
  vpulse_gain5_mv                the 5 % part's capacitor voltage after its last pulse
  resid5ms_gain5_mv              the same after 5 ms of shorting
  gain_c_R_pct, gain_a_R_pct     the fitted gain error of each path at range R (x10, x5,
                                 x2, x1)
  imbalance_model_R_pct          the model's own |Qa - Qc| / Qc at range R, range run
Every run must end cleanly and leave its data; anything else raises and nothing is printed.

The drift runs' waveforms (tens of MB) are reduced to drift_frames.dat (per frame: the
voltages after the pulse, after 5 ms of shorting and at the frame's end) and
drift_lastframe.dat (the last frame's waveform) for the plots, and then deleted
(LOGAB_KEEP_WAVES=1 keeps them).
"""

from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .bench_pulse import GUARD, middle_half
from .charge import imbalance_pct, imbalance_signed_pct, phase_charges
from .drift import collapse_equal_times, drift, frame_ends, growth, sample, sim_error
from .edges import high_windows
from .errors import MeasError
from .modelcard import PREFIX, card, format_card
from model import fit
from .power import overhead_power_uw
from .report import emit, run
from .wave import column, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
VVP = ROOT / "build" / "rtl" / "logab_cosim_top.vvp"

TICK = 10e-6          # s, one sequencer tick


def ticks(phase: int, gap: int) -> dict:
    """(rise, fall) of the sequencer's lines in ticks from the start of BBM0 (short_en
    falls) for t_phase and t_gap (rtl/logab_seq.sv), short_en low."""
    second = 1 + phase + gap
    return {"short_low": (0, second + phase + 1), "cc": (0, 1 + phase), "cath": (1, 1 + phase),
            "ca": (1 + phase, second + phase), "anod": (second, second + phase)}


TICKS = ticks(10, 2)
EDGE_TICKS = ticks(2, 2)
EDGE_T0 = 40e-6       # s: the edge run's lines move from here, after its idle window
EDGE_TAIL = 20e-6     # s run on after the edge run's BBM1
CORE_OUTPUTS = (["ratio_cath.dat", "knee_cath.dat", "ratio_anod.dat", "knee_anod.dat", "short.dat"]
                + [fit.ratio_file(p, r) for r in fit.RANGES if r != "x10" for p in fit.PATHS])
RANGE_T0 = 10e-6      # s: the range run's lines move from here
RANGE_TAIL = 20e-6    # s run on after the range run's BBM1
RANGE_TOL = 0.01      # each range's cathodic charge against x10's, relative to the card's
TIMING_TOL = 2e-9     # s: the co-simulated lines must sit at these offsets within this
FRAMES = 600
FRAME = 1.0 / 60.0    # s
T0 = 10e-6            # s: the first frame starts one tick into the drift run
GROWTH_FRAMES = 100
GAIN_LIMIT = 0.05     # the specification's mismatch limit on |Qa - Qc| / Qc
SHORT_WINDOW = 5e-3   # s
VCAP_T0_MAX = 1e-6    # V: every electrode must start at 0 V
TIGHT = ".option reltol=1e-6 vntol=1e-9 abstol=1e-15"
ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"no such command|unable to open|undefined parameter|unknown model|"
                    r"could not find a valid modelname|transient op|singular matrix|"
                    r"stepping failed|no convergence|dc solution failed|on non-existent node")
# In a DC sweep ngspice may meet a singular matrix at one point, then solve it by gmin
# stepping and go on; the sweep's data are then whole and the fit checks their span.
RECOVERED = re.compile(r"(?i)^\s*warning: singular matrix:")


# running ngspice

def fill(template: Path, fields: dict) -> str:
    text = template.read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@([A-Z0-9_]+)@", text)))
    if left:
        raise MeasError(f"{template}: fields left unfilled: {left}")
    return text


def ngspice(folder: Path, name: str, text: str, outputs: list[str],
            dc_sweep: bool = False) -> None:
    """Run deck NAME.sp in folder; its log is NAME.log. A non-zero exit, an error line
    in the log or a missing output raises; a DC sweep may carry recovered singular
    matrices."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    for out in outputs:
        (folder / out).unlink(missing_ok=True)
    deck.write_text(text)
    with log.open("w") as fh:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=fh,
                              stderr=subprocess.STDOUT, env=os.environ | {"OMP_NUM_THREADS": "1"})
    check_log(log.read_text(), done.returncode, log, dc_sweep)
    for out in outputs:
        if not (folder / out).is_file():
            raise MeasError(f"{name}: ngspice left no {out} (see {log})")


def check_log(text: str, returncode: int, log, dc_sweep: bool = False) -> None:
    if returncode != 0:
        raise MeasError(f"ngspice exited with {returncode} (see {log})")
    bad = [line.strip() for line in text.splitlines()
           if ERRORS.search(line) and not (dc_sweep and RECOVERED.search(line))]
    if bad:
        raise MeasError(f"ngspice: {bad[0][:160]} (see {log})")


# the pulse against the transistors

def line_windows(t, v, name: str) -> tuple[float, float]:
    wins = high_windows(t, v)
    if len(wins) != 1:
        raise MeasError(f"compare: {len(wins)} windows of {name}, expected 1")
    return wins[0]


def check_timing(t, d: dict) -> float:
    """The co-simulated lines against TICKS; returns the start of BBM0."""
    wins = high_windows(t, column(d, "short"), allow_high_at_start=True, allow_high_at_end=True)
    if len(wins) != 2:
        raise MeasError(f"compare: short_en has {len(wins)} high windows, expected 2")
    low = (wins[0][1], wins[1][0])
    found = {"short_low": low}
    for name in ("cc", "cath", "ca", "anod"):
        found[name] = line_windows(t, column(d, name), name)
    t_start = low[0]
    for name, (a, b) in TICKS.items():
        got = found[name]
        for edge, want in zip(got, (a, b)):
            if abs(edge - t_start - want * TICK) > TIMING_TOL:
                raise MeasError(f"compare: the sequencer's {name} line has an edge at "
                                f"{(edge - t_start) * 1e6:.4f} us after BBM0, the drift "
                                f"run's timing puts it at {want * TICK * 1e6:.1f} us")
    return t_start


def compare_figures(d: dict) -> dict:
    t = column(d, "time")
    check_timing(t, d)
    wc = line_windows(t, column(d, "cath"), "cath_en")
    wa = line_windows(t, column(d, "anod"), "anod_en")
    for name in ("vcaptr", "vcapm"):
        if abs(column(d, name)[0]) > VCAP_T0_MAX:
            raise MeasError(f"compare: {name} starts at {column(d, name)[0]:.3g} V, not 0 V")
    qc_t, qa_t = phase_charges(t, column(d, "itr"), wc, wa, GUARD)
    qc_m, qa_m = phase_charges(t, column(d, "imod"), wc, wa, GUARD)
    ec = (qc_m - qc_t) / qc_t * 100
    ea = (qa_m - qa_t) / qa_t * 100
    vdd = column(d, "vvdd")
    out = {
        "charge_error_pct": max(abs(ec), abs(ea)),
        "charge_error_cath_pct": ec, "charge_error_anod_pct": ea,
        "qc_tr_nc": qc_t * 1e9, "qa_tr_nc": qa_t * 1e9,
        "qc_model_nc": qc_m * 1e9, "qa_model_nc": qa_m * 1e9,
        "imbalance_tr_pct": imbalance_pct(qc_t, qa_t),
        "imbalance_model_pct": imbalance_pct(qc_m, qa_m),
        "imbalance_tr_signed_pct": imbalance_signed_pct(qc_t, qa_t),
        "imbalance_model_signed_pct": imbalance_signed_pct(qc_m, qa_m),
    }
    for tag, sfx, load in (("tr", "", "itr"), ("model", "m", "imod")):
        supplies = [(vdd, column(d, f"ivdd{sfx}")), (-vdd, column(d, f"ivss{sfx}")),
                    (column(d, "vvl"), column(d, f"ivl{sfx}"))]
        out[f"overhead_{tag}_uw"] = overhead_power_uw(t, supplies, column(d, load),
                                                      float(vdd[0]), middle_half(wc))
    return out


# the drift

def gain5_card(params: dict) -> dict:
    """The fitted card with the anodic path's gain 5 % higher."""
    p = dict(params)
    p["gain_a"] = (1.0 + params["gain_a"]) * (1.0 + GAIN_LIMIT) - 1.0
    return p


def tick_fields(timing: dict) -> dict:
    fields = {}
    for name, (a, b) in timing.items():
        key = "SHORT" if name == "short_low" else name.upper()
        fields[f"{key}_A"] = a
        fields[f"{key}_B"] = b
    return fields


def drift_fields(corner: str, params: dict, params_file: Path, out: str, options: str) -> dict:
    return {"HEADER": os.environ["SIGNOFF_HEADER"], "PARAMS": params_file,
            "CARD": PREFIX + corner, "CARD5": "logab_channel_gain5",
            "CARD5_TEXT": format_card("logab_channel_gain5", gain5_card(params)),
            "OPTIONS": options, "T0": f"{T0:.12g}",
            "TSTOP": f"{T0 + FRAMES * FRAME + TICK:.12g}", "OUT": out} | tick_fields(TICKS)


def frame_samples(t, v) -> dict:
    """Per frame: after the pulse (the capacitor holds between the anodic phase's end and
    short_en's rise), after SHORT_WINDOW of shorting, and at the frame's end."""
    starts = T0 + FRAME * np.arange(FRAMES)
    pulse_end = starts + 0.5 * (TICKS["anod"][1] + TICKS["short_low"][1]) * TICK
    shorted = starts + TICKS["short_low"][1] * TICK + SHORT_WINDOW
    return {"pulse": sample(t, v, pulse_end), "short5ms": sample(t, v, shorted),
            "end": sample(t, v, frame_ends(T0, FRAME, FRAMES))}


def drift_run(folder: Path, name: str, corner: str, params_file: Path, options: str) -> tuple:
    out = f"{name}.dat"
    params = card(params_file, corner)
    fields = drift_fields(corner, params, params_file, out, options)
    ngspice(folder, name, fill(DECKS / "drift.sp", fields), [out])
    raw = read_wrdata(folder / out, check_scale=False)
    t, v1, v2 = collapse_equal_times(column(raw, "time"), column(raw, "vc1"), column(raw, "vc2"))
    if t[-1] < T0 + FRAMES * FRAME:
        raise MeasError(f"{name}: the run ends at {t[-1]:.6g} s, before frame {FRAMES} ends")
    d = {"time": t, "vc1": v1, "vc2": v2}
    return t, {"fit": frame_samples(t, v1), "gain5": frame_samples(t, v2)}, d


def drift_figures(runs: dict, tight: dict) -> dict:
    out = {}
    for tag in ("fit", "gain5"):
        out[f"drift_{tag}_mv"] = drift(runs[tag]["end"]) * 1e3
        out[f"growth_{tag}_mv"] = growth(runs[tag]["end"], GROWTH_FRAMES) * 1e3
    out["drift_mv"] = max(out["drift_fit_mv"], out["drift_gain5_mv"])
    out["drift_growth_mv"] = max(out["growth_fit_mv"], out["growth_gain5_mv"])
    out["drift_sim_error_mv"] = max(sim_error(runs[tag]["end"], tight[tag]["end"])
                                    for tag in ("fit", "gain5")) * 1e3
    out["vpulse_gain5_mv"] = float(runs["gain5"]["pulse"][-1]) * 1e3
    out["resid5ms_gain5_mv"] = float(runs["gain5"]["short5ms"][-1]) * 1e3
    if not out["vpulse_gain5_mv"] > 0:
        raise MeasError("drift: the 5 % part ends its pulse at or below 0 V; its anodic "
                        "gain did not act")
    return out


def write_summary(folder: Path, runs: dict, t, d: dict) -> None:
    k = np.arange(1, FRAMES + 1)
    cols = [k] + [runs[tag][what] * 1e3 for tag in ("fit", "gain5")
                  for what in ("pulse", "short5ms", "end")]
    np.savetxt(folder / "drift_frames.dat", np.column_stack(cols), fmt="%.12g",
               header="frame vpulse_fit_mv v5ms_fit_mv vend_fit_mv "
                      "vpulse_gain5_mv v5ms_gain5_mv vend_gain5_mv", comments="")
    a, b = T0 + (FRAMES - 1) * FRAME, T0 + FRAMES * FRAME
    m = (t >= a) & (t <= b)
    np.savetxt(folder / "drift_lastframe.dat",
               np.column_stack([t[m] - a, column(d, "vc1")[m] * 1e3, column(d, "vc2")[m] * 1e3]),
               fmt="%.12g", header="t_s vcap_fit_mv vcap_gain5_mv", comments="")


# the ranges

def range_fields() -> dict:
    stop = RANGE_T0 + TICKS["short_low"][1] * TICK + RANGE_TAIL
    return {"T0": f"{RANGE_T0:.12g}", "TSTOP": f"{stop:.12g}", "OUT": "range.dat"} | tick_fields(TICKS)


def gain_figures(params: dict) -> dict:
    return {f"gain_{p}_{r}_pct": params[fit.gain_key(p, r)] * 100
            for r in fit.RANGES for p in fit.PATHS}


def range_figures(d: dict, params: dict) -> dict:
    """The model's own imbalance at each range; each range's cathodic charge must stand
    to x10's as the card's units and gains put it."""
    t = column(d, "time")
    wc = line_windows(t, column(d, "cath"), "cath_en")
    wa = line_windows(t, column(d, "anod"), "anod_en")
    charges = {r: phase_charges(t, column(d, f"i{u}"), wc, wa, GUARD)
               for r, u in fit.RANGES.items()}
    out = {}
    for r, u in fit.RANGES.items():
        qc, qa = charges[r]
        want = u / 10 * (1 + params[fit.gain_key("c", r)]) / (1 + params["gain_c"])
        got = qc / charges["x10"][0]
        if abs(got / want - 1) > RANGE_TOL:
            raise MeasError(f"range: the {r} channel's cathodic charge is {got:.4f} of x10's, "
                            f"its card puts it at {want:.4f}: its group lines did not act")
        out[f"imbalance_model_{r}_pct"] = imbalance_pct(qc, qa)
    return out


# block runs and fit

def dac_points(ratios: dict) -> str:
    """Control lines of the DAC run: each code's bits and held voltages, an operating
    point, one row of dac.dat."""
    held = {p: fit.held_voltages(ratios[p]) for p in ("a", "c")}
    lines = []
    for code in range(fit.CODES):
        lines += [f"alter vs{k} dc={(code >> k) & 1}" for k in range(4)]
        lines += [f"alter vha dc={held['a'][code]:.9g}", f"alter vhc dc={held['c'][code]:.9g}",
                  "op", f"let code = {code}", "let ia = -i(vha)", "let ic = -i(vhc)",
                  "let va = v(outa) - v(vss)", "let vc = v(outc) - v(vss)"]
        if code == 0:
            lines += ["set wr_vecnames", "wrdata dac.dat code ia ic va vc",
                      "unset wr_vecnames", "set appendwrite"]
        else:
            lines.append("wrdata dac.dat code ia ic va vc")
    return "\n".join(lines)


def edge_fields() -> dict:
    stop = EDGE_T0 + EDGE_TICKS["short_low"][1] * TICK + EDGE_TAIL
    return {"T0": f"{EDGE_T0:.12g}", "TSTOP": f"{stop:.12g}", "OUT": "edges.dat"} | tick_fields(EDGE_TICKS)


def block_runs(folder: Path, fields: dict) -> None:
    ngspice(folder, "core", fill(DECKS / "core.sp", fields), CORE_OUTPUTS, dc_sweep=True)
    ratios = {p: fit.ratio_run(folder, p) for p in ("a", "c")}
    idle = {f"IDLE_{p.upper()}": f"{fit.held_voltages(ratios[p])[0]:.9g}" for p in ("a", "c")}
    ngspice(folder, "dac", fill(DECKS / "dac.sp", fields | idle | {"POINTS": dac_points(ratios)}),
            ["dac.dat"])
    ngspice(folder, "edges", fill(DECKS / "edges.sp", fields | edge_fields()), ["edges.dat"])


# main

def figures(folder: Path, corner: str) -> dict:
    if not VVP.is_file():
        raise MeasError(f"{VVP}: not built (make cosim-vvp)")
    link = folder / "logab_cosim_top.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(VVP)
    fields = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"],
              "ROOT": ROOT}
    block_runs(folder, fields)
    params_file = fit.write_card(folder, fit.fit_corner(folder, corner))

    fields |= {"PARAMS": params_file, "CARD": PREFIX + corner}
    ngspice(folder, "compare", fill(DECKS / "compare.sp", fields), ["compare.dat"])
    figs = compare_figures(read_wrdata(folder / "compare.dat"))

    t, runs, d = drift_run(folder, "drift", corner, params_file, "")
    _, tight, dt = drift_run(folder, "drift_tight", corner, params_file, TIGHT)
    if column(dt, "time").size <= t.size:
        raise MeasError("drift_tight: no more points than the normal run: the tighter "
                        "options did not act")
    figs.update(drift_figures(runs, tight))

    ngspice(folder, "range", fill(DECKS / "range.sp", fields | range_fields()), ["range.dat"])
    params = card(params_file, corner)
    figs.update(gain_figures(params))
    figs.update(range_figures(read_wrdata(folder / "range.dat"), params))
    write_summary(folder, runs, t, d)
    if os.environ.get("LOGAB_KEEP_WAVES") != "1":
        for name in ("drift.dat", "drift_tight.dat"):
            (folder / name).unlink()
    return figs


def main() -> None:
    for key in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(key):
            raise MeasError(f"{key} is not set: the model bench runs under signoff")
    emit(figures(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"]))


if __name__ == "__main__":
    raise SystemExit(run(main))
