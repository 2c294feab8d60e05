"""Figures of the power-up bench (benches/powerup.sp, design review R6).

Reads powerup.dat from the run folder ($SIGNOFF_DIR or the first argument).

  vcap_t0_mv            capacitor voltage at t = 0 (the bench starts it at 500 mV; a
                        start further than START_TOL from it fails the script: a
                        failed operating point drops the deck's .ic)
  vcap_first_phase_mv   capacitor voltage when the first cathodic phase begins
  imbalance_pct         |Qa-Qc|/Qc of that pulse (meas.charge, guard 8 us)
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

from .charge import imbalance_pct, phase_charges
from .edges import phase_windows
from .errors import MeasError
from .report import emit, run
from .wave import column, read_wrdata

GUARD = 8e-6
V_START = 0.5      # V, the deck's .ic on the electrode
START_TOL = 1e-3   # V


def figures(d: dict) -> dict:
    t = column(d, "time")
    vcap = column(d, "vcap")
    wc, wa = phase_windows(t, d, "powerup")
    if abs(vcap[0] - V_START) > START_TOL:
        raise MeasError(f"powerup: the capacitor starts at {vcap[0] * 1e3:.6g} mV, not "
                        f"{V_START * 1e3:g} mV (the deck's .ic was not kept)")
    qc, qa = phase_charges(t, column(d, "iload"), wc, wa, GUARD)
    return {"vcap_t0_mv": float(vcap[0]) * 1e3,
            "vcap_first_phase_mv": float(np.interp(wc[0], t, vcap)) * 1e3,
            "imbalance_pct": imbalance_pct(qc, qa)}


def main() -> None:
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    emit(figures(read_wrdata(folder / "powerup.dat")))


if __name__ == "__main__":
    raise SystemExit(run(main))
