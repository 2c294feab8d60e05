"""meas.drift and meas.bench_model on synthetic runs with known answers (no ngspice)."""

import os
import stat

import numpy as np
import pytest

from meas import MeasError
from meas import bench_model as bm
from meas.drift import collapse_equal_times, drift, frame_ends, growth, sample, sim_error
from model.fit import gain_key

from conftest import grid

VL = 1.2


# ---- frame-end sampling ---------------------------------------------------------------

def test_frame_ends_and_sampling():
    t0, T, n = 10e-6, 1 / 60, 600
    ends = frame_ends(t0, T, n)
    assert ends[0] == pytest.approx(t0 + T) and ends[-1] == pytest.approx(t0 + n * T)
    # a voltage that is exactly k mV at the end of frame k, ramping in between
    t = np.concatenate(([0.0], ends, [ends[-1] + 1e-3]))
    v = np.concatenate(([0.0], np.arange(1, n + 1) * 1e-3, [0.0]))
    tt = grid(t, t_end=t[-1], n=20000)
    got = sample(tt, np.interp(tt, t, v), ends)
    assert got == pytest.approx(np.arange(1, n + 1) * 1e-3, abs=1e-12)


def test_sampling_outside_the_run_raises():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasError):
        sample(t, t, [0.5, 1.5])


def test_drift_growth_direction():
    v = np.full(600, -2e-6)
    v[-1] = -3e-6                     # drifting negative and growing: positive growth
    assert drift(v) == pytest.approx(3e-6)
    assert growth(v, 100) == pytest.approx(1e-6)
    v[-1] = -1e-6                     # shrinking towards 0 V
    assert growth(v, 100) == pytest.approx(-1e-6)
    assert growth(-v, 100) == pytest.approx(-1e-6)   # same on the positive side
    with pytest.raises(MeasError):
        growth(v[:100], 100)


def test_sim_error():
    a = np.array([1.0, 2.0, 3.0])
    assert sim_error(a, a + [0, -0.5, 0.1]) == pytest.approx(0.5)
    with pytest.raises(MeasError):
        sim_error(a, a[:2])


def test_collapse_equal_times():
    t, v = collapse_equal_times([0, 1, 1, 2], [5, 6, 7, 8])
    assert list(t) == [0, 1, 2] and list(v) == [5, 7, 8]
    with pytest.raises(MeasError):
        collapse_equal_times([0, 2, 1], [1, 2, 3])


def test_frame_samples_of_a_known_train():
    # the capacitor at 3 mV after each pulse, 30 uV 5 ms into the shorting, 0 at frame ends
    starts = bm.T0 + bm.FRAME * np.arange(bm.FRAMES)
    tick = bm.TICK
    bp_t, bp_v = [0.0], [0.0]
    for s in starts:
        bp_t += [s + 13 * tick, s + 23 * tick, s + 24 * tick, s + 24 * tick + 5e-3,
                 s + bm.FRAME - 1e-6]
        bp_v += [0.0, 3e-3, 3e-3, 30e-6, 0.0]
    bp_t.append(bm.T0 + bm.FRAMES * bm.FRAME + tick)
    bp_v.append(0.0)
    t = np.asarray(bp_t)
    f = bm.frame_samples(t, np.asarray(bp_v))
    assert f["pulse"] == pytest.approx(np.full(bm.FRAMES, 3e-3))
    assert f["short5ms"] == pytest.approx(np.full(bm.FRAMES, 30e-6))
    assert np.max(np.abs(f["end"])) < 1e-12


def _drift_parts(end_fit, end_g5):
    n = bm.FRAMES
    fit = {"pulse": np.full(n, 1e-5), "short5ms": np.full(n, 1e-7), "end": np.asarray(end_fit)}
    g5 = {"pulse": np.full(n, 3.7e-3), "short5ms": np.full(n, 3e-5), "end": np.asarray(end_g5)}
    return fit, g5


def _ends(level, last):
    v = np.full(bm.FRAMES, level)
    v[-1] = last
    return v


