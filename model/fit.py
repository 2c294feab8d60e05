"""Fit of the channel's Verilog-A model (model/logab_channel.va) to block runs.

    python3 -m model.fit RUNS OUT [--corners tt,slow_cold,slow_hot,fast_hot]

The model bench (meas/bench_model.py) runs the blocks at its corner and fits them with
``fit_corner``; RUNS holds its run folders, one a corner (RUNS/CORNER, the spec/model
folder of ``signoff sim signoff/logab.toml model``). The command fits each corner again
from the same runs, checks the result against the card the bench wrote, and writes OUT
(model/logab_channel_params.inc), one .model card a corner.

Sources of the parameters (path p: c cathodic, a anodic; currents positive):

  core.sp, DC sweeps of the bias block and the extracted core, elec held by a source
    ratio_p.dat   the path's ratio I_out / I_in at elec = 0, input swept 0.25..7.75 uA
    ratio_p_R.dat the same at range R (x5, x2, x1), the groups outside the range with
                  their output and dump switches both off
    knee_p.dat    lambda_p, vk_p, nk_p: elec swept from the rail at 7.5 uA input;
                  lambda from the slope of I / I(elec = 0) against the headroom h over
                  [max(h0 - 0.9 V, 2 h_1%), h0 + 0.1 V], then the knee by least squares
                  of I0 (1 + lambda (h - h0)) tanh((h/vk)^nk)^(1/nk) on the points at or
                  above KNEE_FIT x I0
    short.dat     ron = 0.1 V / (I(+50 mV) - I(-50 mV)) of the short switch
  dac.sp, DC operating points of the bias block and both DACs, codes 0..15, each output
  held at its mirror input's voltage
    gain_p        LSB_p / lsb - 1, LSB_p the slope through the origin of
                  I_dac(code) x ratio_p(I_dac(code)) over codes 1..15
    gain_p_R      LSB_p,R / (lsb u / 10) - 1 at range R with u output units (5, 2, 1),
                  LSB_p,R the same slope through ratio_p_R
  edges.sp, one pulse of the whole channel at code 15 with two-tick phases
    tau_p         (t90 - t10) / ln 9 of the turn-on
    ton_p         the current's 50 % point after the enable's, less tau ln 2
    toff_p        ton - E_p / I_p, E_p the path's edge charge (ideal less delivered),
                  since the model's edges lose I (ton - toff); both kept >= T_MIN
    iq, iql       vdd and vddl current in idle (the 5 uA reference taken out of vdd's)
    kin_c         extra vdd current per output ampere mid-cathodic (DAC_C and the fold)
    kin_a         extra vdd current per output ampere mid-anodic, load excluded (DAC_A)
    r_iref        (V(iref) - V(vss)) / 5 uA in idle

Not fitted: lsb (the design's 5 uA), iref_nom (the benches' 5 uA), tg (1 us, the gate
line's lag: short against the one-tick lead, long against the edges), wlogic.
"""

from __future__ import annotations

import argparse
import math
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from meas.bench_pulse import GUARD, middle_half
from meas.charge import edge_charge, flat_top, window_mean
from meas.edges import phase_windows
from meas.errors import MeasError
from meas.modelcard import PREFIX, format_card, read_cards
from meas.wave import column, read_wrdata, scale

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
PATHS = {"c": "cath", "a": "anod"}
RANGES = {"x10": 10, "x5": 5, "x2": 2, "x1": 1}   # output units on
CARD_FILE = "logab_channel_params.inc"

LSB = 5e-6          # A: the design's LSB at the output (0.5 uA DAC unit x 10)
DAC_UNIT = 0.5e-6   # A: the design's DAC LSB
I_REF = 5e-6        # A: the benches' reference (benches/common/supplies.inc)
CODES = 16
KNEE_FIT = 0.8      # fit the knee on the points at or above this share of I0
SHORT_STEP = 0.05   # V each side of the return for ron
T_MIN = 0.1e-9      # s: least delay the model takes
TG = 1e-6           # s: gate line lag (not fitted)
IDLE = (10e-6, 35e-6)   # s: idle window of the edge run, before its first line moves
REL_CHECK = 1e-6    # the refit must give the bench's card to this
GAIN_SPAN = 0.25    # a range's gain error past this means its groups did not switch as set


