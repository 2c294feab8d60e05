"""Reader for ngspice ``wrdata FILE all`` written without ``wr_singlescale``.

Such a file holds every saved vector, each as a (time, value) column pair; the
scale ``time`` itself comes as one more pair. The header names each column. All
time columns must equal the first; the result maps each vector name to its
values, with the scale under ``time``.
"""

from __future__ import annotations

from pathlib import Path

import numpy as np

from .errors import MeasError


def read_all(path: str | Path) -> dict[str, np.ndarray]:
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"allwaves: no file {path}")
    with path.open() as fh:
        header = fh.readline().split()
        data = np.loadtxt(fh, ndmin=2)
    if not header or len(header) % 2 or data.shape[1] != len(header):
        raise MeasError(f"allwaves: {path}: header of {len(header)} names for "
                        f"{data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise MeasError(f"allwaves: {path}: non-finite values")
    t = data[:, 0]
    out = {"time": t}
    for k in range(0, len(header), 2):
        if header[k] != "time" or not np.array_equal(data[:, k], t):
            raise MeasError(f"allwaves: {path}: column {k} is not the common time")
        name = header[k + 1].lower()
        if name in out and name != "time":
            raise MeasError(f"allwaves: {path}: vector {name} twice")
        out.setdefault(name, data[:, k + 1])
    return out
