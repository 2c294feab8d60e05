"""model.fit on synthetic transistor data with known parameters (no ngspice)."""

import math

import numpy as np
import pytest

from meas import MeasError
from meas.modelcard import parse_cards
from model import fit
from model.fit import (C_DL, LSB, R_TISSUE, CornerFit, fit_edge, fit_knee, fit_lsb, knee,
                       render, shape, short_run)

H0 = 1.35


def test_knee_function_limits():
    h = np.array([-0.5, 0.0, 0.3, 1.0, 3.0])
    k = knee(h, 0.13, 1.3)
    assert k[0] == pytest.approx(0.0, abs=1e-5)         # past the rail: no current
    assert k[-1] == pytest.approx(1.0, abs=1e-12)
    assert np.all(np.diff(k) > 0)
    # 1 % down at 2.03 vk for nk = 1.3 (the comment in model/logab_channel.va)
    assert float(knee(2.034 * 0.13, 0.13, 1.3)) == pytest.approx(0.99, abs=2e-4)


def test_fit_knee_recovers_its_own_shape():
    h = np.linspace(0.0, 2 * H0, 2701)
    i0, lam, vk, nk = 75.6e-6, 6e-4, 0.14, 1.4
    i = i0 * shape(h, H0, lam, vk, nk)
    # given in the knee bench's order: any order is taken
    r = fit_knee(h[::-1], i[::-1], H0)
    assert r["lambda"] == pytest.approx(lam, rel=0.02)
    assert r["vk"] == pytest.approx(vk, rel=1e-3)
    assert r["nk"] == pytest.approx(nk, rel=1e-3)
    assert r["knee1_model_v"] == pytest.approx(r["knee1_v"], abs=2e-3)
    assert r["op_err_pct"] < 0.01


def test_fit_knee_needs_the_whole_span():
    h = np.linspace(0.3, 2 * H0, 100)
    with pytest.raises(MeasError):
        fit_knee(h, 75e-6 * np.ones_like(h), H0)


def test_fit_knee_refuses_a_dead_output():
    h = np.linspace(0.0, 2 * H0, 500)
    with pytest.raises(MeasError):
        fit_knee(h, np.zeros_like(h), H0)


def _linearity_pulses(lsb_c, lsb_a, lam, width=100e-6, gap=20e-6, period=400e-6):
    """Phase currents of codes 0..15 with output conductance, electrode from 0 V each
    pulse; one point every 0.5 us."""
    knees = {p: {"lambda": lam, "vk": 0.13, "nk": 1.3} for p in ("c", "a")}
    t_all, i_all, wc, wa = [], [], [], []
    for code in range(16):
        t0 = 50e-6 + code * period
        tc = (t0, t0 + width)
        ta = (tc[1] + gap, tc[1] + gap + width)
        wc.append(tc)
        wa.append(ta)
        t = np.unique(np.concatenate([np.linspace(t0 - 20e-6, ta[1] + 30e-6, 601),
                                      [tc[0], tc[1], tc[1] + 1e-9, ta[0], ta[1], ta[1] + 1e-9]]))
        i = np.zeros_like(t)
        ic0, ia0 = code * lsb_c, code * lsb_a
        vcap = 0.0
        # cathodic: headroom change = V(elec) = -(I R + q / C)
        m = (t >= tc[0]) & (t <= tc[1])
        q = ic0 * (t[m] - tc[0])
        i[m] = -ic0 * (1 + lam * (-(ic0 * R_TISSUE + q / C_DL)))
        vcap = -ic0 * width / C_DL
        m = (t >= ta[0]) & (t <= ta[1])
        v = ia0 * R_TISSUE + vcap + ia0 * (t[m] - ta[0]) / C_DL
        i[m] = ia0 * (1 + lam * (-v))
        t_all.append(t)
        i_all.append(i)
    return np.concatenate(t_all), np.concatenate(i_all), wc, wa, knees


def test_fit_lsb_takes_the_conductance_out():
    lsb_c, lsb_a, lam = 5.04e-6, 4.97e-6, 0.01      # a large conductance, to see it
    t, i, wc, wa, knees = _linearity_pulses(lsb_c, lsb_a, lam)
    r = fit_lsb(t, i, wc, wa, knees, H0)
    # within the first-order treatment of the conductance (the current's own change)
    assert r["c"]["lsb"] == pytest.approx(lsb_c, rel=2e-4)
    assert r["a"]["lsb"] == pytest.approx(lsb_a, rel=2e-4)
    assert r["c"]["gain"] == pytest.approx(lsb_c / LSB - 1, abs=2e-4)
    # without the correction the cathodic full scale would read 0.8 % low
    plain = fit_lsb(t, i, wc, wa, {p: {"lambda": 0.0, "vk": 0.13, "nk": 1.3} for p in "ca"}, H0)
    assert plain["c"]["lsb"] < lsb_c * 0.995