@dataclass
class CornerFit:
    corner: str
    params: dict = field(default_factory=dict)
    quality: dict = field(default_factory=dict)


# model functions (the same equations as model/logab_channel.va)

def knee(h, vk: float, nk: float):
    """tanh((h / vk)^nk)^(1 / nk) on the smooth positive part of h (1 mV)."""
    h = np.asarray(h, dtype=float)
    hp = 0.5 * (h + np.sqrt(h * h + 1e-6))
    return np.tanh((hp / vk) ** nk) ** (1.0 / nk)


def shape(h, h0: float, lam: float, vk: float, nk: float):
    """Output current against headroom, relative to code x LSB x (1 + gain)."""
    return (1.0 + lam * (np.asarray(h, dtype=float) - h0)) * knee(h, vk, nk)


# knee

def first_above(h: np.ndarray, i: np.ndarray, level) -> float:
    """Least headroom from which i stays at or above level (h rising); interpolated."""
    d = i - np.broadcast_to(np.asarray(level, dtype=float), i.shape)
    if d[-1] < 0:
        raise MeasError("fit: the current ends below the level looked for")
    below = np.flatnonzero(d < 0)
    if below.size == 0:
        raise MeasError("fit: the current is above the level over the whole sweep")
    k = int(below[-1]) + 1
    f = -d[k - 1] / (d[k] - d[k - 1])
    return float(h[k - 1] + f * (h[k] - h[k - 1]))


def fit_knee(h, i, h0: float) -> dict:
    """lambda, vk, nk of one output against its headroom h (any order), rail at h0."""
    h = np.asarray(h, dtype=float)
    i = np.asarray(i, dtype=float)
    o = np.argsort(h)
    h, i = h[o], i[o]
    if h[0] > 0.05 or h[-1] < h0 + 0.1:
        raise MeasError(f"fit: the knee sweep covers {h[0]:.3g}..{h[-1]:.3g} V of "
                        f"headroom, not 0..{h0 + 0.1:.3g} V")
    i0 = float(np.interp(h0, h, i))
    if i0 <= 0:
        raise MeasError(f"fit: no output current at elec = 0 ({i0:g} A)")
    h1 = first_above(h, i, 0.99 * i0)
    lo = max(h0 - 0.9, 2.0 * h1)
    op = (h >= lo) & (h <= h0 + 0.1)
    if op.sum() < 20:
        raise MeasError(f"fit: {op.sum()} points in the operating range {lo:.3g}..{h0 + 0.1:.3g} V")
    lam = float(np.polyfit(h[op] - h0, i[op] / i0, 1)[0])
    base = i0 * (1.0 + lam * (h - h0))
    m = (i >= KNEE_FIT * base) & (h <= h0)

    def residual(p):
        return (base[m] * knee(h[m], p[0], p[1]) - i[m]) / i0

    r = least_squares(residual, [0.13, 1.3], bounds=([1e-3, 1.0], [1.0, 10.0]))
    if not r.success:
        raise MeasError(f"fit: knee least squares failed: {r.message}")
    vk, nk = (float(x) for x in r.x)
    model = base * knee(h, vk, nk)
    err_op = float(np.max(np.abs(model[op] - i[op])) / i0)
    model0 = float(np.interp(h0, h, model))
    return {
        "i0": i0, "lambda": lam, "vk": vk, "nk": nk,
        "knee1_v": h1, "knee1_model_v": first_above(h, model, 0.99 * model0),
        "knee50_v": first_above(h, i, 0.5 * base),
        "knee50_model_v": first_above(h, model, 0.5 * base),
        "op_err_pct": err_op * 100,
    }


def sweep(folder: Path, name: str) -> dict:
    return read_wrdata(folder / name, check_scale=False)


def path_current(iout, path: str) -> np.ndarray:
    """The path's output current, positive: the cathodic path sinks from elec."""
    iout = np.asarray(iout, dtype=float)
    return -iout if path == "c" else iout


# core runs

def ratio_file(path: str, rng: str = "x10") -> str:
    if rng not in RANGES:
        raise MeasError(f"fit: no range {rng!r}")
    return f"ratio_{PATHS[path]}.dat" if rng == "x10" else f"ratio_{PATHS[path]}_{rng}.dat"


