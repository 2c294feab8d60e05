"""Fit of the channel's Verilog-A model (model/logab_channel.va) to transistor runs.

    python3 -m model.fit SPEC OUT [--corners tt,slow_cold,slow_hot,fast_hot]

SPEC is the spec/ folder of

    signoff sim signoff/logab.toml linearity pulse knee short --corner C,.. --samples 0 --out DIR

(DIR/spec), with one run folder SPEC/BENCH/CORNER a bench and corner. OUT is the
generated parameter file (model/logab_channel_params.inc): one .model card a corner,
with the fit's quality in comments. Every corner named must have all four runs, or
the fit stops and writes nothing.

What each parameter is fitted from (path p = c cathodic, a anodic; I_p > 0):

  knee bench (knee.dat; code 15, DC sweep of elec)        h = headroom to the rail
    lambda_p   slope of I / I(elec = 0) against h over the operating range
               [max(h0 - 0.9 V, 2 h_1%), h0 + 0.1 V], h0 = the rail (elec at the return)
    vk_p, nk_p the knee: least squares of I0 (1 + lambda (h - h0)) tanh((h/vk)^nk)^(1/nk)
               on the points at or above KNEE_FIT x I0, so the onset (the 1 % knee)
               is matched; the 50 % and 1 % knees of model and transistors are printed
  linearity bench (linearity.dat; codes 0..15, 100 us phases, the sequencer in the loop)
    gain_p     LSB_p / lsb - 1, LSB_p the least-squares slope through the origin of the
               phase-mean currents of codes 1..15 (meas.linearity.phase_mean_current),
               each first taken back to elec = 0 by the output conductance and knee at
               the phase's mean electrode voltage:
                 cathodic  V = -(I R + I tm / C)
                 anodic    V = I R - Qc / C + I tm / C,  Qc = the pulse's cathodic charge
               tm = mean time into the phase over the averaging window
  pulse bench (pulse.dat; code 15, cathodic first, the sequencer in the loop)
    tau_p      output edge time constant: (t90 - t10) / ln 9 of the turn-on
    ton_p      turn-on delay: the current's 50 % point after the enable's, less tau ln 2
    toff_p     turn-off delay that carries the path's edge charge E_p (ideal less
               delivered, meas.charge.edge_charge): toff = ton - E_p / I_p, since the
               model's edges lose I (ton - toff); both kept >= T_MIN
    iq, iql    vdd and vddl current in idle (the 5 uA reference taken out of vdd's)
    kin_c      extra vdd current per output ampere mid-cathodic (DAC_C and the fold)
    kin_a      extra vdd current per output ampere mid-anodic, load excluded (DAC_A)
    r_iref     (V(iref) - V(vss)) / 5 uA in idle: the reference pin as a resistance
  short bench (run.log)
    ron        short_ron_ohm, the switch's resistance for elec = +/-50 mV

Not fitted: lsb (the design's 5 uA), iref_nom (the bench's 5 uA), tg (1 us: the gate
line's lag, short against the one-tick lead and long against the edges), wlogic.
"""

from __future__ import annotations

import argparse
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from meas.bench_pulse import GUARD, middle_half
from meas.charge import edge_charge, flat_top, window_mean
from meas.edges import high_windows, phase_windows
from meas.errors import MeasError
from meas.linearity import SETTLE, phase_mean_current
from meas.modelcard import PREFIX, format_card
from meas.wave import column, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
BENCHES = ("linearity", "pulse", "knee", "short")

LSB = 5e-6          # A: the design's LSB at the output (0.5 uA DAC unit x 10)
I_REF = 5e-6        # A: the benches' reference (benches/common/supplies.inc)
R_TISSUE = 10e3     # Ohm
C_DL = 0.1e-6       # F
CODES = 16
KNEE_FIT = 0.8      # fit the knee on the points at or above this share of I0
T_MIN = 0.1e-9      # s: least delay the model takes
TG = 1e-6           # s: gate line lag (not fitted)
IDLE = (25e-6, 40e-6)   # s: idle window of the pulse bench (reset ends at 12 us, start at 42 us)


