"""Figures of the one-tick bench (benches/tick.sp).

Reads tick.dat from the run folder ($SIGNOFF_DIR, or the folder given as the first
argument): the load current, the two enable lines against vss and the cathodic code,
over three cathodic-first pulses with one-tick (10 us) phases at codes 15, 0 and 1.
Each pulse's code is read at the middle of its cathodic window and must be 15, 0, 1.
Each phase is integrated over its enable window widened by the pulse bench's guard
(meas.bench_pulse.GUARD), edges included (meas.charge.phase_charges).

  imbalance_pct, imbalance_signed_pct, qc_nc, qa_nc   the code-15 pulse
  imbalance_code1_pct (signed), imbalance_code1_abs_pct, qc_code1_nc, qa_code1_nc
                       the code-1 pulse
  phase_us   the cathodic enable width of the code-15 pulse (10 us expected)
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

from .bench_pulse import GUARD
from .charge import imbalance_pct, imbalance_signed_pct, phase_charges
from .edges import pulse_windows
from .errors import MeasError
from .report import emit, run
from .wave import column, read_wrdata

CODES = (15, 0, 1)


def figures(data: dict) -> dict:
    t = column(data, "time")
    i = column(data, "iload")
    code = column(data, "code")
    wc, wa = pulse_windows(t, data, "tick", len(CODES))
    for k, (w, want) in enumerate(zip(wc, CODES)):
        got = float(np.interp((w[0] + w[1]) / 2, t, code))
        if abs(got - want) > 0.01:
            raise MeasError(f"tick: pulse {k} ran code {got:g}, expected {want}")
    qc15, qa15 = phase_charges(t, i, wc[0], wa[0], GUARD)
    qc1, qa1 = phase_charges(t, i, wc[2], wa[2], GUARD)
    return {"imbalance_pct": imbalance_pct(qc15, qa15),
            "imbalance_signed_pct": imbalance_signed_pct(qc15, qa15),
            "qc_nc": qc15 * 1e9, "qa_nc": qa15 * 1e9,
            "imbalance_code1_pct": imbalance_signed_pct(qc1, qa1),
            "imbalance_code1_abs_pct": imbalance_pct(qc1, qa1),
            "qc_code1_nc": qc1 * 1e9, "qa_code1_nc": qa1 * 1e9,
            "phase_us": (wc[0][1] - wc[0][0]) * 1e6}


def main() -> None:
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    emit(figures(read_wrdata(folder / "tick.dat")))


if __name__ == "__main__":
    raise SystemExit(run(main))
