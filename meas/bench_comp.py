"""Figures of the window comparator bench (benches/comp.sp).

Reads comp_tran.dat and comp_noise.dat from the run folder
($SIGNOFF_DIR, or the folder given as the first argument).
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

from .errors import MeasError
from .report import emit, run
from .wave import column, read_wrdata, scale

VTH_MV = 2.0            # nominal threshold
START_V = 2.2e-3        # first test level of each search, as in the deck (start)
RANGE_V = 2e-3          # first step is RANGE_V / 2, as in the deck (range)
STEPS = 6               # decisions of each search
LEVEL_TOL = 2e-6        # a test level may differ this much from the search's own
LEVEL_LEAD = 0.5e-6     # test level read this long before the strobe falls
READ_DELAY = 0.5e-6     # outputs read this long after the strobe falls
ENABLES = 2             # the searches' window, then one tick with a steady electrode
EDGE_SLACK = 0.1e-6     # en and strobe edges this close are one edge
KICK_LEAD = 50e-9       # a kick window opens this long before its edge
KICK_RISE = 7.9e-6      # window after a rising edge, through the evaluation
KICK_FALL = 1.9e-6      # window after a falling edge, to the end of its tick
STEADY_TOL = 1e-9       # V: the source counts as steady within this
PHASE_V = 0.9           # phase levels of the electrode
PHASE_TOL = 1e-3
PHASE_SPAN = 0.9e-6     # pin current averaged over this at the end of each phase
PHASE_GUARD = 0.1e-6
IDLE_SPAN = 10e-6       # idle power over the last 10 us, disabled
NOISE_BAND = (10.0, 100e3)   # Hz: about 1/(2 x 8 us evaluation) at the top


def crossings(x, y, level: float) -> list[tuple[float, int]]:
    """Interpolated points where y crosses level, each with +1 (rising) or -1."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    above = y > level
    found = []
    for k in np.flatnonzero(above[1:] != above[:-1]):
        x0 = x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k])
        found.append((float(x0), 1 if above[k + 1] else -1))
    return found


def search(levels, flags, sign: int, who: str) -> float:
    """Trip point from one binary search, given the test levels it applied and the
    flag at each. sign is +1 for the upper threshold (start at +START_V) and -1 for
    the lower one. A set flag means the level was beyond the trip point, so the next
    level steps back towards zero, as the deck's search does."""
    levels = np.asarray(levels, dtype=float)
    if levels.size != STEPS or len(flags) != STEPS:
        raise MeasError(f"comp: {who}: {levels.size} decisions, expected {STEPS}")
    if len(set(flags)) == 1:
        raise MeasError(f"comp: {who}: every decision alike, the trip point is outside "
                        "the search")
    x = sign * START_V
    for k, (level, flag) in enumerate(zip(levels, flags)):
        if abs(level - x) > LEVEL_TOL:
            raise MeasError(f"comp: {who}: decision {k} tested {level * 1e3:.4f} mV, "
                            f"the search was at {x * 1e3:.4f} mV")
        x += (-sign if flag else sign) * RANGE_V / 2 ** (k + 1)
    return x


def trip_figures(thi: float, tlo: float) -> dict[str, float]:
    thi, tlo = thi * 1e3, tlo * 1e3
    return {
        "trip_hi_mv": thi,
        "trip_lo_mv": tlo,
        "offset_hi_mv": thi - VTH_MV,
        "offset_lo_mv": tlo + VTH_MV,
        "window_center_mv": (thi + tlo) / 2,
    }


def value_at(t, y, when: float) -> float:
    t = np.asarray(t, dtype=float)
    if not t[0] <= when <= t[-1]:
        raise MeasError(f"comp: {when * 1e6:.2f} us is outside the run")
    return float(np.interp(when, t, y))