def gain_key(path: str, rng: str = "x10") -> str:
    """The card's parameter: gain_c, gain_a at x10, gain_c_x5 .. gain_a_x1 below."""
    if rng not in RANGES:
        raise MeasError(f"fit: no range {rng!r}")
    return f"gain_{path}" if rng == "x10" else f"gain_{path}_{rng}"


def ratio_run(folder: Path, path: str, rng: str = "x10") -> dict:
    """Input current, output current and input voltage of one path's ratio sweep."""
    name = ratio_file(path, rng)
    d = sweep(folder, name)
    i_in = scale(d)
    i_out = path_current(column(d, "iout"), path)
    if i_in.size < 4 or np.any(np.diff(i_in) <= 0) or i_in[0] <= 0:
        raise MeasError(f"fit: {name}: the input sweep does not rise from above 0")
    if np.any(i_out <= 0):
        raise MeasError(f"fit: {name}: the output current has the wrong sign")
    return {"i_in": i_in, "i_out": i_out, "v_in": column(d, "vin")}


def ratio_at(ratio: dict, i_in) -> np.ndarray:
    i_in = np.asarray(i_in, dtype=float)
    lo, hi = ratio["i_in"][0], ratio["i_in"][-1]
    if np.any(i_in < lo) or np.any(i_in > hi):
        raise MeasError(f"fit: input current outside the ratio sweep ({lo:g}..{hi:g} A)")
    return np.interp(i_in, ratio["i_in"], ratio["i_out"] / ratio["i_in"])


def knee_run(folder: Path, path: str) -> dict:
    name = f"knee_{PATHS[path]}.dat"
    d = sweep(folder, name)
    v = column(d, "velec")
    vr = column(d, "vrail")
    if np.ptp(vr) > 1e-9:
        raise MeasError(f"fit: {name}: the rail moved during the sweep")
    vrail = float(vr[0])
    h = v + vrail if path == "c" else vrail - v
    out = fit_knee(h, path_current(column(d, "iout"), path), vrail)
    out["vrail"] = vrail
    return out


def short_run(folder: Path) -> float:
    d = sweep(folder, "short.dat")
    v = column(d, "velec")
    i = -column(d, "iout")
    points = []
    for target in (SHORT_STEP, -SHORT_STEP):
        k = np.flatnonzero(np.abs(v - target) < 1e-6)
        if k.size != 1:
            raise MeasError(f"fit: short.dat has {k.size} points at elec = {target:+g} V")
        points.append(float(i[k[0]]))
    ron = 2 * SHORT_STEP / (points[0] - points[1])
    if not (math.isfinite(ron) and ron > 0):
        raise MeasError(f"fit: short switch resistance {ron!r} Ohm")
    return ron


# DAC run

def dac_run(folder: Path) -> dict:
    d = sweep(folder, "dac.dat")
    code = column(d, "code")
    if code.size != CODES or np.any(np.abs(code - np.arange(CODES)) > 1e-9):
        raise MeasError(f"fit: dac.dat holds codes {list(code)}, expected 0..{CODES - 1}")
    return {"a": column(d, "ia"), "c": column(d, "ic")}


def held_voltages(ratio: dict) -> np.ndarray:
    """The input voltage of a mirror at each code's design current (code 0 at the
    sweep's lowest point), where the DAC run holds that DAC's output."""
    i = np.maximum(np.arange(CODES) * DAC_UNIT, ratio["i_in"][0])
    return np.interp(i, ratio["i_in"], ratio["v_in"])


