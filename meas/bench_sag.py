"""Figures of the sag bench (benches/sag.sp): the balance while the link sags.

Reads sag.dat from the run folder ($SIGNOFF_DIR or the first argument): the load
current i1..i4 and electrode capacitor voltage vc1..vc4 of the four channels, their
rail spans r1..r4 (vdd - vss), and channel 1's enable lines (every channel takes the
same digital lines; channel 4's cathodic enable is kept to show it).

Each channel's phase charges are the pulse bench's (meas.charge.phase_charges, each
enable window widened by GUARD). A rail step in the gap can also move charge through
the output's capacitance while both phases are off; that charge stays on the
electrode, so each case's imbalance is the net charge from the start of the widened
cathodic window to the end of the widened anodic one, over Qc:

    net_pct = |integral(i_load)| / Qc * 100     (gap included)

which is |Qa - Qc| / Qc when nothing flows in the gap.

Figures, for CASES = down, up, droop, recover (channels 1..4):
  qc_<case>_nc, qa_<case>_nc        phase charges
  imbalance_<case>_pct              |Qa - Qc| / Qc, the pulse bench's figure
  gap_<case>_pc                     charge in the gap between the widened windows
  net_<case>_pct                    the case's imbalance, gap included
  rail_<case>_cath_v, rail_<case>_anod_v   rail span / 2 at each phase's middle
  imbalance_pct                     the worst net_<case>_pct (the row's figure)
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

from .charge import integrate, phase_charges, widen
from .edges import high_windows
from .errors import MeasError
from .report import emit, run
from .wave import column, read_wrdata

GUARD = 8e-6        # s, as the pulse bench: the tails belong to their phase
CASES = ("down", "up", "droop", "recover")
# each case's rail at the middle of its cathodic and anodic phase, V (benches/sag.sp)
RAILS = {"down": (1.65, 1.35), "up": (1.35, 1.65),
         "droop": (1.582, 1.418), "recover": (1.418, 1.582)}
RAIL_TOL = 0.01     # V: a rail that is not where the deck puts it is a broken bench


def _one(wins, name):
    if len(wins) != 1:
        raise MeasError(f"sag: {len(wins)} {name} windows, expected 1")
    return wins[0]


def case_figures(t, i, wc, wa) -> dict:
    """Phase charges, the gap's charge and the net imbalance of one channel."""
    qc, qa = phase_charges(t, i, wc, wa, GUARD)
    c0, c1 = widen(wc, GUARD)
    a0, a1 = widen(wa, GUARD)
    if not c1 < a0:
        raise MeasError("sag: the widened phase windows overlap")
    gap = integrate(t, i, c1, a0)
    net = integrate(t, i, c0, a1)
    return {"qc_nc": qc * 1e9, "qa_nc": qa * 1e9,
            "imbalance_pct": abs(qa - qc) / qc * 100,
            "gap_pc": gap * 1e12, "net_pct": abs(net) / qc * 100}


def figures(d: dict) -> dict:
    t = column(d, "time")
    wc = _one(high_windows(t, column(d, "cath")), "cathodic")
    wa = _one(high_windows(t, column(d, "anod")), "anodic")
    wc4 = _one(high_windows(t, column(d, "cath4")), "channel 4 cathodic")
    if abs(wc4[0] - wc[0]) > 0.1e-6 or abs(wc4[1] - wc[1]) > 0.1e-6:
        raise MeasError("sag: channel 4's cathodic window is not channel 1's")
    out = {}
    worst = []
    for k, case in enumerate(CASES, start=1):
        f = case_figures(t, column(d, f"i{k}"), wc, wa)
        for name, value in f.items():
            stem, unit = name.rsplit("_", 1)
            out[f"{stem}_{case}_{unit}"] = value
        span = column(d, f"r{k}") / 2
        for phase, w, want in (("cath", wc, RAILS[case][0]), ("anod", wa, RAILS[case][1])):
            v = float(np.interp((w[0] + w[1]) / 2, t, span))
            if abs(v - want) > RAIL_TOL:
                raise MeasError(f"sag: {case} rail {v:.4f} V at the {phase} phase's "
                                f"middle, the deck puts {want} V")
            out[f"rail_{case}_{phase}_v"] = v
        worst.append(f["net_pct"])
    out["imbalance_pct"] = max(worst)
    return out


def main() -> None:
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    emit(figures(read_wrdata(folder / "sag.dat")))


if __name__ == "__main__":
    raise SystemExit(run(main))
