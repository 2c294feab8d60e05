import numpy as np
import pytest

from meas import MeasError
from meas.edges import high_windows, levels, one_window

from conftest import ANOD, CATH, logic_line


def test_two_windows_interpolated():
    t, v = logic_line([CATH, ANOD])
    windows = high_windows(t, v, 0.6)
    assert len(windows) == 2
    np.testing.assert_allclose(windows, [CATH, ANOD], rtol=0, atol=1e-15)


def test_interpolation_between_sparse_points():
    # one ramp 0 -> 1.2 V over [1, 3] us sampled only at its ends and middle
    t = np.array([0.0, 1e-6, 2e-6, 3e-6, 5e-6, 6e-6, 7e-6])
    v = np.array([0.0, 0.0, 0.6 * 0.5, 1.2, 1.2, 0.0, 0.0])
    (rise, fall), = high_windows(t, v, 0.9)
    # rising: between 2 us (0.3 V) and 3 us (1.2 V): 2 + (0.9-0.3)/0.9 us
    assert rise == pytest.approx(2e-6 + 1e-6 * 0.6 / 0.9, rel=1e-12)
    # falling: between 5 us (1.2 V) and 6 us (0 V): 5 + 0.3/1.2 us
    assert fall == pytest.approx(5.25e-6, rel=1e-12)


def test_other_threshold_shifts_edges():
    t, v = logic_line([CATH], t_edge=1e-6)
    (rise, fall), = high_windows(t, v, 0.9)   # 75% of the 1 us ramp
    assert rise == pytest.approx(CATH[0] + 0.25e-6, rel=1e-12)
    assert fall == pytest.approx(CATH[1] - 0.25e-6, rel=1e-12)


def test_never_high():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasError, match="never reaches"):
        high_windows(t, np.full_like(t, 0.5), 0.6)


def test_high_at_end_and_start():
    t = np.linspace(0, 10e-6, 11)
    v = np.where(t >= 4.5e-6, 1.2, 0.0)
    with pytest.raises(MeasError, match="end"):
        high_windows(t, v)
    (rise, fall), = high_windows(t, v, allow_high_at_end=True)
    assert rise == pytest.approx(4.5e-6) and fall == t[-1]
    with pytest.raises(MeasError, match="start"):
        high_windows(t, 1.2 - v)
    (rise, fall), = high_windows(t, 1.2 - v, allow_high_at_start=True)
    assert rise == 0.0 and fall == pytest.approx(4.5e-6)


def test_one_window():
    t, v = logic_line([CATH])
    assert one_window(t, v) == pytest.approx(CATH, abs=1e-15)
    t, v = logic_line([CATH, ANOD])
    with pytest.raises(MeasError, match="found 2"):
        one_window(t, v)


def test_levels():
    t, v = logic_line([CATH])
    assert levels(v) == (0.0, 1.2)


def test_shape_mismatch():
    with pytest.raises(MeasError):
        high_windows([0.0, 1.0, 2.0], [0.0, 1.2])