@dataclass
class CornerFit:
    corner: str
    params: dict = field(default_factory=dict)
    quality: dict = field(default_factory=dict)


# ---- model functions (the same equations as model/logab_channel.va) ----------------

def knee(h, vk: float, nk: float):
    """tanh((h / vk)^nk)^(1 / nk) on the smooth positive part of h (1 mV)."""
    h = np.asarray(h, dtype=float)
    hp = 0.5 * (h + np.sqrt(h * h + 1e-6))
    return np.tanh((hp / vk) ** nk) ** (1.0 / nk)


def shape(h, h0: float, lam: float, vk: float, nk: float):
    """Output current against headroom, relative to code x LSB x (1 + gain)."""
    return (1.0 + lam * (np.asarray(h, dtype=float) - h0)) * knee(h, vk, nk)


# ---- knee bench --------------------------------------------------------------------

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


def knee_run(folder: Path) -> dict:
    d = read_wrdata(folder / "knee.dat", check_scale=False)
    v = column(d, "velec")
    vr = column(d, "vrail")
    if np.ptp(vr) > 1e-9:
        raise MeasError("fit: the rail moved during the knee sweep")
    vrail = float(vr[0])
    return {"c": fit_knee(v + vrail, column(d, "icath"), vrail),
            "a": fit_knee(vrail - v, column(d, "ianod"), vrail),
            "vrail": vrail}


# ---- linearity bench ---------------------------------------------------------------

def conductance_factor(kn: dict, vrail: float, dv_headroom: float) -> float:
    """Model current at headroom h0 + dv relative to that at h0."""
    h0 = vrail
    return float(shape(h0 + dv_headroom, h0, kn["lambda"], kn["vk"], kn["nk"])
                 / shape(h0, h0, kn["lambda"], kn["vk"], kn["nk"]))


def fit_lsb(t, i, cath_wins, anod_wins, knees: dict, vrail: float) -> dict:
    """LSB of each path from the phase-mean currents of codes 1..15 (see the module)."""
    if len(cath_wins) != CODES or len(anod_wins) != CODES:
        raise MeasError(f"fit: {len(cath_wins)} cathodic and {len(anod_wins)} anodic "
                        f"windows, expected {CODES} each")
    out = {}
    k = np.arange(1, CODES)
    corrected = {"c": [], "a": []}
    for code in k:
        wc, wa = cath_wins[code], anod_wins[code]
        ic = -phase_mean_current(t, i, wc)
        ia = phase_mean_current(t, i, wa)
        if ic <= 0 or ia <= 0:
            raise MeasError(f"fit: code {code}: phase currents {ic:g}, {ia:g} A have the "
                            "wrong sign")
        tm_c = (SETTLE + (wc[1] - wc[0])) / 2
        tm_a = (SETTLE + (wa[1] - wa[0])) / 2
        v_c = -(ic * R_TISSUE + ic * tm_c / C_DL)
        qc = ic * (wc[1] - wc[0])
        v_a = ia * R_TISSUE - qc / C_DL + ia * tm_a / C_DL
        # headroom change: cathodic h = V(elec) - V(vss), anodic h = V(vdd) - V(elec)
        corrected["c"].append(ic / conductance_factor(knees["c"], vrail, v_c))
        corrected["a"].append(ia / conductance_factor(knees["a"], vrail, -v_a))
    for p in ("c", "a"):
        y = np.asarray(corrected[p])
        slope = float(np.sum(k * y) / np.sum(k * k))
        out[p] = {"lsb": slope, "gain": slope / LSB - 1.0,
                  "code_err_pct": float(np.max(np.abs(y - slope * k)) / (15 * slope) * 100)}
    return out


