"""Figures of the knee bench (benches/knee.sp, design review R5 and R12).

Reads knee.dat from the run folder ($SIGNOFF_DIR, or the folder given as the first
argument): a DC sweep of the electrode voltage velec across the rails, with the
anodic output current ianod (PMOS x10, into the electrode) and the cathodic one
icath (NMOS x10, out of it) at code 15, and the rail vrail (vdd = -vss).

For each polarity, I0 is the current at velec = 0 V. The knee is where the current,
followed from 0 V towards its own rail, first falls below (1 - DROP) I0 (linear
interpolation between the two sweep points around the crossing):

    knee_nmos_v = v_knee,c + vrail        (above vss)
    knee_pmos_v = vrail - v_knee,a        (below vdd)

The electrode's largest swing at full scale is that of a phase which starts with the
capacitor at 0 V, at the polarity's own full-scale current:

    swing = I0 (R + T / C),   R = 10 kOhm, C = 0.1 uF, T = 100 us   (0.825 V at 75 uA)

(the cathodic phase of a cathodic-first pulse, the anodic one of an anodic-first
pulse). The margin is the room left between the knee and that swing:

    knee_margin_nmos_mv = ((vrail - swing_c) - knee_nmos_v) * 1000
    knee_margin_pmos_mv = ((vrail - swing_a) - knee_pmos_v) * 1000
    knee_margin_min_mv  = the smaller of the two

knee_nmos_half_v and knee_pmos_half_v are the same knees at 0.5 % (the design
targets of review R5: 0.40 V and 0.45 V).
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

DROP = 0.01          # the knee: 1 % below the current at 0 V
DROP_HALF = 0.005    # review R5's 0.5 % knee
R_TISSUE = 10e3      # Ohm
C_DL = 0.1e-6        # F
T_PHASE = 100e-6     # s, the specification's phase
I_MIN = 10e-6        # A: a full-scale current below this means the channel is not on


def current_at_zero(v: np.ndarray, i: np.ndarray) -> float:
    if not (v[0] < 0.0 < v[-1]):
        raise MeasError("knee: the sweep does not cross 0 V")
    return float(np.interp(0.0, v, i))


def knee_voltage(v: np.ndarray, i: np.ndarray, direction: int, drop: float) -> float:
    """Electrode voltage where i first falls below (1 - drop) i(0), going from 0 V
    downwards (direction -1) or upwards (+1)."""
    i0 = current_at_zero(v, i)
    if i0 < I_MIN:
        raise MeasError(f"knee: current at 0 V is {i0:.4g} A: the output is not on")
    thr = (1.0 - drop) * i0
    k0 = int(np.searchsorted(v, 0.0))
    idx = range(k0, -1, -1) if direction < 0 else range(k0 - 1, len(v))
    prev = None
    for k in idx:
        if (direction < 0 and v[k] > 0.0) or (direction > 0 and v[k] < 0.0):
            continue
        if i[k] < thr:
            if prev is None:
                raise MeasError("knee: the current is already below the knee at 0 V")
            # interpolate between prev (above thr) and k (below)
            f = (i[prev] - thr) / (i[prev] - i[k])
            return float(v[prev] + f * (v[k] - v[prev]))
        prev = k
    raise MeasError("knee: the current never falls below the knee within the sweep")


def knee_figures(d: Mapping[str, np.ndarray]) -> dict[str, float]:
    v = np.asarray(column(d, "velec"), dtype=float)
    ia = np.asarray(column(d, "ianod"), dtype=float)
    ic = np.asarray(column(d, "icath"), dtype=float)
    vr = np.asarray(column(d, "vrail"), dtype=float)
    if v.size < 10:
        raise MeasError(f"knee: {v.size} sweep points")
    if np.any(np.diff(v) <= 0.0):
        raise MeasError("knee: electrode voltage not strictly rising over the sweep")
    if np.ptp(vr) > 1e-9:
        raise MeasError("knee: the rail moved during the sweep")
    vrail = float(vr[0])
    if v[0] > -vrail + 0.05 or v[-1] < vrail - 0.05:
        raise MeasError("knee: the sweep does not reach both rails")
    ia0, ic0 = current_at_zero(v, ia), current_at_zero(v, ic)
    kn = knee_voltage(v, ic, -1, DROP) + vrail
    kp = vrail - knee_voltage(v, ia, +1, DROP)
    kn_half = knee_voltage(v, ic, -1, DROP_HALF) + vrail
    kp_half = vrail - knee_voltage(v, ia, +1, DROP_HALF)
    swing_c = ic0 * (R_TISSUE + T_PHASE / C_DL)
    swing_a = ia0 * (R_TISSUE + T_PHASE / C_DL)
    mn = ((vrail - swing_c) - kn) * 1e3
    mp = ((vrail - swing_a) - kp) * 1e3
    return {
        "icath0_ua": ic0 * 1e6,
        "ianod0_ua": ia0 * 1e6,
        "swing_cath_v": swing_c,
        "swing_anod_v": swing_a,
        "knee_nmos_v": kn,
        "knee_pmos_v": kp,
        "knee_nmos_half_v": kn_half,
        "knee_pmos_half_v": kp_half,
        "knee_margin_nmos_mv": mn,
        "knee_margin_pmos_mv": mp,
        "knee_margin_min_mv": min(mn, mp),
    }


def main() -> None:
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    d = read_wrdata(folder / "knee.dat")
    emit(knee_figures(d))


if __name__ == "__main__":
    raise SystemExit(run(main))
