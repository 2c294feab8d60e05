"""End-point linearity of the DAC-plus-mirror transfer into the load.

For phase-mean currents I_0 .. I_N of one polarity (N = 15 for 4 bits):

    LSB   = (I_N - I_0) / N
    INL_k = (I_k - (I_0 + k * LSB)) / LSB          k = 0 .. N
    DNL_k = (I_k - I_{k-1}) / LSB - 1              k = 1 .. N

Dividing by the signed LSB makes the figures independent of the polarity's
sign: the cathodic currents (negative into the electrode) give the same INL
and DNL as their magnitudes would.
"""

from __future__ import annotations

import numpy as np

from .charge import integrate
from .errors import MeasError

SETTLE = 5e-6  # s skipped after the enable's rising edge by default


def inl_dnl(currents) -> tuple[np.ndarray, np.ndarray]:
    """INL (N+1 values) and DNL (N values) in LSB, end-point definition."""
    i = np.asarray(currents, dtype=float)
    if i.ndim != 1 or i.size < 3:
        raise MeasError("linearity: need one current per code, at least 3 codes")
    if not np.all(np.isfinite(i)):
        raise MeasError("linearity: non-finite phase current")
    n = i.size - 1
    lsb = (i[-1] - i[0]) / n
    if lsb == 0:
        raise MeasError("linearity: full scale equals zero scale, no LSB")
    k = np.arange(i.size)
    inl = (i - (i[0] + k * lsb)) / lsb
    dnl = np.diff(i) / lsb - 1.0
    return inl, dnl


def linearity(currents) -> tuple[float, float, float]:
    """Return (max |INL| in LSB, max |DNL| in LSB, |I_N| in uA).

    ``currents`` are in amperes, code 0 first.
    """
    inl, dnl = inl_dnl(currents)
    ifs_ua = abs(float(np.asarray(currents, dtype=float)[-1])) * 1e6
    return float(np.max(np.abs(inl))), float(np.max(np.abs(dnl))), ifs_ua


def phase_mean_current(t, i, window: tuple[float, float], mode: str = "settle",
                       settle: float = SETTLE, middle: float = 0.8,
                       guard: float = 0.0) -> float:
    """Time-weighted mean current of one enable window (t_rise, t_fall).

    mode "settle" (default): mean over [t_rise + settle, t_fall].
    mode "middle": mean over the middle ``middle`` fraction of the window.
    mode "full":   charge over the window widened by ``guard`` (edges and
                   tail included) divided by the enable width t_fall - t_rise,
                   i.e. the current a rectangular pulse of equal charge has.
    """
    t0, t1 = window
    width = t1 - t0
    if not width > 0:
        raise MeasError(f"linearity: empty window [{t0:.6g}, {t1:.6g}]")
    if mode == "settle":
        if not settle < width:
            raise MeasError(f"linearity: settle {settle:g} s >= window {width:g} s")
        a, b = t0 + settle, t1
    elif mode == "middle":
        if not 0 < middle <= 1:
            raise MeasError(f"linearity: middle fraction {middle!r} not in (0, 1]")
        trim = width * (1 - middle) / 2
        a, b = t0 + trim, t1 - trim
    elif mode == "full":
        if guard < 0:
            raise MeasError(f"linearity: negative guard {guard:g} s")
        return integrate(t, i, t0 - guard, t1 + guard) / width
    else:
        raise MeasError(f"linearity: unknown mode {mode!r} "
                        "(settle, middle or full)")
    return integrate(t, i, a, b) / (b - a)