def linearity_run(folder: Path, knees: dict, vrail: float) -> dict:
    d = read_wrdata(folder / "linearity.dat")
    t = column(d, "time")
    i = column(d, "iload")
    code = column(d, "code")
    wc = high_windows(t, column(d, "cath"))
    wa = high_windows(t, column(d, "anod"))
    for n, w in enumerate(wc):
        got = float(np.interp((w[0] + w[1]) / 2, t, code))
        if abs(got - n) > 0.01:
            raise MeasError(f"fit: linearity pulse {n} ran code {got:g}")
    return fit_lsb(t, i, wc, wa, knees, vrail)


# ---- pulse bench -------------------------------------------------------------------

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


def pulse_run(folder: Path) -> dict:
    d = read_wrdata(folder / "pulse.dat")
    t = column(d, "time")
    i = column(d, "iload")
    wc, wa = phase_windows(t, d, "fit: pulse run")
    edge_c = fit_edge(t, -i, wc)
    edge_a = fit_edge(t, i, wa)
    if not (t[0] <= IDLE[0] and wc[0] > IDLE[1] + 5e-6):
        raise MeasError("fit: the pulse run has no idle window at 25..40 us")
    ivdd = -column(d, "ivdd")
    idle_vdd = window_mean(t, ivdd, *IDLE)
    idle_vl = window_mean(t, -column(d, "ivl"), *IDLE)
    vref = window_mean(t, column(d, "viref") + column(d, "vvdd"), *IDLE)
    mid_c = window_mean(t, ivdd, *middle_half(wc))
    mid_a = window_mean(t, ivdd, *middle_half(wa))
    ia = edge_a["i_flat"]
    ic = edge_c["i_flat"]
    return {
        "edge": {"c": edge_c, "a": edge_a},
        "iq": idle_vdd - I_REF,
        "iql": idle_vl,
        "kin_c": (mid_c - idle_vdd) / ic,
        "kin_a": (mid_a - idle_vdd - ia) / ia,
        "r_iref": vref / I_REF,
    }


# ---- short bench -------------------------------------------------------------------

def short_run(folder: Path) -> float:
    log = folder / "run.log"
    if not log.is_file():
        raise MeasError(f"{log}: not found")
    found = re.findall(r"(?m)^short_ron_ohm = (\S+)\s*$", log.read_text())
    if len(found) != 1:
        raise MeasError(f"{log}: {len(found)} lines 'short_ron_ohm = ...', expected 1")
    ron = float(found[0])
    if not (math.isfinite(ron) and ron > 0):
        raise MeasError(f"{log}: short_ron_ohm = {found[0]}")
    return ron


# ---- one corner --------------------------------------------------------------------

