"""Figures of the logic's OpenROAD flow from the reports of one run folder.

    python3 -m meas.flow_report RUNDIR

RUNDIR is what ``flow/run_flow.sh`` wrote:

- ``sta_slow.log``, ``sta_fast.log``, ``sta_typ.log``: ``flow/sta.tcl`` at one
  Liberty corner each, sections opened by ``#### NAME`` holding OpenSTA's own
  report text (``parse_sta``);
- ``gate.log``: the routed netlist's frame bench (``parse_gate_log``);
- ``drc/*.lyrdb`` and ``drc.rc``: the kit's KLayout DRC deck, its report
  database and run_drc.py's exit status (``count_drc``);
- ``gds_layers.txt``: the routed GDS's layer/datatype pairs (``check_pins``).

Printed: ``setup_slack_ns`` and ``hold_slack_ns`` (the worse of the slow and
fast corners), the same at each corner, ``drc_violations``, ``drv_violations``
(slew, capacitance and fanout limits, both corners), ``logic_area_um2`` (cells
without fill), ``logic_cells``, ``block_area_um2`` (the die with its power
ring), ``logic_power_uw`` (typical Liberty, 1.2 V 25 C, the frame's activity)
and ``gate_failures``. A missing file or section, a line that no rule reads, an
infinite slack, a power without the frame's activity, or a DRC report that is
missing, unreadable or at odds with run_drc.py's status, or a corner timed
without the 5 % derate (early 0.95, late 1.05 on cell and net delays) raises
``MeasError``,
and then nothing is printed.
"""

from __future__ import annotations

import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

from .errors import MeasError, finite_number
from .report import emit, run

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Sections that flow/sta.tcl prints at every corner, and the power section
# that it prints only with the frame's dump.
STA_SECTIONS = ("corner", "derate", "checks", "setup", "hold", "drv", "area", "end")

# On-chip variation that every corner's STA must carry, on cell and net delays.
DERATE_EARLY = 0.95
DERATE_LATE = 1.05

# Pins on the kit's pin datatype; datatypes the DRC deck does not read as pins.
PIN_DATATYPE = 2
FOREIGN_PIN_DATATYPES = (16,)



def split_sections(text: str, source: str = "report") -> dict[str, list[str]]:
    """Lines under each ``#### NAME`` header; lines before the first header
    (the tool's banner and loading messages) are returned under ``""``.
    A header that appears twice raises."""
    sections: dict[str, list[str]] = {"": []}
    current = ""
    for line in text.splitlines():
        if line.startswith("#### "):
            current = line[5:].strip()
            if not current or current in sections:
                raise MeasError(f"{source}: section header {line!r} repeated or empty")
            sections[current] = []
        else:
            sections[current].append(line.rstrip())
    return sections


def _body(sections: dict[str, list[str]], name: str, source: str) -> list[str]:
    if name not in sections:
        raise MeasError(f"{source}: section '{name}' is missing")
    return [line for line in sections[name] if line.strip()]


def _worst_slack(lines: list[str], kind: str, source: str) -> float:
    pattern = re.compile(rf"worst slack {kind} ({_NUM}|INF|-INF|inf|-inf)\Z")
    values = []
    for line in lines:
        match = pattern.match(line.strip())
        if not match:
            raise MeasError(f"{source}: unparsed line in {kind} slack: {line!r}")
        values.append(match.group(1))
    if len(values) != 1:
        raise MeasError(f"{source}: {len(values)} worst-slack lines for {kind}, not 1")
    return finite_number(values[0], f"{source}: worst slack {kind} (no path timed?)")


