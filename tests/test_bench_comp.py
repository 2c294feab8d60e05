"""meas.bench_comp on synthetic strobed runs with known trip points, kicks and power."""

import subprocess
import sys

import numpy as np
import pytest

from meas import MeasError
from meas.bench_comp import (RANGE_V, START_V, STEPS, kick_fc, noise_uv, power_w, search,
                             tran_figures, figures, trip_figures)
from meas.wave import read_wrdata

from conftest import ROOT

SWING = 1.2
VDD = 1.5
Q0, TICKS = 20e-6, 20e-6          # first quiet tick, decision cycle
T_EN = ((10e-6, 250e-6), (260e-6, 280e-6))
T_FINAL_STROBE = (270e-6, 278e-6)
T_END = 292e-6


def run_search(trip, sign):
    """Levels and flags of the deck's binary search against an ideal comparator."""
    x, levels, flags = sign * START_V, [], []
    for k in range(STEPS):
        flag = x > trip if sign > 0 else x < trip
        levels.append(x)
        flags.append(flag)
        x += (-sign if flag else sign) * RANGE_V / 2 ** (k + 1)
    return levels, flags


def synthetic_run(trip_hi=2.5e-3, trip_lo=-1.7e-3, kicks=(), idd=0.5e-6, idl=0.1e-6,
                  idle=1e-9, leak=0.0):
    """Columns of comp_tran.dat for a comparator with the given trip points, timed
    as the deck: phases, then quiet ticks with test levels after overloads."""
    t = np.round(np.arange(0.0, T_END + 1e-12, 10e-9), 12)
    en = np.zeros_like(t)
    for on, off in T_EN:
        en[(t >= on) & (t < off)] = SWING
    strobe = np.zeros_like(t)
    ves = np.zeros_like(t)
    ves[(t >= 1e-6) & (t < 5e-6)] = -0.9
    ves[(t >= 5e-6) & (t < Q0)] = 0.9
    hi = np.zeros_like(t)
    lo = np.zeros_like(t)
    upper, lower = run_search(trip_hi, +1), run_search(trip_lo, -1)
    for k in range(2 * STEPS):
        q = Q0 + TICKS * k
        strobe[(t >= q) & (t < q + 8e-6)] = SWING
        levels, flags = upper if k % 2 == 0 else lower
        ves[(t >= q) & (t < q + 10e-6)] = levels[k // 2]
        if k < 2 * STEPS - 1:
            ves[(t >= q + 10e-6) & (t < q + 20e-6)] = 0.05 if k % 2 == 0 else -0.05
        after = (t >= q + 8e-6) & (t < q + 20e-6)
        (hi if k % 2 == 0 else lo)[after] = SWING * flags[k // 2]
    strobe[(t >= T_FINAL_STROBE[0]) & (t < T_FINAL_STROBE[1])] = SWING
    ikick = np.where((t >= 1e-6) & (t < Q0), leak, 0.0)
    for when, charge in kicks:
        ikick[(t >= when) & (t < when + 100e-9)] += charge / 100e-9
    on = en > 0
    return {
        "time": t, "strel": strobe, "enrel": en, "hirel": hi, "lorel": lo,
        "ikick": ikick, "idd": np.where(on, idd, idle), "idl": np.where(on, idl, 0.0),
        "iret": np.zeros_like(t), "vddv": np.full_like(t, VDD),
        "vlv": np.full_like(t, SWING), "ves": ves,
    }


def write(folder, data, noise=True):
    names = list(data)
    rows = np.column_stack([data[n] for n in names])
    lines = [" " + " ".join(names)] + [" ".join(f"{v:.10e}" for v in r) for r in rows]
    (folder / "comp_tran.dat").write_text("\n".join(lines) + "\n")
    if noise:
        f = np.logspace(1, 7, 121)
        dens = np.full_like(f, 100e-9)
        text = " frequency inoise_spectrum onoise_spectrum\n" + "".join(
            f" {a:.10e} {b:.10e} {b * 10:.10e}\n" for a, b in zip(f, dens))
        (folder / "comp_noise.dat").write_text(text)


@pytest.mark.parametrize("trip", [0.6e-3, 2.0e-3, 2.95e-3, 3.9e-3])
def test_search_upper(trip):
    assert search(*run_search(trip, +1), +1, "hi") == pytest.approx(trip, abs=RANGE_V / 2 ** STEPS)


@pytest.mark.parametrize("trip", [-0.6e-3, -2.0e-3, -2.95e-3, -3.9e-3])
def test_search_lower(trip):
    assert search(*run_search(trip, -1), -1, "lo") == pytest.approx(trip, abs=RANGE_V / 2 ** STEPS)


def test_search_refuses_a_trip_outside_its_range():
    with pytest.raises(MeasError, match="outside"):
        search(*run_search(9e-3, +1), +1, "hi")
    with pytest.raises(MeasError, match="outside"):
        search(*run_search(0.0, -1), -1, "lo")


def test_search_refuses_levels_it_did_not_choose_and_short_runs():
    levels, flags = run_search(2.4e-3, +1)
    moved = list(levels)
    moved[3] += 10e-6
    with pytest.raises(MeasError, match="tested"):
        search(moved, flags, +1, "hi")
    with pytest.raises(MeasError, match="decisions"):
        search(levels[:-1], flags[:-1], +1, "hi")
    # a flag read with the wrong sense sends the search the wrong way
    with pytest.raises(MeasError):
        search(levels, [not f for f in flags], +1, "hi")


def test_trip_figures():
    f = trip_figures(2.5e-3, -1.75e-3)
    assert f["trip_hi_mv"] == pytest.approx(2.5)
    assert f["offset_hi_mv"] == pytest.approx(0.5)
    assert f["offset_lo_mv"] == pytest.approx(0.25)
    assert f["window_center_mv"] == pytest.approx(0.375)


def test_tran_figures_known_run():
    # a decision's kick, a strobe rise with the electrode steady, power-up, and a large
    # charge at a strobe rise where the electrode steps, which must not count
    data = synthetic_run(kicks=[(28.2e-6, 3e-15), (270.2e-6, -7e-15), (10.1e-6, 40e-15),
                                (40.01e-6, 500e-15)], leak=0.2e-9)
    f = tran_figures(data)
    step = RANGE_V / 2 ** STEPS * 1e3
    assert f["trip_hi_mv"] == pytest.approx(2.5, abs=step)
    assert f["trip_lo_mv"] == pytest.approx(-1.7, abs=step)
    assert f["kick_fc"] == pytest.approx(7.0, rel=1e-3)
    # the enable window also holds the leak of the phase it starts in
    assert f["enable_charge_fc"] == pytest.approx(40.0 + 0.2e-9 * 7.95e-6 * 1e15, rel=1e-3)
    assert f["power_uw"] == pytest.approx(2 * VDD * 0.5 + SWING * 0.1, rel=1e-4)
    assert f["idle_power_nw"] == pytest.approx(2 * VDD * 1.0, rel=1e-6)
    assert f["phase_load_na"] == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize("first, second", [(9e-15, -2e-15), (2e-15, -9e-15)])
def test_kick_takes_the_larger_in_both_orders(first, second):
    t = np.linspace(0, 20e-6, 20001)
    i = np.zeros_like(t)
    i[(t >= 5e-6) & (t < 5.1e-6)] = first / 100e-9
    i[(t >= 10e-6) & (t < 10.1e-6)] = second / 100e-9
    kick, rises, falls = kick_fc(t, i, np.zeros_like(t), [(1e-6, 1), (10e-6, -1)])
    assert kick == pytest.approx(9.0, rel=1e-3)
    assert (rises, falls) == (1, 1)


def test_kick_leaves_out_windows_with_a_moving_electrode():
    t = np.linspace(0, 20e-6, 20001)
    i = np.zeros_like(t)
    i[(t >= 10e-6) & (t < 10.1e-6)] = 1e-12 / 100e-9
    ves = np.where(t < 10e-6, 0.05, 2e-3)
    assert kick_fc(t, i, ves, [(10e-6, 1)]) == (0.0, 0, 0)


def test_run_needs_both_enables_and_separate_edges():
    data = synthetic_run()
    data["enrel"] = np.where(data["time"] > 255e-6, 0.0, data["enrel"])
    with pytest.raises(MeasError, match="en has"):
        tran_figures(data)
    data = synthetic_run()
    data["enrel"] = np.where(data["time"] < Q0, 0.0, data["enrel"])
    with pytest.raises(MeasError, match="together"):
        tran_figures(data)


def test_power_counts_each_supply_against_vss():
    p = power_w(1e-6, 1e-6, 1e-6, 1.5, 1.2)
    assert p == pytest.approx(3e-6 + 1.2e-6 + 1.5e-6)


def test_noise_of_a_flat_density():
    f = np.logspace(0, 6, 601)
    assert noise_uv(f, np.full_like(f, 100e-9)) == pytest.approx(
        100e-3 * np.sqrt(100e3 - 10), rel=1e-3)
    with pytest.raises(MeasError):
        noise_uv(f[f > 100], np.full(np.sum(f > 100), 1e-7))


def test_run_without_enough_decisions_fails():
    data = synthetic_run()
    late = data["time"] > 120e-6
    data["enrel"] = np.where(late, 0.0, data["enrel"])
    with pytest.raises(MeasError):
        tran_figures(data)


def test_files_and_script(tmp_path):
    write(tmp_path, synthetic_run())
    assert read_wrdata(tmp_path / "comp_tran.dat")
    f = figures(tmp_path)
    assert f["noise_uv"] == pytest.approx(100e-3 * np.sqrt(100e3 - 10), rel=1e-2)
    out = subprocess.run([sys.executable, "-m", "meas.bench_comp", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    assert "trip_hi_mv = " in out.stdout


def test_missing_or_garbled_files_fail(tmp_path):
    write(tmp_path, synthetic_run(), noise=False)
    with pytest.raises(MeasError):
        figures(tmp_path)
    write(tmp_path, synthetic_run())
    text = (tmp_path / "comp_tran.dat").read_text().replace("e-06", "e-0x", 1)
    (tmp_path / "comp_tran.dat").write_text(text)
    with pytest.raises(MeasError):
        figures(tmp_path)
    out = subprocess.run([sys.executable, "-m", "meas.bench_comp", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert out.returncode == 1
