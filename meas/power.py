"""Overhead power: what the supplies deliver beyond the stimulation current.

ngspice sign convention: ``i(vX)`` is the current through source vX flowing
into its + terminal, through the source, out of its - terminal.  A source
that delivers power drives current out of its + terminal, so its i(vX) has
the opposite sign to its voltage.  With v = v(+) - v(-) the source's own
voltage, the power it delivers to the circuit is

    P_k(t) = -v_k(t) * i_k(t)

Examples: ``vdd vdd 0 1.5`` sourcing 20 uA has i = -20 uA, P = +30 uW;
``vss vss 0 -1.5`` taking 95 uA back from the circuit into its + terminal
has i = +95 uA, P = +142.5 uW.

During a cathodic phase the load current |i_load| flows from the grounded
return through the electrode into vss, so the supplies spend |vss| * |i_load|
on it.  The overhead is the rest:

    P_overhead = mean_t(sum_k P_k) - |vss| * mean_t(|i_load|)

Means are time-weighted over the window (transient points are not uniform).
"""

from __future__ import annotations

from typing import Sequence

import numpy as np

from .charge import window_mean
from .errors import MeasError


def delivered_power(supplies: Sequence[tuple]) -> np.ndarray:
    """sum_k -v_k * i_k in watts; v_k may be a constant or an array."""
    if not supplies:
        raise MeasError("power: no supplies given")
    total = 0.0
    for v, i in supplies:
        total = total + (-np.asarray(v, dtype=float) * np.asarray(i, dtype=float))
    return np.asarray(total, dtype=float)


def overhead_power_uw(t, supplies: Sequence[tuple], i_load, vss_abs: float,
                      window: tuple[float, float] | None = None) -> float:
    """Overhead power in uW over ``window`` (default: the whole run).

    ``supplies``: (v, i) per voltage source, v = v(+) - v(-) of the source
    (constant or array), i = i(source) in ngspice's convention (see module).
    ``i_load``: the load current (either sign, its magnitude is used).
    ``vss_abs``: |vss| in volts.

    A negative result contradicts the convention (a reversed sign on some
    current) and raises instead of being reported.
    """
    t = np.asarray(t, dtype=float)
    p = np.broadcast_to(delivered_power(supplies), t.shape)
    a, b = (float(t[0]), float(t[-1])) if window is None else window
    p_mean = window_mean(t, p, a, b)
    load_mean = window_mean(t, np.abs(np.asarray(i_load, dtype=float)), a, b)
    overhead = p_mean - abs(vss_abs) * load_mean
    if overhead < 0:
        raise MeasError(f"power: negative overhead {overhead * 1e6:.6g} uW; "
                        "check the sign of each i(v) (ngspice: + into the + "
                        "terminal)")
    return overhead * 1e6