def _drv_count(lines: list[str], source: str) -> int:
    """Rows marked VIOLATED in report_check_types -violators (empty: none)."""
    count = 0
    headers = re.compile(r"(max|min) (slew|capacitance|fanout)\Z")
    table_head = re.compile(r"Pin\s+Limit\s+\S+\s+Slack\Z")
    row = re.compile(rf"\S+\s+{_NUM}\s+{_NUM}\s+{_NUM}\s+\((VIOLATED|MET)\)\Z")
    for line in lines:
        text = line.strip()
        if headers.match(text) or table_head.match(text) or set(text) == {"-"}:
            continue
        match = row.match(text)
        if not match:
            raise MeasError(f"{source}: unparsed line in drv: {line!r}")
        count += match.group(1) == "VIOLATED"
    return count


def _derate(lines: list[str], source: str) -> None:
    """Checks the set_timing_derate lines that OpenSTA writes back: early at
    most 0.95 and late at least 1.05 on both cell and net delays. A line with
    neither -cell_delay nor -net_delay holds for both."""
    known = {"-early", "-late", "-cell_delay", "-net_delay"}
    held: dict[tuple[str, str], float] = {}
    for line in lines:
        words = line.split()
        flags = set(words[1:-1])
        sides = flags & {"-early", "-late"}
        if len(words) < 3 or words[0] != "set_timing_derate" or len(sides) != 1 \
                or not flags <= known:
            raise MeasError(f"{source}: unparsed line in derate: {line!r}")
        factor = finite_number(words[-1], f"{source}: derate")
        side = sides.pop()[1:]
        for kind in (flags & {"-cell_delay", "-net_delay"}) or {"-cell_delay", "-net_delay"}:
            held[side, kind[1:]] = factor
    for side, bound in (("early", DERATE_EARLY), ("late", DERATE_LATE)):
        for kind in ("cell_delay", "net_delay"):
            if (side, kind) not in held:
                raise MeasError(f"{source}: no {side} derate on {kind}")
            factor = held[side, kind]
            if (factor > bound) if side == "early" else (factor < bound):
                raise MeasError(f"{source}: {side} derate on {kind} is {factor}, "
                                f"short of {bound}")


def _area(lines: list[str], source: str) -> dict[str, float]:
    rules = {
        "cell_area_um2": re.compile(rf"cell_area_um2 ({_NUM})\Z"),
        "cells": re.compile(r"cells (\d+)\Z"),
        "die_um": re.compile(rf"die_um ({_NUM}) ({_NUM})\Z"),
    }
    out: dict[str, float] = {}
    for line in lines:
        for key, pattern in rules.items():
            match = pattern.match(line.strip())
            if match:
                if key in out:
                    raise MeasError(f"{source}: area line {key} repeated")
                if key == "die_um":
                    out["die_w_um"] = finite_number(match.group(1), f"{source}: die width")
                    out["die_h_um"] = finite_number(match.group(2), f"{source}: die height")
                    out[key] = 1.0
                else:
                    out[key] = finite_number(match.group(1), f"{source}: {key}")
                break
        else:
            raise MeasError(f"{source}: unparsed line in area: {line!r}")
    for key in rules:
        if key not in out:
            raise MeasError(f"{source}: area line {key} is missing")
    del out["die_um"]
    if out["cells"] <= 0 or out["cell_area_um2"] <= 0:
        raise MeasError(f"{source}: no cells in the final block")
    return out


