"""meas.bench_sag on synthetic waveforms: four channels with the sag deck's timing and
rails, known phase charges and a known charge in the gap."""

import numpy as np
import pytest

from meas import MeasError
from meas.bench_sag import CASES, RAILS, figures

from test_bench_scripts import EDGE, ramp_line

WC = (55e-6, 155e-6)
WA = (175e-6, 275e-6)
T_END = 292e-6
I_FS = 75e-6


def rail(t, case):
    """The deck's rail magnitude: steps at 164.5 us, or ramps 55..275 us."""
    if case in ("down", "up"):
        a, b = (1.65, 1.35) if case == "down" else (1.35, 1.65)
        return np.interp(t, [0, 164.5e-6, 165.5e-6, T_END], [a, a, b, b])
    a, b = (1.65, 1.35) if case == "droop" else (1.35, 1.65)
    return np.interp(t, [0, WC[0], WA[1], T_END], [a, a, b, b])


def channels(anod_gain=(1.0, 1.0, 1.0, 1.0), gap_q=(0.0, 0.0, 0.0, 0.0), cath4=WC):
    t = np.unique(np.concatenate([np.linspace(0, T_END, 33001),
                                  [WC[0], WC[0] + EDGE, WC[1], WC[1] + EDGE,
                                   WA[0], WA[0] + EDGE, WA[1], WA[1] + EDGE]]))
    d = {"time": t, "cath": ramp_line(t, [WC]), "anod": ramp_line(t, [WA]),
         "cath4": ramp_line(t, [cath4])}
    for k, case in enumerate(CASES, start=1):
        ga, q = anod_gain[k - 1], gap_q[k - 1]
        # a 1 us blip of charge q in the middle of the gap (165..166 us)
        bp_t = [0, WC[0], WC[0] + EDGE, WC[1], WC[1] + EDGE, 165e-6, 165e-6 + EDGE,
                166e-6, 166e-6 + EDGE, WA[0], WA[0] + EDGE, WA[1], WA[1] + EDGE, T_END]
        bp_i = [0, 0, -I_FS, -I_FS, 0, 0, q / 1e-6, q / 1e-6, 0, 0, ga * I_FS, ga * I_FS,
                0, 0]
        d[f"i{k}"] = np.interp(t, bp_t, bp_i)
        d[f"vc{k}"] = np.zeros_like(t)
        d[f"r{k}"] = 2 * rail(t, case)
    return d


def test_sag_known_charges_and_gap():
    f = figures(channels(anod_gain=(1.01, 1.0, 0.98, 1.0), gap_q=(0, 7.5e-11, 0, 0)))
    assert f["qc_down_nc"] == pytest.approx(7.5, rel=1e-3)
    assert f["imbalance_down_pct"] == pytest.approx(1.0, rel=1e-2)
    assert f["net_down_pct"] == pytest.approx(1.0, rel=1e-2)
    # 75 pC in the gap of a balanced pulse: no phase sees it, the net does (1 %)
    assert f["imbalance_up_pct"] == pytest.approx(0.0, abs=1e-3)
    assert f["gap_up_pc"] == pytest.approx(75.0, rel=1e-2)
    assert f["net_up_pct"] == pytest.approx(1.0, rel=1e-2)
    assert f["net_droop_pct"] == pytest.approx(2.0, rel=1e-2)
    assert f["imbalance_pct"] == pytest.approx(2.0, rel=1e-2)
    for case in CASES:
        assert f[f"rail_{case}_cath_v"] == pytest.approx(RAILS[case][0], abs=0.01)
        assert f[f"rail_{case}_anod_v"] == pytest.approx(RAILS[case][1], abs=0.01)


@pytest.mark.parametrize("worst", range(4))
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_sag_worst_case_is_any_channel(worst, sign):
    gains = [1.0 + sign * 0.01, 1.0 - sign * 0.005, 1.0 + sign * 0.02, 1.0 - sign * 0.015]
    gains[worst] = 1.0 - sign * 0.03
    f = figures(channels(anod_gain=gains))
    assert f[f"net_{CASES[worst]}_pct"] == pytest.approx(3.0, rel=1e-2)
    assert f["imbalance_pct"] == pytest.approx(3.0, rel=1e-2)


def test_sag_rail_not_where_the_deck_puts_it_fails():
    d = channels()
    d["r1"] = 2 * rail(d["time"], "up")
    with pytest.raises(MeasError):
        figures(d)


def test_sag_channel_timing_differs_fails():
    with pytest.raises(MeasError):
        figures(channels(cath4=(60e-6, 160e-6)))


def test_sag_missing_channel_fails():
    d = channels()
    del d["i3"]
    with pytest.raises(MeasError):
        figures(d)
