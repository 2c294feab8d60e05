"""Figures of the per-term imbalance bench (benches/terms.sp, design review R3).

Reads terms.dat from the run folder ($SIGNOFF_DIR, or the folder given as the
first argument): the load currents of four channels that ran the same pulse on
the same rails and control lines, and the two enable lines against vss.

    channel A   logab_channel as is                      iload_a
    channel B   fold ideal (1:1)                         iload_b
    channel C   PMOS x10 ideal                           iload_c
    channel D   NMOS x10 ideal                           iload_d

The ideal blocks follow the real ones (design review R10): each x10 mirror is
gated by its output switch's control line, the fold is always on.

For each channel X (meas.charge, each enable window from meas.edges widened
by GUARD on each side):

    imb(X) = (Qa(X) - Qc(X)) / Qc(X) * 100

A block's share is what the imbalance loses when that block alone is ideal:

    term_fold_pct     = imb(A) - imb(B)
    term_pmirror_pct  = imb(A) - imb(C)
    term_nmirror_pct  = imb(A) - imb(D)
    term_rest_pct     = imb(A) - (term_fold_pct + term_pmirror_pct + term_nmirror_pct)

term_rest_pct is what none of the three blocks accounts for (the DACs, the
edges of the level shifters and switches, the bias), assuming the shares add
linearly, as they do to first order at one corner.

Prints imbalance_signed_pct_all (= imb(A)), imbalance_signed_pct_idealfold,
_idealpmirror, _idealnmirror (imb of B, C, D) and the four terms; and, so that the
ideal blocks' held input voltages can be read against the real ones at the corner,
channel A's input nodes at the middle of their phase:

    hold_pin_v   vdd - v(pin)   at the middle of the anodic window
    hold_fin_v   vdd - v(fin)   at the middle of the cathodic window
    hold_nin_v   v(nin) - vss   at the middle of the cathodic window
"""

from __future__ import annotations

import os
import sys
from pathlib import Path
from typing import Mapping

import numpy as np

from .charge import imbalance_signed_pct, phase_charges
from .edges import high_windows
from .errors import MeasError
from .report import emit, run
from .wave import column, read_wrdata

GUARD = 8e-6  # s each side of an enable window: the tails belong to their phase
CHANNELS = {"all": "iload_a", "idealfold": "iload_b",
            "idealpmirror": "iload_c", "idealnmirror": "iload_d"}


def _one(t: np.ndarray, v: np.ndarray, name: str) -> tuple[float, float]:
    wins = high_windows(t, v)
    if len(wins) != 1:
        raise MeasError(f"terms: {len(wins)} {name} windows, expected 1")
    return wins[0]


def channel_imbalances(d: Mapping[str, np.ndarray]) -> dict[str, float]:
    """imb(X) in % for each channel, keyed as in CHANNELS."""
    t = column(d, "time")
    wc = _one(t, column(d, "cath"), "cathodic")
    wa = _one(t, column(d, "anod"), "anodic")
    out = {}
    for key, col in CHANNELS.items():
        qc, qa = phase_charges(t, column(d, col), wc, wa, GUARD)
        out[key] = imbalance_signed_pct(qc, qa)
    return out


def term_figures(imb: Mapping[str, float]) -> dict[str, float]:
    """The figures from the four channels' imbalances (see the module's equations)."""
    a = imb["all"]
    fold = a - imb["idealfold"]
    pmir = a - imb["idealpmirror"]
    nmir = a - imb["idealnmirror"]
    return {
        "imbalance_signed_pct_all": a,
        "imbalance_signed_pct_idealfold": imb["idealfold"],
        "imbalance_signed_pct_idealpmirror": imb["idealpmirror"],
        "imbalance_signed_pct_idealnmirror": imb["idealnmirror"],
        "term_fold_pct": fold,
        "term_pmirror_pct": pmir,
        "term_nmirror_pct": nmir,
        "term_rest_pct": a - (fold + pmir + nmir),
    }


def hold_figures(d: Mapping[str, np.ndarray]) -> dict[str, float]:
    """Channel A's input nodes at the middle of their phase (see the module)."""
    t = column(d, "time")
    mc = sum(_one(t, column(d, "cath"), "cathodic")) / 2
    ma = sum(_one(t, column(d, "anod"), "anodic")) / 2
    return {"hold_pin_v": float(np.interp(ma, t, column(d, "pin_v"))),
            "hold_fin_v": float(np.interp(mc, t, column(d, "fin_v"))),
            "hold_nin_v": float(np.interp(mc, t, column(d, "nin_v")))}


def main() -> None:
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    d = read_wrdata(folder / "terms.dat")
    figs = term_figures(channel_imbalances(d))
    figs.update(hold_figures(d))
    emit(figs)


if __name__ == "__main__":
    raise SystemExit(run(main))
