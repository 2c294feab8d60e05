import pytest

from meas import MeasError
from meas.rails import fs_change_pct, worst_fs_change_pct


def test_fs_change():
    assert fs_change_pct([74.0, 75.0, 76.0]) == pytest.approx(2 / 75 * 100)
    assert fs_change_pct([-74.0, -75.0, -76.0]) == pytest.approx(2 / 75 * 100)
    assert fs_change_pct([75.0, 75.0]) == 0.0


def test_worst_polarity():
    cath = [-75.0, -75.3, -75.6]          # 0.6 / 75.3
    anod = [74.5, 75.0, 75.5]             # 1.0 / 75.0
    assert worst_fs_change_pct(cath, anod) == pytest.approx(1 / 75 * 100)
    assert worst_fs_change_pct(anod, cath) == pytest.approx(1 / 75 * 100)


def test_bad_input():
    with pytest.raises(MeasError):
        fs_change_pct([75.0])
    with pytest.raises(MeasError):
        fs_change_pct([75.0, float("nan")])
    with pytest.raises(MeasError):
        fs_change_pct([0.0, 0.0])