def integral(t, y, start: float, stop: float) -> float:
    """Trapezoidal integral of y over [start, stop], the ends interpolated."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasError(f"comp: window {start * 1e6:.2f}..{stop * 1e6:.2f} us is outside the run")
    inside = (t > start) & (t < stop)
    ts = np.concatenate(([start], t[inside], [stop]))
    ys = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.sum((ys[1:] + ys[:-1]) * np.diff(ts)) / 2)


def enabled_windows(t, en, swing: float) -> list[tuple[float, float]]:
    """Each span where en is high, from its rise to its fall."""
    edges = crossings(t, en, swing / 2)
    if len(edges) != 2 * ENABLES or any(
            sense != (1 if k % 2 == 0 else -1) for k, (_, sense) in enumerate(edges)):
        raise MeasError(f"comp: en has {len(edges)} edges, expected {ENABLES} rises "
                        "each followed by a fall")
    return [(edges[k][0], edges[k + 1][0]) for k in range(0, len(edges), 2)]


def strobe_edges(t, strobe, window: tuple[float, float], swing: float) -> list[tuple[float, int]]:
    """Strobe edges inside one enabled window, starting with a rise."""
    edges = [e for e in crossings(t, strobe, swing / 2)
             if window[0] - EDGE_SLACK < e[0] < window[1] + EDGE_SLACK]
    if not edges or edges[0][1] != 1:
        raise MeasError("comp: no rising strobe while enabled")
    return edges


def decisions(t, ves, hi, lo, falls, swing: float):
    """Test levels and flags of the two searches, which take turns (upper first)."""
    if len(falls) != 2 * STEPS:
        raise MeasError(f"comp: {len(falls)} decisions, expected {2 * STEPS}")
    levels = [value_at(t, ves, when - LEVEL_LEAD) for when in falls]
    flags_hi = [value_at(t, hi, when + READ_DELAY) > swing / 2 for when in falls]
    flags_lo = [value_at(t, lo, when + READ_DELAY) > swing / 2 for when in falls]
    return (levels[0::2], flags_hi[0::2]), (levels[1::2], flags_lo[1::2])


def steady(t, ves, start: float, stop: float) -> bool:
    """True where the electrode's source does not move over [start, stop]."""
    t = np.asarray(t, dtype=float)
    inside = (t >= start) & (t <= stop)
    levels = np.concatenate(([np.interp(start, t, ves), np.interp(stop, t, ves)],
                             np.asarray(ves, dtype=float)[inside]))
    return float(np.ptp(levels)) <= STEADY_TOL


def edge_charge(t, current, ves, edges, span_rise: float, span_fall: float):
    """Largest charge into the elec pin over the window of any edge in which the
    electrode's source is steady, in fC, with the numbers of rising and falling
    windows that counted. A window with a moving source would count the input
    capacitance's own charge, so it is left out."""
    worst, rises, falls = 0.0, 0, 0
    for when, sense in edges:
        start, stop = when - KICK_LEAD, when + (span_rise if sense > 0 else span_fall)
        if not steady(t, ves, start, stop):
            continue
        worst = max(worst, abs(integral(t, current, start, stop)))
        rises += sense > 0
        falls += sense < 0
    return worst * 1e15, rises, falls


def kick_fc(t, current, ves, edges) -> tuple[float, int, int]:
    """Charge at the strobe's edges, each with the evaluation or the rest of its tick."""
    return edge_charge(t, current, ves, edges, KICK_RISE, KICK_FALL)


def phase_windows(t, ves, en_rises) -> list[tuple[float, float]]:
    """The last PHASE_SPAN of each phase level, and of its part before en rises."""
    t, ves = np.asarray(t, dtype=float), np.asarray(ves, dtype=float)
    windows = []
    for level in (-PHASE_V, PHASE_V):
        at = np.abs(ves - level) < PHASE_TOL
        if not at.any():
            raise MeasError(f"comp: no phase at {level:+.2f} V")
        starts = np.flatnonzero(at & ~np.concatenate(([False], at[:-1])))
        stops = np.flatnonzero(at & ~np.concatenate((at[1:], [False])))
        for first, last in zip(starts, stops):
            begin, end = float(t[first]), float(t[last])
            ends = [end] + [when for when in en_rises if begin < when < end]
            for stop in ends:
                stop -= PHASE_GUARD
                if stop - PHASE_SPAN < begin:
                    raise MeasError(f"comp: the phase at {level:+.2f} V is too short")
                windows.append((stop - PHASE_SPAN, stop))
    return windows


