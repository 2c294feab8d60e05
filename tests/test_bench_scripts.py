"""The bench scripts (pulse, residual, rails, power-up, linearity) on synthetic
waveforms with known answers, through the same column names the decks write."""

import numpy as np
import pytest

from meas import MeasError
from meas.bench_linearity import figures as linearity_figures
from meas.bench_powerup import figures as powerup_figures
from meas.bench_pulse import LOGIC, pulse_figures, supply_figures
from meas.bench_rails import figures as rails_figures
from meas.bench_residual import residual_figures

from conftest import ANOD, CATH, I_FS, T_END, W, grid, pulse_points

EDGE = 10e-9   # s, current ramps: a phase of amplitude I then carries exactly I * W


def ramp_line(t, windows, t_edge=100e-9, vhigh=1.2):
    bp_t, bp_v = [0.0], [0.0]
    for a, b in windows:
        bp_t += [a - t_edge / 2, a + t_edge / 2, b - t_edge / 2, b + t_edge / 2]
        bp_v += [0.0, vhigh, vhigh, 0.0]
    return np.interp(t, bp_t + [t[-1]], bp_v + [0.0])


def biphasic_columns(t_end=T_END, short_rise=240e-6, cath_amp=I_FS, anod_amp=I_FS):
    tc, ic = pulse_points(CATH, -cath_amp, t_rise=EDGE, t_fall=EDGE)
    ta, ia = pulse_points(ANOD, anod_amp, t_rise=EDGE, t_fall=EDGE)
    bp_t = [0.0] + tc + ta + [t_end]
    bp_i = [0.0] + ic + ia + [0.0]
    t = grid(bp_t + [short_rise], t_end=t_end, n=4000)
    d = {"time": t, "iload": np.interp(t, bp_t, bp_i),
         "cath": ramp_line(t, [CATH]), "anod": ramp_line(t, [ANOD])}
    short = np.where((t > 5e-6) & (t < short_rise), 0.0, 1.2)
    d["short"] = short
    return d


def add_supply_columns(d):
    """Supplies and logic lines of a pulse run: vdd delivers 20 uA, vss takes 20 uA
    back plus the cathodic load current; the code lines follow the cathodic enable."""
    t = d["time"]
    i = d["iload"]
    d["vvdd"] = np.full_like(t, 1.5)
    d["ivdd"] = np.full_like(t, -20e-6)
    d["ivss"] = 20e-6 + np.maximum(-i, 0.0)
    d["vvl"] = np.full_like(t, 1.2)
    d["ivl"] = np.zeros_like(t)
    d["iret"] = np.full_like(t, 0.5e-9)
    for name in ("lca3", "lca2", "lca1", "lca0", "lcc3", "lcc2", "lcc1", "lcc0"):
        d[name] = d["cath"]


def test_pulse_figures_known_imbalance():
    d = biphasic_columns(anod_amp=I_FS * 1.02)
    d["vcap"] = np.zeros_like(d["time"])
    f = pulse_figures(d)
    assert f["qc_nc"] == pytest.approx(I_FS * W * 1e9, rel=2e-3)
    assert f["imbalance_signed_pct"] == pytest.approx(2.0, abs=0.01)
    assert f["imbalance_pct"] == pytest.approx(2.0, abs=0.01)


