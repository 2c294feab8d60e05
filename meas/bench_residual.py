"""Figures of the residual bench (benches/residual.sp).

Reads residual.dat and stress.dat from the run folder ($SIGNOFF_DIR or the first
argument). The three channels X1, X2, X3 run one sequence; their electrodes start at
0 V, +3.75 mV and -3.75 mV. The shorting window opens when short_en rises after the
anodic phase; its end is 5 ms later.

  residual_mv                 largest |v(electrode capacitor)| of the three at the end
  residual_x1_mv, residual_pos_mv, residual_neg_mv   each one, signed
  vcap_end_mv, imbalance_pct  X1's pulse (as in the pulse bench)
  short_i_cath_na, short_i_anod_na, logic levels, device voltages of X1 (R1, R2)
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

from .allwaves import read_all
from .bench_pulse import pulse_figures, supply_figures
from .edges import high_windows
from .errors import MeasError
from .report import emit, run
from .netlist import KIT_PASSIVES
from .stress import run_records, stress_figures
from .wave import column, read_wrdata

WINDOW = 5e-3    # s, the shorting window of the specification


CHANNELS = {"x1": "vcap", "pos": "vcap2", "neg": "vcap3"}


def residual_figures(d: dict, channels: dict | None = None) -> dict:
    """residual_mv (largest magnitude) and residual_<key>_mv of each channel,
    ``channels`` mapping a key to its capacitor's column (default CHANNELS)."""
    channels = CHANNELS if channels is None else channels
    t = column(d, "time")
    anod = high_windows(t, column(d, "anod"))
    if len(anod) != 1:
        raise MeasError(f"residual: {len(anod)} anodic windows, expected 1")
    rises = [r for r, _ in high_windows(t, column(d, "short"), allow_high_at_start=True,
                                        allow_high_at_end=True) if r > anod[0][1]]
    if not rises:
        raise MeasError("residual: short_en never rises after the anodic phase")
    t_end = rises[0] + WINDOW
    if t_end > t[-1]:
        raise MeasError(f"residual: the run ends at {t[-1]:.6g} s, before the window "
                        f"ends at {t_end:.6g} s")
    v = {k: float(np.interp(t_end, t, column(d, c))) * 1e3
         for k, c in channels.items()}
    out = {"residual_mv": max(abs(x) for x in v.values())}
    out.update({f"residual_{k}_mv": x for k, x in v.items()})
    return out


def main() -> None:
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    d = read_wrdata(folder / "residual.dat")
    figs = residual_figures(d)
    pulse = pulse_figures(d)
    figs["vcap_end_mv"] = pulse["vcap_end_mv"]
    figs["imbalance_x1_pct"] = pulse["imbalance_pct"]
    sup = supply_figures(d)
    sup.pop("overhead_uw")
    figs.update(sup)
    records = [m for m in run_records(folder, KIT_PASSIVES) if m.name.startswith("x1.")]
    s = stress_figures(records, read_all(folder / "stress.dat"))
    figs.update({k: s[k] for k in ("lv_vmax_v", "lv_vmax_settled_v",
                                   "hv_vmax_v", "hv_vmax_settled_v")})
    emit(figs)


if __name__ == "__main__":
    raise SystemExit(run(main))