@pytest.mark.parametrize("worse", ["fit", "gain5"])
def test_drift_figures_pick_the_worse(worse):
    # the worse part in each place in turn: drift, growth and simulator error
    big, small = _ends(5e-10, 6e-10), _ends(1e-12, 1e-12)
    ends = {"fit": big, "gain5": small} if worse == "fit" else {"fit": small, "gain5": big}
    fit, g5 = _drift_parts(ends["fit"], ends["gain5"])
    err = {"fit": 1e-13, "gain5": 1e-13}
    err[worse] = 2e-13
    tight = {"fit": dict(fit, end=fit["end"] + err["fit"]),
             "gain5": dict(g5, end=g5["end"] - err["gain5"])}
    f = bm.drift_figures({"fit": fit, "gain5": g5}, tight)
    assert f["drift_mv"] == pytest.approx(6e-7)
    assert f["drift_growth_mv"] == pytest.approx(1e-7)
    assert f["drift_sim_error_mv"] == pytest.approx(2e-10)
    assert f[f"drift_{worse}_mv"] == pytest.approx(6e-7)
    assert f["vpulse_gain5_mv"] == pytest.approx(3.7)


@pytest.mark.parametrize("worse", ["fit", "gain5"])
def test_drift_growth_picks_the_worse_alone(worse):
    # equal drift, unequal growth: growth must come from the part that grows
    grows, settles = _ends(4e-10, 5e-10), _ends(5e-10, 5e-10)
    ends = {"fit": grows, "gain5": settles} if worse == "fit" else {"fit": settles, "gain5": grows}
    fit, g5 = _drift_parts(ends["fit"], ends["gain5"])
    f = bm.drift_figures({"fit": fit, "gain5": g5}, {"fit": fit, "gain5": g5})
    assert f["drift_growth_mv"] == pytest.approx(1e-7)
    assert f[f"growth_{worse}_mv"] == pytest.approx(1e-7)


def test_drift_figures_need_the_gain():
    fit, g5 = _drift_parts(_ends(1e-12, 1e-12), _ends(5e-10, 5e-10))
    g5["pulse"][-1] = -1e-3
    with pytest.raises(MeasError, match="anodic gain"):
        bm.drift_figures({"fit": fit, "gain5": g5}, {"fit": fit, "gain5": g5})


def test_gain5_card():
    p = bm.gain5_card({"gain_a": 0.01, "gain_c": 0.02})
    assert p["gain_a"] == pytest.approx(1.01 * 1.05 - 1)
    assert p["gain_c"] == 0.02


# ---- the pulse against the transistors ------------------------------------------------

def _line(t, a, b, vhigh=VL, edge=1e-9):
    return np.interp(t, [0, a - edge / 2, a + edge / 2, b - edge / 2, b + edge / 2, 1],
                     [0, 0, vhigh, vhigh, 0, 0])


def _compare(model_gain_c=1.0, model_gain_a=1.0, cath_late=0.0):
    t_bbm = 45e-6
    tick = bm.TICK
    on = {k: (t_bbm + a * tick, t_bbm + b * tick) for k, (a, b) in bm.TICKS.items()}
    edges = sorted(x for w in on.values() for x in w)
    t = grid(edges + [e + d for e in edges for d in (-1e-9, 1e-9, 10e-9)],
             t_end=300e-6, n=6000)
    wc, wa = on["cath"], on["anod"]
    cath_w = (wc[0] + cath_late, wc[1])
    itr = np.where((t >= wc[0]) & (t < wc[1]), -75e-6, 0.0) + np.where((t >= wa[0]) & (t < wa[1]), 75e-6, 0.0)
    imod = (np.where((t >= wc[0]) & (t < wc[1]), -75e-6 * model_gain_c, 0.0)
            + np.where((t >= wa[0]) & (t < wa[1]), 75e-6 * model_gain_a, 0.0))
    d = {"time": t, "itr": itr, "imod": imod,
         "vcaptr": np.zeros_like(t), "vcapm": np.zeros_like(t),
         "cath": _line(t, *cath_w), "anod": _line(t, *wa),
         "short": VL - _line(t, *on["short_low"]), "cc": _line(t, *on["cc"]),
         "ca": _line(t, *on["ca"]), "vvdd": np.full_like(t, 1.5), "vvl": np.full_like(t, VL)}
    for sfx, load in (("", itr), ("m", imod)):
        d[f"ivdd{sfx}"] = np.full_like(t, -10e-6)
        d[f"ivss{sfx}"] = 10e-6 + np.maximum(-load, 0.0)
        d[f"ivl{sfx}"] = np.zeros_like(t)
    return d


