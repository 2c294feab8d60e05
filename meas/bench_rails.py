"""Figures of the rails bench (benches/rails.sp).

Reads rails.dat from the run folder ($SIGNOFF_DIR or the first argument): the load
current of the four channels on rails of 1.35, 1.5, 1.65 V and the corner's own, and
the enable lines (equal timing in all four). Full scale is the phase-mean current of each enable
window less its first 5 us (meas.linearity.phase_mean_current).

  ifs_{cathodic,anodic}_{135,150,165,corner}_ua   full scale at each rail
  fs_change_pct   (max - min) / mean over the rails, the worse polarity
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

from .edges import high_windows
from .errors import MeasError
from .linearity import phase_mean_current
from .rails import fs_change_pct, worst_fs_change_pct
from .report import emit, run
from .wave import column, read_wrdata

RAILS = ("135", "150", "165", "corner")


def figures(d: dict) -> dict:
    t = column(d, "time")
    out, fs = {}, {}
    for name, line in (("cathodic", "cath"), ("anodic", "anod")):
        wins = high_windows(t, column(d, line))
        if len(wins) != 1:
            raise MeasError(f"rails: {len(wins)} {name} windows, expected 1")
        fs[name] = [abs(phase_mean_current(t, column(d, f"i{r}"), wins[0])) for r in RAILS]
        for r, i in zip(RAILS, fs[name]):
            out[f"ifs_{name}_{r}_ua"] = i * 1e6
        out[f"fs_change_{name}_pct"] = fs_change_pct(fs[name])
    out["fs_change_pct"] = worst_fs_change_pct(fs["cathodic"], fs["anodic"])
    return out


def main() -> None:
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    emit(figures(read_wrdata(folder / "rails.dat")))


if __name__ == "__main__":
    raise SystemExit(run(main))
