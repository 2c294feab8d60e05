"""Reading SPICE netlists and flattening them to the kit's MOS devices.

The stress check (``meas.stress``) needs, for every MOS of the design, the
flattened names of its drain, gate, source and bulk nets as ngspice names
them in a transient.  The kit's MOS are subcircuits (``sg13_lv_nmos``,
``sg13_lv_pmos``, ``sg13_hv_nmos``, ``sg13_hv_pmos``, ports ``d g s b``)
that wrap OSDI devices, so ngspice has no operating-point vectors for them;
this module finds them in the netlist instead.

What is read (the subset of ngspice's syntax the project's decks and cells
use; anything outside it that would change connectivity is an error):

* ``*`` comment lines; inline comments from ``;`` on, and from ``$`` or
  ``//`` at the start of a line or after white space;
* ``+`` continuation lines (comment and blank lines between a line and its
  continuation do not break it, as in ngspice);
* the first line of a file read with ``title=True`` (the run deck) is its
  title and is not parsed;
* ``.subckt NAME ports... [params: ] [p=v ...]`` ... ``.ends [NAME]``;
  a ``.subckt`` inside another is an error;
* ``.global n1 n2 ...``;
* ``.control`` ... ``.endc`` is skipped; ``.end`` ends the file;
* ``.include``/``.inc``/``.lib``/``.endl`` lines are ignored: the caller
  passes every file that holds a subcircuit of the design (the run deck and
  its cells file), and the kit's model libraries are never parsed;
* ``.if``/``.elseif``/``.else``/``.endif`` are an error (a conditional
  netlist cannot be flattened without evaluating parameters);
* every other dot command (``.param``, ``.option``, ``.model``, ``.ic`` ...)
  and every element line other than ``X`` (R, C, L, V, I, B, E, G, A, N ...)
  is ignored: they carry no MOS.

Names follow ngspice: everything is lower-cased; ``gnd`` is the ground ``0``
everywhere, even as a subcircuit port (ngspice converts it before expanding
subcircuits, so a port named ``gnd`` is the global ground whatever the
instance connects to it); a node named in ``.global`` is global and, like
``0``, is never prefixed, even where it is also a port name.  Any other node
of a subcircuit body is either a port (it takes the parent's net) or internal
to the instance: the net ``n1`` inside instance ``xcore`` of instance ``x1``
is ``x1.xcore.n1``.  Instances are named the same way: ``x1.xcore.xp.xmb0``.

An ``X`` line is ``Xname node... cell [params: ] [p=v ...]``: the cell is the
last token before the first parameter.  An instance of a cell that is neither
defined nor one of the four kit MOS is an error (unknown cell), unless the
caller lists it in ``leaves`` (a kit resistor, say), in which case it is
skipped.  Every ``MeasError`` names the file and line.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable, Sequence

from .errors import MeasError

KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
KIT_PASSIVES = ("cap_cmim",)   # kit cells in the channel with no MOS
GROUND = "0"

_EQ = re.compile(r"\s*=\s*")
_CONDITIONAL = (".if", ".elseif", ".else", ".endif")
_IGNORED_INCLUDES = (".include", ".inc", ".lib", ".endl")


@dataclass(frozen=True)
class Mos:
    """One kit MOS of the flattened design, with ngspice's net names."""

    name: str     # flattened instance name, e.g. x1.xcore.xp.xmb0
    model: str    # one of KIT_MOS
    d: str
    g: str
    s: str
    b: str
    params: tuple[tuple[str, str], ...] = ()   # (name, value) as written
    where: str = ""                            # file:line of the X line

    @property
    def kind(self) -> str:
        """The device class: ``lv`` or ``hv``."""
        return self.model.split("_")[1]

    @property
    def nets(self) -> tuple[str, str, str, str]:
        return (self.d, self.g, self.s, self.b)


@dataclass(frozen=True)
class Instance:
    """An ``X`` line as written inside a subcircuit or at the top level."""

    name: str
    nodes: tuple[str, ...]
    cell: str
    params: tuple[tuple[str, str], ...]
    where: str


@dataclass
class Subckt:
    name: str
    ports: tuple[str, ...]
    where: str
    instances: list[Instance] = field(default_factory=list)

    def signature(self) -> tuple:
        return (self.ports, tuple((i.name, i.nodes, i.cell, i.params)
                                  for i in self.instances))


@dataclass
class Netlist:
    """The parsed files: subcircuits, top-level instances, global nodes."""

    subckts: dict[str, Subckt] = field(default_factory=dict)
    top: list[Instance] = field(default_factory=list)
    globals: set[str] = field(default_factory=set)