def fit_gain(i_dac, ratio: dict, units: int = 10) -> dict:
    """LSB of one path: the DAC's code currents through the mirror's ratio, with units
    of the mirror's ten output units on."""
    i_dac = np.asarray(i_dac, dtype=float)
    if i_dac.shape != (CODES,):
        raise MeasError(f"fit: {i_dac.size} DAC currents, expected {CODES}")
    k = np.arange(1, CODES)
    if np.any(i_dac[1:] <= 0):
        raise MeasError("fit: a DAC sinks no current at a code above 0")
    i_out = i_dac[1:] * ratio_at(ratio, i_dac[1:])
    slope = float(np.sum(k * i_out) / np.sum(k * k))
    dac_lsb = float(np.sum(k * i_dac[1:]) / np.sum(k * k))
    return {"lsb": slope, "gain": slope / (LSB * units / 10) - 1.0, "dac_lsb": dac_lsb,
            "ratio_fs": float(ratio_at(ratio, i_dac[-1])), "full_scale": float(i_out[-1]),
            "i0": float(i_dac[0] * ratio["i_out"][0] / ratio["i_in"][0]),
            "code_err_pct": float(np.max(np.abs(i_out - slope * k)) / (15 * slope) * 100)}


# edge run

def crossing_after(t, x, t_start: float, level: float, rising: bool) -> float:
    """First time after t_start where x crosses level (upwards if rising); interpolated."""
    k0 = int(np.searchsorted(t, t_start, side="right"))
    seg = x[k0:] >= level if rising else x[k0:] <= level
    hits = np.flatnonzero(seg)
    if hits.size == 0:
        raise MeasError(f"fit: no crossing of {level:g} after {t_start:g} s")
    k = k0 + int(hits[0])
    if k == 0:
        return float(t[0])
    t0, t1, x0, x1 = t[k - 1], t[k], x[k - 1], x[k]
    return float(t0 + (level - x0) * (t1 - t0) / (x1 - x0)) if x1 != x0 else float(t1)


def fit_edge(t, x, window) -> dict:
    """Edge of one path: x is the path's current, positive in its phase."""
    t_r, t_f = window
    i_flat = flat_top(t, x, window)
    if i_flat <= 0:
        raise MeasError("fit: no current in the phase")
    t50_on = crossing_after(t, x, t_r, 0.5 * i_flat, True) - t_r
    t10 = crossing_after(t, x, t_r, 0.1 * i_flat, True)
    t90 = crossing_after(t, x, t_r, 0.9 * i_flat, True)
    t50_off = crossing_after(t, x, t_f, 0.5 * i_flat, False) - t_f
    tau = (t90 - t10) / math.log(9.0)
    e = edge_charge(t, x, window, guard=GUARD) * i_flat * (t_f - t_r)   # C, lost
    ton = t50_on - tau * math.log(2.0)
    toff = ton - e / i_flat
    if toff < T_MIN:
        toff = T_MIN
        ton = T_MIN + e / i_flat
    if ton < T_MIN:
        ton = T_MIN
        toff = T_MIN - e / i_flat
    return {"ton": ton, "toff": toff, "tau": tau, "t50_on": t50_on,
            "t50_off": t50_off, "edge_pc": e * 1e12, "i_flat": i_flat}


def edges_run(folder: Path) -> dict:
    d = sweep(folder, "edges.dat")
    t = column(d, "time")
    if np.any(np.diff(t) <= 0):
        raise MeasError("fit: edges.dat: time does not rise")
    i = column(d, "iload")
    wc, wa = phase_windows(t, d, "fit: edge run")
    edge_c = fit_edge(t, -i, wc)
    edge_a = fit_edge(t, i, wa)
    if not (t[0] <= IDLE[0] and wc[0] > IDLE[1] + 4e-6):
        raise MeasError(f"fit: the edge run has no idle window at "
                        f"{IDLE[0] * 1e6:g}..{IDLE[1] * 1e6:g} us")
    ivdd = -column(d, "ivdd")
    idle_vdd = window_mean(t, ivdd, *IDLE)
    mid_c = window_mean(t, ivdd, *middle_half(wc))
    mid_a = window_mean(t, ivdd, *middle_half(wa))
    return {
        "edge": {"c": edge_c, "a": edge_a},
        "iq": idle_vdd - I_REF,
        "iql": window_mean(t, -column(d, "ivl"), *IDLE),
        "kin_c": (mid_c - idle_vdd) / edge_c["i_flat"],
        "kin_a": (mid_a - idle_vdd - edge_a["i_flat"]) / edge_a["i_flat"],
        "r_iref": window_mean(t, column(d, "viref"), *IDLE) / I_REF,
    }


# one corner

