from __future__ import annotations

import os
import sys
from pathlib import Path
from typing import Mapping

import numpy as np

from .errors import MeasError
from .report import emit, run
from .wave import column, read_wrdata

I_DAC_FS = 7.5e-6
SMALL_RANGES = (5, 2, 1)


def currents(d: Mapping[str, np.ndarray], scale: float = 1.0,
             gain: float = 10.0) -> dict[str, float]:
    nominal = {"idaca": I_DAC_FS, "idacc": I_DAC_FS, "ifold": I_DAC_FS,
               "ipout": gain * I_DAC_FS, "inout": gain * I_DAC_FS}
    out = {}
    for name, full in nominal.items():
        expected = full * scale
        col = np.asarray(column(d, name), dtype=float)
        if col.size != 1:
            raise MeasError(f"mcterms: {col.size} rows of {name}, expected one operating point")
        value = float(col[0])
        # a failed operating point leaves currents far from their nominal
        if not (0.5 * expected < value < 2.0 * expected):
            raise MeasError(f"mcterms: {name} = {value:.4g} A is not within a factor of two "
                            f"of {expected:.4g} A: the operating point failed")
        out[name] = value
    return out


def term_figures(i: Mapping[str, float], scale: float = 1.0,
                 gain: float = 10.0) -> dict[str, float]:
    return {
        "idaca_ua": i["idaca"] * 1e6,
        "idacc_ua": i["idacc"] * 1e6,
        "daca_err_pct": (i["idaca"] / (I_DAC_FS * scale) - 1.0) * 100.0,
        "dacc_err_pct": (i["idacc"] / (I_DAC_FS * scale) - 1.0) * 100.0,
        "dac_pair_pct": (i["idaca"] / i["idacc"] - 1.0) * 100.0,
        "fold_err_pct": (i["ifold"] / i["idacc"] - 1.0) * 100.0,
        "pmirror_err_pct": (i["ipout"] / (gain * i["idaca"]) - 1.0) * 100.0,
        "nmirror_err_pct": (i["inout"] / (gain * i["ifold"]) - 1.0) * 100.0,
        "imbalance_pred_pct": (i["ipout"] / i["inout"] - 1.0) * 100.0,
    }


def extra_figures(mid: Mapping[str, float], zero: Mapping[str, float],
                  one: Mapping[str, float]) -> dict[str, float]:
    out = {f"{k}_0v_pct": zero[f"{k}_pct"]
           for k in ("pmirror_err", "nmirror_err", "imbalance_pred")}
    out["gout_pct"] = mid["imbalance_pred_pct"] - zero["imbalance_pred_pct"]
    for k in ("dac_pair", "fold_err", "pmirror_err", "nmirror_err", "imbalance_pred"):
        out[f"{k}_code1_pct"] = one[f"{k}_pct"]
    return out


def range_figures(terms: Mapping[str, float], gain: int) -> dict[str, float]:
    return {f"{k}_x{gain}_pct": terms[f"{k}_pct"]
            for k in ("dac_pair", "fold_err", "pmirror_err", "nmirror_err", "imbalance_pred")}


def figures(folder: Path) -> dict[str, float]:
    def read(name: str) -> Mapping[str, np.ndarray]:
        return read_wrdata(folder / name, check_scale=False)

    figs = term_figures(currents(read("mcterms.dat")))
    zero = term_figures(currents(read("mcterms0v.dat")))
    one = term_figures(currents(read("mcterms1.dat"), scale=1 / 15), scale=1 / 15)
    figs.update(extra_figures(figs, zero, one))
    for gain in SMALL_RANGES:
        terms = term_figures(currents(read(f"mcterms_x{gain}.dat"), gain=gain), gain=gain)
        figs.update(range_figures(terms, gain))
    return figs


def main() -> None:
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    emit(figures(folder))


if __name__ == "__main__":
    raise SystemExit(run(main))
