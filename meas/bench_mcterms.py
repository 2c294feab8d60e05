"""Figures of the mismatch-terms bench (benches/mcterms.sp, design review R4).

Reads mcterms.dat from the run folder ($SIGNOFF_DIR, or the folder given as the
first argument): one DC operating point at code 15 with each block of the channel
at its operating point and the electrode nodes held at their mid-phase voltages.

    idaca   DAC_A's full-scale sink current (into the PMOS x10 input)
    idacc   DAC_C's full-scale sink current (into the fold input)
    ifold   the fold's output current (into the NMOS x10 input)
    ipout   the PMOS x10 output current (anodic, into elec)
    inout   the NMOS x10 output current (cathodic, out of elec)

With equal phase widths the phase charges are Qa = T ipout and Qc = T inout, so

    imbalance_pred_pct = (ipout / inout - 1) * 100
                       = (idaca rp) / (idacc rf rn) - 1,   to first order
                       = dac_pair_pct + pmirror_err_pct - fold_err_pct - nmirror_err_pct

with the terms, each in % of its ideal value:

    dac_pair_pct     = (idaca / idacc - 1) * 100
    fold_err_pct     = (ifold / idacc - 1) * 100            rf = ifold / idacc
    pmirror_err_pct  = (ipout / (10 idaca) - 1) * 100       rp = ipout / idaca
    nmirror_err_pct  = (inout / (10 ifold) - 1) * 100       rn = inout / ifold
    daca_err_pct, dacc_err_pct = (idac / 7.5 uA - 1) * 100 (each DAC's own full scale)

Two more operating points of the same sample (the datasheet's error budget):

    mcterms0v.dat   code 15, both electrode nodes at 0 V: pmirror_err_0v_pct,
                    nmirror_err_0v_pct, imbalance_pred_0v_pct, and
                    gout_pct = imbalance_pred_pct - imbalance_pred_0v_pct, the share of
                    the outputs' conductance across the electrode's mid-phase swing
    mcterms1.dat    code 1 at code 1's mid-phase voltages: every term above with the
                    suffix _code1 (nominal currents 1/15 of full scale)

The edge charge of the transient (the pulse bench's systematic part) is not in
these terms; under mismatch it hardly moves, so the terms' sigmas carry the pulse
bench's sigma. Every current must come out positive and within a factor of two
of its nominal value, or the operating point is taken as failed.
"""

from __future__ import annotations

import os
import sys
from pathlib import Path
from typing import Mapping

import numpy as np

from .errors import MeasError
from .report import emit, run
from .wave import column, read_wrdata

I_UNIT_FS = 7.5e-6      # A, a DAC's full scale (15 units of 0.5 uA)
GAIN = 10.0             # the x10 mirrors
NOMINAL = {"idaca": I_UNIT_FS, "idacc": I_UNIT_FS, "ifold": I_UNIT_FS,
           "ipout": GAIN * I_UNIT_FS, "inout": GAIN * I_UNIT_FS}


def currents(d: Mapping[str, np.ndarray], scale: float = 1.0) -> dict[str, float]:
    """The five currents of the one operating point, checked for sanity against the
    full-scale values times scale (1/15 at code 1)."""
    out = {}
    for name, full in NOMINAL.items():
        nominal = full * scale
        col = np.asarray(column(d, name), dtype=float)
        if col.size != 1:
            raise MeasError(f"mcterms: {col.size} rows of {name}, expected one operating point")
        value = float(col[0])
        if not (0.5 * nominal < value < 2.0 * nominal):
            raise MeasError(f"mcterms: {name} = {value:.4g} A is not within a factor of two "
                            f"of {nominal:.4g} A: the operating point failed")
        out[name] = value
    return out


def term_figures(i: Mapping[str, float], scale: float = 1.0) -> dict[str, float]:
    """The figures from the five currents (see the module's equations)."""
    return {
        "idaca_ua": i["idaca"] * 1e6,
        "idacc_ua": i["idacc"] * 1e6,
        "daca_err_pct": (i["idaca"] / (I_UNIT_FS * scale) - 1.0) * 100.0,
        "dacc_err_pct": (i["idacc"] / (I_UNIT_FS * scale) - 1.0) * 100.0,
        "dac_pair_pct": (i["idaca"] / i["idacc"] - 1.0) * 100.0,
        "fold_err_pct": (i["ifold"] / i["idacc"] - 1.0) * 100.0,
        "pmirror_err_pct": (i["ipout"] / (GAIN * i["idaca"]) - 1.0) * 100.0,
        "nmirror_err_pct": (i["inout"] / (GAIN * i["ifold"]) - 1.0) * 100.0,
        "imbalance_pred_pct": (i["ipout"] / i["inout"] - 1.0) * 100.0,
    }


def extra_figures(mid: Mapping[str, float], zero: Mapping[str, float],
                  one: Mapping[str, float]) -> dict[str, float]:
    """The 0 V point's mirror terms and gout_pct, and the code-1 terms."""
    out = {f"{k}_0v_pct": zero[f"{k}_pct"]
           for k in ("pmirror_err", "nmirror_err", "imbalance_pred")}
    out["gout_pct"] = mid["imbalance_pred_pct"] - zero["imbalance_pred_pct"]
    for k in ("dac_pair", "fold_err", "pmirror_err", "nmirror_err", "imbalance_pred"):
        out[f"{k}_code1_pct"] = one[f"{k}_pct"]
    return out


def main() -> None:
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    figs = term_figures(currents(read_wrdata(folder / "mcterms.dat", check_scale=False)))
    zero = term_figures(currents(read_wrdata(folder / "mcterms0v.dat", check_scale=False)))
    one = term_figures(currents(read_wrdata(folder / "mcterms1.dat", check_scale=False),
                                scale=1 / 15), scale=1 / 15)
    figs.update(extra_figures(figs, zero, one))
    emit(figs)


if __name__ == "__main__":
    raise SystemExit(run(main))