def test_compare_known_errors():
    f = bm.compare_figures(_compare(model_gain_c=1.01, model_gain_a=0.995))
    assert f["charge_error_cath_pct"] == pytest.approx(1.0, abs=1e-6)
    assert f["charge_error_anod_pct"] == pytest.approx(-0.5, abs=1e-6)
    assert f["charge_error_pct"] == pytest.approx(1.0, abs=1e-6)
    assert f["qc_tr_nc"] == pytest.approx(7.5, rel=1e-6)
    signed = (0.995 - 1.01) / 1.01 * 100
    assert f["imbalance_model_signed_pct"] == pytest.approx(signed, rel=1e-6)
    assert f["imbalance_model_pct"] == pytest.approx(-signed, rel=1e-6)
    assert f["imbalance_tr_pct"] == pytest.approx(0.0, abs=1e-9)
    assert f["overhead_tr_uw"] == pytest.approx(30.0, rel=1e-6)      # 10 uA x 3 V


@pytest.mark.parametrize("gain_c, gain_a, worse", [(1.004, 0.985, -1.5), (0.985, 1.004, -1.5),
                                                    (1.015, 0.996, 1.5), (0.996, 1.015, 1.5)])
def test_compare_picks_the_worse_phase(gain_c, gain_a, worse):
    # the larger error in each phase in turn, of either sign
    f = bm.compare_figures(_compare(model_gain_c=gain_c, model_gain_a=gain_a))
    assert f["charge_error_pct"] == pytest.approx(abs(worse), abs=1e-6)
    errors = (f["charge_error_cath_pct"], f["charge_error_anod_pct"])
    assert worse == pytest.approx(max(errors, key=abs), abs=1e-6)


@pytest.mark.parametrize("gain_a", [0.96, 1.04])
def test_compare_imbalance_is_a_magnitude(gain_a):
    f = bm.compare_figures(_compare(model_gain_a=gain_a))
    assert f["imbalance_model_pct"] == pytest.approx(4.0, rel=1e-6)
    assert f["imbalance_model_signed_pct"] == pytest.approx((gain_a - 1) * 100, rel=1e-6)


def test_compare_refuses_other_timing():
    with pytest.raises(MeasError, match="cath"):
        bm.compare_figures(_compare(cath_late=10e-9))


def test_compare_refuses_a_lost_start():
    d = _compare()
    d["vcapm"] = d["vcapm"] + 5e-3
    with pytest.raises(MeasError, match="starts at"):
        bm.compare_figures(d)


# ---- running ngspice --------------------------------------------------------------------

def test_check_log():
    bm.check_log("Note: fine\nNo. of Data Rows : 10\n", 0, "x.log")
    for bad in ("Error: unknown subckt", "doAnalyses: TRAN:  Timestep too small",
                "tran simulation(s) aborted", "Note: Transient op started",
                "Warning : Nodeset on non-existent node - x1.xdrv.xha.x, ignored",
                "Warning : IC on non-existent node - x1.xdrv.xlc.xb, ignored"):
        with pytest.raises(MeasError):
            bm.check_log(bad + "\n", 0, "x.log")
    with pytest.raises(MeasError, match="exited with 1"):
        bm.check_log("", 1, "x.log")


