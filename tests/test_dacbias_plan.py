from __future__ import annotations

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import dacbias_plan as dp  # noqa: E402


@pytest.fixture(scope="module")
def plan():
    return dp.plan()


def test_every_activ_within_reach_of_a_tap(plan):
    for r in plan.regions:
        assert dp.beyond_reach(r) == [], r.name


def test_array_strip_runs_under_the_bus(plan):
    arr = next(r for r in plan.regions if r.name == "array")
    assert [h for h, _ in arr.strips] == [False]
    x = dp.g2x(arr.strips[0][1])
    assert plan.bus[0] < x < plan.bus[2]


def test_strips_keep_clear_of_devices(plan):
    for r in plan.regions:
        dp.strip_clear(r)
    assert {(tap, ring) for tap, ring, _, _ in plan.strips} <= set(plan.rings)


def rows_of_squares(rows: int) -> dp.Region:
    devs = [dp.Dev(f"m{k}", "sg13_hv_nmos", "d", "g", "vss", "vss", 10.0, 10.0, 1)
            for k in range(6 * rows)]
    r = dp.Region("test", "ptap1", "vss", True, False)
    r.tiles = dp.pack_rows(devs, 100)
    dp.ring_around(r)
    return r


def test_tall_region_gets_a_strip():
    r = rows_of_squares(4)
    assert dp.beyond_reach(r)
    dp.tap_strips(r)
    assert len(r.strips) == 1 and r.strips[0][0]
    assert dp.beyond_reach(r) == []


def test_short_region_keeps_its_ring_alone():
    r = rows_of_squares(2)
    dp.tap_strips(r)
    assert r.strips == []
