"""Reading the ASCII waveform files that the ngspice benches write.

The benches write with::

    set wr_singlescale
    set wr_vecnames
    option numdgt=10
    wrdata FILE vec1 vec2 ...

which gives one header line of vector names (the scale first, e.g. ``time``),
then one row of whitespace-separated numbers per point.  Transient points are
not uniform in time.  The reader is strict: a figure computed from a truncated
or corrupted file must fail, not come out plausible.
"""

from __future__ import annotations

import math
from pathlib import Path
from typing import Mapping, Sequence

import numpy as np

from .errors import MeasError


def _is_number(token: str) -> bool:
    try:
        float(token)
    except ValueError:
        return False
    return True


def _parse_rows(lines: list[tuple[int, str]], ncol: int, path: Path) -> np.ndarray:
    """Parse numeric rows; each row must have ``ncol`` finite numbers."""
    data = np.empty((len(lines), ncol))
    for row, (lineno, line) in enumerate(lines):
        tokens = line.split()
        if len(tokens) != ncol:
            raise MeasError(
                f"{path}:{lineno}: ragged row, {len(tokens)} values where the "
                f"header has {ncol} columns")
        for col, token in enumerate(tokens):
            try:
                value = float(token)
            except ValueError:
                raise MeasError(
                    f"{path}:{lineno}: non-numeric value {token!r} in column "
                    f"{col + 1}") from None
            if not math.isfinite(value):
                raise MeasError(
                    f"{path}:{lineno}: non-finite value {token!r} in column "
                    f"{col + 1}")
            data[row, col] = value
    return data


def _check_scale(scale: np.ndarray, name: str, path: Path) -> None:
    """The scale (first column) must rise strictly from row to row."""
    steps = np.diff(scale)
    bad = np.flatnonzero(steps <= 0.0)
    if bad.size:
        k = int(bad[0])
        raise MeasError(
            f"{path}: scale {name!r} is not strictly increasing at data row "
            f"{k + 2} ({scale[k]!r} then {scale[k + 1]!r})")


def read_wrdata(path: str | Path, names: Sequence[str] | None = None,
                check_scale: bool = True) -> dict[str, np.ndarray]:
    """Read an ngspice ``wrdata`` file into ``{name: column}``.

    The keys are the header names exactly as written (``time``, ``v(elec)``,
    ``i(vload)``, ``v(xchan.xcore.n1)``); the first column is the scale.

    ``names`` gives the column names of a file written without
    ``wr_vecnames``; if the file does have a header, it must equal ``names``.

    Raises ``MeasError`` on a missing or empty file, a header without data,
    duplicate names, ragged rows, non-numeric or non-finite values, and (with
    ``check_scale``, the default) a scale that is not strictly increasing.
    Pass ``check_scale=False`` for a DC sweep run downwards.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: waveform file not found")
    lines = [(n, line) for n, line in
             enumerate(path.read_text().splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasError(f"{path}: waveform file is empty")

    first = lines[0][1].split()
    has_header = not all(_is_number(tok) for tok in first)
    if has_header:
        header = first
        lines = lines[1:]
        if names is not None and list(names) != header:
            raise MeasError(f"{path}: header {header} differs from the "
                            f"expected names {list(names)}")
    elif names is None:
        raise MeasError(f"{path}: no header line and no column names given")
    else:
        header = list(names)
    if len(set(header)) != len(header):
        raise MeasError(f"{path}: duplicate column names in {header}")
    if not lines:
        raise MeasError(f"{path}: no data rows")

    data = _parse_rows(lines, len(header), path)
    if check_scale:
        _check_scale(data[:, 0], header[0], path)
    return {name: data[:, k].copy() for k, name in enumerate(header)}


def column(data: Mapping[str, np.ndarray], name: str) -> np.ndarray:
    """Fetch the column ``name``; the error lists the names available."""
    try:
        return data[name]
    except KeyError:
        raise MeasError(f"no column {name!r}; available: "
                        f"{', '.join(data)}") from None


def scale(data: Mapping[str, np.ndarray]) -> np.ndarray:
    """The scale of a file read by ``read_wrdata`` (its first column)."""
    if not data:
        raise MeasError("no columns")
    return next(iter(data.values()))