def capacitor_of(d, offset=0.0):
    """The electrode capacitor integrating the load current from offset volts."""
    t, i = d["time"], d["iload"]
    q = np.concatenate(([0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))
    return offset + q / 0.1e-6


def test_pulse_cv_agrees_with_windowed_charge():
    d = biphasic_columns(anod_amp=I_FS * 1.02)
    d["vcap"] = capacitor_of(d, offset=3e-3)
    f = pulse_figures(d)
    net = (f["qa_nc"] - f["qc_nc"]) * 1e3
    assert net == pytest.approx(0.02 * I_FS * W * 1e12, rel=2e-3)
    assert abs(f["cv_diff_pc"]) < 1e-3 * abs(net)
    assert f["vcap_end_mv"] == pytest.approx(3.0 + net * 1e-12 / 0.1e-6 * 1e3, rel=1e-3)


def test_pulse_cv_sees_charge_outside_the_windows():
    d = biphasic_columns()
    t = d["time"]
    late = ANOD[1] + 0.5 * (240e-6 - ANOD[1])      # between the anodic window and short_en
    for leak_pc in (-100.0, 40.0):
        d["vcap"] = capacitor_of(d) + leak_pc * 1e-12 / 0.1e-6 * (t > late)
        f = pulse_figures(d)
        assert f["cv_diff_pc"] == pytest.approx(leak_pc, rel=1e-2)
        assert f["cv_diff_pct"] == pytest.approx(leak_pc / (f["qc_nc"] * 1e3) * 100, rel=1e-2)


def test_supply_figures_overhead_and_levels():
    d = biphasic_columns()
    t = d["time"]
    i = d["iload"]
    add_supply_columns(d)
    f = supply_figures(d)
    assert f["overhead_uw"] == pytest.approx(60.0, rel=1e-6)   # 20 uA x 3 V
    assert f["short_i_cath_na"] == pytest.approx(0.5, rel=1e-6)
    assert f["logic_high_min_v"] == pytest.approx(1.2)
    assert f["logic_low_max_v"] == pytest.approx(0.0)


def test_residual_needs_the_whole_window():
    d = biphasic_columns()
    for k in ("vcap", "vcap2", "vcap3"):
        d[k] = np.zeros_like(d["time"])
    with pytest.raises(MeasError):
        residual_figures(d)          # the run ends long before 240 us + 5 ms


def test_residual_largest_of_three():
    t_end = 6e-3
    d = biphasic_columns(t_end=t_end)
    t = d["time"]
    d["vcap"] = np.full_like(t, 0.1e-3)
    d["vcap2"] = 3.75e-3 * np.exp(-t / 1e-3)
    d["vcap3"] = -3.75e-3 * np.exp(-t / 1e-3)
    f = residual_figures(d)
    t_end_window = 240e-6 + 5e-3
    assert f["residual_mv"] == pytest.approx(0.1)      # X1's 0.1 mV is the largest
    assert f["residual_pos_mv"] == pytest.approx(3.75 * np.exp(-t_end_window / 1e-3), rel=1e-3)
    assert f["residual_neg_mv"] == pytest.approx(-3.75 * np.exp(-t_end_window / 1e-3), rel=1e-3)


@pytest.mark.parametrize("x1, pos, neg", [
    (0.30, 0.20, -0.10),
    (0.10, 0.30, -0.20),
    (0.20, 0.10, -0.30),
    (-0.30, 0.20, 0.10),
])
def test_residual_largest_magnitude_of_any_channel(x1, pos, neg):
    d = biphasic_columns(t_end=6e-3)
    for key, mv in (("vcap", x1), ("vcap2", pos), ("vcap3", neg)):
        d[key] = np.full_like(d["time"], mv * 1e-3)
    f = residual_figures(d)
    assert f["residual_mv"] == pytest.approx(0.3)
    assert (f["residual_x1_mv"], f["residual_pos_mv"], f["residual_neg_mv"]) == \
        pytest.approx((x1, pos, neg))


@pytest.mark.parametrize("worst, other", [(0, -1), (-1, 0)])
def test_supply_logic_levels_from_every_line(worst, other):
    d = biphasic_columns()
    add_supply_columns(d)
    # one line undershoots below vss and overshoots, another sits high at both levels
    d[LOGIC[worst]] = np.where(d[LOGIC[worst]] < 0.6, -0.04, 1.25)
    d[LOGIC[other]] = np.where(d[LOGIC[other]] < 0.6, 0.02, 1.15)
    f = supply_figures(d)
    assert f["logic_low_max_v"] == pytest.approx(0.04)
    assert f["logic_high_min_v"] == pytest.approx(1.15)
    assert f["logic_high_max_v"] == pytest.approx(1.25)


def test_rails_change():
    d = biphasic_columns()
    for r, scale in (("135", 0.99), ("150", 1.0), ("165", 1.01), ("corner", 1.0)):
        d[f"i{r}"] = d["iload"] * scale
    f = rails_figures(d)
    assert f["fs_change_pct"] == pytest.approx(2.0, rel=1e-3)
    assert f["ifs_cathodic_150_ua"] == pytest.approx(75.0, rel=1e-6)


def test_powerup_drain():
    d = biphasic_columns()
    t = d["time"]
    d["vcap"] = 0.5 * np.exp(-t / 2e-6)
    f = powerup_figures(d)
    assert f["vcap_t0_mv"] == pytest.approx(500.0)
    assert f["vcap_first_phase_mv"] == pytest.approx(500.0 * np.exp(-CATH[0] / 2e-6), rel=1e-2)


def test_linearity_checks_the_code_sequence():
    period = 400e-6
    windows_c = [(k * period + 10e-6, k * period + 110e-6) for k in range(16)]
    windows_a = [(k * period + 130e-6, k * period + 230e-6) for k in range(16)]
    bp_t, bp_i = [0.0], [0.0]
    for k, (wc, wa) in enumerate(zip(windows_c, windows_a)):
        for (a, b), amp in ((wc, -5e-6 * k), (wa, 5e-6 * k)):
            bp_t += [a, a + EDGE, b, b + EDGE]
            bp_i += [0.0, amp, amp, 0.0]
    bp_t.append(16 * period)
    bp_i.append(0.0)
    t = np.unique(np.concatenate([np.linspace(0, 16 * period, 20001), bp_t]))
    i = np.interp(t, bp_t, bp_i)
    code = np.floor(t / period).clip(0, 15)
    d = {"time": t, "iload": i, "cath": ramp_line(t, windows_c),
         "anod": ramp_line(t, windows_a), "code": code}
    f = linearity_figures(d)
    assert f["ifs_cathodic_ua"] == pytest.approx(75.0, rel=1e-3)
    assert f["inl_cathodic_lsb"] == pytest.approx(0.0, abs=1e-3)
    d["code"] = np.where(code == 7, 8, code)
    with pytest.raises(MeasError):
        linearity_figures(d)


def _code_sweep(extra_q=0.0, i0=0.0, i0_anodic=None):
    """16 cathodic-first pulses, code k at 5 uA x k; each anodic phase carries
    extra_q more charge (a 1 us block at its start; one value, or one a code) and
    code 0 carries i0 (i0_anodic in its anodic phase, when given)."""
    extra = np.broadcast_to(np.asarray(extra_q, dtype=float), (16,))
    i0_anodic = i0 if i0_anodic is None else i0_anodic
    period = 400e-6
    windows_c = [(k * period + 10e-6, k * period + 110e-6) for k in range(16)]
    windows_a = [(k * period + 130e-6, k * period + 230e-6) for k in range(16)]
    bp_t, bp_i = [0.0], [0.0]
    for k, (wc, wa) in enumerate(zip(windows_c, windows_a)):
        amp = 5e-6 * k if k else i0
        bp_t += [wc[0], wc[0] + EDGE, wc[1], wc[1] + EDGE]
        bp_i += [0.0, -amp, -amp, 0.0]
        amp = 5e-6 * k if k else i0_anodic
        blip = extra[k] / 1e-6
        bp_t += [wa[0], wa[0] + EDGE, wa[0] + 1e-6, wa[0] + 1e-6 + EDGE, wa[1], wa[1] + EDGE]
        bp_i += [0.0, amp + blip, amp + blip, amp, amp, 0.0]
    bp_t.append(16 * period)
    bp_i.append(0.0)
    t = np.unique(np.concatenate([np.linspace(0, 16 * period, 40001), bp_t]))
    code = np.floor(t / period).clip(0, 15)
    return {"time": t, "iload": np.interp(t, bp_t, bp_i), "cath": ramp_line(t, windows_c),
            "anod": ramp_line(t, windows_a), "code": code}


def test_linearity_every_code_balance():
    # a fixed 10 pC more in every anodic phase: 2 % at code 1 (500 pC), 0.133 % at 15
    f = linearity_figures(_code_sweep(extra_q=10e-12))
    assert f["imbalance_code_max_pct"] == pytest.approx(2.0, rel=1e-2)
    assert f["imbalance_code_max_at"] == 1
    assert f["imbalance_code1_pct"] == pytest.approx(2.0, rel=1e-2)
    assert f["imbalance_code15_pct"] == pytest.approx(10 / 7500 * 100, rel=1e-2)
    assert f["dq_code_max_pc"] == pytest.approx(10.0, rel=1e-2)
    # the anodic edges gain the 10 pC block (a negative loss); the cathodic ones nothing
    assert f["edge_anodic_code1_pc"] == pytest.approx(-10.0, rel=2e-2)
    assert f["edge_anodic_code15_pc"] == pytest.approx(-10.0, rel=2e-2)
    assert f["edge_cathodic_code1_pc"] == pytest.approx(0.0, abs=0.05)


def test_linearity_balanced_sweep_and_code0_current():
    f = linearity_figures(_code_sweep(i0=0.5e-6))
    assert f["imbalance_code_max_pct"] == pytest.approx(0.0, abs=1e-3)
    assert f["i0_cathodic_na"] == pytest.approx(500.0, rel=1e-3)
    assert f["i0_anodic_na"] == pytest.approx(500.0, rel=1e-3)
    # LSB = (75 - 0.5) / 15 uA
    assert f["i0_max_lsb"] == pytest.approx(0.5 / (74.5 / 15), rel=1e-3)


@pytest.mark.parametrize("i0c, i0a", [(0.5e-6, 0.2e-6), (0.2e-6, 0.5e-6)])
def test_linearity_code0_current_of_the_larger_polarity(i0c, i0a):
    f = linearity_figures(_code_sweep(i0=i0c, i0_anodic=i0a))
    assert f["i0_cathodic_na"] == pytest.approx(i0c * 1e9, rel=1e-3)
    assert f["i0_anodic_na"] == pytest.approx(i0a * 1e9, rel=1e-3)
    assert f["i0_max_lsb"] == pytest.approx(0.5 / ((75 - 0.5) / 15), rel=1e-3)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_linearity_worst_code_by_magnitude_either_sign(sign):
    # 10 pC of one sign in every anodic phase (2 % at code 1), 60 pC of the other
    # sign at code 5 (2.4 %): the worst is code 5 whichever sign it has
    extra = np.full(16, sign * 10e-12)
    extra[5] = -sign * 60e-12
    f = linearity_figures(_code_sweep(extra_q=extra))
    assert f["imbalance_code_max_pct"] == pytest.approx(2.4, rel=1e-2)
    assert f["imbalance_code_max_at"] == 5
    assert f["imbalance_code1_pct"] == pytest.approx(sign * 2.0, rel=1e-2)
    assert f["dq_code_max_pc"] == pytest.approx(60.0, rel=1e-2)


def write_pulse_run(folder):
    d = biphasic_columns(t_end=330e-6, short_rise=285e-6)
    add_supply_columns(d)
    d["vcap"] = np.zeros_like(d["time"])
    d["viref"] = np.full_like(d["time"], 0.5)
    names = ["time", "iload", "iret", "ivdd", "ivss", "ivl", "vvdd", "vvl", "viref", "vcap",
             "cath", "anod", "short", "lca3", "lca2", "lca1", "lca0",
             "lcc3", "lcc2", "lcc1", "lcc0"]
    rows = np.column_stack([d[n] for n in names])
    np.savetxt(folder / "pulse.dat", rows, header=" ".join(names), comments="")


def test_pulse_stress_needed_outside_mismatch_samples(tmp_path, monkeypatch, capsys):
    from meas import bench_pulse
    write_pulse_run(tmp_path)
    monkeypatch.setattr("sys.argv", ["bench_pulse", str(tmp_path)])
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert bench_pulse.run(bench_pulse.main) == 1
    assert "imbalance_pct" not in capsys.readouterr().out
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert bench_pulse.run(bench_pulse.main) == 0
    out = capsys.readouterr().out
    assert "imbalance_pct = " in out and "vmax" not in out