def fit_corner(folder: Path, corner: str) -> CornerFit:
    if not folder.is_dir():
        raise MeasError(f"fit: no run folder {folder} (corner {corner})")
    ratios = {(p, r): ratio_run(folder, p, r) for r in RANGES for p in PATHS}
    knees = {p: knee_run(folder, p) for p in PATHS}
    dac = dac_run(folder)
    range_gains = {(p, r): fit_gain(dac[p], ratios[p, r], u)
                   for r, u in RANGES.items() for p in PATHS}
    gains = {p: range_gains[p, "x10"] for p in PATHS}
    ron = short_run(folder)
    run = edges_run(folder)
    ec, ea = run["edge"]["c"], run["edge"]["a"]
    kc, ka = knees["c"], knees["a"]
    params = {
        "lsb": LSB, "gain_c": gains["c"]["gain"], "gain_a": gains["a"]["gain"],
        **{gain_key(p, r): range_gains[p, r]["gain"] for r in RANGES if r != "x10"
           for p in PATHS},
        "iref_nom": I_REF, "r_iref": run["r_iref"],
        "vk_c": kc["vk"], "nk_c": kc["nk"], "lambda_c": kc["lambda"],
        "vk_a": ka["vk"], "nk_a": ka["nk"], "lambda_a": ka["lambda"],
        "ton_c": ec["ton"], "toff_c": ec["toff"], "tau_c": ec["tau"],
        "ton_a": ea["ton"], "toff_a": ea["toff"], "tau_a": ea["tau"],
        "tg": TG, "ron": ron,
        "iq": run["iq"], "iql": run["iql"], "kin_c": run["kin_c"], "kin_a": run["kin_a"],
    }
    # against x10's own gain, so that a slip in the circuit still reaches the model
    for r in list(RANGES)[1:]:
        for p in PATHS:
            key = gain_key(p, r)
            step = params[key] - params[gain_key(p, "x10")]
            if abs(step) > GAIN_SPAN:
                raise MeasError(f"fit: {corner}: {key} is {step * 100:.4g} % from x10's: the "
                                f"{r} sweep does not have {RANGES[r]} output units on")
    for key in ("iq", "iql", "kin_c", "kin_a"):
        if params[key] < 0:
            raise MeasError(f"fit: {corner}: {key} = {params[key]:g} is negative")
    gc, ga = gains["c"], gains["a"]
    quality = {
        "full scale at elec = 0, cathodic / anodic (uA)":
            f"{gc['full_scale'] * 1e6:.3f} / {ga['full_scale'] * 1e6:.3f}",
        "DAC_C / DAC_A LSB (nA)": f"{gc['dac_lsb'] * 1e9:.3f} / {ga['dac_lsb'] * 1e9:.3f}",
        "ratio at full scale, fold and NMOS x10 / PMOS x10":
            f"{gc['ratio_fs']:.5f} / {ga['ratio_fs']:.5f}",
        "largest code error of the linear fit, codes 1..15 (% of full scale), c / a":
            f"{gc['code_err_pct']:.4f} / {ga['code_err_pct']:.4f}",
        "full scale at elec = 0 at x5 / x2 / x1 (uA), c; a":
            "; ".join(" / ".join(f"{range_gains[p, r]['full_scale'] * 1e6:.3f}"
                                 for r in ("x5", "x2", "x1")) for p in PATHS),
        "gain at x10 / x5 / x2 / x1 (%), c; a":
            "; ".join(" / ".join(f"{range_gains[p, r]['gain'] * 100:.3f}" for r in RANGES)
                      for p in PATHS),
        "1 % knee NMOS x10 / PMOS x10, transistors (V)":
            f"{kc['knee1_v']:.3f} / {ka['knee1_v']:.3f}",
        "1 % knee NMOS x10 / PMOS x10, model (V)":
            f"{kc['knee1_model_v']:.3f} / {ka['knee1_model_v']:.3f}",
        "50 % knee, transistors / model (V), c; a":
            f"{kc['knee50_v']:.3f} / {kc['knee50_model_v']:.3f}; "
            f"{ka['knee50_v']:.3f} / {ka['knee50_model_v']:.3f}",
        "largest DC error over the operating headroom (% of I0), c / a":
            f"{kc['op_err_pct']:.4f} / {ka['op_err_pct']:.4f}",
        "edge charge at code 15, c / a (pC, positive: lost)":
            f"{ec['edge_pc']:.3f} / {ea['edge_pc']:.3f}",
        "50 % delays on / off, transistors (ns), c; a":
            f"{ec['t50_on'] * 1e9:.2f} / {ec['t50_off'] * 1e9:.2f}; "
            f"{ea['t50_on'] * 1e9:.2f} / {ea['t50_off'] * 1e9:.2f}",
    }
    return CornerFit(corner, params, quality)


