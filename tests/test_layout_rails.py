"""The core's floor plan (layout/core_plan.py) without KLayout: the committed rail
include equals what the plan's ladder gives, the plan follows the netlists, every
port is labelled and no two nets' wires touch."""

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


def test_ladder_by_hand():
    # fed at 0: 1 A at 1 and 3 um, 2 A at -2 um, 0.5 ohm/um
    v = cp._fed_line(0.0, 0.5, {1.0: 1.0, 3.0: 1.0, -2.0: 2.0})
    assert v[1.0] == pytest.approx(0.5 * 1 * 2)
    assert v[3.0] == pytest.approx(0.5 * 1 * 2 + 0.5 * 2 * 1)
    assert v[-2.0] == pytest.approx(0.5 * 2 * 2)


def test_shared_segments_raise_the_far_fingers(plan):
    k = cp.kit_resistances()
    tap, rows, rail = plan.rails["P"]
    drops = cp.rail_drops(tap, rows, rail, k)
    band, devs = rows[0]
    xt = (tap.x0 + tap.x1) / 2
    fingers = sorted((d for d in devs if not d.dummy), key=lambda d: d.x)
    far, near = fingers[0], min(fingers, key=lambda d: abs(d.x - xt))
    # the far finger's own share of the band alone is less than the ladder's step
    own = k["Metal2"] * abs(far.stripes()[0][0] - xt) / (band.y1 - band.y0)
    assert drops[far.name][0] - drops[near.name][0] > own


def test_fold_halves_see_one_drop(plan):
    r = cp.rail_resistances(plan)
    assert r["rs_f0"] == pytest.approx(r["rs_f1"], rel=1e-9)


def test_outputs_see_the_input_drop(plan):
    # at full scale the outputs' mean rail drop is the input's within 1 %
    k = cp.kit_resistances()
    for key, pre in (("P", "p"), ("N", "n")):
        tap, rows, rail = plan.rails[key]
        drops = cp.rail_drops(tap, rows, rail, k)
        nets = {d.name: d.odd for _, devs in rows for d in devs}

        def mean(want):
            v = [x for name, xs in drops.items() if nets[name] in want for x in xs]
            return sum(v) / len(v)

        outputs = mean({f"{pre}_xo{g}" for g in cp.GROUPS})
        assert outputs == pytest.approx(mean({f"{pre}_xin"}), rel=0.01), key


def test_plan_follows_the_netlists(plan):
    c = cp.read_core()
    drawn = {d.name: d for d in plan.devices}
    for blk, pre in (("pmirror", "XP"), ("nmirror", "XN")):
        for name, m in c[blk].items():
            parts = [d for n, d in drawn.items() if n == f"{pre}.{name}" or n.startswith(f"{pre}.{name}.f")]
            assert sum(d.w for d in parts) == pytest.approx(m.w), name
            assert sum(d.ng for d in parts) == m.ng, name
            assert all(d.l == m.l for d in parts)
    for name, m in c["fold"].items():
        halves = [drawn[f"XF.{name}a"], drawn[f"XF.{name}b"]]
        assert sum(h.w for h in halves) == pytest.approx(m.w)
        assert sum(h.ng for h in halves) == m.ng
        assert all(h.l == m.l for h in halves)
    s = drawn["XS.XMS"]
    m = c["short"]["XMS"]
    assert (s.w, s.l, s.ng) == (m.w, m.l, m.ng)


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
    for net, row, dump in (("pcas", "PS2", "XP.XMD"), ("ncas", "NS2", "XN.XMD")):
        segs = [b for b in plan.bands if b.net == net and getattr(b, "row", None) == row]
        assert len(segs) == 1
        assert segs[0].x1 >= drawn[dump].bar()[2] - 1e-6


def test_range_groups_reach_their_switches(plan):
    drawn = {d.name: d for d in plan.devices}
    for pre, blk, arows, srow in (("p", "XP", ("PA1", "PA2", "PA3"), "PS1"),
                                  ("n", "XN", ("NA1", "NA2", "NA3"), "NS1")):
        for k in cp.GROUPS:
            net = f"{pre}_xo{k}"
            (wire,) = [v for v in plan.verticals if v.net == net]
            rows = {getattr(b, "row", None) for b in wire.targets}
            assert rows == {srow} | {r for r in arows if any(d.odd == net for d in plan.rows[r])}
            pair = [drawn[f"{blk}.XSO{k}"], drawn[f"{blk}.XSD{k}"]]
            assert pair[0].x <= (wire.x0 + wire.x1) / 2 <= pair[1].x + pair[1].width


def test_replica_gates_on_the_return(plan):
    drawn = {d.name: d for d in plan.devices}
    assert drawn["XP.XSI"].gate == "ret" and drawn["XN.XSI"].gate == "ret"
    ret = [v for v in plan.verticals if v.net == "ret"]
    assert len(ret) == 3
    (gap,) = [b for b in plan.bands if b.net == "ret" and all(b in v.targets for v in ret)]
    (label,) = [box for n, _, box in plan.labels if n == "ret"]
    assert gap.x0 <= label[0] and label[2] <= gap.x1 and (gap.y0, gap.y1) == (label[1], label[3])


def test_every_port_labelled_and_no_conflicts(plan):
    assert sorted(n for n, _, _ in plan.labels) == sorted(cp.PORTS)
    assert cp.conflicts(plan) == []


def test_pins_on_the_outline(plan):
    x0, y0, x1, y1 = plan.bbox
    for net, layer, box in plan.labels:
        assert layer in ("Metal2", "Metal3"), net
        assert box[0] == x0 or box[1] == y0 or box[2] == x1 or box[3] == y1, net
        shapes = plan.bands if layer == "Metal2" else plan.verticals
        assert any(s.net == net and s.x0 <= box[0] and box[2] <= s.x1 and s.y0 <= box[1]
                   and box[3] <= s.y1 for s in shapes), net


def test_bad_size_is_an_error(tmp_path):
    (tmp_path / "logab_x.sp").write_text(".subckt logab_x a b\nXM1 a b a a sg13_hv_nmos w=2q l=1u\n.ends\n")
    with pytest.raises(ValueError):
        cp.read_subckt(tmp_path / "logab_x.sp")
