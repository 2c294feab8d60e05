import numpy as np
import pytest

from meas import MeasError
from meas.linearity import inl_dnl, linearity, phase_mean_current

from conftest import ANOD, CATH, I_FS, T_FALL, T_RISE, W, biphasic

LSB = I_FS / 15
CODES = np.arange(16)


def ideal(offset=2e-9, lsb=LSB):
    return offset + CODES * lsb


def test_ideal_and_gain_error_are_linear():
    for currents in (ideal(), 1.07 * ideal(), -ideal()):
        inl, dnl = inl_dnl(currents)
        np.testing.assert_allclose(inl, 0.0, atol=1e-12)
        np.testing.assert_allclose(dnl, 0.0, atol=1e-12)


def test_planted_inl_at_code_7():
    i = ideal()
    i[7] += 0.3 * LSB
    inl, dnl = inl_dnl(i)
    assert inl[7] == pytest.approx(0.3)
    assert dnl[6] == pytest.approx(0.3)    # step 6 -> 7
    assert dnl[7] == pytest.approx(-0.3)   # step 7 -> 8
    assert np.count_nonzero(np.abs(inl) > 1e-9) == 1
    max_inl, max_dnl, ifs = linearity(i)
    assert max_inl == pytest.approx(0.3)
    assert max_dnl == pytest.approx(0.3)
    assert ifs == pytest.approx((2e-9 + I_FS) * 1e6)


def test_planted_dnl_step_cathodic():
    # codes 11..14 sit 0.45 LSB high: a DNL of +0.45 into 11, -0.45 into 15
    i = ideal()
    i[11:15] += 0.45 * LSB
    i = -i                                  # cathodic, into the electrode
    inl, dnl = inl_dnl(i)
    assert dnl[10] == pytest.approx(0.45)
    assert dnl[14] == pytest.approx(-0.45)
    np.testing.assert_allclose(inl[11:15], 0.45)
    max_inl, max_dnl, ifs = linearity(i)
    assert (max_inl, max_dnl) == pytest.approx((0.45, 0.45))
    assert ifs == pytest.approx(75.002)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_largest_inl_and_dnl_of_either_sign(sign):
    # code 7 off by 0.3 LSB, code 8 by 0.1 LSB the same way, code 3 by 0.1 LSB
    # the other way: INL +/-0.3, DNL steps of 0.3, -0.2, -0.1 (times sign)
    i = ideal()
    i[7] += sign * 0.3 * LSB
    i[8] += sign * 0.1 * LSB
    i[3] -= sign * 0.1 * LSB
    inl, dnl = inl_dnl(i)
    assert dnl[6] == pytest.approx(sign * 0.3)
    assert dnl[7] == pytest.approx(-sign * 0.2)
    max_inl, max_dnl, _ = linearity(i)
    assert max_inl == pytest.approx(0.3)
    assert max_dnl == pytest.approx(0.3)


def test_endpoint_definition_with_offset_and_bow():
    # I_k = k + b*k*(15-k): end points fixed, LSB = 1, INL_k = b*k*(15-k)
    b = 0.004
    i = CODES + b * CODES * (15 - CODES)
    inl, dnl = inl_dnl(i)
    np.testing.assert_allclose(inl, b * CODES * (15 - CODES), atol=1e-12)
    np.testing.assert_allclose(dnl, b * (14 - 2 * CODES[:-1]), atol=1e-12)


def test_bad_transfer():
    with pytest.raises(MeasError, match="no LSB"):
        inl_dnl(np.ones(16))
    with pytest.raises(MeasError, match="non-finite"):
        inl_dnl(np.r_[ideal()[:-1], np.nan])
    with pytest.raises(MeasError):
        inl_dnl([1.0, 2.0])


def test_phase_mean_current_modes():
    t, i = biphasic()
    # settle 5 us > 2 us ramp: the flat top exactly
    assert phase_mean_current(t, i, CATH) == pytest.approx(-I_FS, rel=1e-12)
    assert phase_mean_current(t, i, ANOD, mode="middle") == pytest.approx(
        I_FS, rel=1e-12)
    # settle shorter than the ramp: [1 us, 100 us] with the ramp's upper half
    settle = 1e-6
    expected = I_FS * ((W - T_RISE) + 0.75 * settle) / (W - settle)
    assert phase_mean_current(t, i, ANOD, settle=settle) == pytest.approx(
        expected, rel=1e-12)
    # full: rectangular-equivalent current, edges and tail included
    full = I_FS * (W - T_RISE / 2 + T_FALL / 2) / W
    assert phase_mean_current(t, i, ANOD, mode="full", guard=5e-6) == \
        pytest.approx(full, rel=1e-12)
    with pytest.raises(MeasError, match="unknown mode"):
        phase_mean_current(t, i, ANOD, mode="median")
    with pytest.raises(MeasError, match="settle"):
        phase_mean_current(t, i, ANOD, settle=2 * W)
