"""Figures of the ranges bench (benches/ranges.sp).

Reads ranges.dat from the run folder ($SIGNOFF_DIR, or the folder given as the
first argument): the load current, both enables against vss, the cathodic code and
the number of enabled range groups (1..4), over the nine cathodic-first pulses of
PLAN.  Each pulse's code and groups are read at the middle of its cathodic window and
must be the plan's; each phase is integrated over its enable window widened by the
pulse bench's guard, edges included.

  imbalance_<range>_code<code>_pct   signed (Qa - Qc)/Qc of each 100 us pulse
  imbalance_x1_tick_code1_pct        signed, code 1 at x1 with one-tick phases
  imbalance_<range>_max_pct          |imbalance|, the larger of codes 1 and 15
  imbalance_x1_tick_code1_abs_pct    |imbalance| of the one-tick pulse
  qc_<range>_code15_nc               cathodic charge of each code-15 pulse
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

from .bench_pulse import GUARD
from .charge import imbalance_signed_pct, phase_charges
from .edges import pulse_windows
from .errors import MeasError
from .report import emit, run
from .wave import column, read_wrdata

# (range name, enabled groups, code, phase width in us)
PLAN = (("x10", 4, 15, 100), ("x10", 4, 1, 100), ("x5", 3, 15, 100), ("x5", 3, 1, 100),
        ("x2", 2, 15, 100), ("x2", 2, 1, 100), ("x1", 1, 15, 100), ("x1", 1, 1, 100),
        ("x1", 1, 1, 10))
PHASE_TOL = 0.5e-6   # s, enable width against the plan


def figures(data: dict) -> dict:
    t = column(data, "time")
    i = column(data, "iload")
    code = column(data, "code")
    groups = column(data, "groups")
    wc, wa = pulse_windows(t, data, "ranges", len(PLAN))
    out: dict = {}
    worst: dict = {}
    for k, ((name, ngroups, want, width), c, a) in enumerate(zip(PLAN, wc, wa)):
        mid = (c[0] + c[1]) / 2
        got_code = float(np.interp(mid, t, code))
        got_groups = float(np.interp(mid, t, groups))
        if abs(got_code - want) > 0.01 or abs(got_groups - ngroups) > 0.01:
            raise MeasError(f"ranges: pulse {k} ran code {got_code:g} with "
                            f"{got_groups:g} groups, expected {want} with {ngroups}")
        for w in (c, a):
            if abs((w[1] - w[0]) - width * 1e-6) > PHASE_TOL:
                raise MeasError(f"ranges: pulse {k} has a {1e6 * (w[1] - w[0]):.2f} us "
                                f"phase, expected {width} us")
        if not c[1] < a[0]:
            raise MeasError(f"ranges: pulse {k} is not cathodic first")
        qc, qa = phase_charges(t, i, c, a, GUARD)
        imb = imbalance_signed_pct(qc, qa)
        if width == 100:
            out[f"imbalance_{name}_code{want}_pct"] = imb
            worst[name] = max(worst.get(name, 0.0), abs(imb))
            if want == 15:
                out[f"qc_{name}_code15_nc"] = qc * 1e9
        else:
            out["imbalance_x1_tick_code1_pct"] = imb
            out["imbalance_x1_tick_code1_abs_pct"] = abs(imb)
    for name, v in worst.items():
        out[f"imbalance_{name}_max_pct"] = v
    return out


def main() -> None:
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    emit(figures(read_wrdata(folder / "ranges.dat")))


if __name__ == "__main__":
    raise SystemExit(run(main))