def test_check_log_recovered_singular_matrix_only_in_a_dc_sweep():
    text = ("Note: Starting dynamic gmin stepping\n"
            "Warning: singular matrix:  check nodes ndac and xbias.pref\n"
            "Note: Dynamic gmin stepping completed\nNo. of Data Rows : 31\n")
    bm.check_log(text, 0, "x.log", dc_sweep=True)
    with pytest.raises(MeasError, match="singular matrix"):
        bm.check_log(text, 0, "x.log")
    for bad in ("Warning: gmin stepping failed", "Warning: source stepping failed",
                "DC solution failed", "Error: no convergence in dc sweep"):
        with pytest.raises(MeasError):
            bm.check_log(text + bad + "\n", 0, "x.log", dc_sweep=True)


def _fake_ngspice(tmp_path, monkeypatch, script):
    bindir = tmp_path / "bin"
    bindir.mkdir()
    exe = bindir / "ngspice"
    exe.write_text("#!/bin/sh\n" + script)
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")


def test_missing_output_raises(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, "echo 'Note: ran'\nexit 0\n")
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(MeasError, match="left no out.dat"):
        bm.ngspice(run, "deck", "title\n.end\n", ["out.dat"])


def test_stale_output_is_not_taken(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, "exit 0\n")
    run = tmp_path / "run"
    run.mkdir()
    (run / "out.dat").write_text("time v\n0 1\n")       # left by an earlier run
    with pytest.raises(MeasError):
        bm.ngspice(run, "deck", "title\n.end\n", ["out.dat"])


def test_failed_run_raises(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, "echo 'doAnalyses: TRAN:  Timestep too small'\n"
                                         "touch out.dat\nexit 0\n")
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(MeasError, match="Timestep too small"):
        bm.ngspice(run, "deck", "title\n.end\n", ["out.dat"])


def test_template_fields_must_all_be_filled(tmp_path):
    tpl = tmp_path / "t.sp"
    tpl.write_text("title\n.include @HEADER@\n.model @CARD@\n")
    assert ".include h" in bm.fill(tpl, {"HEADER": "h", "CARD": "c"})
    with pytest.raises(MeasError, match="CARD"):
        bm.fill(tpl, {"HEADER": "h"})


def test_main_needs_signoff(monkeypatch):
    for k in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(k, raising=False)
    with pytest.raises(MeasError, match="runs under signoff"):
        bm.main()


def test_sequencer_timing():
    assert bm.TICKS == {"short_low": (0, 24), "cc": (0, 11), "cath": (1, 11),
                        "ca": (11, 23), "anod": (13, 23)}
    assert bm.EDGE_TICKS == {"short_low": (0, 8), "cc": (0, 3), "cath": (1, 3),
                             "ca": (3, 7), "anod": (5, 7)}


def test_dac_points_set_each_code():
    ratio = {"i_in": np.array([0.25e-6, 7.75e-6]), "i_out": np.array([2.5e-6, 77.5e-6]),
             "v_in": np.array([2.3, 2.0])}
    lines = bm.dac_points({"a": ratio, "c": ratio}).splitlines()
    assert lines.count("op") == 16
    block = lines[lines.index("let code = 5") - 7:lines.index("let code = 5")]
    assert block[:4] == ["alter vs0 dc=1", "alter vs1 dc=0", "alter vs2 dc=1", "alter vs3 dc=0"]
    assert sum(1 for x in lines if x.startswith("wrdata dac.dat")) == 16
    assert lines.count("set wr_vecnames") == 1


def test_a_block_run_that_leaves_nothing_fails(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, "exit 0\n")
    vvp = tmp_path / "top.vvp"
    vvp.write_text("")
    monkeypatch.setattr(bm, "VVP", vvp)
    for key, value in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "c.spice")):
        monkeypatch.setenv(key, value)
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(MeasError, match="left no ratio_cath.dat"):
        bm.figures(run, "tt")


# ---- the ranges ---------------------------------------------------------------------------

