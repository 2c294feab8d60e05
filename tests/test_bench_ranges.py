"""meas.bench_ranges: the nine pulses of the ranges bench from synthetic waveforms."""

from __future__ import annotations

import numpy as np
import pytest

from meas.bench_ranges import PLAN, figures
from meas.errors import MeasError

UNIT = 0.5e-6   # A, one DAC LSB through one mirror unit


def synthetic(anodic_gain=None, plan=PLAN, code_of=None):
    """Cathodic-first pulses with rectangular currents; anodic_gain[k] scales pulse k's
    anodic current, so its signed imbalance is (gain - 1) x 100 %."""
    anodic_gain = anodic_gain or [1.0] * len(plan)
    dt = 0.1e-6
    step = lambda us: int(round(us * 10))   # samples of dt
    segments, k0 = [], step(10)
    for k, (name, groups, code, width) in enumerate(plan):
        units = {4: 10, 3: 5, 2: 2, 1: 1}[groups]
        current = code * UNIT * units
        w = step(width)
        segments.append((k0, k0 + w, k0 + w + step(20), k0 + 2 * w + step(20),
                         current, anodic_gain[k], code if code_of is None else code_of[k], groups))
        k0 += 2 * w + step(60)
    t = np.arange(k0) * dt
    cath, anod, iload = (np.zeros_like(t) for _ in range(3))
    code, groups = np.zeros_like(t), np.ones_like(t)
    for c0, c1, a0, a1, cur, gain, cd, g in segments:
        cath[c0:c1], anod[a0:a1] = 1.2, 1.2
        iload[c0:c1], iload[a0:a1] = -cur, cur * gain
        code[c0 - step(10):a1 + step(10)] = cd
        groups[c0 - step(10):a1 + step(10)] = g
    return {"time": t, "iload": iload, "cath": cath, "anod": anod,
            "code": code, "groups": groups}


def test_balanced_pulses():
    f = figures(synthetic())
    assert f["qc_x10_code15_nc"] == pytest.approx(7.5, rel=2e-3)
    assert f["qc_x1_code15_nc"] == pytest.approx(0.75, rel=2e-3)
    for name in ("x10", "x5", "x2", "x1"):
        assert abs(f[f"imbalance_{name}_max_pct"]) < 1e-6
    assert abs(f["imbalance_x1_tick_code1_pct"]) < 1e-6


@pytest.mark.parametrize("order", [(1.02, 0.99), (0.99, 1.02)])
def test_worst_of_each_range_in_both_orders(order):
    gains = [1.0] * len(PLAN)
    gains[2], gains[3] = order            # x5: codes 15 and 1
    gains[8] = 0.97                       # x1, one tick
    f = figures(synthetic(gains))
    assert f["imbalance_x5_code15_pct"] == pytest.approx((order[0] - 1) * 100, rel=1e-3)
    assert f["imbalance_x5_code1_pct"] == pytest.approx((order[1] - 1) * 100, rel=1e-3)
    assert f["imbalance_x5_max_pct"] == pytest.approx(2.0, rel=1e-3)
    assert f["imbalance_x1_tick_code1_pct"] == pytest.approx(-3.0, rel=1e-3)
    assert f["imbalance_x1_tick_code1_abs_pct"] == pytest.approx(3.0, rel=1e-3)
    assert abs(f["imbalance_x2_max_pct"]) < 1e-6


def test_wrong_code_or_missing_pulse_or_column_fails():
    codes = [c for _, _, c, _ in PLAN]
    codes[4] = 14
    with pytest.raises(MeasError, match="pulse 4"):
        figures(synthetic(code_of=codes))
    with pytest.raises(MeasError, match="expected 9"):
        figures(synthetic(plan=PLAN[:8]))
    data = synthetic()
    del data["groups"]
    with pytest.raises(MeasError):
        figures(data)