# ---------------------------------------------------------------- lines

def _strip_inline(line: str) -> str:
    """Remove ``;`` comments anywhere, ``$`` and ``//`` ones after blanks."""
    cut = line.find(";")
    if cut >= 0:
        line = line[:cut]
    for mark in ("$", "//"):
        m = re.search(r"(^|\s)" + re.escape(mark), line)
        if m:
            line = line[:m.start()]
    return line.rstrip()


def logical_lines(text: str, source: str = "<text>",
                  title: bool = False) -> list[tuple[str, str]]:
    """Join continuation lines; return ``(file:line, text)`` pairs.

    Comments are removed, blank lines dropped, ``.control`` blocks skipped,
    and reading stops at ``.end``.  The text is lower-cased.
    """
    physical = text.splitlines()
    if title and physical:
        physical = physical[1:]
        first = 2
    else:
        first = 1
    joined: list[list] = []   # [where, text]
    for lineno, raw in enumerate(physical, start=first):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = _strip_inline(line)
        if not line.strip():
            continue
        if line.startswith("+"):
            if not joined:
                raise MeasError(f"{source}:{lineno}: continuation line "
                                f"without a line to continue")
            joined[-1][1] += " " + line[1:].strip()
            continue
        joined.append([f"{source}:{lineno}", line])

    out: list[tuple[str, str]] = []
    in_control = False
    for where, line in joined:
        line = line.lower().strip()
        word = line.split(None, 1)[0]
        if in_control:
            if word == ".endc":
                in_control = False
            continue
        if word == ".control":
            in_control = True
            continue
        if word == ".end":
            break
        out.append((where, line))
    if in_control:
        raise MeasError(f"{source}: .control without .endc")
    return out


def tokens(line: str) -> list[str]:
    """Split on blanks, keeping ``{...}``, ``(...)`` and quoted text whole;
    ``p = v`` is joined to ``p=v`` first."""
    line = _EQ.sub("=", line)
    out, cur = [], []
    depth = 0
    quote = ""
    for ch in line:
        if quote:
            cur.append(ch)
            if ch == quote:
                quote = ""
            continue
        if ch in "'\"":
            quote = ch
        elif ch in "{(":
            depth += 1
        elif ch in "})":
            depth = max(depth - 1, 0)
        elif ch.isspace() and depth == 0:
            if cur:
                out.append("".join(cur))
                cur = []
            continue
        cur.append(ch)
    if cur:
        out.append("".join(cur))
    return out


def _node(name: str) -> str:
    """ngspice's name of a node as written: ``gnd`` is ground."""
    return GROUND if name == "gnd" else name


def _split_params(toks: Sequence[str], where: str):
    """Split ``nodes... [params:] p=v ...`` into (positional, params)."""
    pos: list[str] = []
    params: list[tuple[str, str]] = []
    in_params = False
    for tok in toks:
        if tok == "params:":
            in_params = True
            continue
        if "=" in tok and not tok.startswith(("{", "'", "\"")):
            key, value = tok.split("=", 1)
            if not key:
                raise MeasError(f"{where}: parameter without a name: {tok!r}")
            params.append((key, value))
            in_params = True
            continue
        if in_params:
            raise MeasError(f"{where}: {tok!r} after the parameters")
        pos.append(tok)
    return pos, tuple(params)


# ---------------------------------------------------------------- parsing

def parse(sources: Iterable[tuple] | str,
          netlist: Netlist | None = None) -> Netlist:
    """Parse netlist texts into one ``Netlist``.

    ``sources`` is a text, or ``(name, text)`` or ``(name, text, title)``
    tuples: with ``title`` true the first line is the deck's title.
    ``parse_files`` is the usual entry.
    """
    if isinstance(sources, str):
        sources = [("<text>", sources)]
    net = Netlist() if netlist is None else netlist
    for src in sources:
        name, text = src[0], src[1]
        title = bool(src[2]) if len(src) > 2 else False
        _parse_one(net, logical_lines(text, name, title=title), name)
    return net


