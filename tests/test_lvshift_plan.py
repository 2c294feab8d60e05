from __future__ import annotations

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import lvshift_plan as lp  # noqa: E402

LATCH_WIRE_MAX = 20.0           # um of Metal1 and Metal2 on each latch node


@pytest.fixture(scope="module")
def plan():
    return lp.plan()


def gap(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5


def test_no_two_nets_touch(plan):
    assert lp.conflicts(plan) == []
    for t in plan.tiles:
        assert lp.tile_conflicts(t) == []


def test_every_shifter_device_in_its_own_tile(plan):
    flat = lp.flatten()
    in_tiles = [d.name for t in plan.tiles for d in t.devs.values()]
    assert sorted(in_tiles + [d.name for d in plan.devices]) == sorted(d.name for d in flat)
    for t in plan.tiles:
        assert {d.name.split(".")[0] for d in t.devs.values()} == {t.name}
    assert {t.name for t in plan.tiles} == set(lp.HI + lp.LO)


def test_latch_nodes_are_short(plan):
    for t in plan.tiles:
        for role in ("x", "xb"):
            boxes = [b for layer, n, b in t.shapes if n == t.net(role) and layer in ("Metal1", "Metal2")]
            length = sum(max(b[2] - b[0], b[3] - b[1]) for b in boxes)
            assert 0 < length < LATCH_WIRE_MAX, (t.name, role, length)
            assert all(layer != "Metal3" for layer, n, _ in t.shapes if n == t.net(role))


def test_wells_of_a_tile_keep_apart(plan):
    for t in plan.tiles:
        wells = [(n, b) for layer, n, b in t.shapes if layer == "NWell"]
        for i, (na, a) in enumerate(wells):
            for nb, b in wells[i + 1:]:
                if na != nb:
                    assert gap(a, b) >= 1.8 - 1e-6, (t.name, na, nb)            # NW.b1
        for _, _, nbl in (s for s in t.shapes if s[0] == "nBuLay"):
            for n, w in wells:
                if n != t.net("vdd"):
                    assert gap(nbl, w) >= lp.NBL_NW - 1e-6, (t.name, n)        # NBL.d


def test_tiles_apart_and_inside_the_block(plan):
    x0, y0, x1, y1 = plan.bbox
    for row in ("T", "L"):
        ts = sorted((t for t in plan.tiles if t.row == row), key=lambda t: t.x)
        for a, b in zip(ts, ts[1:]):
            assert b.x + b.ext[0] - (a.x + a.ext[2]) >= lp.TILE_GAP - 1e-6
        for t in ts:
            assert x0 <= t.x + t.ext[0] and t.x + t.ext[2] <= x1
            assert y0 <= t.y + t.ext[1] and t.y + t.ext[3] <= y1


def test_switching_pairs_never_on_neighbouring_tracks(plan):
    pairs = {frozenset((t.net("out"), t.net("outb"))) for t in plan.tiles}
    pairs |= {frozenset(("cf", "cbf"))} | {frozenset((f"pout_b{k}", f"pdump_b{k}")) for k in range(1, 5)}
    for r, tracks in plan.tracks.items():
        for a in tracks:
            for b in tracks:
                if frozenset((a.net, b.net)) in pairs and abs(a.index - b.index) == 1:
                    assert a.x1 + lp.WIRE <= b.x0 or b.x1 + lp.WIRE <= a.x0, (r, a.net, b.net)


def test_every_port_labelled_once_on_the_outline(plan):
    x0, y0, x1, y1 = plan.bbox
    nets = [n for n, _, _ in plan.labels]
    assert sorted(nets) == sorted(lp.PORTS)
    for net, layer, b in plan.labels:
        assert layer in ("Metal2", "Metal3")
        assert b[0] == x0 or b[2] == x1, net
        assert y0 < b[1] < b[3] < y1
        on = [t for ts in plan.tracks.values() for t in ts
              if t.net == net and abs(t.y - (b[1] + b[3]) / 2) < 1e-6 and t.x0 < b[2] and b[0] < t.x1]
        assert on, net