GAINS = {"gain_c": 0.0089, "gain_a": 0.0085, "gain_c_x5": 0.0091, "gain_a_x5": 0.0087,
         "gain_c_x2": 0.0096, "gain_a_x2": 0.0092, "gain_c_x1": 0.0103, "gain_a_x1": 0.0099}
UNITS = {"x10": 10, "x5": 5, "x2": 2, "x1": 1}


def _range_run(anodic, gains=GAINS, columns=None):
    """One pulse at each range: the cathodic phase at the card's current, the anodic one
    scaled by anodic[range]."""
    t0 = bm.RANGE_T0
    on = {k: (t0 + a * bm.TICK, t0 + b * bm.TICK) for k, (a, b) in bm.TICKS.items()}
    edges = sorted(x for w in on.values() for x in w)
    t = grid(edges + [e + d for e in edges for d in (-1e-9, 1e-9)], t_end=280e-6, n=6000)
    wc, wa = on["cath"], on["anod"]
    d = {"time": t, "cath": _line(t, *wc), "anod": _line(t, *wa)}
    for rng, units in UNITS.items():
        i = 75e-6 * units / 10 * (1 + gains[gain_key("c", rng)])
        d[f"i{units}"] = (np.where((t >= wc[0]) & (t < wc[1]), -i, 0.0)
                          + np.where((t >= wa[0]) & (t < wa[1]), i * anodic[rng], 0.0))
    return d


def test_range_figures_known_imbalance():
    anodic = {"x10": 1.0002, "x5": 0.997, "x2": 1.012, "x1": 0.98}
    f = bm.range_figures(_range_run(anodic), GAINS)
    for rng, scale in anodic.items():
        assert f[f"imbalance_model_{rng}_pct"] == pytest.approx(abs(scale - 1) * 100, rel=1e-6)


@pytest.mark.parametrize("wrong", ["x5", "x1"])
def test_range_figures_refuse_a_range_that_did_not_act(wrong):
    # the card's x5 (or x1) gain off by 2 % against the run
    gains = dict(GAINS)
    gains[f"gain_c_{wrong}"] += 0.02
    d = _range_run(dict.fromkeys(UNITS, 1.0), gains)
    with pytest.raises(MeasError, match=f"the {wrong} channel"):
        bm.range_figures(d, GAINS)
    # one range's channel wired as another's: a factor of 2.5
    d = _range_run(dict.fromkeys(UNITS, 1.0))
    d["i2"], d["i5"] = d["i5"], d["i2"]
    with pytest.raises(MeasError, match="group lines did not act"):
        bm.range_figures(d, GAINS)


def test_range_figures_need_every_range():
    d = _range_run(dict.fromkeys(UNITS, 1.0))
    del d["i2"]
    with pytest.raises(MeasError):
        bm.range_figures(d, GAINS)


def test_gain_figures_per_range_and_path():
    f = bm.gain_figures(GAINS)
    assert f == pytest.approx({"gain_c_x10_pct": 0.89, "gain_a_x10_pct": 0.85,
                               "gain_c_x5_pct": 0.91, "gain_a_x5_pct": 0.87,
                               "gain_c_x2_pct": 0.96, "gain_a_x2_pct": 0.92,
                               "gain_c_x1_pct": 1.03, "gain_a_x1_pct": 0.99}, rel=1e-12)


def test_range_run_outputs():
    assert {"ratio_cath_x5.dat", "ratio_anod_x5.dat", "ratio_cath_x2.dat", "ratio_anod_x2.dat",
            "ratio_cath_x1.dat", "ratio_anod_x1.dat"} <= set(bm.CORE_OUTPUTS)
    f = bm.range_fields()
    assert f["OUT"] == "range.dat"
    assert float(f["TSTOP"]) == pytest.approx(bm.RANGE_T0 + 24 * bm.TICK + bm.RANGE_TAIL)
    assert (f["CATH_A"], f["CATH_B"], f["ANOD_A"], f["ANOD_B"]) == (1, 11, 13, 23)
