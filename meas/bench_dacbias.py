"""Figures of the DAC pair's DC bench (benches/dacbias.sp).

Reads dacbias.dat from the run folder ($SIGNOFF_DIR, or the folder given as the first
argument): the currents that DAC_A (idaca, at pin) and DAC_C (idacc, at fin) sink at
three steps, both DACs idle, both at code 15, and DAC_C alone at code 15.
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

from .errors import MeasError
from .report import emit, run
from .wave import column, read_wrdata

FULL_SCALE = 7.5e-6                 # A, code 15 at 0.5 uA a unit
STEPS = 3


def pair_figures(idaca, idacc) -> dict[str, float]:
    ia = np.asarray(idaca, dtype=float)
    ic = np.asarray(idacc, dtype=float)
    if ia.size != STEPS or ic.size != STEPS:
        raise MeasError(f"dacbias: {ia.size} and {ic.size} steps, expected {STEPS}")
    fs_a, fs_c, fs_c_alone = ia[1], ic[1], ic[2]

    # a DAC that sinks less than half its full scale is miswired or off, not mismatched
    for name, value in (("DAC_A", fs_a), ("DAC_C", fs_c), ("DAC_C alone", fs_c_alone)):
        if not value > 0.5 * FULL_SCALE:
            raise MeasError(f"dacbias: {name} sinks {value:.4g} A at code 15")
    # an op that failed leaves the step before it in place: an idle DAC at full scale
    for name, value in (("DAC_A idle", ia[0]), ("DAC_C idle", ic[0]), ("DAC_A off", ia[2])):
        if not abs(value) < 0.01 * FULL_SCALE:
            raise MeasError(f"dacbias: {name} sinks {value:.4g} A, expected none")
    return {
        "fs_ratio_pct": (fs_a / fs_c - 1.0) * 100.0,
        "ifs_a_ua": fs_a * 1e6,
        "ifs_c_ua": fs_c * 1e6,
        "pair_load_pct": (fs_c / fs_c_alone - 1.0) * 100.0,
        "idle_na": max(abs(ia[0]), abs(ic[0]), abs(ia[2])) * 1e9,
    }


def figures(folder: Path) -> dict[str, float]:
    d = read_wrdata(Path(folder) / "dacbias.dat")
    step = column(d, "step")
    if not np.array_equal(step, np.arange(STEPS)):
        raise MeasError(f"dacbias: steps {step.tolist()}, expected 0..{STEPS - 1}")
    return pair_figures(column(d, "idaca"), column(d, "idacc"))


def main() -> None:
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    emit(figures(folder))


if __name__ == "__main__":
    raise SystemExit(run(main))
