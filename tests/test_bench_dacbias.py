"""meas.bench_dacbias on synthetic operating points with known currents."""

import subprocess
import sys

import pytest

from meas import MeasError
from meas.bench_dacbias import figures, pair_figures

from conftest import ROOT


def write(folder, ia, ic):
    rows = "\n".join(f" {k:.8e} {a:.10e} {c:.10e}" for k, (a, c) in enumerate(zip(ia, ic)))
    (folder / "dacbias.dat").write_text(f" step idaca idacc\n{rows}\n")


def test_equal_dacs():
    f = pair_figures([1e-12, 7.5e-6, 0.0], [2e-12, 7.5e-6, 7.5e-6])
    assert f["fs_ratio_pct"] == pytest.approx(0.0, abs=1e-12)
    assert f["ifs_a_ua"] == pytest.approx(7.5)
    assert f["ifs_c_ua"] == pytest.approx(7.5)
    assert f["pair_load_pct"] == pytest.approx(0.0, abs=1e-12)
    assert f["idle_na"] == pytest.approx(2e-3)


def test_known_ratio_and_load():
    f = pair_figures([0.0, 7.53e-6, 0.0], [0.0, 7.5e-6, 7.47e-6])
    assert f["fs_ratio_pct"] == pytest.approx(0.4, rel=1e-9)
    assert f["pair_load_pct"] == pytest.approx((7.5 / 7.47 - 1) * 100, rel=1e-9)


def test_idle_takes_the_largest_leak():
    f = pair_figures([-3e-9, 7.5e-6, 1e-9], [2e-9, 7.5e-6, 7.5e-6])
    assert f["idle_na"] == pytest.approx(3.0)


@pytest.mark.parametrize("step, dac", [(1, "a"), (1, "c"), (2, "c")])
def test_a_dead_dac_fails(step, dac):
    ia, ic = [0.0, 7.5e-6, 0.0], [0.0, 7.5e-6, 7.5e-6]
    (ia if dac == "a" else ic)[step] = 3e-6
    with pytest.raises(MeasError, match="code 15"):
        pair_figures(ia, ic)


def test_wrong_length_fails():
    with pytest.raises(MeasError, match="steps"):
        pair_figures([0.0, 7.5e-6], [0.0, 7.5e-6])


def test_file_and_script(tmp_path):
    write(tmp_path, [0.0, 7.515e-6, 0.0], [0.0, 7.5e-6, 7.5e-6])
    assert figures(tmp_path)["fs_ratio_pct"] == pytest.approx(0.2, rel=1e-9)
    out = subprocess.run([sys.executable, "-m", "meas.bench_dacbias", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    assert "fs_ratio_pct = 0.2" in out.stdout


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(MeasError):
        figures(tmp_path)
    write(tmp_path, [0.0, 7.5e-6, 0.0], [0.0, 7.5e-6, 7.5e-6])
    p = tmp_path / "dacbias.dat"
    p.write_text(p.read_text().replace("e-06", "e-0x", 1))
    with pytest.raises(MeasError):
        figures(tmp_path)
    out = subprocess.run([sys.executable, "-m", "meas.bench_dacbias", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert out.returncode == 1
    assert "fs_ratio_pct" not in out.stdout


def test_steps_out_of_order_fail(tmp_path):
    write(tmp_path, [0.0, 7.5e-6, 0.0], [0.0, 7.5e-6, 7.5e-6])
    p = tmp_path / "dacbias.dat"
    lines = p.read_text().splitlines()
    lines[1], lines[2] = lines[2], lines[1]
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasError):
        figures(tmp_path)


def test_a_step_left_from_a_failed_op_is_refused():
    from meas.bench_dacbias import pair_figures
    with pytest.raises(MeasError, match="DAC_A off"):
        pair_figures([0.0, 7.5e-6, 7.5e-6], [0.0, 7.5e-6, 7.5e-6])
