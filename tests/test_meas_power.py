import numpy as np
import pytest

from meas import MeasError
from meas.power import delivered_power, overhead_power_uw

from conftest import grid

I_LOAD = 75e-6
VSS = -1.5


def supplies(t, flip_vdd=False):
    """vdd (+1.5 V to 0) feeds a bias ramp of 10..30 uA into vss; vddl (+1.2 V
    above vss) feeds 10 uA back into vss; the 75 uA load flows from ground
    into vss.  Each returns through the vss source (vss 0 -1.5), whose + node
    is vss: its i(v) is the vdd current plus the load current, positive."""
    i_bias = 10e-6 + 20e-6 * t / t[-1]          # mean 20 uA
    i_vdd = -i_bias                              # delivering: negative
    i_vddl = np.full_like(t, -10e-6)
    i_vss = i_bias + I_LOAD                      # vddl's current stays local
    if flip_vdd:
        i_vdd = -i_vdd
    return [(1.5, i_vdd), (np.full_like(t, 1.2), i_vddl), (VSS, i_vss)]


def test_known_sources():
    t = grid([0.0, 100e-6], t_end=100e-6, n=500)
    p = delivered_power(supplies(t))
    # at t = 0: 1.5*10 + 1.2*10 + 1.5*85 uW
    assert p[0] == pytest.approx((15 + 12 + 127.5) * 1e-6)
    # mean: 1.5*20 + 1.2*10 + 1.5*95 - 1.5*75 = 30 + 12 + 30 = 72 uW
    # (the bias's 20 uA across vdd - vss = 3 V, and vddl's 12 uW)
    ov = overhead_power_uw(t, supplies(t), -np.full_like(t, I_LOAD), abs(VSS))
    assert ov == pytest.approx(72.0, rel=1e-12)


def test_window():
    t = grid([0.0, 100e-6], t_end=100e-6, n=500)
    # over the first half the bias ramps 10..20 uA, mean 15 uA:
    # 1.5*15 + 12 + 1.5*90 - 1.5*75 = 22.5 + 12 + 22.5 = 57 uW
    ov = overhead_power_uw(t, supplies(t), np.full_like(t, I_LOAD), 1.5,
                           window=(0.0, 50e-6))
    assert ov == pytest.approx(57.0, rel=1e-12)


def test_reversed_sign_is_refused():
    t = grid([0.0, 100e-6], t_end=100e-6, n=50)
    with pytest.raises(MeasError, match="negative overhead"):
        overhead_power_uw(t, supplies(t, flip_vdd=True) [:1],
                          np.full_like(t, I_LOAD), 1.5)
    with pytest.raises(MeasError, match="no supplies"):
        overhead_power_uw(t, [], np.full_like(t, I_LOAD), 1.5)
