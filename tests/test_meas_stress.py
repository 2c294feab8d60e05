"""Tests of meas.netlist (flattening to the kit MOS) and meas.stress."""

from __future__ import annotations

import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, SEED
from meas import MeasError
from meas.netlist import Mos, flatten, parse, parse_files, read_mos
from meas.report import run
from meas.stress import (LIMITS, DeviceStress, SettleWindow, check, device_stress,
                         figures, main, node_voltage, nodes_to_save, rail_excursion, settled_max,
                         stress_figures)

# Two levels below the top: X1 (cell chan) > XCORE (cell core) > devices.
DECK = """stress test deck: this title line is not parsed
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include cells.spice
.param vdd=3.3 wn=2u
.global VPW
* a comment line
V1 vdd 0 {vdd}
X1 vdd in out GND chan   ; the channel
.control
XBOGUS a b nosuchcell
tran 1n 1u
.endc
.end
XAFTER a b nosuchcell
"""

CELLS = """* cells
.SUBCKT chan vdd in out gnd
XCORE vdd in
+ out mid core  $ continued over two lines
* a comment between a line and its continuation
RLOAD out 0 10k
XP0 mid in vdd vdd sg13_hv_pmos w = 2u l=1u ng=4 m=2
.ends chan

.subckt core vdd a y n params: wp=1u
XN1 y a n vpw sg13_lv_nmos w={wn * 2} l=0.13u
XN2 n a gnd vpw sg13_lv_nmos
+ w=2u
+ l=1u ng=4
XH y a vdd vdd sg13_hv_pmos w={wp} l=0.5u // inline comment
Nosdi y a n vpw somemodel
C1 y 0 1f
.ends
"""


def records():
    return flatten(parse([("deck.sp", DECK, True), ("cells.spice", CELLS)]))


# ---------------------------------------------------------------- netlist

def test_flatten_names_and_nets():
    mos = {m.name: m for m in records()}
    assert list(mos) == ["x1.xcore.xn1", "x1.xcore.xn2", "x1.xcore.xh",
                         "x1.xp0"]
    assert mos["x1.xcore.xn1"].nets == ("out", "in", "x1.mid", "vpw")
    assert mos["x1.xcore.xn2"].nets == ("x1.mid", "in", "0", "vpw")
    assert mos["x1.xcore.xh"].nets == ("out", "in", "vdd", "vdd")
    assert mos["x1.xp0"].nets == ("x1.mid", "in", "vdd", "vdd")
    assert mos["x1.xp0"].model == "sg13_hv_pmos"
    assert mos["x1.xp0"].kind == "hv"
    assert mos["x1.xcore.xn1"].kind == "lv"


def test_params_and_where():
    mos = {m.name: m for m in records()}
    assert mos["x1.xp0"].params == (("w", "2u"), ("l", "1u"), ("ng", "4"),
                                    ("m", "2"))
    assert mos["x1.xcore.xn1"].params == (("w", "{wn * 2}"), ("l", "0.13u"))
    assert mos["x1.xcore.xn2"].params == (("w", "2u"), ("l", "1u"), ("ng", "4"))
    assert mos["x1.xcore.xn2"].where == "cells.spice:12"


def test_internal_net_two_levels():
    # a net internal to the inner cell is prefixed with both instance names
    text = """
.subckt inner a
XM a n1 0 0 sg13_lv_nmos
.ends
.subckt outer p
XI p inner
XJ p inner
.ends
XA top outer
"""
    mos = flatten(parse(text))
    assert [(m.name, m.g) for m in mos] == [("xa.xi.xm", "xa.xi.n1"),
                                            ("xa.xj.xm", "xa.xj.n1")]


def test_gnd_port_is_ground():
    # ngspice turns gnd into 0 before expanding: the port is not connected
    text = """
.subckt cell a gnd
XM a a gnd gnd sg13_hv_nmos
.ends
XC n1 rg cell
"""
    (m,) = flatten(parse(text))
    assert (m.s, m.b) == ("0", "0")


def test_global_wins_over_port():
    text = """
.global vx
.subckt cell a vx
XM a vx n vx sg13_lv_pmos
.ends
XC top other cell
"""
    (m,) = flatten(parse(text))
    assert m.nets == ("top", "vx", "xc.n", "vx")


