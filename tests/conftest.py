"""Synthetic waveforms with known answers for the tests of ``meas``."""

from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

SEED = 20240601  # fixed seed of every random sampling grid
I_FS = 75e-6     # A, full-scale phase current
W = 100e-6       # s, phase (enable) width
T_RISE = 2e-6    # s, current ramp after the enable rises
T_FALL = 1e-6    # s, current tail after the enable falls
CATH = (10e-6, 110e-6)   # cathodic enable window
ANOD = (130e-6, 230e-6)  # anodic enable window, 20 us gap
T_END = 300e-6


def grid(breakpoints, t_end=T_END, n=3000, seed=SEED) -> np.ndarray:
    """Non-uniform time grid: random points plus every breakpoint."""
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0, t_end], rng.uniform(0.0, t_end, n),
                        np.asarray(breakpoints, dtype=float)))
    return np.unique(t)


def pulse_points(window, amplitude, t_rise=T_RISE, t_fall=T_FALL):
    """Breakpoints of a trapezoidal current pulse: ramp starts at the enable's
    rise, tail ends t_fall after the enable's fall."""
    a, b = window
    return ([a, a + t_rise, b, b + t_fall], [0.0, amplitude, amplitude, 0.0])


def biphasic(cath_amp=I_FS, anod_amp=I_FS, seed=SEED):
    """(t, i_load) of a cathodic-first pulse; i_load is into the electrode."""
    tc, ic = pulse_points(CATH, -cath_amp)
    ta, ia = pulse_points(ANOD, anod_amp)
    bp_t = [0.0] + tc + ta + [T_END]
    bp_i = [0.0] + ic + ia + [0.0]
    t = grid(bp_t, seed=seed)
    return t, np.interp(t, bp_t, bp_i)


def exact_phase_charge(amplitude, guard_covers_tail=True):
    """Charge of one trapezoidal phase: I*(W - t_rise/2 + t_fall/2)."""
    tail = T_FALL / 2 if guard_covers_tail else 0.0
    return amplitude * (W - T_RISE / 2 + tail)


def logic_line(windows, t_edge=100e-9, vhigh=1.2, t_end=T_END, seed=SEED):
    """(t, v) of a logic line whose 50% crossings are exactly ``windows``."""
    bp_t, bp_v = [0.0], [0.0]
    for a, b in windows:
        bp_t += [a - t_edge / 2, a + t_edge / 2, b - t_edge / 2, b + t_edge / 2]
        bp_v += [0.0, vhigh, vhigh, 0.0]
    bp_t.append(t_end)
    bp_v.append(0.0)
    t = grid(bp_t, t_end=t_end, seed=seed)
    return t, np.interp(t, bp_t, bp_v)


@pytest.fixture
def pulse():
    return biphasic()