def _parse_one(net: Netlist, lines: list[tuple[str, str]], source: str) -> None:
    current: Subckt | None = None
    for where, line in lines:
        toks = tokens(line)
        word = toks[0]
        if word.startswith("."):
            if word in (".subckt", ".subcircuit"):
                if current is not None:
                    raise MeasError(f"{where}: .subckt inside .subckt "
                                    f"{current.name} (nested definitions "
                                    f"are not supported)")
                if len(toks) < 2:
                    raise MeasError(f"{where}: .subckt without a name")
                ports, _ = _split_params(toks[2:], where)
                ports = tuple(_node(p) for p in ports)
                current = Subckt(toks[1], ports, where)
            elif word == ".ends":
                if current is None:
                    raise MeasError(f"{where}: .ends without .subckt")
                if len(toks) > 1 and toks[1] != current.name:
                    raise MeasError(f"{where}: .ends {toks[1]} closes "
                                    f".subckt {current.name}")
                _define(net, current)
                current = None
            elif word == ".global":
                net.globals.update(_node(n) for n in toks[1:])
            elif word in _CONDITIONAL:
                raise MeasError(f"{where}: {word} is not supported (a "
                                f"conditional netlist cannot be flattened)")
            # .include, .lib, .param, .option, .model ...: no MOS instances
            continue
        if word[0] != "x":
            continue
        pos, params = _split_params(toks[1:], where)
        if not pos:
            raise MeasError(f"{where}: instance {word} without a cell name")
        inst = Instance(word, tuple(_node(n) for n in pos[:-1]), pos[-1],
                        params, where)
        (net.top if current is None else current.instances).append(inst)
    if current is not None:
        raise MeasError(f"{source}: .subckt {current.name} ({current.where}) "
                        f"without .ends")


def _define(net: Netlist, sub: Subckt) -> None:
    if sub.name in KIT_MOS:
        return   # the kit's own definition: the MOS stays a leaf
    old = net.subckts.get(sub.name)
    if old is not None and old.signature() != sub.signature():
        raise MeasError(f"{sub.where}: .subckt {sub.name} defined again, "
                        f"differently (first at {old.where})")
    if old is None:
        net.subckts[sub.name] = sub


def parse_files(paths: Sequence[str | Path], title_first: bool = True) -> Netlist:
    """Parse files into one ``Netlist``; with ``title_first`` the first file
    is a run deck whose first line is its title."""
    sources = []
    for k, path in enumerate(paths):
        path = Path(path)
        if not path.is_file():
            raise MeasError(f"{path}: netlist file not found")
        sources.append((str(path), path.read_text(), title_first and k == 0))
    return parse(sources)


# ---------------------------------------------------------------- flattening

def flatten(net: Netlist, leaves: Iterable[str] = ()) -> list[Mos]:
    """Every kit MOS reached from the top level, in netlist order.

    ``leaves`` lists further cells without MOS (kit resistors, pads) to skip;
    an instance of any other undefined cell is an error.
    """
    leaves = {c.lower() for c in leaves}
    out: list[Mos] = []

    def walk(insts: list[Instance], prefix: str, portmap: dict[str, str],
             stack: tuple[str, ...]) -> None:
        def net_name(node: str) -> str:
            if node == GROUND or node in net.globals:
                return node
            if node in portmap:
                return portmap[node]
            return prefix + node

        for inst in insts:
            name = prefix + inst.name
            nets = tuple(net_name(n) for n in inst.nodes)
            if inst.cell in KIT_MOS:
                if len(nets) != 4:
                    raise MeasError(f"{inst.where}: {inst.name} has "
                                    f"{len(nets)} nodes; {inst.cell} has 4 "
                                    f"(d g s b)")
                out.append(Mos(name, inst.cell, *nets, params=inst.params,
                               where=inst.where))
                continue
            sub = net.subckts.get(inst.cell)
            if sub is None:
                if inst.cell in leaves:
                    continue
                raise MeasError(f"{inst.where}: {inst.name}: unknown cell "
                                f"{inst.cell!r} (not defined, not a kit MOS)")
            if inst.cell in stack:
                raise MeasError(f"{inst.where}: {inst.name}: cell "
                                f"{inst.cell} instantiates itself "
                                f"({' > '.join(stack + (inst.cell,))})")
            if len(nets) != len(sub.ports):
                raise MeasError(f"{inst.where}: {inst.name} has {len(nets)} "
                                f"nodes; {sub.name} has {len(sub.ports)} "
                                f"ports ({sub.where})")
            inner = {}
            for port, parent in zip(sub.ports, nets):
                if port == GROUND or port in net.globals:
                    continue   # a global port is not connected (ngspice)
                inner[port] = parent
            walk(sub.instances, name + ".", inner, stack + (inst.cell,))

    walk(net.top, "", {}, ())
    return out


def read_mos(paths: Sequence[str | Path], leaves: Iterable[str] = (),
             title_first: bool = True) -> list[Mos]:
    """Parse the files and return the flattened kit MOS; at least one."""
    mos = flatten(parse_files(paths, title_first=title_first), leaves)
    if not mos:
        raise MeasError(f"no kit MOS instance reached from the top level of "
                        f"{', '.join(str(p) for p in paths)}")
    return mos