def test_files(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(CELLS)
    mos = read_mos([tmp_path / "run.sp", tmp_path / "cells.spice"])
    assert [m.name for m in mos] == [m.name for m in records()]
    with pytest.raises(MeasError, match="not found"):
        parse_files([tmp_path / "none.sp"])


def test_title_line_is_not_parsed():
    # read as a deck, the first line is a title even if it looks like an X
    deck = "XTITLE a b nosuchcell\nXM d g s b sg13_lv_nmos\n"
    assert [m.name for m in flatten(parse([("d", deck, True)]))] == ["xm"]
    with pytest.raises(MeasError, match="unknown cell 'nosuchcell'"):
        flatten(parse(deck))


@pytest.mark.parametrize("text, message", [
    ("X1 a b nosuch\n", "unknown cell 'nosuch'"),
    (".subckt c a b\nX2 a b missing\n.ends\nX1 p q c\n", "x2: unknown cell"),
    (".subckt c a b\n.ends\nX1 p c\n", "1 nodes; c has 2 ports"),
    ("XM d g s sg13_lv_nmos\n", "3 nodes"),
    (".subckt c a\nX1 a c\n.ends\nX0 n c\n", "instantiates itself"),
    (".subckt c a\n.subckt d b\n.ends\n.ends\n", "nested"),
    (".ends\n", "without .subckt"),
    (".subckt c a\nXM a a a a sg13_lv_nmos\n", "without .ends"),
    (".subckt c a\n.ends d\n", "closes"),
    (".if (a == 1)\n.endif\n", "not supported"),
    ("+ continued\n", "continuation"),
    ("XM d g s b sg13_lv_nmos w=1u extra\n", "after the parameters"),
    (".control\nop\n", "without .endc"),
])
def test_netlist_errors(text, message):
    with pytest.raises(MeasError, match=message):
        flatten(parse(text))


def test_redefinition():
    same = ".subckt c a\nXM a a a a sg13_lv_nmos\n.ends\n"
    other = ".subckt c a\nXM a a a 0 sg13_lv_nmos\n.ends\n"
    assert len(flatten(parse([("a", same + "X1 n c\n"), ("b", same)])))
    with pytest.raises(MeasError, match="defined again"):
        parse([("a", same), ("b", other)])


def test_leaves_and_kit_definitions():
    text = """
.subckt sg13_lv_nmos d g s b
* the kit's own definition is not expanded
.ends
XR a b rppd w=1u l=2u
XM a b 0 0 sg13_lv_nmos
"""
    with pytest.raises(MeasError, match="unknown cell 'rppd'"):
        flatten(parse(text))
    assert [m.name for m in flatten(parse(text), leaves=["RPPD"])] == ["xm"]


def test_no_mos(tmp_path):
    (tmp_path / "run.sp").write_text("title\nR1 a 0 1k\n")
    with pytest.raises(MeasError, match="no kit MOS"):
        read_mos([tmp_path / "run.sp"])


# ---------------------------------------------------------------- settled max

def test_settled_triangle():
    # |v| rises 0 -> 1 over 1 s and falls back: a window of h held around the
    # peak keeps 1 - h/2
    t = np.array([0.0, 1.0, 2.0])
    x = np.array([0.0, 1.0, 0.0])
    for h in (0.1, 0.5, 1.0, 2.0):
        assert settled_max(t, x, h) == pytest.approx(1 - h / 2, abs=1e-12)


def test_settled_spike_and_plateau():
    # 3.3 V plateau, a 5 ns spike to 3.36 V, then a 30 ns plateau at 3.34 V
    bp_t = [0, 100e-9, 101e-9, 104e-9, 105e-9, 300e-9, 301e-9, 331e-9,
            332e-9, 500e-9]
    bp_v = [3.3, 3.3, 3.36, 3.36, 3.3, 3.3, 3.34, 3.34, 3.3, 3.3]
    t = np.unique(np.concatenate((bp_t, np.linspace(0, 500e-9, 777))))
    x = np.interp(t, bp_t, bp_v)
    assert x.max() == pytest.approx(3.36)
    assert settled_max(t, x, 20e-9) == pytest.approx(3.34, abs=1e-12)
    assert settled_max(t, x, 40e-9) == pytest.approx(3.3, abs=1e-12)
    assert settled_max(t, x, 2e-9) == pytest.approx(3.36, abs=1e-12)


def test_settled_brute_force():
    # against a dense scan of window starts (which can only read lower)
    rng = np.random.default_rng(SEED)
    for _ in range(4):
        t = np.sort(rng.uniform(0, 1, 30))
        t[0], t[-1] = 0.0, 1.0
        x = rng.uniform(0, 1, 30)
        h = rng.uniform(0.02, 0.3)
        exact = settled_max(t, x, h)
        best = -np.inf
        for s0 in np.linspace(0, 1 - h, 4001):
            inside = x[(t > s0) & (t < s0 + h)]
            best = max(best, min(np.interp(s0, t, x), np.interp(s0 + h, t, x),
                                 inside.min() if inside.size else np.inf))
        assert best - 1e-12 <= exact <= best + 2e-3
        assert exact <= x.max()


def test_settled_bounds_and_errors():
    t = np.linspace(0, 1e-6, 11)
    assert settled_max(t, np.full(11, 2.0)) == 2.0
    assert settled_max(t, t, hold_s=1e-6) == 0.0     # the whole run
    with pytest.raises(MeasError, match="shorter than the hold"):
        settled_max(t, t, hold_s=2e-6)
    with pytest.raises(MeasError, match="positive"):
        settled_max(t, t, hold_s=0.0)
    with pytest.raises(MeasError, match="differ"):
        settled_max(t, t[:5])
    with pytest.raises(MeasError):
        SettleWindow(t[::-1])


# ---------------------------------------------------------------- stress

def waves_for(mos, t):
    """Node voltages with known stress (see test_stress_figures)."""
    ramp = np.interp(t, [0, 1e-6, 2e-6], [0.0, 1.0, 0.0])
    spike = np.interp(t, [0, 1.5e-6, 1.501e-6, 1.504e-6, 1.505e-6, 2e-6],
                      [0, 0, 0.1, 0.1, 0, 0])
    w = {"time": t,
         "v(vdd)": np.full_like(t, 3.3),
         "v(in)": 1.2 * ramp,            # peaks 1.2 V at 1 us
         "v(out)": 3.0 - 2.0 * ramp,     # 3.0 V down to 1.0 V
         "x1.mid": 0.2 + spike,          # bare name, as wrdata of x1.mid
         "v(vpw)": np.zeros_like(t)}
    return w


def test_stress_figures():
    mos = records()
    t = np.unique(np.concatenate((np.linspace(0, 2e-6, 2001),
                                  [1.5e-6, 1.501e-6, 1.504e-6, 1.505e-6])))
    w = waves_for(mos, t)
    devs = {d.name: d for d in device_stress(mos, w)}
    # xn1: d=out g=in s=x1.mid: vds = 3.0 - 0.2 = 2.8 at t=0
    assert devs["x1.xcore.xn1"].raw["vds"] == pytest.approx(2.8)
    assert devs["x1.xcore.xn1"].t_raw["vds"] == 0.0
    # |vgd| = |1.2r - 3 + 2r| = 3 - 3.2r: 3.0 at t = 0
    assert devs["x1.xcore.xn1"].raw["vgd"] == pytest.approx(3.0)
    # xn2: d=x1.mid g=in s=0: vgs = 1.2 at 1 us, vds = 0.3 in a 3 ns spike
    assert devs["x1.xcore.xn2"].raw["vgs"] == pytest.approx(1.2)
    assert devs["x1.xcore.xn2"].t_raw["vgs"] == pytest.approx(1e-6)
    assert devs["x1.xcore.xn2"].raw["vds"] == pytest.approx(0.3)
    assert devs["x1.xcore.xn2"].settled["vds"] == pytest.approx(0.2)
    # xh: d=out g=in s=vdd: |vgs| = 3.3 at t = 0 and 2 us
    assert devs["x1.xcore.xh"].raw["vgs"] == pytest.approx(3.3)
    # xp0: d=x1.mid g=in s=vdd: |vds| = 3.3 - 0.2 - spike: 3.1 held
    assert devs["x1.xp0"].raw["vds"] == pytest.approx(3.1)

    fig = stress_figures(mos, w)
    assert fig["lv_vmax_v"] == pytest.approx(3.0)
    assert fig["lv_vmax_device"] == "x1.xcore.xn1"
    assert fig["lv_vmax_quantity"] == "vgd"
    # |vgd| falls from 3.0 V at 3.2 V/us: 20 ns later it is 2.936 V
    assert fig["lv_vmax_settled_v"] == pytest.approx(3.0 - 3.2 * 0.02)
    assert fig["hv_vmax_v"] == pytest.approx(3.3)
    assert fig["hv_vmax_device"] == "x1.xcore.xh"
    assert fig["hv_vmax_settled_v"] <= fig["hv_vmax_v"]
    # gate: xn1's |vgd| 3.0 V beats its |vgs| and xn2's; xh's |vgs| 3.3 V
    assert fig["lv_vgs_max_v"] == pytest.approx(3.0)
    assert (fig["lv_vgs_max_device"], fig["lv_vgs_max_quantity"]) == \
        ("x1.xcore.xn1", "vgd")
    assert fig["hv_vgs_max_v"] == pytest.approx(3.3)
    assert fig["hv_vgs_max_quantity"] == "vgs"
    assert fig == figures(list(devs.values()))


def test_settled_figure_drops_the_spike():
    # one hv device whose |vds| is 3.3 V with a 3 ns spike to 3.36 V
    mos = [Mos("xm", "sg13_hv_nmos", "d", "g", "0", "0")]
    bp = [0, 1e-6, 1.001e-6, 1.004e-6, 1.005e-6, 2e-6]
    t = np.unique(np.concatenate((np.linspace(0, 2e-6, 501), bp)))
    w = {"time": t, "d": np.interp(t, bp, [3.3, 3.3, 3.36, 3.36, 3.3, 3.3]),
         "g": np.full_like(t, 0.5)}
    fig = stress_figures(mos, w)
    assert fig["hv_vmax_v"] == pytest.approx(3.36)
    assert fig["hv_vmax_settled_v"] == pytest.approx(3.3)
    assert fig["hv_vmax_t_s"] == pytest.approx(1.001e-6)
    assert "lv_vmax_v" not in fig
    devs = device_stress(mos, w)
    (bad,) = check(devs)
    assert (bad.name, bad.quantity, bad.limit) == ("xm", "vds", 3.3)
    assert bad.value == pytest.approx(3.36)
    assert check(devs, settled=True) == []
    assert check(devs, limits={"hv": 3.4}) == []
    assert [v.quantity for v in check(devs, limits={"hv": 2.0})] == \
        ["vds", "vgd"]
    with pytest.raises(MeasError, match="no limit"):
        check(devs, limits={"lv": 1.32})
    assert LIMITS == {"lv": 1.32, "hv": 3.3}
    # a longer hold can only lower the settled figure
    assert stress_figures(mos, w, hold_s=1e-9)["hv_vmax_settled_v"] == \
        pytest.approx(3.36)


def _device(name, vgs, vds, vgd, kind="hv"):
    raw = {"vgs": vgs, "vds": vds, "vgd": vgd}
    return DeviceStress(name, "sg13_hv_nmos", kind, raw, dict.fromkeys(raw, 0.0), raw)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_device_in_either_order(order):
    devs = [_device("xa", 3.1, 3.32, 0.5), _device("xb", 0.2, 3.35, 3.4)][::order]
    fig = figures(devs)
    assert fig["hv_vmax_v"] == pytest.approx(3.4)
    assert (fig["hv_vmax_device"], fig["hv_vmax_quantity"]) == ("xb", "vgd")
    # the gate figure ignores vds, whichever device holds it
    assert fig["hv_vgs_max_v"] == pytest.approx(3.4)
    assert (fig["hv_vgs_max_device"], fig["hv_vgs_max_quantity"]) == ("xb", "vgd")
    worst_first = [(v.name, v.quantity) for v in check(devs)]
    assert worst_first == [("xb", "vgd"), ("xb", "vds"), ("xa", "vds")]


def test_missing_nodes_are_named():
    mos = records()
    t = np.linspace(0, 1e-6, 101)
    w = waves_for(mos, t)
    del w["x1.mid"], w["v(vpw)"]
    with pytest.raises(MeasError, match=r"2 node\(s\).*vpw, x1\.mid"):
        device_stress(mos, w)
    with pytest.raises(MeasError, match="time"):
        device_stress(mos, {k: v for k, v in waves_for(mos, t).items()
                            if k != "time"})


def test_node_lookup():
    w = {"time": np.zeros(3), "v(a.b)": np.ones(3), "c": np.full(3, 2.0),
         "V(X1.D)": np.full(3, 3.0)}
    assert node_voltage(w, "a.b")[0] == 1.0
    assert node_voltage(w, "c")[0] == 2.0
    assert node_voltage(w, "x1.d")[0] == 3.0
    assert node_voltage(w, "0", 3).tolist() == [0.0, 0.0, 0.0]
    assert node_voltage(w, "e") is None


def test_nodes_to_save():
    assert nodes_to_save(records()) == ["in", "out", "vdd", "vpw", "x1.mid"]


# ---------------------------------------------------------------- command line

@pytest.fixture
def run_dir(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(CELLS)
    t = np.linspace(0, 2e-6, 401)
    w = waves_for(records(), t)
    names = list(w)
    rows = np.column_stack([w[n] for n in names])
    with open(tmp_path / "stress.dat", "w") as f:
        f.write(" ".join(names) + "\n")
        np.savetxt(f, rows, fmt="%.10e")
    return tmp_path


def test_cli_figures(run_dir, capsys):
    assert run(main, [str(run_dir), "stress.dat"]) == 0
    out, err = capsys.readouterr()
    lines = dict(line.split(" = ") for line in out.splitlines())
    assert list(lines) == ["lv_vgs_max_v", "lv_vmax_v", "lv_vmax_settled_v",
                           "hv_vgs_max_v", "hv_vmax_v", "hv_vmax_settled_v"]
    assert float(lines["lv_vmax_v"]) == pytest.approx(3.0)
    assert float(lines["hv_vmax_v"]) == pytest.approx(3.3)
    assert "x1.xcore.xn1 |vgd|" in err
    assert "over the lv limit (raw)" in err


def test_cli_nodes(run_dir, capsys):
    assert run(main, ["--nodes", str(run_dir)]) == 0
    assert capsys.readouterr().out.split() == ["in", "out", "vdd", "vpw",
                                               "x1.mid"]
    assert run(main, ["--nodes", "--vectors", str(run_dir)]) == 0
    assert capsys.readouterr().out.split()[-1] == "v(x1.mid)"


def test_cli_errors(run_dir, capsys):
    assert run(main, [str(run_dir), "none.dat"]) == 1
    assert run(main, [str(run_dir)]) == 1
    assert run(main, ["--bogus", str(run_dir)]) == 1
    (run_dir / "cells.spice").unlink()
    assert run(main, ["--nodes", str(run_dir)]) == 1
    assert "cells.spice: netlist file not found" in capsys.readouterr().err


def test_module_entry(run_dir):
    (run_dir / "stress.dat").write_text("time v(in)\n0 0\n1e-6 1\n")
    proc = subprocess.run([sys.executable, "-m", "meas.stress", str(run_dir),
                           str(run_dir / "stress.dat")], cwd=ROOT,
                          capture_output=True, text=True)
    assert proc.returncode == 1
    assert proc.stdout == ""
    assert "not in the waveforms" in proc.stderr


@pytest.mark.parametrize("order", [1, -1])
def test_gate_figure_ignores_vds(order):
    # xa holds the largest vds, xb the largest gate voltage, as vgs
    devs = [_device("xa", 1.0, 3.2, 1.1), _device("xb", 1.7, 1.0, 0.3)][::order]
    fig = figures(devs)
    assert fig["hv_vmax_v"] == pytest.approx(3.2)
    assert fig["hv_vgs_max_v"] == pytest.approx(1.7)
    assert (fig["hv_vgs_max_device"], fig["hv_vgs_max_quantity"]) == ("xb", "vgs")
    assert "lv_vgs_max_v" not in fig


@pytest.mark.parametrize("order", [1, -1])
def test_rail_excursion(order):
    n = 5
    zero, vdd, vss = np.zeros(n), np.full(n, 1.5), np.full(n, -1.5)
    high = np.array([0.0, 1.5, 1.53, 1.5, 0.0])      # 30 mV over vdd
    low = np.array([-1.5, -1.51, 0.0, 0.0, -1.5])    # 10 mV under vss
    items = [("pout_b1", (high, zero, vdd)), ("nout1", (low, vss, zero))][::order]
    name, x = rail_excursion(dict(items))
    assert name == "pout_b1"
    assert x == pytest.approx(0.03)
    # the same line against the other domain's rails is far outside them
    assert rail_excursion({"a": (high, vss, zero)})[1] == pytest.approx(1.53)
    # inside the rails: negative
    assert rail_excursion({"b": (np.full(n, 0.7), zero, vdd)})[1] == \
        pytest.approx(-0.7)


def test_rail_excursion_errors():
    with pytest.raises(MeasError, match="no lines"):
        rail_excursion({})
    with pytest.raises(MeasError, match="differ"):
        rail_excursion({"a": (np.zeros(3), np.zeros(2), np.zeros(3))})
    with pytest.raises(MeasError, match="non-finite"):
        rail_excursion({"a": (np.array([0.0, np.nan]), np.zeros(2), np.ones(2))})
