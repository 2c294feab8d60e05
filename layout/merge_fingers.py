"""A drawn cell's extracted netlist with its parallel fingers merged.

Magic writes every finger as its own instance (the core's 412 against the
schematic's 69 multi-finger devices), and a transient runs about twice as
fast on the schematic's devices. Fingers in parallel (same gate, bulk, model and L, drain
and source in either order) are collected and dealt back into the schematic's
own devices of that group, with the schematic's w and ng, so that each device
draws its mismatch as in the schematic and in the schematic's order. The
fingers' junction areas and perimeters are summed per net and shared out by
width. Every capacitor (MIM ones too) is kept as Magic wrote it; fingers whose four
terminals sit on one net (the dummies) carry nothing and are dropped.

    python3 -m layout.merge_fingers EXTRACTED SCHEMATIC_DIR OUTPUT

A group that the schematic lacks, or whose total width differs from the
schematic's, is an error; a group drawn in more fingers than the schematic's
ng takes the schematic's. Nets that the match left unnamed
(net_...: interchangeable nets such as a DAC's unit sources) are first given
the schematic's names by their devices' terminals.
"""

from __future__ import annotations

import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from meas.errors import MeasError
from meas.netlist import KIT_PASSIVES, Instance, flatten, logical_lines, parse, tokens
from meas.report import run

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*\Z")
JUNCTION = ("as", "ad", "ps", "pd")
PASSIVES = ("cap_cmim",)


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
    """(cell, ports, fingers, capacitor lines) of Magic's flat netlist."""
    text = path.read_text()
    cell, ports, fingers, capacitors = None, None, [], []
    for where, line in logical_lines(text, str(path)):
        words = tokens(line)
        head = words[0]
        if head in (".subckt", ".subcircuit"):
            if cell is not None:
                raise MeasError(f"{where}: a second .subckt {words[1]}")
            cell, ports = words[1], words[2:]
        elif head == ".ends":
            continue
        elif head.startswith("c"):
            capacitors.append(line)
        elif head.startswith("x"):
            nodes = [w for w in words[1:] if "=" not in w]
            # a kit capacitor (MIM) is kept as Magic wrote it
            if len(nodes) == 3 and nodes[2] in PASSIVES:
                capacitors.append(line)
                continue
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
        raise MeasError(f"{path}: no .subckt")
    if not fingers:
        raise MeasError(f"{path}: no devices")
    return cell, ports, fingers, capacitors


SUFFIXED = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[tgkmunpfa])(?![\w])", re.I)


def evaluate(text: str, env: dict, where: str) -> str:
    """A parameter value, with a {expression} of the subcircuit's parameters worked out."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        return text
    expression = SUFFIXED.sub(lambda m: f"({m.group(1)}*{SCALE[m.group(2).lower()]!r})",
                              text[1:-1])
    try:
        number = eval(expression, {"__builtins__": {}}, dict(env))
    except Exception as error:
        raise MeasError(f"{where}: {text}: {error}") from None
    return repr(float(number))


def subckt_defaults(sources) -> dict:
    """Each subcircuit's parameter defaults (name=value on its .subckt line)."""
    out = {}
    for where, text in sources:
        for _, line in logical_lines(text, where):
            words = tokens(line)
            if words and words[0] in (".subckt", ".subcircuit"):
                out[words[1]] = {k: v for k, v in (w.split("=", 1) for w in words[2:]
                                                     if "=" in w)}
    return out


def instance_parameters(net, defaults: dict, name: str) -> dict:
    """The parameters in force inside the instance path of a flattened device."""
    env: dict = {}
    instances = net.top
    for part in name.split(".")[:-1]:
        inst = next((i for i in instances if i.name == part), None)
        if inst is None:
            raise MeasError(f"{name}: no instance {part} on its path")
        inner = {k: float(evaluate(v, env, inst.where)) if v.strip().startswith("{")
                 else value(v, inst.where)
                 for k, v in defaults.get(inst.cell, {}).items()}
        inner.update({k: float(evaluate(v, env, inst.where)) if v.strip().startswith("{")
                      else value(v, inst.where) for k, v in inst.params})
        env = inner
        instances = net.subckts[inst.cell].instances
    return env


def read_schematic(folder: Path, cell: str):
    """(ports, devices) of a cell's schematic, nets named as Magic names them."""
    sources = [(str(p), p.read_text()) for p in sorted(folder.glob("*.sp"))]
    net = parse(sources)
    if cell not in net.subckts:
        raise MeasError(f"{folder}: no .subckt {cell}")
    ports = net.subckts[cell].ports
    net.top = [Instance("xtop", ports, cell, (), "<top>")]

    def local(name: str) -> str:
        return name[len("xtop."):].replace(".", "_") if name.startswith("xtop.") else name

    defaults = subckt_defaults(sources)
    devices = []
    for mos in flatten(net, KIT_PASSIVES):
        env = instance_parameters(net, defaults, mos.name)
        params = {k: evaluate(v, env, mos.where) for k, v in mos.params}
        for required in ("w", "l"):
            if required not in params:
                raise MeasError(f"{mos.where}: {mos.name} has no {required}")
        devices.append(dict(name=local(mos.name), model=mos.model,
                            d=local(mos.d), g=local(mos.g), s=local(mos.s), b=local(mos.b),
                            w=value(params["w"], mos.where), l=value(params["l"], mos.where),
                            ng=int(value(params.get("ng", "1"), mos.where)),
                            m=params.get("m", "1"), where=mos.where))
    return list(ports), devices


