"""The drawn core's extracted netlist with its parallel fingers merged.

Magic writes every finger of the core as its own instance (362 of them); the
schematic has 69 multi-finger devices, and a transient runs about twice as
fast on those. Fingers in parallel (same gate, bulk, model and L, drain
and source in either order) are collected and dealt back into the schematic's
own devices of that group, with the schematic's w and ng, so that each device
draws its mismatch as in the schematic and in the schematic's order. The
fingers' junction areas and perimeters are summed per net and shared out by
width. Every capacitor is kept as Magic wrote it; fingers whose four
terminals sit on one net (the dummies) carry nothing and are dropped.

    python3 -m layout.merge_fingers EXTRACTED SCHEMATIC_DIR OUTPUT

A group that the schematic lacks, or whose total width or finger count
differs from the schematic's, is an error.
"""

from __future__ import annotations

import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from meas.errors import MeasError
from meas.netlist import Instance, flatten, logical_lines, parse, tokens
from meas.report import run

CELL = "logab_core"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*\Z")
JUNCTION = ("as", "ad", "ps", "pd")


def value(text: str, where: str) -> float:
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise MeasError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def spice(number: float, unit: str) -> str:
    return f"{number / SCALE[unit]:.6g}{unit}"


@dataclass
class Finger:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    params: dict
    where: str

    def key(self) -> tuple:
        return group_key(self.model, self.params["l"], self.g, self.b, self.d, self.s)


@dataclass
class Group:
    fingers: list = field(default_factory=list)
    width: float = 0.0
    area: dict = field(default_factory=lambda: defaultdict(float))
    perimeter: dict = field(default_factory=lambda: defaultdict(float))
    options: set = field(default_factory=set)


def group_key(model: str, length: float, gate: str, bulk: str, drain: str,
              source: str) -> tuple:
    return (model, round(length * 1e9, 3), gate, bulk, frozenset((drain, source)))


def read_extracted(path: Path):
    """(ports, fingers, capacitor lines) of Magic's flat netlist."""
    text = path.read_text()
    ports, fingers, capacitors = None, [], []
    for where, line in logical_lines(text, str(path)):
        words = tokens(line)
        head = words[0]
        if head in (".subckt", ".subcircuit"):
            if words[1] != CELL:
                raise MeasError(f"{where}: .subckt {words[1]}, expected {CELL}")
            ports = words[2:]
        elif head == ".ends":
            continue
        elif head.startswith("c"):
            capacitors.append(line)
        elif head.startswith("x"):
            nodes = [w for w in words[1:] if "=" not in w]
            if len(nodes) != 5:
                raise MeasError(f"{where}: {head} is not a four-terminal device")
            params = {}
            for word in words[1:]:
                if "=" in word:
                    name, text_value = word.split("=", 1)
                    params[name] = text_value
            if "l" not in params or "w" not in params:
                raise MeasError(f"{where}: {head} has no w or l")
            numbers = {k: value(v, where) for k, v in params.items()
                       if k in ("w", "l") + JUNCTION}
            numbers.update({k: v for k, v in params.items()
                            if k not in ("w", "l") + JUNCTION})
            fingers.append(Finger(head, nodes[4], *nodes[:4], numbers, where))
        else:
            raise MeasError(f"{where}: unexpected line {line!r}")
    if ports is None:
        raise MeasError(f"{path}: no .subckt {CELL}")
    if not fingers:
        raise MeasError(f"{path}: no devices")
    return ports, fingers, capacitors


def read_schematic(folder: Path):
    """(ports, devices) of the core's schematic, nets named as Magic names them."""
    sources = [(str(p), p.read_text()) for p in sorted(folder.glob("*.sp"))]
    net = parse(sources)
    if CELL not in net.subckts:
        raise MeasError(f"{folder}: no .subckt {CELL}")
    ports = net.subckts[CELL].ports
    net.top = [Instance("xtop", ports, CELL, (), "<top>")]

    def local(name: str) -> str:
        return name[len("xtop."):].replace(".", "_") if name.startswith("xtop.") else name

    devices = []
    for mos in flatten(net):
        params = dict(mos.params)
        for required in ("w", "l"):
            if required not in params:
                raise MeasError(f"{mos.where}: {mos.name} has no {required}")
        devices.append(dict(name=local(mos.name), model=mos.model,
                            d=local(mos.d), g=local(mos.g), s=local(mos.s), b=local(mos.b),
                            w=value(params["w"], mos.where), l=value(params["l"], mos.where),
                            ng=int(value(params.get("ng", "1"), mos.where)),
                            m=params.get("m", "1"), where=mos.where))
    return list(ports), devices


