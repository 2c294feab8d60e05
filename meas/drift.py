"""Electrode drift over a train of frames (the model bench's 600 frames at 60 Hz).

Frame k (k = 1 .. n) of a run runs from t0 + (k - 1) T to t0 + k T; its pulse starts at
its beginning, so the end of frame k is the instant t0 + k T at which the next pulse
would start. The capacitor voltage there, V_k, is read by linear interpolation between
the simulated points (the sources put a breakpoint at each frame start, so a point
lies there).

    drift  = max_k |V_k|
    growth = s (V_n - V_(n - m)),  s = the sign of V_n (+1 if V_n = 0)

i.e. the change over the last m frames in the direction the electrode drifts: positive
when the residual grows away from 0 V. Two runs of the same stimulus with different
tolerances give the simulator's error on V_k:

    sim_error = max_k |V_k(run a) - V_k(run b)|
"""

from __future__ import annotations

import numpy as np

from .errors import MeasError


def collapse_equal_times(t, *columns):
    """Keep the last of points that share one time (ngspice's first steps after a
    breakpoint late in a long run can be below the time's resolution: at 8 s a double
    resolves 1.8e-15 s); a time that falls raises."""
    t = np.asarray(t, dtype=float)
    steps = np.diff(t)
    if np.any(steps < 0):
        k = int(np.flatnonzero(steps < 0)[0])
        raise MeasError(f"drift: the time falls after point {k} ({t[k]!r} then {t[k + 1]!r})")
    keep = np.append(steps > 0, True)
    return (t[keep],) + tuple(np.asarray(c, dtype=float)[keep] for c in columns)


def frame_ends(t0: float, period: float, n: int) -> np.ndarray:
    """The instants t0 + k period, k = 1 .. n."""
    if n < 1 or not period > 0:
        raise MeasError(f"drift: {n} frames of {period!r} s")
    return t0 + period * np.arange(1, n + 1)


def sample(t, v, times) -> np.ndarray:
    """v at the given instants (linear interpolation); each must lie within the run."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    times = np.asarray(times, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasError("drift: t and v must be 1-D arrays of equal length >= 2")
    if np.any(np.diff(t) <= 0):
        raise MeasError("drift: the time scale does not rise strictly")
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasError(f"drift: sample times {times.min():.9g}..{times.max():.9g} s lie "
                        f"outside the run {t[0]:.9g}..{t[-1]:.9g} s")
    return np.interp(times, t, v)


def drift(v_ends) -> float:
    v = np.asarray(v_ends, dtype=float)
    if v.size == 0:
        raise MeasError("drift: no frame ends")
    return float(np.max(np.abs(v)))


def growth(v_ends, last: int = 100) -> float:
    """s (V_n - V_(n - last)), s the sign of V_n: the change over the last frames in
    the direction of the drift."""
    v = np.asarray(v_ends, dtype=float)
    if v.size <= last:
        raise MeasError(f"drift: {v.size} frame ends, need more than {last}")
    s = 1.0 if v[-1] >= 0 else -1.0
    return float(s * (v[-1] - v[-1 - last]))


def sim_error(v_a, v_b) -> float:
    a = np.asarray(v_a, dtype=float)
    b = np.asarray(v_b, dtype=float)
    if a.shape != b.shape or a.size == 0:
        raise MeasError("drift: the two runs have different frame counts")
    return float(np.max(np.abs(a - b)))
