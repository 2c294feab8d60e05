"""meas.bench_typ (the one-channel `make typ` bench) and the one-channel residual,
on synthetic waveforms with known answers."""

import subprocess
import sys

import numpy as np
import pytest

from meas import MeasError
from meas.bench_residual import residual_figures
from meas.bench_typ import figures

from conftest import I_FS, ROOT, W
from test_bench_scripts import add_supply_columns, biphasic_columns

T_END = 6e-3
SHORT_RISE = 240e-6


def typ_columns(anod_amp=I_FS):
    d = biphasic_columns(t_end=T_END, short_rise=SHORT_RISE, anod_amp=anod_amp)
    t = d["time"]
    i = d["iload"]
    d["vcap"] = -2e-5 * np.exp(-np.maximum(t - SHORT_RISE, 0.0) / 1e-3)
    d["velec"] = d["vcap"] + 1e4 * i
    add_supply_columns(d)
    return d


def test_one_channel_residual():
    d = typ_columns()
    f = residual_figures(d, {"x1": "vcap"})
    want = 2e-5 * np.exp(-5e-3 / 1e-3) * 1e3
    assert set(f) == {"residual_mv", "residual_x1_mv"}
    assert f["residual_mv"] == pytest.approx(want, rel=1e-3)
    assert f["residual_x1_mv"] == pytest.approx(-want, rel=1e-3)


def test_typ_figures():
    f = figures(typ_columns(anod_amp=I_FS * 1.01))
    assert f["imbalance_signed_pct"] == pytest.approx(1.0, abs=0.01)
    assert f["qc_nc"] == pytest.approx(I_FS * W * 1e9, rel=2e-3)
    assert f["overhead_uw"] == pytest.approx(60.0, rel=1e-6)
    assert f["residual_mv"] == pytest.approx(2e-5 * np.exp(-5.0) * 1e3, rel=1e-3)


def test_typ_needs_the_whole_window():
    d = typ_columns()
    keep = d["time"] < 3e-3
    d = {k: v[keep] for k, v in d.items()}
    with pytest.raises(MeasError, match="before the window"):
        figures(d)


def test_typ_script_fails_without_the_file(tmp_path):
    res = subprocess.run([sys.executable, "-m", "meas.bench_typ", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert res.returncode == 1
    assert res.stdout == ""