def fit_corner(spec: Path, corner: str) -> CornerFit:
    folders = {b: spec / b / corner for b in BENCHES}
    for b, f in folders.items():
        if not f.is_dir():
            raise MeasError(f"fit: no run folder {f} (bench {b} at corner {corner})")
    kn = knee_run(folders["knee"])
    lin = linearity_run(folders["linearity"], kn, kn["vrail"])
    pul = pulse_run(folders["pulse"])
    ron = short_run(folders["short"])
    ec, ea = pul["edge"]["c"], pul["edge"]["a"]
    params = {
        "lsb": LSB, "gain_c": lin["c"]["gain"], "gain_a": lin["a"]["gain"],
        "iref_nom": I_REF, "r_iref": pul["r_iref"],
        "vk_c": kn["c"]["vk"], "nk_c": kn["c"]["nk"], "lambda_c": kn["c"]["lambda"],
        "vk_a": kn["a"]["vk"], "nk_a": kn["a"]["nk"], "lambda_a": kn["a"]["lambda"],
        "ton_c": ec["ton"], "toff_c": ec["toff"], "tau_c": ec["tau"],
        "ton_a": ea["ton"], "toff_a": ea["toff"], "tau_a": ea["tau"],
        "tg": TG, "ron": ron,
        "iq": pul["iq"], "iql": pul["iql"], "kin_c": pul["kin_c"], "kin_a": pul["kin_a"],
    }
    for key in ("iq", "iql", "kin_c", "kin_a"):
        if params[key] < 0:
            raise MeasError(f"fit: {corner}: {key} = {params[key]:g} is negative")
    quality = {
        "full scale at elec = 0, cathodic / anodic (uA)":
            f"{15 * lin['c']['lsb'] * 1e6:.3f} / {15 * lin['a']['lsb'] * 1e6:.3f}",
        "largest code error of the linear fit, codes 1..15 (% of full scale), c / a":
            f"{lin['c']['code_err_pct']:.4f} / {lin['a']['code_err_pct']:.4f}",
        "1 % knee NMOS x10 / PMOS x10, transistors (V)":
            f"{kn['c']['knee1_v']:.3f} / {kn['a']['knee1_v']:.3f}",
        "1 % knee NMOS x10 / PMOS x10, model (V)":
            f"{kn['c']['knee1_model_v']:.3f} / {kn['a']['knee1_model_v']:.3f}",
        "50 % knee, transistors / model (V), c; a":
            f"{kn['c']['knee50_v']:.3f} / {kn['c']['knee50_model_v']:.3f}; "
            f"{kn['a']['knee50_v']:.3f} / {kn['a']['knee50_model_v']:.3f}",
        "largest DC error over the operating headroom (% of I0), c / a":
            f"{kn['c']['op_err_pct']:.4f} / {kn['a']['op_err_pct']:.4f}",
        "edge charge at code 15, c / a (pC, positive: lost)":
            f"{ec['edge_pc']:.3f} / {ea['edge_pc']:.3f}",
        "50 % delays on / off, transistors (ns), c; a":
            f"{ec['t50_on'] * 1e9:.2f} / {ec['t50_off'] * 1e9:.2f}; "
            f"{ea['t50_on'] * 1e9:.2f} / {ea['t50_off'] * 1e9:.2f}",
    }
    return CornerFit(corner, params, quality)


# ---- the generated file ------------------------------------------------------------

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
        f"* GENERATED by `make model` ({command}); do not edit.",
        "* Parameters of the channel's Verilog-A model (model/logab_channel.va, module",
        "* logab_channel), one .model card per corner of signoff/logab.limits.toml, fitted",
        "* by model/fit.py to transistor runs of the channel (the core extracted) at",
        f"* source {source_state()}:",
        "*   signoff sim signoff/logab.toml linearity pulse knee short --corner C --samples 0",
        "* Use: load the compiled model (osdi build/model/logab_channel.osdi, `make osdi`),",
        "* .include this file and instantiate",
        "*   N1 vdd vss ret vddl iref elec cath_en anod_en short_en ca3 ca2 ca1 ca0",
        "*   + cc3 cc2 cc1 cc0 logab_channel_tt",
        "* Units: A, V, s, Ohm; gain_* relative; lambda_* 1/V.",
    ]
    for fit in fits:
        c = corners.get(fit.corner, {})
        lines += ["*", f"* corner {fit.corner}: process {c.get('process', '?')}, "
                  f"rails +/-{c.get('vdd', '?')} V, {c.get('temp', '?')} C"]
        lines += [f"*   {k}: {v}" for k, v in fit.quality.items()]
        lines.append(format_card(PREFIX + fit.corner, fit.params))
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("spec", type=Path, help="the spec/ folder of the transistor runs")
    ap.add_argument("out", type=Path, help="the parameter file to write")
    ap.add_argument("--corners", default=",".join(CORNERS))
    args = ap.parse_args(argv)
    corners = [c for c in args.corners.split(",") if c]
    table = corner_table()
    unknown = [c for c in corners if c not in table]
    try:
        if unknown:
            raise MeasError(f"fit: corners {unknown} are not in signoff/logab.limits.toml")
        fits = [fit_corner(args.spec, c) for c in corners]
    except MeasError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    command = f"python3 -m model.fit {args.spec} {args.out}"
    if args.corners != ",".join(CORNERS):
        command += f" --corners {args.corners}"
    args.out.write_text(render(fits, command, table))
    for fit in fits:
        print(f"{fit.corner}: " + " ".join(f"{k}={v:.6g}" for k, v in fit.params.items()))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
