"""Charge of the stimulation phases and their balance.

Sign convention: ``i_load`` is the current flowing INTO the electrode (through
the load from the channel's output).  The cathodic phase pulls current out of
the electrode, so its current is negative; the anodic phase pushes it in, so
its current is positive.  The phase charges are returned as positive
magnitudes:

    Qc = -integral(i_load, cathodic window widened by guard)
    Qa = +integral(i_load, anodic window widened by guard)

    imbalance_pct        = |Qa - Qc| / Qc * 100
    imbalance_signed_pct = (Qa - Qc) / Qc * 100
"""

from __future__ import annotations

import numpy as np
from scipy.integrate import trapezoid

from .errors import MeasError


def _arrays(t, i) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.shape != i.shape or t.ndim != 1 or t.size < 2:
        raise MeasError("charge: t and i must be 1-D arrays of equal length >= 2")
    return t, i


def integrate(t, i, t0: float, t1: float) -> float:
    """Trapezoid integral of i over [t0, t1], the ends interpolated linearly.

    The samples strictly inside (t0, t1) are kept; i(t0) and i(t1) are
    interpolated between their neighbours, so a piecewise-linear current is
    integrated exactly whatever the sampling.
    """
    t, i = _arrays(t, i)
    if not t1 > t0:
        raise MeasError(f"charge: empty window [{t0:.6g}, {t1:.6g}]")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasError(f"charge: window [{t0:.6g}, {t1:.6g}] s outside the "
                        f"simulated [{t[0]:.6g}, {t[-1]:.6g}] s")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    iw = np.concatenate(([np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]))
    return float(trapezoid(iw, tw))


def window_mean(t, i, t0: float, t1: float) -> float:
    """Time-weighted mean of i over [t0, t1]: integral / (t1 - t0)."""
    return integrate(t, i, t0, t1) / (t1 - t0)


def widen(window: tuple[float, float], guard: float) -> tuple[float, float]:
    """The window (t_rise, t_fall) widened by ``guard`` seconds each side."""
    if guard < 0:
        raise MeasError(f"charge: negative guard {guard:g} s")
    return window[0] - guard, window[1] + guard


def phase_charges(t, i_load, cath_window: tuple[float, float],
                  anod_window: tuple[float, float],
                  guard: float) -> tuple[float, float]:
    """Return (Qc, Qa) in coulombs, positive in each phase's own direction, edges
    included.

    Each phase is integrated over its enable window widened by ``guard`` on
    each side, so the current's tail after the enable falls counts for its
    phase.  The widened windows must not overlap.  Both phases of the wrong
    sign raise: that is a reversed sense source or swapped windows.  One phase
    of the wrong sign is the circuit's: that phase delivered no charge of its
    own, and its charge is returned negative.
    """
    cw, aw = widen(cath_window, guard), widen(anod_window, guard)
    if cw[0] < aw[1] and aw[0] < cw[1]:
        raise MeasError("charge: the guarded phase windows overlap; "
                        "reduce the guard below half the interphase gap")
    qc = -integrate(t, i_load, *cw)
    qa = integrate(t, i_load, *aw)
    if qc <= 0 and qa <= 0:
        raise MeasError(f"charge: cathodic charge {-qc:.6g} C is not negative and anodic "
                        f"charge {qa:.6g} C is not positive (i_load must be the current "
                        "into the electrode)")
    return qc, qa


def imbalance_pct(qc: float, qa: float) -> float:
    """|Qa - Qc| / |Qc| * 100."""
    return abs(imbalance_signed_pct(qc, qa))


def imbalance_signed_pct(qc: float, qa: float) -> float:
    """(Qa - Qc) / |Qc| * 100; positive when the anodic phase delivers more."""
    if qc == 0:
        raise MeasError("charge: cathodic charge is zero, so the imbalance has no value")
    return (qa - qc) / abs(qc) * 100.0


def flat_top(t, i, window: tuple[float, float]) -> float:
    """Flat-top current: the time-weighted mean over the middle half of window."""
    t0, t1 = window
    quarter = (t1 - t0) / 4.0
    return window_mean(t, i, t0 + quarter, t1 - quarter)


def edge_charge(t, i, window: tuple[float, float], i_flat: float | None = None,
                guard: float = 0.0) -> float:
    """Edge charge of one phase as a fraction of its ideal charge.

        Q_ideal     = i_flat * (t_fall - t_rise)
        Q_delivered = integral(i, window widened by guard)
        edge        = (Q_ideal - Q_delivered) / Q_ideal

    ``i_flat`` defaults to ``flat_top`` (mean over the middle half of the
    enable window).  The ratio does not depend on the polarity's sign.
    Positive: the edges deliver less than a rectangular pulse would.
    """
    t0, t1 = window
    if not t1 > t0:
        raise MeasError(f"charge: empty window [{t0:.6g}, {t1:.6g}]")
    if i_flat is None:
        i_flat = flat_top(t, i, window)
    q_ideal = i_flat * (t1 - t0)
    if q_ideal == 0:
        raise MeasError("charge: zero flat-top current, no edge charge ratio")
    q_delivered = integrate(t, i, *widen(window, guard))
    return (q_ideal - q_delivered) / q_ideal
