"""meas.bench_terms on synthetic four-channel waveforms with known answers.

Every channel's phases are trapezoids of the same shape (conftest.pulse_points),
so each phase charge is amplitude * (W - t_rise/2 + t_fall/2) and a channel's
imbalance is exactly (anod_amp / cath_amp - 1) * 100.
"""

import subprocess
import sys

import numpy as np
import pytest

from meas import MeasError
from meas.bench_terms import GUARD, channel_imbalances, term_figures

from conftest import (ANOD, CATH, I_FS, ROOT, T_END, T_FALL, T_RISE, W, grid,
                      pulse_points)

T_EDGE = 100e-9
COLUMNS = ["time", "iload_a", "iload_b", "iload_c", "iload_d", "cath", "anod",
           "pin_v", "fin_v", "nin_v"]


def _pulse_bp(cath_amp, anod_amp):
    tc, ic = pulse_points(CATH, -cath_amp)
    ta, ia = pulse_points(ANOD, anod_amp)
    return [0.0] + tc + ta + [T_END], [0.0] + ic + ia + [0.0]


def _logic_bp(windows):
    bp_t, bp_v = [0.0], [0.0]
    for a, b in windows:
        bp_t += [a - T_EDGE / 2, a + T_EDGE / 2, b - T_EDGE / 2, b + T_EDGE / 2]
        bp_v += [0.0, 1.2, 1.2, 0.0]
    return bp_t + [T_END], bp_v + [0.0]


def four_channels(amps, cath_windows=(CATH,), anod_windows=(ANOD,), extra=()):
    """{column: array} of four channels; amps = [(cath_amp, anod_amp)] x 4.

    One time grid holds every breakpoint of every waveform, so the linear
    interpolation of each is exact and the enable crossings fall on CATH, ANOD.
    """
    pulses = [_pulse_bp(c, a) for c, a in amps]
    lines = [_logic_bp(cath_windows), _logic_bp(anod_windows)]
    bps = [p[0] for p in pulses] + [l[0] for l in lines] + [list(extra)]
    t = grid(np.concatenate(bps))
    d = {"time": t}
    for name, (bt, bi) in zip(COLUMNS[1:5], pulses):
        d[name] = np.interp(t, bt, bi)
    d["cath"] = np.interp(t, *lines[0])
    d["anod"] = np.interp(t, *lines[1])
    # input nodes: a step of 0.1 V at each window's middle tells which time is read
    mc, ma = sum(cath_windows[0]) / 2, sum(anod_windows[0]) / 2
    d["pin_v"] = np.where(t < ma, 0.0, 0.1) + 0.84
    d["fin_v"] = np.where(t < mc, 0.0, 0.1) + 1.03
    d["nin_v"] = np.where(t < mc, 0.0, 0.1) + 0.70
    return d


# imbalances of A, B, C, D in %: A real, B fold ideal, C PMOS ideal, D NMOS ideal
PLANTED = {"all": 0.30, "idealfold": 0.05, "idealpmirror": 0.60, "idealnmirror": -0.05}


def planted(extra=()):
    keys = ["all", "idealfold", "idealpmirror", "idealnmirror"]
    return four_channels([(I_FS, I_FS * (1 + PLANTED[k] / 100)) for k in keys],
                         extra=extra)


def test_channel_imbalances_exact():
    imb = channel_imbalances(planted())
    for key, value in PLANTED.items():
        assert imb[key] == pytest.approx(value, abs=1e-9)


def test_terms_from_planted_imbalances():
    figs = term_figures(channel_imbalances(planted()))
    assert figs["imbalance_signed_pct_all"] == pytest.approx(0.30, abs=1e-9)
    assert figs["imbalance_signed_pct_idealpmirror"] == pytest.approx(0.60, abs=1e-9)
    assert figs["term_fold_pct"] == pytest.approx(0.25, abs=1e-9)
    assert figs["term_pmirror_pct"] == pytest.approx(-0.30, abs=1e-9)
    assert figs["term_nmirror_pct"] == pytest.approx(0.35, abs=1e-9)
    # 0.30 - (0.25 - 0.30 + 0.35)
    assert figs["term_rest_pct"] == pytest.approx(0.0, abs=1e-9)


def test_terms_add_up_to_the_whole():
    figs = term_figures({"all": 1.0, "idealfold": 0.8, "idealpmirror": 0.7,
                         "idealnmirror": 0.9})
    assert figs["term_rest_pct"] == pytest.approx(1.0 - (0.2 + 0.3 + 0.1))
    total = sum(figs[k] for k in ("term_fold_pct", "term_pmirror_pct",
                                  "term_nmirror_pct", "term_rest_pct"))
    assert total == pytest.approx(figs["imbalance_signed_pct_all"])


def test_cathodic_amplitude_changes_the_denominator():
    # anodic 75 uA against cathodic 76.5 uA: (1/1.02 - 1) * 100
    d = four_channels([(1.02 * I_FS, I_FS)] + [(I_FS, I_FS)] * 3)
    imb = channel_imbalances(d)
    assert imb["all"] == pytest.approx((1 / 1.02 - 1) * 100, rel=1e-9)
    assert imb["idealfold"] == pytest.approx(0.0, abs=1e-9)


