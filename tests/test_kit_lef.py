"""The LEF text of layout/kit_draw.py, from hand-made pins and obstructions."""

from __future__ import annotations

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import kit_draw as kd  # noqa: E402

PINS = [
    ("vdd", "POWER", [("Metal3", (1.0, 9.0, 1.3, 10.0))]),
    ("vss", "GROUND", [("Metal3", (4.0, 9.0, 6.0, 10.0)), ("Metal2", (4.0, 9.5, 6.0, 10.0)),
                       ("Metal3", (7.0, 9.0, 7.3, 10.0))]),
    ("out", "SIGNAL", [("Metal2", (0.0, 2.0, 0.5, 2.3))]),
]
OBS = {
    "Metal1": [(0.5, 0.5, 9.5, 1.0)],
    "Metal2": [],
    "Metal4": [(0.0, 0.0, 2.0, 0.0, 2.0, 1.0, 1.0, 1.0, 1.0, 2.0, 0.0, 2.0)],
}


@pytest.fixture(scope="module")
def text():
    return kd.lef_macro("blk", (0.05, -0.75), (10.0, 10.75), PINS, OBS)


def section(text: str, start: str, end: str) -> list[str]:
    lines = [s.strip() for s in text.splitlines()]
    i = lines.index(start)
    return lines[i + 1:lines.index(end, i)]


def test_units_and_macro_header(text):
    assert "DATABASE MICRONS 1000 ;" in text
    head = section(text, "MACRO blk", "PIN vdd")
    assert head == ["CLASS BLOCK ;", "ORIGIN 0.050 -0.750 ;", "FOREIGN blk ;", "SIZE 10.000 BY 10.750 ;"]
    assert text.rstrip().endswith("END blk\n\nEND LIBRARY")


def test_pins_in_port_order_with_use():
    text = kd.lef_macro("blk", (0, 0), (10, 10), PINS, {})
    assert re.findall(r"^  PIN (\w+)$", text, re.M) == ["vdd", "vss", "out"]
    assert re.findall(r"USE (\w+) ;", text) == ["POWER", "GROUND", "SIGNAL"]
    assert text.count("DIRECTION INOUT ;") == 3
    assert "OBS" not in text


def test_pin_shapes_grouped_by_layer(text):
    body = section(text, "PIN vss", "END vss")
    assert body == ["DIRECTION INOUT ;", "USE GROUND ;", "PORT",
                    "LAYER Metal3 ;",
                    "RECT 4.000 9.000 6.000 10.000 ;",
                    "RECT 7.000 9.000 7.300 10.000 ;",
                    "LAYER Metal2 ;",
                    "RECT 4.000 9.500 6.000 10.000 ;",
                    "END"]


def test_obstructions_skip_empty_layers(text):
    body = section(text, "OBS", "END")
    assert body == ["LAYER Metal1 ;", "RECT 0.500 0.500 9.500 1.000 ;",
                    "LAYER Metal4 ;",
                    "POLYGON 0.000 0.000 2.000 0.000 2.000 1.000 1.000 1.000 1.000 2.000 0.000 2.000 ;"]


def test_numbers_on_the_database_grid():
    assert kd.lef_number(-0.0) == "0.000"
    assert kd.lef_number(-0.0004) == "0.000"
    assert kd.lef_number(306.46) == "306.460"


def test_pin_without_shape_is_refused():
    with pytest.raises(ValueError, match="pin out has no shape"):
        kd.lef_macro("blk", (0, 0), (1, 1), [("out", "SIGNAL", [])], {})


def test_every_routing_layer_is_drawn_metal():
    assert kd.METALS == ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
    assert all(kd.LAYERS[name][1] == 0 for name in kd.METALS)