def terminals(model: str, length: float, d: str, g: str, s: str, b: str):
    """(net, what the net sees there) for each terminal of one device."""
    kind = (model, round(length * 1e9, 3))
    return [(g, kind + ("g", frozenset((d, s)), b)),
            (d, kind + ("ds", g, s, b)),
            (s, kind + ("ds", g, d, b)),
            (b, kind + ("b",))]


def signatures(devices, unknown: set) -> dict:
    """For each unknown net, the set of what it sees, unknown neighbours as '?'."""
    seen: dict = defaultdict(set)
    for device in devices:
        for net, view in terminals(*device):
            if net in unknown:
                seen[net].add(tuple("?" if isinstance(x, str) and x in unknown else
                                    frozenset("?" if y in unknown else y for y in x)
                                    if isinstance(x, frozenset) else x for x in view))
    return {net: frozenset(v) for net, v in seen.items()}


def name_nets(fingers, devices) -> dict:
    """Schematic names for the extracted nets that the match left unnamed."""
    drawn = [(f.model, f.params["l"], f.d, f.g, f.s, f.b) for f in fingers
             if len({f.d, f.g, f.s, f.b}) > 1]
    planned = [(d["model"], d["l"], d["d"], d["g"], d["s"], d["b"]) for d in devices]
    drawn_nets = {n for x in drawn for n in x[2:]}
    planned_nets = {n for x in planned for n in x[2:]}
    unknown_drawn = drawn_nets - planned_nets
    unknown_planned = planned_nets - drawn_nets
    names: dict = {}
    while unknown_drawn:
        ours = signatures(drawn, unknown_drawn)
        theirs = signatures(planned, unknown_planned)
        progress = False
        for signature in set(ours.values()):
            left = sorted(n for n, v in ours.items() if v == signature)
            right = sorted(n for n, v in theirs.items() if v == signature)
            if left and len(left) == len(right):
                names.update(zip(left, right))
                unknown_drawn -= set(left)
                unknown_planned -= set(right)
                progress = True
        if not progress:
            raise MeasError("extracted nets with no schematic name: "
                            + ", ".join(sorted(unknown_drawn)))
    return names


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


def rename(line: str, names: dict) -> str:
    return " ".join(names.get(word, word) for word in line.split())


def merge(extracted: Path, schematic: Path, command: str) -> str:
    cell, ports, fingers, capacitors = read_extracted(extracted)
    schematic_ports, devices = read_schematic(schematic, cell)
    if ports != schematic_ports:
        raise MeasError(f"{extracted}: ports {' '.join(ports)} differ from the "
                        f"schematic's {' '.join(schematic_ports)}")
    names = name_nets(fingers, devices)
    for finger in fingers:
        finger.d, finger.g, finger.s, finger.b = (names.get(n, n) for n in
                                                  (finger.d, finger.g, finger.s, finger.b))
    capacitors = [rename(line, names) for line in capacitors]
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
        if abs(group.width - width) > 1e-6 * width:
            errors.append(f"{describe(key)}: drawn {len(group.fingers)} fingers, "
                          f"{group.width * 1e6:g} um; schematic {count:g} fingers, "
                          f"{width * 1e6:g} um")
        if len(group.options) != 1:
            errors.append(f"{describe(key)}: fingers differ in {sorted(group.options)}")
    if errors:
        raise MeasError(f"{extracted}: " + "; ".join(errors))

    lines = [f"* {cell}, extracted by Magic, parallel fingers merged into the schematic's devices",
             f"* generated by `{command}`; do not edit",
             f".subckt {cell} {' '.join(ports)}"]
    for device in devices:
        key = group_key(device["model"], device["l"], device["g"], device["b"],
                        device["d"], device["s"])
        group = groups[key]
        share = device["w"] * value(device["m"], device["where"]) / group.width
        # a MOS capacitor's drain and source share one net and its junctions
        if device["d"] == device["s"]:
            share /= 2
        junctions = {"ad": spice(group.area[device["d"]] * share, "p"),
                     "as": spice(group.area[device["s"]] * share, "p"),
                     "pd": spice(group.perimeter[device["d"]] * share, "u"),
                     "ps": spice(group.perimeter[device["s"]] * share, "u")}
        options = " ".join(f"{k}={v}" for k, v in next(iter(group.options)))
        words = [f"X{device['name']}", device["d"], device["g"], device["s"], device["b"],
                 device["model"], f"w={spice(device['w'], 'u')}",
                 f"l={spice(device['l'], 'u')}", f"ng={device['ng']}", f"m={device['m']}"]
        words += [f"{k}={v}" for k, v in junctions.items()]
        if options:
            words.append(options)
        lines.append(" ".join(words))
    lines += capacitors
    lines.append(f".ends {cell}")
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
