import numpy as np
import pytest

from meas import MeasError
from meas.charge import (edge_charge, flat_top, imbalance_pct,
                         imbalance_signed_pct, integrate, phase_charges,
                         window_mean)

from conftest import (ANOD, CATH, I_FS, T_FALL, T_RISE, W, biphasic,
                      exact_phase_charge)

GUARD = 5e-6


def test_integrate_interpolates_window_ends():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    i = np.array([0.0, 2.0, 2.0, 0.0])
    # window ends inside the two ramps: i(0.5) = 1, i(3.5) = 1
    assert integrate(t, i, 0.5, 3.5) == pytest.approx(0.75 + 4.0 + 0.75)
    assert window_mean(t, i, 1.0, 3.0) == pytest.approx(2.0)


def test_integrate_outside_or_empty():
    t = np.linspace(0, 1, 5)
    with pytest.raises(MeasError, match="outside"):
        integrate(t, t, -0.1, 0.5)
    with pytest.raises(MeasError, match="empty"):
        integrate(t, t, 0.5, 0.5)


def test_phase_charges_exact(pulse):
    t, i = pulse
    qc, qa = phase_charges(t, i, CATH, ANOD, GUARD)
    q = exact_phase_charge(I_FS)
    assert q == pytest.approx(7.4625e-9)
    assert qc == pytest.approx(q, rel=1e-12)
    assert qa == pytest.approx(q, rel=1e-12)
    assert imbalance_pct(qc, qa) == pytest.approx(0.0, abs=1e-9)


def test_guard_takes_the_tail():
    t, i = biphasic()
    qc, qa = phase_charges(t, i, CATH, ANOD, 0.0)
    assert qc == pytest.approx(exact_phase_charge(I_FS, False), rel=1e-12)
    assert qa == pytest.approx(exact_phase_charge(I_FS, False), rel=1e-12)


def test_planted_two_percent_imbalance():
    t, i = biphasic(anod_amp=1.02 * I_FS)
    qc, qa = phase_charges(t, i, CATH, ANOD, GUARD)
    assert imbalance_pct(qc, qa) == pytest.approx(2.0, rel=1e-9)
    assert imbalance_signed_pct(qc, qa) == pytest.approx(2.0, rel=1e-9)
    t, i = biphasic(cath_amp=1.02 * I_FS)
    qc, qa = phase_charges(t, i, CATH, ANOD, GUARD)
    assert imbalance_signed_pct(qc, qa) == pytest.approx(1 / 1.02 * 100 - 100,
                                                         rel=1e-9)
    assert imbalance_pct(qc, qa) == pytest.approx(100 - 1 / 1.02 * 100, rel=1e-9)


def test_wrong_sign_and_overlap(pulse):
    t, i = pulse
    with pytest.raises(MeasError, match="cathodic.*anodic"):
        phase_charges(t, -i, CATH, ANOD, GUARD)
    with pytest.raises(MeasError, match="overlap"):
        phase_charges(t, i, CATH, ANOD, 10.5e-6)
    with pytest.raises(MeasError, match="negative guard"):
        phase_charges(t, i, CATH, ANOD, -1e-6)
    with pytest.raises(MeasError, match="zero"):
        imbalance_pct(0.0, 1e-9)


def test_a_dead_phase_is_a_large_imbalance():
    t, i = biphasic(cath_amp=0.0)
    i = i + 1e-12                       # leakage: the cathodic window's charge comes out anodic
    qc, qa = phase_charges(t, i, CATH, ANOD, GUARD)
    assert qc < 0 < qa
    assert imbalance_pct(qc, qa) > 1e4
    t, i = biphasic(anod_amp=0.0)
    i = i - 1e-12
    qc, qa = phase_charges(t, i, CATH, ANOD, GUARD)
    assert qa < 0 < qc
    assert imbalance_signed_pct(qc, qa) < -100.0


def test_edge_charge_exact(pulse):
    t, i = pulse
    expected = (T_RISE / 2 - T_FALL / 2) / W          # 0.5 %
    for window in (CATH, ANOD):
        assert abs(flat_top(t, i, window)) == pytest.approx(I_FS, rel=1e-12)
        assert edge_charge(t, i, window, guard=GUARD) == pytest.approx(
            expected, rel=1e-9)
    # without the guard the tail is missing: T_RISE / 2 / W = 1 %
    assert edge_charge(t, i, CATH) == pytest.approx(T_RISE / 2 / W, rel=1e-9)
    # an explicit flat-top current is used as given
    assert edge_charge(t, i, ANOD, i_flat=1.01 * I_FS, guard=GUARD) == \
        pytest.approx(1 - (1 - expected) / 1.01, rel=1e-9)


def test_edge_charge_zero_current():
    t = np.linspace(0, 1e-3, 101)
    with pytest.raises(MeasError, match="zero flat-top"):
        edge_charge(t, np.zeros_like(t), (1e-4, 2e-4))