# the generated file

def corner_table() -> dict:
    limits = tomllib.loads((ROOT / "signoff/logab.limits.toml").read_text())
    return {c["name"]: c for c in limits.get("corner", [])}


def source_state() -> str:
    try:
        rev = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        rev = "unknown"
    return rev


def render(fits: list[CornerFit], command: str, corners: dict) -> str:
    lines = [
        f"* GENERATED by {command}; do not edit.",
        "* Parameters of the channel's Verilog-A model (model/logab_channel.va, module",
        "* logab_channel), one .model card a corner of signoff/logab.limits.toml, fitted",
        "* by model/fit.py to the model bench's block runs (the extracted bias with the",
        f"* DAC pair and the extracted core; meas/bench_model.py) at source {source_state()}.",
        "* Use: load the compiled model (osdi build/model/logab_channel.osdi, `make osdi`),",
        "* .include this file and instantiate",
        "*   N1 vdd vss ret vddl iref elec cath_en anod_en short_en ca3 ca2 ca1 ca0",
        "*   + cc3 cc2 cc1 cc0 grp2 grp3 grp4 logab_channel_tt",
        "* Units: A, V, s, Ohm; gain_* relative; lambda_* 1/V.",
    ]
    for fit in fits:
        c = corners.get(fit.corner, {})
        lines += ["*", f"* corner {fit.corner}: process {c.get('process', '?')}, "
                  f"rails +/-{c.get('vdd', '?')} V, {c.get('temp', '?')} C"]
        lines += [f"*   {k}: {v}" for k, v in fit.quality.items()]
        lines.append(format_card(PREFIX + fit.corner, fit.params))
    return "\n".join(lines) + "\n"


def write_card(folder: Path, fit: CornerFit) -> Path:
    """The corner's card in its run folder, which the bench's model runs include."""
    path = folder / CARD_FILE
    path.write_text(render([fit], "the model bench (meas/bench_model.py)", corner_table()))
    return path


def check_bench_card(folder: Path, fit: CornerFit) -> None:
    name = (PREFIX + fit.corner).lower()
    cards = read_cards(folder / CARD_FILE)
    if name not in cards:
        raise MeasError(f"fit: {folder / CARD_FILE} has no card {name}")
    bench = cards[name]
    if set(bench) != set(fit.params):
        raise MeasError(f"fit: {folder / CARD_FILE}: other parameters than the refit")
    for key, value in fit.params.items():
        if not math.isclose(bench[key], value, rel_tol=REL_CHECK, abs_tol=1e-30):
            raise MeasError(f"fit: {fit.corner}: {key} refits to {value:.10g}, the bench "
                            f"ran {bench[key]:.10g}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("runs", type=Path, help="the model bench's run folders, one a corner")
    ap.add_argument("out", type=Path, help="the parameter file to write")
    ap.add_argument("--corners", default=",".join(CORNERS))
    args = ap.parse_args(argv)
    corners = [c for c in args.corners.split(",") if c]
    table = corner_table()
    unknown = [c for c in corners if c not in table]
    try:
        if unknown:
            raise MeasError(f"fit: corners {unknown} are not in signoff/logab.limits.toml")
        fits = []
        for corner in corners:
            fit = fit_corner(args.runs / corner, corner)
            check_bench_card(args.runs / corner, fit)
            fits.append(fit)
    except MeasError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    command = f"`make model` (python3 -m model.fit {args.runs} {args.out}"
    if args.corners != ",".join(CORNERS):
        command += f" --corners {args.corners}"
    args.out.write_text(render(fits, command + ")", table))
    for fit in fits:
        print(f"{fit.corner}: " + " ".join(f"{k}={v:.6g}" for k, v in fit.params.items()))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
