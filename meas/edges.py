"""Windows where a logic line is high.

The logic lines swing 0..1.2 V against vss; the caller passes v - v(vss), so a
threshold of half the swing (0.6 V) is the natural one.  A point is high when
v >= threshold.  Each crossing time is interpolated linearly between the two
points that straddle it:

    t_x = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
"""

from __future__ import annotations

import numpy as np

from .errors import MeasError
from .wave import column

HALF_SWING = 0.6  # V, half of the 1.2 V logic swing against vss


def _crossing(t: np.ndarray, v: np.ndarray, k: int, threshold: float) -> float:
    """Interpolated time of the threshold crossing between points k-1 and k."""
    t0, t1, v0, v1 = t[k - 1], t[k], v[k - 1], v[k]
    return float(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))


def high_windows(t, v, threshold: float = HALF_SWING, *,
                 allow_high_at_start: bool = False,
                 allow_high_at_end: bool = False) -> list[tuple[float, float]]:
    """Return ``[(t_rise, t_fall), ...]`` for every interval with v >= threshold.

    A line already high at the first point raises unless
    ``allow_high_at_start`` (its window then starts at t[0]); a line still
    high at the last point raises unless ``allow_high_at_end`` (its window
    then ends at t[-1]).  A line that never goes high raises.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise MeasError("edges: t and v must be 1-D arrays of equal length >= 2")
    high = v >= threshold
    if not high.any():
        raise MeasError(f"edges: line never reaches {threshold:g} V "
                        f"(max {v.max():.6g} V)")
    if high[0] and not allow_high_at_start:
        raise MeasError("edges: line is high at the start of the run")
    if high[-1] and not allow_high_at_end:
        raise MeasError("edges: line is still high at the end of the run")

    change = np.flatnonzero(high[1:] != high[:-1]) + 1  # first point after
    rises = [_crossing(t, v, k, threshold) for k in change if high[k]]
    falls = [_crossing(t, v, k, threshold) for k in change if not high[k]]
    if high[0]:
        rises.insert(0, float(t[0]))
    if high[-1]:
        falls.append(float(t[-1]))
    return list(zip(rises, falls))


def one_window(t, v, threshold: float = HALF_SWING, **kw) -> tuple[float, float]:
    """The single high window of a line that must pulse exactly once."""
    windows = high_windows(t, v, threshold, **kw)
    if len(windows) != 1:
        raise MeasError(f"edges: expected one high window, found {len(windows)}")
    return windows[0]


def levels(v) -> tuple[float, float]:
    """(min, max) of a line, for the figures of its swing against vss."""
    v = np.asarray(v, dtype=float)
    if v.size == 0:
        raise MeasError("edges: empty line")
    return float(v.min()), float(v.max())


def pulse_windows(t, data, who: str, count: int
                  ) -> tuple[list[tuple[float, float]], list[tuple[float, float]]]:
    """The cathodic and anodic enable windows of a run of ``count`` pulses, from its
    "cath" and "anod" columns; ``who`` names the bench in the error when either line
    does not pulse exactly ``count`` times."""
    wc = high_windows(t, column(data, "cath"))
    wa = high_windows(t, column(data, "anod"))
    if len(wc) != count or len(wa) != count:
        raise MeasError(f"{who}: {len(wc)} cathodic and {len(wa)} anodic windows, "
                        f"expected {count} each")
    return wc, wa


def phase_windows(t, data, who: str) -> tuple[tuple[float, float], tuple[float, float]]:
    """The one cathodic and the one anodic enable window of a single-pulse run."""
    wc, wa = pulse_windows(t, data, who, 1)
    return wc[0], wa[0]