def collect(fingers) -> dict:
    groups: dict = defaultdict(Group)
    for finger in fingers:
        if len({finger.d, finger.g, finger.s, finger.b}) == 1:
            continue
        group = groups[finger.key()]
        group.fingers.append(finger)
        group.width += finger.params["w"]
        for side, net in (("s", finger.s), ("d", finger.d)):
            group.area[net] += finger.params.get(f"a{side}", 0.0)
            group.perimeter[net] += finger.params.get(f"p{side}", 0.0)
        group.options.add(tuple(sorted((k, v) for k, v in finger.params.items()
                                       if k not in ("w", "l") + JUNCTION)))
    return groups


def describe(key: tuple) -> str:
    model, length, gate, bulk, ends = key
    return f"{model} l={length:g}n g={gate} b={bulk} d/s={'/'.join(sorted(ends))}"


def merge(extracted: Path, schematic: Path, command: str) -> str:
    ports, fingers, capacitors = read_extracted(extracted)
    schematic_ports, devices = read_schematic(schematic)
    if ports != schematic_ports:
        raise MeasError(f"{extracted}: ports {' '.join(ports)} differ from the "
                        f"schematic's {' '.join(schematic_ports)}")
    groups = collect(fingers)

    planned: dict = defaultdict(list)
    for device in devices:
        planned[group_key(device["model"], device["l"], device["g"], device["b"],
                          device["d"], device["s"])].append(device)
    errors = [f"drawn, not in the schematic: {describe(k)} ({len(groups[k].fingers)} "
              f"fingers, first {groups[k].fingers[0].where})"
              for k in groups if k not in planned]
    errors += [f"in the schematic, not drawn: {describe(k)} "
               f"({', '.join(d['name'] for d in v)})"
               for k, v in planned.items() if k not in groups]
    for key in groups.keys() & planned.keys():
        group, wanted = groups[key], planned[key]
        width = sum(d["w"] * value(d["m"], d["where"]) for d in wanted)
        count = sum(d["ng"] * value(d["m"], d["where"]) for d in wanted)
        if abs(group.width - width) > 1e-6 * width or len(group.fingers) != count:
            errors.append(f"{describe(key)}: drawn {len(group.fingers)} fingers, "
                          f"{group.width * 1e6:g} um; schematic {count:g} fingers, "
                          f"{width * 1e6:g} um")
        if len(group.options) != 1:
            errors.append(f"{describe(key)}: fingers differ in {sorted(group.options)}")
    if errors:
        raise MeasError(f"{extracted}: " + "; ".join(errors))

    lines = [f"* {CELL}, extracted by Magic, parallel fingers merged into the schematic's devices",
             f"* generated by `make core-netlist` ({command}); do not edit",
             f".subckt {CELL} {' '.join(ports)}"]
    for device in devices:
        key = group_key(device["model"], device["l"], device["g"], device["b"],
                        device["d"], device["s"])
        group = groups[key]
        share = device["w"] * value(device["m"], device["where"]) / group.width
        junctions = {"ad": spice(group.area[device["d"]] * share, "p"),
                     "as": spice(group.area[device["s"]] * share, "p"),
                     "pd": spice(group.perimeter[device["d"]] * share, "u"),
                     "ps": spice(group.perimeter[device["s"]] * share, "u")}
        if device["d"] == device["s"]:
            raise MeasError(f"{device['where']}: {device['name']} has drain and "
                            f"source on one net")
        options = " ".join(f"{k}={v}" for k, v in next(iter(group.options)))
        words = [f"X{device['name']}", device["d"], device["g"], device["s"], device["b"],
                 device["model"], f"w={spice(device['w'], 'u')}",
                 f"l={spice(device['l'], 'u')}", f"ng={device['ng']}", f"m={device['m']}"]
        words += [f"{k}={v}" for k, v in junctions.items()]
        if options:
            words.append(options)
        lines.append(" ".join(words))
    lines += capacitors
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n"


def main() -> None:
    if len(sys.argv) != 4:
        raise MeasError("usage: python3 -m layout.merge_fingers EXTRACTED "
                        "SCHEMATIC_DIR OUTPUT")
    extracted, schematic, output = (Path(a) for a in sys.argv[1:])
    command = "python3 -m layout.merge_fingers " + " ".join(sys.argv[1:])
    text = merge(extracted, schematic, command)
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".part")
    partial.write_text(text)
    partial.replace(output)


if __name__ == "__main__":
    raise SystemExit(run(main))
