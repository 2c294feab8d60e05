"""Figures of the rail-drop bench (benches/raildrop.sp, design review R8 and R11).

Reads raildrop.dat from the run folder ($SIGNOFF_DIR, or the folder given as the
first argument). The deck writes, after each DC operating point, a line
``plot_<seg>_<ohm> <plot name>`` and the currents of that point as ``name = value``
(ngspice's print, every current a magnitude).

(a) R8, the mirrors with the layout's source-rail resistors (rail) and without (none),
the same input current:

    raildrop_pmirror_pct = (ip_rail / ip_none - 1) * 100     PMOS x10
    raildrop_fold_pct    = (if_rail / if_none - 1) * 100     fold
    raildrop_nmirror_pct = (in_rail / in_none - 1) * 100     NMOS x10
    raildrop_max_pct     = the largest of their magnitudes
    raildrop_imbalance_pct = ((1 + p) / ((1 + f) (1 + n)) - 1) * 100, with p, f, n
                           the three changes as fractions: the change of (Qa - Qc)/Qc
                           that the rails make (the anodic path is the PMOS x10, the
                           cathodic path the fold and the NMOS x10)

(b) R11, the channel held in its cathodic and its anodic state with one vss lead at
R = 0, 1 and 2 Ohm (the others at 1 uOhm):

    imb(R) = (I_anodic(R) / I_cathodic(R) - 1) * 100
    vss_sens_<lead>_pct_per_ohm = least-squares slope of imb against R

for the leads shared (the return of DAC_C and the NMOS x10 on the replica-to-DAC_C
path, the case of R11; also printed as vss_sens_pct_per_ohm), bias, daca, dacc and
core; imbalance_dc_pct is imb(0).

(c) R11 on the drawn logab_dacbias, the same states and slopes for its own vss lead
(vss_sens_drawn_lead_pct_per_ohm) and the lead it shares with the NMOS x10 return
(vss_sens_drawn_shared_pct_per_ohm); imbalance_dc_drawn_pct is imb(0).

A missing value, a non-positive current, or an operating point whose plot name
repeats another's (a failed op leaves the last op's currents in place) fails the
script: nothing is printed.
"""

from __future__ import annotations

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from .errors import MeasError
from .report import emit, run

SEGMENTS = {"s": "shared", "b": "bias", "a": "daca", "c": "dacc", "n": "core"}
DRAWN = {"d": "drawn_lead", "j": "drawn_shared"}
OHMS = (1, 2)
PLOTS = ["plot_0_0"] + [f"plot_{s}_{r}" for s in (*SEGMENTS, *DRAWN) for r in OHMS]
MIRRORS = {"pmirror": "ip", "fold": "if", "nmirror": "in"}

_VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
_PLOT = re.compile(r"^\s*(plot_[a-z0-9]+_[0-9]+)\s+(\S+)\s*$")


def read_raildrop(path: Path) -> tuple[dict[str, float], dict[str, str]]:
    """({value name: value}, {plot key: plot name}) from the deck's file."""
    if not path.is_file():
        raise MeasError(f"raildrop: {path} not found")
    values: dict[str, float] = {}
    plots: dict[str, str] = {}
    for lineno, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        m = _PLOT.match(line)
        if m:
            if m.group(1) in plots:
                raise MeasError(f"raildrop: {m.group(1)} twice (line {lineno})")
            plots[m.group(1)] = m.group(2)
            continue
        m = _VALUE.match(line)
        if not m:
            raise MeasError(f"raildrop: line {lineno} not understood: {line!r}")
        name, text = m.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasError(f"raildrop: {name} = {text!r} is not a number") from None
        if name in values:
            raise MeasError(f"raildrop: {name} twice (line {lineno})")
        values[name] = value
    return values, plots


def _check_plots(plots: dict[str, str]) -> None:
    missing = [k for k in PLOTS if k not in plots]
    if missing:
        raise MeasError(f"raildrop: no operating point for {', '.join(missing)}")
    names = [plots[k] for k in PLOTS]
    if len(set(names)) != len(names):
        raise MeasError("raildrop: an operating point failed (plot names repeat: "
                        f"{' '.join(names)})")


def _current(values: dict[str, float], name: str) -> float:
    if name not in values:
        raise MeasError(f"raildrop: {name} missing")
    v = values[name]
    if not (math.isfinite(v) and v > 0):
        raise MeasError(f"raildrop: {name} = {v!r}, expected a current above zero")
    return v


def mirror_figures(values: dict[str, float]) -> dict[str, float]:
    out = {}
    for mirror, key in MIRRORS.items():
        rail = _current(values, f"{key}_rail")
        none = _current(values, f"{key}_none")
        out[f"raildrop_{mirror}_pct"] = (rail / none - 1) * 100
    out["raildrop_max_pct"] = max(abs(v) for v in out.values())
    p, f, n = (out[f"raildrop_{m}_pct"] / 100 for m in MIRRORS)
    out["raildrop_imbalance_pct"] = ((1 + p) / ((1 + f) * (1 + n)) - 1) * 100
    return out


def _imb(values: dict[str, float], seg: str, ohm: int) -> float:
    cath = _current(values, f"seg_{seg}_{ohm}_cath")
    anod = _current(values, f"seg_{seg}_{ohm}_anod")
    return (anod / cath - 1) * 100


def _slopes(values: dict[str, float], base: str, segments: dict[str, str]) -> dict[str, float]:
    imb0 = _imb(values, base, 0)
    r = np.array((0.0,) + tuple(float(x) for x in OHMS))
    out = {}
    for seg, name in segments.items():
        y = np.array([imb0] + [_imb(values, seg, ohm) for ohm in OHMS])
        out[f"vss_sens_{name}_pct_per_ohm"] = float(np.polyfit(r, y, 1)[0])
    return out


def vss_figures(values: dict[str, float]) -> dict[str, float]:
    out = {"imbalance_dc_pct": _imb(values, "0", 0),
           "imbalance_dc_drawn_pct": _imb(values, "w", 0)}
    out.update(_slopes(values, "0", SEGMENTS))
    out.update(_slopes(values, "w", DRAWN))
    out["vss_sens_pct_per_ohm"] = out["vss_sens_shared_pct_per_ohm"]
    return out


def figures(path: Path) -> dict[str, float]:
    values, plots = read_raildrop(path)
    _check_plots(plots)
    figs = mirror_figures(values)
    figs.update(vss_figures(values))
    return figs


def main() -> None:
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    emit(figures(folder / "raildrop.dat"))


if __name__ == "__main__":
    raise SystemExit(run(main))
