"""meas.bench_mcterms on planted operating points with known answers."""

import subprocess
import sys

import numpy as np
import pytest

from meas import MeasError
from meas.bench_mcterms import currents, term_figures
from meas.wave import read_wrdata

from conftest import ROOT

HEADER = "vdd idaca idacc ifold ipout inout veleca velecc"


def point(ia=7.5e-6, ic=7.5e-6, rf=1.0, rp=10.0, rn=10.0):
    ifold = ic * rf
    return {"idaca": np.array([ia]), "idacc": np.array([ic]),
            "ifold": np.array([ifold]), "ipout": np.array([ia * rp]),
            "inout": np.array([ifold * rn])}


def test_ideal_blocks_give_zero_terms():
    f = term_figures(currents(point()))
    for name in ("dac_pair_pct", "fold_err_pct", "pmirror_err_pct",
                 "nmirror_err_pct", "imbalance_pred_pct", "daca_err_pct"):
        assert f[name] == pytest.approx(0.0, abs=1e-12)
    assert f["idaca_ua"] == pytest.approx(7.5)


def test_planted_terms():
    # DAC_A 1 % high, fold 0.5 % high, PMOS x10 0.2 % low, NMOS x10 0.3 % high
    f = term_figures(currents(point(ia=7.575e-6, rf=1.005, rp=9.98, rn=10.03)))
    assert f["dac_pair_pct"] == pytest.approx(1.0, abs=1e-9)
    assert f["daca_err_pct"] == pytest.approx(1.0, abs=1e-9)
    assert f["dacc_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert f["fold_err_pct"] == pytest.approx(0.5, abs=1e-9)
    assert f["pmirror_err_pct"] == pytest.approx(-0.2, abs=1e-9)
    assert f["nmirror_err_pct"] == pytest.approx(0.3, abs=1e-9)
    exact = (1.01 * 0.998 / (1.005 * 1.003) - 1) * 100
    assert f["imbalance_pred_pct"] == pytest.approx(exact, abs=1e-9)
    # to first order the terms add with their signs
    lin = 1.0 - 0.2 - 0.5 - 0.3
    assert f["imbalance_pred_pct"] == pytest.approx(lin, abs=0.02)


@pytest.mark.parametrize("name,value", [("idaca", -7.5e-6), ("inout", 1e-9),
                                         ("ifold", 20e-6)])
def test_failed_operating_point_is_refused(name, value):
    d = point()
    d[name] = np.array([value])
    with pytest.raises(MeasError):
        currents(d)


def test_more_than_one_point_is_refused():
    d = point()
    d["idaca"] = np.array([7.5e-6, 7.5e-6])
    with pytest.raises(MeasError):
        currents(d)


def test_missing_column_is_refused():
    d = point()
    del d["ifold"]
    with pytest.raises(MeasError):
        currents(d)


ROW15 = "1.5 7.5e-06 7.5e-06 7.5e-06 7.5e-05 7.5e-05 0.7125 -0.7875"
ROW0V = "1.5 7.5e-06 7.5e-06 7.5e-06 7.49e-05 7.51e-05 0 0"
ROW1 = "1.5 5e-07 5e-07 5e-07 5.01e-06 5e-06 0.0475 -0.0525"


ROWS_RANGE = {5: "1.5 7.5e-06 7.5e-06 7.5e-06 3.75e-05 3.7875e-05 0.39375 -0.39375",
              2: "1.5 7.5e-06 7.5e-06 7.5e-06 1.485e-05 1.5e-05 0.1575 -0.1575",
              1: "1.5 7.5e-06 7.5e-06 7.5e-06 7.5e-06 7.5e-06 0.07875 -0.07875"}


def _write(folder, row, row0v=ROW0V, row1=ROW1, ranges=None):
    ranges = ROWS_RANGE if ranges is None else ranges
    files = [("mcterms.dat", row), ("mcterms0v.dat", row0v), ("mcterms1.dat", row1)]
    files += [(f"mcterms_x{gain}.dat", r) for gain, r in ranges.items()]
    for name, r in files:
        if r is not None:
            (folder / name).write_text(f" {HEADER}\n {r}\n")


def test_reads_the_deck_file(tmp_path):
    _write(tmp_path, "1.5 7.5e-06 7.5e-06 7.5e-06 7.5e-05 7.5e-05 0.7125 -0.7875")
    d = read_wrdata(tmp_path / "mcterms.dat", check_scale=False)
    assert term_figures(currents(d))["imbalance_pred_pct"] == pytest.approx(0.0, abs=1e-12)


def _script(folder):
    return subprocess.run([sys.executable, "-m", "meas.bench_mcterms", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    _write(tmp_path, "1.5 7.5e-06 7.5e-06 7.5e-06 7.5e-05 7.575e-05 0.7125 -0.7875")
    r = _script(tmp_path)
    assert r.returncode == 0, r.stderr
    lines = dict(l.split(" = ") for l in r.stdout.strip().splitlines())
    assert float(lines["nmirror_err_pct"]) == pytest.approx(1.0, abs=1e-4)
    assert float(lines["imbalance_pred_pct"]) == pytest.approx(-0.990099, abs=1e-4)
    # at 0 V the PMOS x10 gives 0.1 % less and the NMOS x10 0.1 % more
    assert float(lines["pmirror_err_0v_pct"]) == pytest.approx(-0.133333, abs=1e-4)
    want0 = (7.49 / 7.51 - 1) * 100
    assert float(lines["imbalance_pred_0v_pct"]) == pytest.approx(want0, abs=1e-4)
    assert float(lines["gout_pct"]) == pytest.approx(-0.990099 - want0, abs=1e-4)
    assert float(lines["pmirror_err_code1_pct"]) == pytest.approx(0.2, abs=1e-4)
    assert float(lines["imbalance_pred_code1_pct"]) == pytest.approx(0.2, abs=1e-4)
    # x5: NMOS 1 % high; x2: PMOS 1 % low; x1 ideal
    assert float(lines["nmirror_err_x5_pct"]) == pytest.approx(1.0, abs=1e-4)
    assert float(lines["pmirror_err_x5_pct"]) == pytest.approx(0.0, abs=1e-4)
    assert float(lines["pmirror_err_x2_pct"]) == pytest.approx(-1.0, abs=1e-4)
    assert float(lines["imbalance_pred_x2_pct"]) == pytest.approx(-1.0, abs=1e-4)
    assert float(lines["imbalance_pred_x1_pct"]) == pytest.approx(0.0, abs=1e-9)
    assert "pmirror_err_x10_pct" not in lines


def test_range_gain_sets_the_ratio():
    d = point(rp=5.0, rn=5.0)
    d["ipout"], d["inout"] = d["ipout"] * 1.002, d["inout"] * 0.997
    f = term_figures(currents(d, gain=5), gain=5)
    assert f["pmirror_err_pct"] == pytest.approx(0.2, abs=1e-9)
    assert f["nmirror_err_pct"] == pytest.approx(-0.3, abs=1e-9)
    # an x10 point read as x1 is refused
    with pytest.raises(MeasError):
        currents(point(), gain=1)


@pytest.mark.parametrize("gain", [5, 2, 1])
def test_script_without_a_range_fails(tmp_path, gain):
    ranges = dict(ROWS_RANGE)
    del ranges[gain]
    _write(tmp_path, ROW15, ranges=ranges)
    r = _script(tmp_path)
    assert r.returncode != 0
    assert r.stdout == ""


@pytest.mark.parametrize("which", ["row0v", "row1"])
def test_script_without_an_extra_point_fails(tmp_path, which):
    _write(tmp_path, ROW15, **{which: None})
    r = _script(tmp_path)
    assert r.returncode != 0
    assert r.stdout == ""


def test_code1_point_checked_at_its_own_scale(tmp_path):
    # a code-1 point that ran at full scale (bits 3..1 never dropped) is refused
    _write(tmp_path, ROW15, row1=ROW15)
    r = _script(tmp_path)
    assert r.returncode != 0


def test_script_without_data_fails_and_prints_nothing(tmp_path):
    r = _script(tmp_path)
    assert r.returncode != 0
    assert r.stdout == ""
