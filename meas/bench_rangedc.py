"""Figures of the DC code sweep of every range (benches/rangedc.sp).

Reads rangedc_x10.dat, rangedc_x5.dat, rangedc_x2.dat and rangedc_x1.dat from the run
folder ($SIGNOFF_DIR, or the folder given as the first argument): the current into the
electrode at codes 0..15, anodic (ianod) and cathodic (icath), each with the electrode
at its code's mid-phase voltage. INL and DNL are end-point figures in LSB of the range
(meas.linearity).

  inl_<range>_lsb, dnl_<range>_lsb   the larger of the two polarities
  fs_<range>_err_pct                 full-scale error against the range's nominal, signed,
                                     of the polarity farther from it
  ifs_anodic_<range>_ua, ifs_cathodic_<range>_ua
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

from .errors import MeasError
from .linearity import linearity
from .report import emit, run
from .wave import column, read_wrdata

UNIT_FS = 7.5e-6                   # A, full scale of one output unit a polarity
RANGES = {"x10": 10, "x5": 5, "x2": 2, "x1": 1}
CODES = 16


def range_figures(name: str, ianod, icath) -> dict[str, float]:
    nominal = UNIT_FS * RANGES[name]
    figs: dict[str, float] = {}
    inl, dnl, err = [], [], []
    for pol, i, sign in (("anodic", ianod, 1.0), ("cathodic", icath, -1.0)):
        i = np.asarray(i, dtype=float)
        if i.size != CODES:
            raise MeasError(f"rangedc: {name} {pol}: {i.size} codes, expected {CODES}")
        if not sign * i[-1] > 0:
            raise MeasError(f"rangedc: {name} {pol}: full-scale current {i[-1]:.4g} A "
                            "has the wrong sign")
        a, b, ifs_ua = linearity(i)
        inl.append(a)
        dnl.append(b)
        err.append((ifs_ua * 1e-6 / nominal - 1.0) * 100.0)
        figs[f"ifs_{pol}_{name}_ua"] = ifs_ua
    figs[f"inl_{name}_lsb"] = max(inl)
    figs[f"dnl_{name}_lsb"] = max(dnl)
    figs[f"fs_{name}_err_pct"] = max(err, key=abs)
    return figs


def read_range(folder: Path, name: str) -> tuple[np.ndarray, np.ndarray]:
    """(ianod, icath) of a range at codes 0..15 from its rangedc_<range>.dat."""
    d = read_wrdata(Path(folder) / f"rangedc_{name}.dat")
    code = column(d, "code")
    if not np.array_equal(code, np.arange(CODES)):
        raise MeasError(f"rangedc: {name}: codes {code.tolist()}, expected 0..15")
    return column(d, "ianod"), column(d, "icath")


def static_imbalance_pct(ianod, icath) -> np.ndarray:
    """(|Ia| - |Ic|)/|Ic| in % at codes 1..15: the imbalance of the phase currents
    alone, edge charge excluded."""
    ia, ic = np.asarray(ianod, dtype=float), np.asarray(icath, dtype=float)
    if ia.size != CODES or ic.size != CODES:
        raise MeasError(f"rangedc: {ia.size} and {ic.size} codes, expected {CODES}")
    a, c = ia[1:], ic[1:]
    if not (np.all(a > 0) and np.all(c < 0)):
        raise MeasError("rangedc: a code of 1..15 has a phase current of the wrong sign "
                        "or none")
    return (a + c) / -c * 100.0


def figures(folder: Path) -> dict[str, float]:
    figs: dict[str, float] = {}
    for name in RANGES:
        figs.update(range_figures(name, *read_range(folder, name)))
    return figs


def main() -> None:
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    emit(figures(folder))


if __name__ == "__main__":
    raise SystemExit(run(main))
