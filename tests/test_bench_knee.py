"""meas.bench_knee on synthetic output characteristics with known knees."""

import subprocess
import sys

import numpy as np
import pytest

from meas import MeasError
from meas.bench_knee import C_DL, R_TISSUE, T_PHASE, knee_figures, knee_voltage

from conftest import ROOT

VRAIL = 1.35
I0 = 75e-6


def characteristic(v, knee_lo, knee_hi, i0=I0, slope=0.0):
    """A current that is i0 (1 + slope v) between two corners and falls linearly to
    zero over 0.2 V beyond each; its 1 % points are computable."""
    i = i0 * (1.0 + slope * v)
    lo = np.clip((v - (knee_lo - 0.2)) / 0.2, 0.0, 1.0)
    hi = np.clip(((knee_hi + 0.2) - v) / 0.2, 0.0, 1.0)
    return i * lo * hi


def sweep(kn_above_vss=0.30, kp_below_vdd=0.25, n=2001, vrail=VRAIL, **kw):
    v = np.linspace(-vrail, vrail, n)
    ic = characteristic(v, -vrail + kn_above_vss, 10.0, **kw)
    ia = characteristic(v, -10.0, vrail - kp_below_vdd, **kw)
    return {"velec": v, "ianod": ia, "icath": ic, "vrail": np.full_like(v, vrail)}


def test_knees_and_margins():
    f = knee_figures(sweep())
    # the current reaches 99 % of i0 at 0.2 V * 0.99 beyond the lower corner
    kn = 0.30 - 0.2 + 0.2 * 0.99
    kp = 0.25 - 0.2 + 0.2 * 0.99
    assert f["knee_nmos_v"] == pytest.approx(kn, abs=1e-6)
    assert f["knee_pmos_v"] == pytest.approx(kp, abs=1e-6)
    assert f["knee_nmos_half_v"] == pytest.approx(0.30 - 0.2 + 0.2 * 0.995, abs=1e-6)
    swing = I0 * (R_TISSUE + T_PHASE / C_DL)
    assert swing == pytest.approx(0.825)
    assert f["knee_margin_nmos_mv"] == pytest.approx((VRAIL - swing - kn) * 1e3, abs=1e-3)
    assert f["knee_margin_pmos_mv"] == pytest.approx((VRAIL - swing - kp) * 1e3, abs=1e-3)
    assert f["knee_margin_min_mv"] == pytest.approx(f["knee_margin_nmos_mv"])


def test_knee_is_taken_against_the_current_at_zero():
    # output conductance: the current grows 1 % per volt towards the rail; the knee is
    # still where it is 1 % below its value at 0 V
    v = np.linspace(-VRAIL, VRAIL, 4001)
    i = I0 * (1.0 - 0.01 * v) * np.clip((v + VRAIL - 0.1) / 0.2, 0.0, 1.0)
    vk = knee_voltage(v, i, -1, 0.01)
    assert I0 * (1.0 - 0.01 * vk) * ((vk + VRAIL - 0.1) / 0.2) == pytest.approx(0.99 * I0, rel=1e-4)


@pytest.mark.parametrize("kn, kp, worse", [(0.30, 0.25, "nmos"), (0.25, 0.30, "pmos")])
def test_margin_is_the_worse_polarity(kn, kp, worse):
    f = knee_figures(sweep(kn_above_vss=kn, kp_below_vdd=kp))
    assert f["knee_margin_nmos_mv"] != pytest.approx(f["knee_margin_pmos_mv"])
    assert f["knee_margin_min_mv"] == pytest.approx(f[f"knee_margin_{worse}_mv"])


def test_negative_margin_is_printed_as_negative():
    f = knee_figures(sweep(kn_above_vss=0.70))
    assert f["knee_margin_nmos_mv"] < 0
    assert f["knee_margin_min_mv"] == f["knee_margin_nmos_mv"]


def test_output_off_is_refused():
    d = sweep()
    d["icath"] = np.zeros_like(d["velec"])
    with pytest.raises(MeasError):
        knee_figures(d)


def test_no_knee_within_sweep_is_refused():
    d = sweep()
    d["ianod"] = np.full_like(d["velec"], I0)
    with pytest.raises(MeasError):
        knee_figures(d)


def test_short_sweep_is_refused():
    d = sweep()
    keep = np.abs(d["velec"]) < 1.0
    with pytest.raises(MeasError):
        knee_figures({k: a[keep] for k, a in d.items()})


def _script(folder):
    return subprocess.run([sys.executable, "-m", "meas.bench_knee", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


def test_script_reads_the_deck_file(tmp_path):
    d = sweep()
    names = ["v-sweep", "velec", "ianod", "icath", "vrail"]
    cols = [d["velec"] / VRAIL, d["velec"], d["ianod"], d["icath"], d["vrail"]]
    rows = [" ".join(f"{c[k]:.10e}" for c in cols) for k in range(len(d["velec"]))]
    (tmp_path / "knee.dat").write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    r = _script(tmp_path)
    assert r.returncode == 0, r.stderr
    lines = dict(l.split(" = ") for l in r.stdout.strip().splitlines())
    assert float(lines["knee_nmos_v"]) == pytest.approx(0.298, abs=1e-4)


def test_script_without_data_fails_and_prints_nothing(tmp_path):
    r = _script(tmp_path)
    assert r.returncode != 0
    assert r.stdout == ""
