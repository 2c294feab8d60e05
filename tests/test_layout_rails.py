"""The core's floor plan (layout/core_plan.py) without KLayout: the committed rail
include equals what the plan's resistance function gives, the plan follows the
netlists, every port is labelled and no two nets' wires touch."""

from __future__ import annotations

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import core_plan as cp  # noqa: E402

INC = ROOT / "benches" / "common" / "core_rails.inc"


@pytest.fixture(scope="module")
def plan():
    return cp.plan()


def read_inc(path: Path) -> dict[str, float]:
    out = {}
    for line in path.read_text().splitlines():
        m = re.fullmatch(r"\.param\s+(\w+)=([0-9.eE+-]+)", line.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
        elif line.strip() and not line.startswith("*"):
            raise AssertionError(f"unread line in {path}: {line!r}")
    return out


def test_committed_include_equals_plan(plan):
    text = INC.read_text()
    assert text.splitlines()[0] == cp.INC_HEAD
    assert text == cp.rails_include(cp.rail_resistances(plan))


def test_include_names_every_unit(plan):
    got = read_inc(INC)
    want = [f"rs_p{k}" for k in range(11)] + [f"rs_n{k}" for k in range(11)] + ["rs_f0", "rs_f1"]
    assert list(got) == want
    assert all(v > 0 for v in got.values())


def test_input_units_tapped_at_the_centroid(plan):
    r = cp.rail_resistances(plan)
    # Kelvin: the input unit sits at the tap, so it sees only its own vias
    assert r["rs_p0"] == min(r[f"rs_p{k}"] for k in range(11))
    assert r["rs_n0"] == min(r[f"rs_n{k}"] for k in range(11))
    # the output units are placed symmetrically about the input unit
    for k in range(1, 6):
        assert r[f"rs_p{k}"] == pytest.approx(r[f"rs_p{11 - k}"], rel=1e-9)
        assert r[f"rs_n{k}"] == pytest.approx(r[f"rs_n{11 - k}"], rel=1e-9)


def test_rail_formula_by_hand(plan):
    rsh, rv = cp.kit_resistances()
    tap, band, devs, _ = plan.rails["P"]
    w = band.y1 - band.y0
    u1 = next(d for d in devs if d.name == "XP.XMB1")
    xt = (tap.x0 + tap.x1) / 2
    n_src = sum(1 for _, net in u1.stripes() if net == "vdd")
    by_hand = rsh * abs(u1.cx - xt) / w + rv / (n_src * cp.via_rows(w))
    assert cp.rail_resistances(plan)["rs_p1"] == pytest.approx(by_hand, rel=1e-12)


def test_plan_follows_the_netlists(plan):
    c = cp.read_core()
    drawn = {d.name: d for d in plan.devices}
    for blk, pre in (("pmirror", "XP"), ("nmirror", "XN")):
        for name, m in c[blk].items():
            d = drawn[f"{pre}.{name}"]
            assert (d.w, d.l, d.ng) == (m.w, m.l, m.ng)
    for name, m in c["fold"].items():
        halves = [drawn[f"XF.{name}a"], drawn[f"XF.{name}b"]]
        assert sum(h.w for h in halves) == pytest.approx(m.w)
        assert sum(h.ng for h in halves) == m.ng
        assert all(h.l == m.l for h in halves)
    s = drawn["XS.XMS"]
    m = c["short"]["XMS"]
    assert (s.w, s.l, s.ng) == (m.w, m.l, m.ng)
    assert sum(1 for d in plan.devices if d.dummy) == 4


def test_ports_are_the_schematics(plan):
    text = re.sub(r"\n\+", " ", (ROOT / "ip" / "logab_core.sp").read_text())
    m = re.search(r"^\.subckt\s+logab_core\s+(.*)$", text, re.M)
    assert m and m.group(1).split() == cp.PORTS


def test_dumps_wired_as_the_netlists(plan):
    drawn = {d.name: d for d in plan.devices}
    want = {"XP.XMD": ("p_xd", "vss", "pcas"), "XN.XMD": ("n_xd", "vdd", "ncas")}
    for k in cp.GROUPS:
        want[f"XP.XSO{k}"] = ("p_xm", f"p_xo{k}", f"pout_b{k}")
        want[f"XP.XSD{k}"] = ("p_xd", f"p_xo{k}", f"pdump_b{k}")
        want[f"XN.XSO{k}"] = ("n_xm", f"n_xo{k}", f"nout{k}")
        want[f"XN.XSD{k}"] = ("n_xd", f"n_xo{k}", f"ndump{k}")
    for name, (src, drn, gate) in want.items():
        d = drawn[name]
        assert (d.even, d.odd, d.gate) == (src, drn, gate), name
    # each dump cascode's gate is on its mirror's cascode gate line: one segment
    for net, row, dump in (("pcas", "P2", "XP.XMD"), ("ncas", "N2", "XN.XMD")):
        segs = [b for b in plan.bands if b.net == net and getattr(b, "row", None) == row]
        assert len(segs) == 1
        assert segs[0].x1 >= drawn[dump].bar()[2] - 1e-6


def test_range_groups_reach_their_switches(plan):
    drawn = {d.name: d for d in plan.devices}
    for pre, blk in (("p", "XP"), ("n", "XN")):
        in_row = []
        for k in cp.GROUPS:
            (wire,) = [v for v in plan.verticals if v.net == f"{pre}_xo{k}"]
            units, switches = wire.targets
            pair = [drawn[f"{blk}.XSO{k}"], drawn[f"{blk}.XSD{k}"]]
            assert pair[0].x <= (wire.x0 + wire.x1) / 2 <= pair[1].x + pair[1].width
            in_row.append(switches)
        # the groups' bands in the switch row share one level, apart in x
        assert len({(b.y0, b.y1) for b in in_row}) == 1
        in_row.sort(key=lambda b: b.x0)
        assert all(a.x1 < b.x0 for a, b in zip(in_row, in_row[1:]))


def test_replica_gates_on_the_return(plan):
    drawn = {d.name: d for d in plan.devices}
    assert drawn["XP.XSI"].gate == "ret" and drawn["XN.XSI"].gate == "ret"
    ret = [v for v in plan.verticals if v.net == "ret"]
    assert len(ret) == 3
    (gap,) = [b for b in plan.bands if b.net == "ret" and all(b in v.targets for v in ret)]
    assert any(n == "ret" and box == gap.box() for n, _, box in plan.labels)


def test_every_port_labelled_and_no_conflicts(plan):
    assert sorted(n for n, _, _ in plan.labels) == sorted(cp.PORTS)
    assert cp.conflicts(plan) == []


def test_bad_size_is_an_error(tmp_path):
    (tmp_path / "logab_x.sp").write_text(".subckt logab_x a b\nXM1 a b a a sg13_hv_nmos w=2q l=1u\n.ends\n")
    with pytest.raises(ValueError):
        cp.read_subckt(tmp_path / "logab_x.sp")