def _power(lines: list[str], source: str) -> dict[str, float]:
    """report_power's Total row (W) and the frame dump's annotation counts."""
    out: dict[str, float] = {}
    groups = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
    group_row = re.compile(rf"(\w+)\s+({_NUM})\s+({_NUM})\s+({_NUM})\s+({_NUM})\s+{_NUM}%\Z")
    for line in lines:
        text = line.strip()
        match = re.fullmatch(r"Annotated (\d+) pin activities\.", text)
        if match:
            out["annotated"] = float(match.group(1))
            continue
        match = re.fullmatch(r"(vcd|unannotated)\s+(\d+)", text)
        if match:
            out[match.group(1)] = float(match.group(2))
            continue
        if re.fullmatch(r"Group\s+Internal\s+Switching\s+Leakage\s+Total", text) \
                or re.fullmatch(r"Power\s+Power\s+Power\s+Power \(Watts\)", text) \
                or set(text) == {"-"} \
                or re.fullmatch(rf"(?:{_NUM}%\s*)+", text):
            continue
        match = group_row.match(text)
        if match and match.group(1) == "Total":
            if "total_w" in out:
                raise MeasError(f"{source}: two Total rows in report_power")
            out["total_w"] = finite_number(match.group(5), f"{source}: total power")
            out["leakage_w"] = finite_number(match.group(4), f"{source}: leakage power")
            continue
        if match and match.group(1) in groups:
            continue
        raise MeasError(f"{source}: unparsed line in power: {line!r}")
    for key in ("annotated", "vcd", "unannotated", "total_w"):
        if key not in out:
            raise MeasError(f"{source}: power line '{key}' is missing")
    if out["vcd"] <= 0 or out["unannotated"] != 0:
        raise MeasError(f"{source}: activity not from the frame's dump "
                        f"({out['vcd']:.0f} pins from it, {out['unannotated']:.0f} without)")
    if out["total_w"] <= 0:
        raise MeasError(f"{source}: total power {out['total_w']} W")
    return out


def parse_sta(text: str, source: str = "sta", power: bool = False) -> dict[str, float]:
    """Figures of one flow/sta.tcl run: setup_ns, hold_ns, drv, checks (count
    of check_setup findings, must be 0), cell_area_um2, cells, die_w_um,
    die_h_um, and with ``power`` total_w and leakage_w."""
    sections = split_sections(text, source)
    for line in sections[""]:
        if line.startswith("Error") or "[ERROR" in line:
            raise MeasError(f"{source}: {line.strip()}")
    for name in STA_SECTIONS + (("power",) if power else ()):
        _body(sections, name, source)
    if _body(sections, "end", source):
        raise MeasError(f"{source}: unparsed line after the end: {sections['end'][0]!r}")
    named = []
    for line in _body(sections, "corner", source):
        match = re.fullmatch(r"(corner|liberty) \S+", line.strip())
        if not match:
            raise MeasError(f"{source}: unparsed line in corner: {line!r}")
        named.append(match.group(1))
    if sorted(named) != ["corner", "liberty"]:
        raise MeasError(f"{source}: corner section names {named}, not one corner and one liberty")
    _derate(_body(sections, "derate", source), source)
    checks = _body(sections, "checks", source)
    if checks:
        raise MeasError(f"{source}: check_setup found: " + "; ".join(checks[:5]))
    out = {
        "setup_ns": _worst_slack(_body(sections, "setup", source), "max", source),
        "hold_ns": _worst_slack(_body(sections, "hold", source), "min", source),
        "drv": float(_drv_count(_body(sections, "drv", source), source)),
    }
    out.update(_area(_body(sections, "area", source), source))
    if power:
        out.update(_power(_body(sections, "power", source), source))
    return out


def parse_gate_log(text: str, source: str = "gate.log") -> float:
    """The frame bench's ``gate_failures = N`` (its last such line)."""
    found = re.findall(r"^gate_failures = (\d+)\s*$", text, flags=re.M)
    if len(found) != 1:
        raise MeasError(f"{source}: {len(found)} 'gate_failures' lines, not 1 "
                        "(the bench did not finish)")
    return float(found[0])


def count_drc(lyrdb: Path, status: int | None = None) -> tuple[int, int]:
    """(violations, rule categories) of a KLayout report database: every item
    counts with its multiplicity. With run_drc.py's exit ``status``, 0 must
    come with no item and 1 with some; any other status raises."""
    path = Path(lyrdb)
    if not path.is_file():
        raise MeasError(f"DRC report {path} is missing")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as exc:
        raise MeasError(f"DRC report {path} is unreadable: {exc}") from None
    if root.tag != "report-database":
        raise MeasError(f"DRC report {path}: root <{root.tag}>, not <report-database>")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise MeasError(f"DRC report {path}: no <categories> or <items> section")
    rules = len(categories.findall(".//category"))
    if rules == 0:
        raise MeasError(f"DRC report {path}: no rule ran (no category)")
    count = 0
    for item in items.findall("item"):
        mult = item.findtext("multiplicity", default="1").strip() or "1"
        if not mult.isdigit() or int(mult) < 1:
            raise MeasError(f"DRC report {path}: item multiplicity {mult!r}")
        count += int(mult)
    if status is not None:
        if status not in (0, 1):
            raise MeasError(f"run_drc.py exited with {status}: the DRC did not finish")
        if (status == 0) != (count == 0):
            raise MeasError(f"run_drc.py exited with {status} but its report "
                            f"holds {count} violations")
    return count, rules