def phase_load_na(t, current, ves, en_rises=()) -> float:
    """Largest mean pin current over a phase window, in nA."""
    return max(abs(integral(t, current, start, stop)) / (stop - start)
               for start, stop in phase_windows(t, ves, en_rises)) * 1e9


def power_w(idd, idl, iret, vdd, vlogic) -> np.ndarray:
    """Supply power of the block: vdd..vss, vddl..vss and ret..vss currents."""
    return (2 * np.asarray(vdd) * np.asarray(idd) + np.asarray(vlogic) * np.asarray(idl)
            + np.asarray(vdd) * np.asarray(iret))


def tran_figures(d) -> dict[str, float]:
    t = scale(d)
    swing = float(np.median(column(d, "vlv")))
    windows = enabled_windows(t, column(d, "enrel"), swing)
    strobe = column(d, "strel")
    ves = column(d, "ves")
    current = column(d, "ikick")
    first = strobe_edges(t, strobe, windows[0], swing)
    falls = [when for when, sense in first if sense < 0]
    p = power_w(column(d, "idd"), column(d, "idl"), column(d, "iret"),
                column(d, "vddv"), column(d, "vlv"))
    start, stop = windows[0][0], falls[-1]
    idle_stop = float(t[-1])
    idle_start = idle_stop - IDLE_SPAN
    if idle_start <= windows[-1][1]:
        raise MeasError("comp: the run ends too soon after en falls for the idle power")
    upper, lower = decisions(t, ves, column(d, "hirel"), column(d, "lorel"), falls, swing)
    figs = trip_figures(search(*upper, +1, "hi"), search(*lower, -1, "lo"))

    edges = [e for window in windows for e in strobe_edges(t, strobe, window, swing)]
    kick, rises, kfalls = kick_fc(t, current, ves, edges)
    if rises < 1 or kfalls < 2 * STEPS:
        raise MeasError(f"comp: {rises} rising and {kfalls} falling strobe windows with a "
                        f"steady electrode, expected at least 1 and {2 * STEPS}")
    enables = [(when, sense) for window in windows for when, sense in zip(window, (1, -1))]
    if any(abs(when - other) < EDGE_SLACK for when, _ in enables for other, _ in edges):
        raise MeasError("comp: en and strobe change together")
    charge, erises, efalls = edge_charge(t, current, ves, enables, KICK_RISE, KICK_FALL)
    if erises < 1 or efalls < 1:
        raise MeasError("comp: no enable edge with a steady electrode")
    figs.update({
        "kick_fc": kick,
        "enable_charge_fc": charge,
        "power_uw": integral(t, p, start, stop) / (stop - start) * 1e6,
        "idle_power_nw": integral(t, p, idle_start, idle_stop) / IDLE_SPAN * 1e9,
        "phase_load_na": phase_load_na(t, current, ves, [w[0] for w in windows]),
    })
    return figs


def noise_uv(f, density, band=NOISE_BAND) -> float:
    """RMS of an input noise density (V/sqrt(Hz)) over the band, in uV."""
    f, density = np.asarray(f, dtype=float), np.asarray(density, dtype=float)
    lo, hi = band
    if f.size < 2 or f[0] > lo or f[-1] < hi:
        raise MeasError("comp: noise spectrum does not cover the band")
    keep = (f >= lo) & (f <= hi)
    return float(np.sqrt(np.trapezoid(density[keep] ** 2, f[keep]))) * 1e6


def figures(folder: Path) -> dict[str, float]:
    folder = Path(folder)
    figs = tran_figures(read_wrdata(folder / "comp_tran.dat"))
    noise = read_wrdata(folder / "comp_noise.dat")
    figs["noise_uv"] = noise_uv(scale(noise), column(noise, "inoise_spectrum"))
    return figs


def main() -> None:
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    emit(figures(folder))


if __name__ == "__main__":
    raise SystemExit(run(main))