def test_fit_lsb_counts_the_windows():
    t, i, wc, wa, knees = _linearity_pulses(5e-6, 5e-6, 0.0)
    with pytest.raises(MeasError):
        fit_lsb(t, i, wc[:-1], wa, knees, H0)


def _edge_wave(i0, ton, toff, tau, window, t_end=200e-6):
    """The model's edge: the output follows a step delayed by ton (on) and toff (off)
    with the time constant tau."""
    t = np.unique(np.concatenate([np.linspace(0, t_end, 20001),
                                  window[0] + ton + np.linspace(0, 20 * tau, 400),
                                  window[1] + toff + np.linspace(0, 20 * tau, 400)]))
    a, b = window[0] + ton, window[1] + toff
    on = 1 - np.exp(-np.maximum(t - a, 0.0) / tau)
    off = 1 - np.exp(-np.maximum(t - b, 0.0) / tau)
    return t, i0 * (on - off)


def test_fit_edge_recovers_delays_and_charge():
    w = (50e-6, 150e-6)
    ton, toff, tau = 6e-9, 25e-9, 4e-9
    t, x = _edge_wave(75e-6, ton, toff, tau, w)
    r = fit_edge(t, x, w)
    assert r["tau"] == pytest.approx(tau, rel=0.01)
    assert r["ton"] == pytest.approx(ton, abs=0.1e-9)
    assert r["toff"] == pytest.approx(toff, abs=0.1e-9)
    # the edge charge: lost I (ton - toff)
    assert r["edge_pc"] == pytest.approx(75e-6 * (ton - toff) * 1e12, rel=0.01)


def test_fit_edge_keeps_delays_positive():
    # a path that loses much charge at its edges: toff would come out negative
    w = (50e-6, 150e-6)
    t, x = _edge_wave(75e-6, 40e-9, 1e-9, 3e-9, w)
    r = fit_edge(t, x, w)
    assert r["toff"] >= fit.T_MIN and r["ton"] >= fit.T_MIN
    assert r["ton"] - r["toff"] == pytest.approx(r["edge_pc"] * 1e-12 / r["i_flat"], rel=1e-9)


def test_fit_edge_needs_a_current():
    w = (50e-6, 150e-6)
    t = np.linspace(0, 200e-6, 1000)
    with pytest.raises(MeasError):
        fit_edge(t, np.zeros_like(t), w)


def test_short_run_reads_one_figure(tmp_path):
    (tmp_path / "run.log").write_text("foo\nshort_ron_ohm = 441.69\nshort_ron_max_ohm = 547.8\n")
    assert short_run(tmp_path) == pytest.approx(441.69)
    (tmp_path / "run.log").write_text("short_ron_max_ohm = 547.8\n")
    with pytest.raises(MeasError):
        short_run(tmp_path)
    (tmp_path / "run.log").write_text("short_ron_ohm = 1\nshort_ron_ohm = 2\n")
    with pytest.raises(MeasError):
        short_run(tmp_path)


def test_short_run_missing_log(tmp_path):
    with pytest.raises(MeasError):
        short_run(tmp_path)


def test_fit_corner_missing_run(tmp_path):
    for b in ("linearity", "pulse", "knee"):
        (tmp_path / b / "tt").mkdir(parents=True)
    with pytest.raises(MeasError, match="short"):
        fit.fit_corner(tmp_path, "tt")


def test_render_round_trip():
    params = {"lsb": 5e-6, "gain_c": 0.0089, "gain_a": -0.0012, "ton_c": 3.1e-10,
              "ron": 441.686, "lambda_c": 6.03e-4}
    text = render([CornerFit("tt", params, {"note": "x"})], "python3 -m model.fit A B",
                  {"tt": {"process": "tt", "vdd": 1.5, "temp": 27}})
    assert text.startswith("* GENERATED by `make model` (python3 -m model.fit A B)")
    cards = parse_cards(text)
    assert set(cards) == {"logab_channel_tt"}
    for k, v in params.items():
        assert math.isclose(cards["logab_channel_tt"][k], v, rel_tol=1e-9)


def test_main_refuses_unknown_corner(tmp_path, capsys):
    out = tmp_path / "p.inc"
    assert fit.main([str(tmp_path), str(out), "--corners", "nokit_corner"]) == 1
    assert not out.exists()
    assert "not in signoff/logab.limits.toml" in capsys.readouterr().err