def check_pins(text: str, source: str = "gds_layers.txt") -> int:
    """Shapes on the kit's pin datatype in the GDS's layer list; raises when
    there are none, or when shapes sit on a datatype that the flow may use for
    pins and the kit's deck does not read (16)."""
    pins = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\d+)/(\d+) (\d+)", line.strip())
        if not match:
            raise MeasError(f"{source}: unparsed line {line!r}")
        layer, datatype, shapes = (int(g) for g in match.groups())
        if datatype in FOREIGN_PIN_DATATYPES:
            raise MeasError(f"{source}: {shapes} shapes on {layer}/{datatype}, a pin "
                            f"datatype the kit's DRC deck does not read")
        if datatype == PIN_DATATYPE:
            pins += shapes
    if pins == 0:
        raise MeasError(f"{source}: no pin shapes on datatype {PIN_DATATYPE}")
    return pins


def _read(path: Path) -> str:
    if not path.is_file():
        raise MeasError(f"{path} is missing")
    return path.read_text(errors="replace")


def figures(rundir: Path) -> dict[str, float]:
    rundir = Path(rundir)
    slow = parse_sta(_read(rundir / "sta_slow.log"), "sta_slow.log")
    fast = parse_sta(_read(rundir / "sta_fast.log"), "sta_fast.log")
    typ = parse_sta(_read(rundir / "sta_typ.log"), "sta_typ.log", power=True)
    gate = parse_gate_log(_read(rundir / "gate.log"))
    if gate != 0:
        raise MeasError(f"the routed netlist failed {gate:.0f} checks of the frame (gate.log)")
    check_pins(_read(rundir / "gds_layers.txt"))
    rc_text = _read(rundir / "drc.rc").strip()
    if not rc_text.isdigit():
        raise MeasError(f"drc.rc: {rc_text!r} is not an exit status")
    reports = sorted((rundir / "drc").glob("*.lyrdb"))
    if len(reports) != 1:
        raise MeasError(f"{rundir / 'drc'}: {len(reports)} DRC reports (*.lyrdb), not 1")
    drc, _ = count_drc(reports[0], int(rc_text))
    return {
        "setup_slack_ns": min(slow["setup_ns"], fast["setup_ns"]),
        "hold_slack_ns": min(slow["hold_ns"], fast["hold_ns"]),
        "setup_slack_slow_ns": slow["setup_ns"],
        "setup_slack_fast_ns": fast["setup_ns"],
        "hold_slack_slow_ns": slow["hold_ns"],
        "hold_slack_fast_ns": fast["hold_ns"],
        "drc_violations": drc,
        "drv_violations": slow["drv"] + fast["drv"],
        "logic_area_um2": slow["cell_area_um2"],
        "logic_cells": slow["cells"],
        "block_area_um2": slow["die_w_um"] * slow["die_h_um"],
        "logic_power_uw": typ["total_w"] * 1e6,
        "logic_leakage_uw": typ["leakage_w"] * 1e6,
        "gate_failures": gate,
    }


def main(argv: list[str]) -> None:
    if len(argv) != 2:
        raise MeasError("usage: python3 -m meas.flow_report RUNDIR")
    emit(figures(Path(argv[1])))


if __name__ == "__main__":
    raise SystemExit(run(main, sys.argv))
