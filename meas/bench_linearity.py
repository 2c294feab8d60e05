"""Figures of the linearity bench (benches/linearity.sp).

Reads linearity.dat from the run folder ($SIGNOFF_DIR, or the folder given as the
first argument): the load current, the two enable lines against vss and the
cathodic code the sequencer drives, over 16 pulses. The k-th pulse must run code k
(checked at the middle of each cathodic window). For each code the phase-mean
current is the mean over the enable window less its first 5 us
(meas.linearity.phase_mean_current, mode "settle").

Prints inl/dnl_{cathodic,anodic}_lsb and ifs_{cathodic,anodic}_ua.
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

from .edges import high_windows
from .errors import MeasError
from .linearity import linearity, phase_mean_current
from .report import emit, run
from .wave import column, read_wrdata

CODES = 16


def figures(data: dict) -> dict:
    t = column(data, "time")
    i = column(data, "iload")
    code = column(data, "code")
    for k, w in enumerate(high_windows(t, column(data, "cath"))):
        got = float(np.interp((w[0] + w[1]) / 2, t, code))
        if abs(got - k) > 0.01:
            raise MeasError(f"linearity: pulse {k} ran code {got:g}")
    out = {}
    for name, line in (("cathodic", "cath"), ("anodic", "anod")):
        wins = high_windows(t, column(data, line))
        if len(wins) != CODES:
            raise MeasError(f"linearity: {len(wins)} {name} windows, expected {CODES}")
        cur = [phase_mean_current(t, i, w) for w in wins]
        inl, dnl, ifs = linearity(cur)
        out[f"inl_{name}_lsb"] = inl
        out[f"dnl_{name}_lsb"] = dnl
        out[f"ifs_{name}_ua"] = ifs
    return out


def main() -> None:
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    emit(figures(read_wrdata(folder / "linearity.dat")))


if __name__ == "__main__":
    raise SystemExit(run(main))
