"""Figures of the typ bench (benches/typ.sp, `make typ`): one channel, one pulse and
the 5 ms shorting window at typical.

Reads typ.dat from the run folder ($SIGNOFF_DIR or the first argument) and prints
the pulse bench's figures of that pulse (meas.bench_pulse: charges, imbalance, edge
charge, overhead power, short switch current, logic levels) and its residual
(meas.bench_residual: |v(0.1 uF)| 5 ms after short_en rises), as residual_mv and
residual_x1_mv.
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

from .bench_pulse import pulse_figures, supply_figures
from .bench_residual import residual_figures
from .report import emit, run
from .wave import read_wrdata


def figures(d: dict) -> dict:
    figs = pulse_figures(d)
    figs.update(supply_figures(d))
    figs.update(residual_figures(d, {"x1": "vcap"}))
    return figs


def main() -> None:
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    emit(figures(read_wrdata(folder / "typ.dat")))


if __name__ == "__main__":
    raise SystemExit(run(main))
