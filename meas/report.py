"""Printing figures as ``name = value`` and the exit pattern of the scripts.

A bench script computes every figure first and prints them in one call:

    from meas.report import emit, run

    def main() -> None:
        data = read_wrdata(sys.argv[1])
        ...
        emit({"imbalance_pct": imb, "qc_nc": qc * 1e9})

    if __name__ == "__main__":
        raise SystemExit(run(main))

``emit`` checks all figures before printing any, so a figure that cannot be
computed leaves nothing on stdout under its name, and ``run`` turns the
exception into a message on stderr and exit status 1.
"""

from __future__ import annotations

import math
import numbers
import re
import sys
from typing import Callable, Mapping, TextIO

from .errors import MeasError

_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


def _check(name: str, value) -> float:
    if not isinstance(name, str) or not _NAME.match(name):
        raise MeasError(f"report: bad figure name {name!r}")
    if value is None or isinstance(value, bool) \
            or not isinstance(value, numbers.Real):
        raise MeasError(f"report: figure {name} has no numeric value ({value!r})")
    value = float(value)
    if not math.isfinite(value):
        raise MeasError(f"report: figure {name} is {value!r}")
    return value


def format_figure(name: str, value) -> str:
    """One line ``name = value``, the value to 6 significant digits."""
    return f"{name} = {_check(name, value):.6g}"


def emit(figures: Mapping[str, object], stream: TextIO | None = None) -> None:
    """Print every figure, or none if any is None, NaN, inf or not a number."""
    lines = [format_figure(name, value) for name, value in figures.items()]
    out = sys.stdout if stream is None else stream
    for line in lines:
        print(line, file=out)
    out.flush()


def run(main: Callable[[], object], *args) -> int:
    """Call main(*args); return 0, or print the error to stderr and return 1."""
    try:
        main(*args)
    except Exception as exc:  # every failure of a figure is an exit 1
        print(f"error: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    return 0
