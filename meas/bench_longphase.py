"""Figures of the long-phase bench (benches/longphase.sp): the pulse bench's charge
figures (meas.bench_pulse.pulse_figures) of one pulse at the longest phases that the
configuration register accepts at code 15 and x10."""

from __future__ import annotations

import os
import sys
from pathlib import Path

from .bench_pulse import pulse_figures
from .report import emit, run
from .wave import read_wrdata


def main() -> None:
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    emit(pulse_figures(read_wrdata(folder / "pulse.dat")))


if __name__ == "__main__":
    raise SystemExit(run(main))