def test_guard_takes_a_late_tail():
    # a tail within the guard counts for its phase
    bump_t = [ANOD[1] + 2e-6, ANOD[1] + 3e-6, ANOD[1] + 4e-6]
    assert bump_t[-1] < ANOD[1] + GUARD
    d = planted(extra=bump_t)
    t = d["time"]
    # a triangle of 2 pC (2 us base, 2 uA peak) after the anodic enable falls
    bump = np.interp(t, bump_t, [0.0, 2e-6, 0.0], left=0.0, right=0.0)
    d["iload_a"] = d["iload_a"] + bump
    q = I_FS * (W - T_RISE / 2 + T_FALL / 2)
    imb = channel_imbalances(d)
    assert imb["all"] == pytest.approx((1.003 * q + 2e-12 - q) / q * 100, rel=1e-9)
    # the same tail past the guard is left out
    late_t = [ANOD[1] + GUARD + 1e-6, ANOD[1] + GUARD + 2e-6, ANOD[1] + GUARD + 3e-6]
    d = planted(extra=late_t)
    d["iload_a"] = d["iload_a"] + np.interp(d["time"], late_t, [0.0, 2e-6, 0.0],
                                            left=0.0, right=0.0)
    assert channel_imbalances(d)["all"] == pytest.approx(0.30, abs=1e-9)


def test_two_cathodic_windows_fail():
    d = four_channels([(I_FS, I_FS)] * 4,
                      cath_windows=(CATH, (250e-6, 260e-6)))
    with pytest.raises(MeasError, match="2 cathodic windows"):
        channel_imbalances(d)


def test_missing_channel_fails():
    d = planted()
    del d["iload_c"]
    with pytest.raises(MeasError, match="iload_c"):
        channel_imbalances(d)


def test_reversed_sense_fails():
    d = planted()
    d["iload_d"] = -d["iload_d"]
    with pytest.raises(MeasError, match="cathodic charge"):
        channel_imbalances(d)


def _write(path, d):
    rows = np.column_stack([d[c] for c in COLUMNS])
    with open(path, "w") as f:
        f.write(" ".join(COLUMNS) + "\n")
        for r in rows:
            f.write(" ".join(f"{x:.10e}" for x in r) + "\n")


def _script(folder):
    return subprocess.run([sys.executable, "-m", "meas.bench_terms", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


def test_script_prints_the_figures(tmp_path):
    _write(tmp_path / "terms.dat", planted())
    res = _script(tmp_path)
    assert res.returncode == 0, res.stderr
    figs = dict(line.split(" = ") for line in res.stdout.splitlines())
    assert set(figs) == {
        "imbalance_signed_pct_all", "imbalance_signed_pct_idealfold",
        "imbalance_signed_pct_idealpmirror", "imbalance_signed_pct_idealnmirror",
        "term_fold_pct", "term_pmirror_pct", "term_nmirror_pct", "term_rest_pct",
        "hold_pin_v", "hold_fin_v", "hold_nin_v"}
    assert float(figs["term_nmirror_pct"]) == pytest.approx(0.35, abs=1e-6)
    # the step at each window's middle: the grid holds no point there, so the
    # value read lies on the step's ramp between the two grid points around it
    assert 0.84 <= float(figs["hold_pin_v"]) <= 0.94
    assert 1.03 <= float(figs["hold_fin_v"]) <= 1.13


def test_hold_figures_read_mid_phase():
    from meas.bench_terms import hold_figures
    d = planted(extra=[sum(CATH) / 2, sum(ANOD) / 2])
    t = d["time"]
    d["pin_v"] = np.interp(t, [0, ANOD[0], ANOD[1], 1], [0.0, 0.8, 0.9, 1.0])
    d["fin_v"] = np.interp(t, [0, CATH[0], CATH[1], 1], [0.0, 1.0, 1.1, 1.2])
    d["nin_v"] = 0.7 + 0 * t
    h = hold_figures(d)
    assert h["hold_pin_v"] == pytest.approx(0.85, abs=1e-9)
    assert h["hold_fin_v"] == pytest.approx(1.05, abs=1e-9)
    assert h["hold_nin_v"] == pytest.approx(0.70, abs=1e-12)


def test_missing_hold_column_fails(tmp_path):
    d = planted()
    del d["nin_v"]
    cols = [c for c in COLUMNS if c != "nin_v"]
    rows = np.column_stack([d[c] for c in cols])
    with open(tmp_path / "terms.dat", "w") as f:
        f.write(" ".join(cols) + "\n")
        for r in rows:
            f.write(" ".join(f"{x:.10e}" for x in r) + "\n")
    res = _script(tmp_path)
    assert res.returncode == 1
    assert res.stdout == ""


def test_script_fails_without_a_figure(tmp_path):
    d = planted()
    d["cath"] = np.zeros_like(d["cath"])  # the cathodic enable never rises
    _write(tmp_path / "terms.dat", d)
    res = _script(tmp_path)
    assert res.returncode == 1
    assert res.stdout == ""
    assert "never reaches" in res.stderr


def test_script_fails_without_the_file(tmp_path):
    res = _script(tmp_path)
    assert res.returncode == 1
    assert "not found" in res.stderr
