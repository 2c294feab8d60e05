"""Common centroid of the core's drawn mirrors, from the floor plan (layout/core_plan.py)
without KLayout: for each x10 mirror and each range's selected groups, the output
fingers' centroid lies on the input fingers' within 1 um in x and in y."""

from __future__ import annotations

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import core_plan as cp  # noqa: E402

TOLERANCE = 1.0                 # um
RANGES = {"x1": (1,), "x2": (1, 2), "x5": (1, 2, 3), "x10": (1, 2, 3, 4)}
MIRRORS = {"XP": "p", "XN": "n"}


@pytest.fixture(scope="module")
def plan():
    return cp.plan()


def bottoms(plan, block: str, nets: set[str]) -> list[cp.Placed]:
    return [d for d in plan.devices if d.name.startswith(f"{block}.XMB") and d.odd in nets]


def centroid(devices: list[cp.Placed]) -> tuple[float, float]:
    width = sum(d.w for d in devices)
    return (sum(d.cx * d.w for d in devices) / width, sum(d.cy * d.w for d in devices) / width)


@pytest.mark.parametrize("block", MIRRORS)
@pytest.mark.parametrize("selected", RANGES)
def test_range_shares_the_input_centroid(plan, block, selected):
    pre = MIRRORS[block]
    inputs = bottoms(plan, block, {f"{pre}_xin"})
    outputs = bottoms(plan, block, {f"{pre}_xo{k}" for k in RANGES[selected]})
    schematic = cp.read_core()["pmirror" if pre == "p" else "nmirror"]
    want = sum(m.ng for m in schematic.values() if m.name.startswith("XMB") and m.d != "xin"
               and int(m.d[2:]) in RANGES[selected])
    assert len(outputs) == want and len(inputs) == schematic["XMB0"].ng
    (xi, yi), (xo, yo) = centroid(inputs), centroid(outputs)
    assert abs(xo - xi) <= TOLERANCE and abs(yo - yi) <= TOLERANCE, \
        f"{block} {selected}: outputs at ({xo:.2f}, {yo:.2f}), input at ({xi:.2f}, {yi:.2f})"


@pytest.mark.parametrize("pair", [("XMB0", "XMB1"), ("XMC0", "XMC1")])
def test_fold_pair_common_centroid(plan, pair):
    a, b = ([d for d in plan.devices if d.name in (f"XF.{n}a", f"XF.{n}b")] for n in pair)
    (xa, ya), (xb, yb) = centroid(a), centroid(b)
    assert abs(xa - xb) <= TOLERANCE and abs(ya - yb) <= TOLERANCE


@pytest.mark.parametrize("block", MIRRORS)
def test_units_alike_and_ringed_by_dummies(plan, block):
    rows = plan.arrays[block]
    rail = "vdd" if block == "XP" else "vss"
    fingers = [d for row in rows for d in row if not d.dummy]
    # one finger a tile, every tile the same size with its source on the left
    assert {(d.w, d.l, d.ng, d.even) for d in fingers} == {(fingers[0].w, fingers[0].l, 1, rail)}
    assert len({d.gate for d in fingers}) == 1
    ring = rows[0] + rows[-1] + [row[0] for row in rows] + [row[-1] for row in rows]
    assert all(d.dummy for d in ring)
    assert all((d.even, d.odd, d.gate) == (rail, rail, rail) for row in rows for d in row if d.dummy)
    # at least two rows of fingers, each tile the same distance from its neighbours
    assert len(rows) >= 4
    for row in rows:
        gaps = {round(b.x - a.x, 4) for a, b in zip(row, row[1:])}
        assert len(gaps) == 1


@pytest.mark.parametrize("block", MIRRORS)
def test_input_spread_about_the_centre(plan, block):
    pre = MIRRORS[block]
    inputs = bottoms(plan, block, {f"{pre}_xin"})
    active = [d for row in plan.arrays[block] for d in row if not d.dummy]
    xc, yc = centroid(active)
    xi, yi = centroid(inputs)
    assert abs(xi - xc) <= TOLERANCE and abs(yi - yc) <= TOLERANCE
    assert len({round(d.cx, 3) for d in inputs}) == len(inputs)
    assert len({round(d.cy, 3) for d in inputs}) > 1


def test_a_skewed_map_is_seen(monkeypatch):
    skewed = ("4 3 I 4 2 1 3 4", "D 4 3 4 4 3 4 D", "4 3 1 2 4 3 I 4")
    monkeypatch.setitem(cp.ARRAY_MAP, "XN", skewed)
    plan = cp.plan()
    inputs = bottoms(plan, "XN", {"n_xin"})
    outputs = bottoms(plan, "XN", {"n_xo3"})
    assert abs(centroid(inputs)[0] - centroid(outputs)[0]) > TOLERANCE
