"""meas.bench_rangedc on synthetic code sweeps with known INL, DNL and full scale."""

import subprocess
import sys

import numpy as np
import pytest

from meas import MeasError
from meas.bench_rangedc import RANGES, figures, range_figures, static_imbalance_pct

from conftest import ROOT

CODES = np.arange(16)


def sweep(units, gain=1.0, bump=0.0, at=7):
    """Ideal currents of a range (anodic positive, cathodic negative), scaled by gain,
    with one code moved by bump LSB."""
    i = CODES * 0.5e-6 * units * gain
    i[at] += bump * 0.5e-6 * units * gain
    return i, -i


def write(folder, sweeps):
    for name, (ia, ic) in sweeps.items():
        rows = "\n".join(f" {k:.8e} {a:.10e} {c:.10e}" for k, a, c in zip(CODES, ia, ic))
        (folder / f"rangedc_{name}.dat").write_text(f" code ianod icath\n{rows}\n")


def test_ideal_ranges():
    f = range_figures("x5", *sweep(5))
    assert f["inl_x5_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert f["dnl_x5_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert f["fs_x5_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert f["ifs_anodic_x5_ua"] == pytest.approx(37.5)
    assert f["ifs_cathodic_x5_ua"] == pytest.approx(37.5)


def test_known_bump_and_gain():
    ia, _ = sweep(2, bump=0.3)
    _, ic = sweep(2, gain=1.04)
    f = range_figures("x2", ia, ic)
    assert f["inl_x2_lsb"] == pytest.approx(0.3, rel=1e-9)
    assert f["dnl_x2_lsb"] == pytest.approx(0.3, rel=1e-9)
    assert f["fs_x2_err_pct"] == pytest.approx(4.0, rel=1e-9)


def test_a_range_at_half_its_gain_fails_the_full_scale():
    f = range_figures("x10", *sweep(10, gain=0.5))
    assert f["fs_x10_err_pct"] == pytest.approx(-50.0, rel=1e-9)


@pytest.mark.parametrize("worse", ["anodic", "cathodic"])
def test_worst_polarity_in_both_orders(worse):
    ia, ic = sweep(1)
    small_a, _ = sweep(1, bump=0.1, gain=0.97)
    _, big_c = sweep(1, bump=0.4, gain=1.05)
    if worse == "cathodic":
        f = range_figures("x1", small_a, big_c)
        assert f["fs_x1_err_pct"] == pytest.approx(5.0, rel=1e-9)
    else:
        f = range_figures("x1", -big_c, -small_a)
        assert f["fs_x1_err_pct"] == pytest.approx(5.0, rel=1e-9)
    assert f["inl_x1_lsb"] == pytest.approx(0.4, rel=1e-6)
    assert f["dnl_x1_lsb"] == pytest.approx(0.4, rel=1e-6)
    f = range_figures("x1", small_a, -small_a)
    assert f["fs_x1_err_pct"] == pytest.approx(-3.0, rel=1e-9)


def test_wrong_sign_and_wrong_length_fail():
    ia, ic = sweep(5)
    with pytest.raises(MeasError, match="wrong sign"):
        range_figures("x5", ic, ic)
    with pytest.raises(MeasError, match="codes"):
        range_figures("x5", ia[:15], ic[:15])


def test_files_and_script(tmp_path):
    write(tmp_path, {name: sweep(units) for name, units in RANGES.items()})
    f = figures(tmp_path)
    assert len(f) == 4 * 5
    out = subprocess.run([sys.executable, "-m", "meas.bench_rangedc", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    assert "inl_x1_lsb = " in out.stdout


def test_missing_or_garbled_file_fails(tmp_path):
    write(tmp_path, {name: sweep(units) for name, units in RANGES.items() if name != "x2"})
    with pytest.raises(MeasError):
        figures(tmp_path)
    write(tmp_path, {"x2": sweep(2)})
    text = (tmp_path / "rangedc_x2.dat").read_text().replace("e-06", "e-0x", 1)
    (tmp_path / "rangedc_x2.dat").write_text(text)
    with pytest.raises(MeasError):
        figures(tmp_path)
    out = subprocess.run([sys.executable, "-m", "meas.bench_rangedc", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert out.returncode == 1


def test_codes_out_of_order_fail(tmp_path):
    write(tmp_path, {name: sweep(units) for name, units in RANGES.items()})
    p = tmp_path / "rangedc_x5.dat"
    lines = p.read_text().splitlines()
    lines[1], lines[2] = lines[2], lines[1]
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasError):
        figures(tmp_path)


def test_static_imbalance_a_code():
    ia, ic = sweep(5)
    assert np.allclose(static_imbalance_pct(ia, ic), 0.0)
    ia2, _ = sweep(5, gain=1.02)
    y = static_imbalance_pct(ia2, ic)
    assert y.size == 15
    assert np.allclose(y, 2.0)
    _, ic2 = sweep(5, gain=1.02)
    assert np.allclose(static_imbalance_pct(ia, ic2), 100 / 1.02 - 100)


def test_static_imbalance_refuses_a_dead_code_and_a_short_sweep():
    ia, ic = sweep(1)
    ic[3] = 0.0
    with pytest.raises(MeasError, match="wrong sign"):
        static_imbalance_pct(ia, ic)
    with pytest.raises(MeasError, match="codes"):
        static_imbalance_pct(ia[:8], ic[:8])
