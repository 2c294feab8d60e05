"""Floor plan of logab_core, in plain Python (no KLayout).

The KLayout script ``layout/logab_core.py`` draws what this module plans. Device
sizes come from the X lines of ip/logab_pmirror.sp, logab_fold.sp, logab_nmirror.sp
and logab_short.sp. Units are um. Every PCell is placed with its Activ's lower-left
corner at its origin; its fingers are vertical, its source/drain Metal1 stripes are
vertical and 0.16 um wide at x = i*(l + 0.38) + 0.15 (i = 0..ng), its Activ is
ng*(l + 0.38) + 0.3 wide and w/ng tall (the script checks this against the PCell).

Routing, one direction a layer: Metal1 the devices' stripes, Metal2 horizontal bands
across the device bodies (one y level per net in a row) and the gate segments beside
each row, Metal3 vertical wires, Metal4 the two supply spines. A net's band gets Via1
only on that net's stripes.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GRID = 0.005                    # um, the kit's manufacturing grid

# sheet and via resistances come from the kit's typical ITF file (RPSQ, RPV)
ITF = "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"

# kit PCell geometry (checked by the KLayout script)
SD_W = 0.30                     # Activ at each source/drain stripe (Cnt 0.16 + 2 x 0.07)
POLY_SD = 0.38                  # finger pitch less L
POLY_EXT = 0.18                 # gate poly past Activ (Gat.c)
BAR_H = 0.50                    # gate poly bar joining the fingers, beside the Activ
VIA_PITCH = 0.41                # Via1/Via2: 0.19 cut, 0.22 space
CONT_PITCH = 0.34

DEV_GAP = 1.0                   # Activ to Activ inside a row
SWITCH_GAP = 1.5                # inside a switch pair, room for both gate lines' stubs
BLOCK_GAP = 6.0                 # most Activ between switch blocks when a row is spread
GROUP_GAP = 6.0                 # between the PMOS array and the fold
ROW_GAP = 3.0                   # Activ to Activ across a gate channel
RING_GAP = 1.5                  # device Activ (or gate bar) to guard-ring Activ
REGION_GAP = 6.5                # ntap ring Activ to ptap ring Activ, three Metal2 tracks between
RING_W = 1.0                    # ntap1/ptap1 width (NBL.a wants 1 um for the ntap1)
SPINE_H = 3.0                   # Metal4 supply spines over the outer ring sides
M3_W = 1.0                      # signal verticals
M3_RAIL_W = 2.0                 # rail taps
M3_SPACE = 1.3                  # between Metal3 verticals that run beside each other
NW_ENC = 0.8                    # NWell past the ntap ring's Activ (NW.e1: 0.62 inside ThickGateOx)
END_W = 4.0                     # finger width of the dummy rows above and below an array
STRIP_GAP = POLY_EXT + BAR_H + 2 * RING_GAP + RING_W    # a gate channel with a well-tap strip
# Well-tap strips across each region after these rows keep every Activ within the
# 20 um of LU.a and LU.b; an array gets one in each of its inner channels, so its row
# pitch stays even.
STRIPS = ("PA1", "PA2", "PD4", "NS1", "NA1", "NA2")


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 4)


# ---- netlist ------------------------------------------------------------------
@dataclass
class Mos:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float
    l: float
    ng: int


def _num(v: str) -> float:
    m = re.fullmatch(r"([0-9.eE+-]+)(u|n)?", v.strip().lower())
    if not m:
        raise ValueError(f"cannot read size {v!r}")
    x = float(m.group(1))
    return x * {None: 1.0, "u": 1.0, "n": 1e-3}[m.group(2)]


def read_subckt(path: Path) -> dict[str, Mos]:
    """The kit MOS of the one subcircuit in PATH, by instance name (upper case)."""
    devs: dict[str, Mos] = {}
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split(";")[0].strip()
        if not line or line[0] != "X" and line[0] != "x":
            continue
        tok = line.split()
        params = {k.lower(): v for k, v in (t.split("=", 1) for t in tok if "=" in t)}
        pos = [t for t in tok if "=" not in t]
        if len(pos) != 6 or not pos[5].startswith("sg13_hv_"):
            raise ValueError(f"{path}:{n}: not a 4-terminal sg13_hv MOS line: {raw!r}")
        if params.get("m", "1") != "1":
            raise ValueError(f"{path}:{n}: m != 1 is not drawn")
        devs[pos[0].upper()] = Mos(pos[0].upper(), *[p.lower() for p in pos[1:5]], pos[5],
                                   _num(params["w"]), _num(params["l"]), int(params.get("ng", "1")))
    if not devs:
        raise ValueError(f"{path}: no devices")
    return devs


def read_core(ip: Path = ROOT / "ip") -> dict[str, dict[str, Mos]]:
    return {b: read_subckt(ip / f"logab_{b}.sp") for b in ("pmirror", "fold", "nmirror", "short")}


# core net of each subcircuit's local net (logab_core.sp's X lines)
GROUPS = (1, 2, 3, 4)


def _mirror_nets(pre: str, switch: dict[str, str]) -> dict[str, str]:
    nets = {n: f"{pre}_{n}" for n in ("xin", "xmi", "xm", "xd")}
    nets.update({f"xo{k}": f"{pre}_xo{k}" for k in GROUPS})
    for local, core in switch.items():
        nets.update({f"{local}{k}": f"{core}{k}" for k in GROUPS})
    return nets


NETMAP = {
    "pmirror": {"vdd": "vdd", "vss": "vss", "ret": "ret", "pin": "pin", "elec": "elec",
                "pcas": "pcas",
                **_mirror_nets("p", {"out_b": "pout_b", "dump_b": "pdump_b"})},
    "fold": {"vdd": "vdd", "fin": "fin", "fout": "fout", "fcas": "fcas",
             "xin": "f_xin", "xo": "f_xo"},
    "nmirror": {"vdd": "vdd", "vss": "vss", "ret": "ret", "nin": "fout", "elec": "elec",
                "ncas": "ncas",
                **_mirror_nets("n", {"out": "nout", "dump": "ndump"})},
    "short": {"elec": "elec", "ret": "ret", "vdd": "vdd", "g": "shortg"},
}
PORTS = ["vdd", "vss", "ret", "elec", "pin", "fin", "pcas", "ncas", "fcas"] + \
        [f"pout_b{k}" for k in GROUPS] + [f"pdump_b{k}" for k in GROUPS] + \
        [f"nout{k}" for k in GROUPS] + [f"ndump{k}" for k in GROUPS] + ["shortg"]

# Bottom fingers of each x10 mirror, one a tile, top row first: I the input unit,
# 1..4 the range groups xo1..xo4, D a dummy. Every group's fingers sum to the centre
# in x and in y, so every range's selected set shares the input's centroid; the
# input sits at the centre and at two far corners, so its spread is near the outputs'.
# A ring of dummies is added around each map.
ARRAY_MAP = {
    "XP": ("3 I 3 4 3 4 4 4 2 1 4",
           "4 1 4 3 4 I 2 4 4 3 3",
           "4 2 3 4 4 1 4 3 3 I 4"),
    "XN": ("4 3 I 4 2 1 3 4",
           "D 4 3 4 4 3 4 D",
           "4 3 1 2 4 I 3 4"),
}


# ---- placed devices -------------------------------------------------------------
@dataclass
class Placed:
    name: str                   # instance in the drawing (XP.XMB3.f1, XF.XMB0a, XP.DUM.r1c0, ...)
    kind: str                   # pmosHV / nmosHV
    w: float                    # total width of this instance
    l: float
    ng: int
    x: float                    # Activ lower-left
    y: float
    even: str                   # net of stripes 0, 2, 4 ...
    odd: str                    # net of stripes 1, 3 ...
    gate: str
    gate_side: str              # 'top' or 'bot'
    dummy: bool = False

    @property
    def wf(self) -> float:
        return self.w / self.ng

    @property
    def width(self) -> float:
        return activ_width(self.l, self.ng)

    @property
    def cx(self) -> float:
        return self.x + self.width / 2

    @property
    def cy(self) -> float:
        return self.y + self.wf / 2

    def stripes(self) -> list[tuple[float, str]]:
        p = self.l + POLY_SD
        return [(snap(self.x + i * p + SD_W / 2), self.even if i % 2 == 0 else self.odd)
                for i in range(self.ng + 1)]

    def bar(self) -> tuple[float, float, float, float]:
        """Gate poly bar joining the fingers: x0, y0, x1, y1."""
        x0 = self.x + SD_W + 0.04
        x1 = self.x + self.width - SD_W - 0.04
        if self.gate_side == "bot":
            return (x0, self.y - POLY_EXT - BAR_H, x1, self.y - POLY_EXT)
        top = self.y + self.wf
        return (x0, top + POLY_EXT, x1, top + POLY_EXT + BAR_H)


def activ_width(l: float, ng: int) -> float:
    return snap(ng * (l + POLY_SD) + SD_W)


@dataclass
class Band:
    net: str
    x0: float
    y0: float
    x1: float
    y1: float
    layer: str = "Metal2"

    def box(self):
        return (self.x0, self.y0, self.x1, self.y1)


@dataclass
class Plan:
    devices: list[Placed] = field(default_factory=list)
    bands: list[Band] = field(default_factory=list)        # Metal2
    verticals: list[Band] = field(default_factory=list)    # Metal3
    spines: list[Band] = field(default_factory=list)       # Metal4
    rings: list[tuple[str, tuple[float, float, float, float]]] = field(default_factory=list)
    ring_vias: list[tuple[str, float, float, str]] = field(default_factory=list)  # net x y top
    via1: list[tuple[float, float, float, str]] = field(default_factory=list)    # x y0 y1 net
    rails: dict = field(default_factory=dict)
    arrays: dict = field(default_factory=dict)             # mirror: its rows, top first
    rows: dict = field(default_factory=dict)               # row name: devices
    labels: list[tuple[str, str, tuple]] = field(default_factory=list)          # net, layer, box
    nwell: tuple = ()
    tgo: tuple = ()
    psd_rows: list[tuple] = field(default_factory=list)
    strips: list[tuple[str, tuple[float, float, float, float]]] = field(default_factory=list)
    strip_vias: list[tuple[str, float, float]] = field(default_factory=list)
    via3: list[tuple[float, float]] = field(default_factory=list)              # Metal3 to Metal4 stacks
    bbox: tuple = ()


# ---- Metal2 levels of each row (y from the row's Activ bottom); one net a level,
# several nets on a level only where their x ranges are apart ---------------------
L1, L2, L3, L4, L5, L6 = (0.3, 1.5), (1.9, 3.1), (3.5, 4.7), (5.1, 6.3), (6.7, 7.9), (8.3, 9.7)
END = (0.3, END_W - 0.3)


def _switch_levels(pre: str) -> dict[str, tuple]:
    return {**{f"{pre}_xo{k}": L1 for k in GROUPS}, f"{pre}_xin": L1,
            f"{pre}_xm": L2, f"{pre}_xd": L3, f"{pre}_xmi": L4}


LEVELS = {
    # arrays: the source rail at the far side from the gates
    "PD": {"vdd": END},
    "PA": {"p_xo1": L1, "p_xo2": L2, "p_xo3": L3, "p_xo4": L4, "p_xin": L5, "vdd": L6},
    "ND": {"vss": END},
    "NA": {"vss": L1, "n_xin": L2, "n_xo1": L3, "n_xo2": L4, "n_xo3": L5, "n_xo4": L6},
    # fold bottoms (cross-quad) and cascodes (A B B A)
    "F": {"f_xo": (0.3, 2.3), "f_xin": (2.8, 4.4), "vdd": (4.9, 9.7)},
    "FC": {"f_xin": L1, "f_xo": L2, "fin": L3, "fout": L4},
    # switches and replica next to the array, cascodes and dump beyond them
    "PS1": _switch_levels("p"),
    "NS1": _switch_levels("n"),
    "PS2": {"p_xm": L1, "ret": L1, "p_xmi": L2, "p_xd": L3, "elec": L4, "pin": L5, "vss": L6},
    "NS2": {"n_xm": L1, "n_xmi": L2, "n_xd": L3, "elec": L4, "fout": L5, "vdd": L6},
}


def _levels(row: str) -> dict[str, tuple]:
    return LEVELS.get(row) or LEVELS[row.rstrip("0123456789")]


def _unit(m: Mos, kind_net: dict, name: str, **kw) -> Placed:
    kind = "pmosHV" if m.model.endswith("pmos") else "nmosHV"
    return Placed(name=name, kind=kind, w=m.w, l=m.l, ng=m.ng, x=0.0, y=0.0,
                  even=kind_net[m.s], odd=kind_net[m.d], gate=kind_net[m.g], gate_side="bot", **kw)


def _row(devs: list[Placed], x0: float, gap: float = DEV_GAP) -> float:
    x = x0
    for d in devs:
        d.x = snap(x)
        x = d.x + d.width + gap
    return x - gap


def _shift(devs: list[Placed], dx: float):
    for d in devs:
        d.x = snap(d.x + dx)


def _by(devs, name):
    return next(d for d in devs if d.name == name)


def _span(devs: list[Placed]) -> tuple[float, float]:
    return min(d.x for d in devs), max(d.x + d.width for d in devs)


def mirror_array(blk: dict[str, Mos], nm: dict, pre: str, rail: str) -> list[list[Placed]]:
    """The bottom units of one x10 mirror as single-finger tiles on ARRAY_MAP, every
    tile with its source on the left, and the ring of dummies; rows top first."""
    bottoms = sorted((k for k in blk if re.fullmatch(r"XMB\d+", k)), key=lambda k: int(k[3:]))
    if len(bottoms) != 11:
        raise ValueError(f"{pre}: expected 1 + 10 bottom units, found {len(bottoms)}")
    unit = blk["XMB0"]
    for k in bottoms:
        b = blk[k]
        if (b.w, b.l, b.ng, b.g, b.s) != (unit.w, unit.l, unit.ng, unit.g, unit.s):
            raise ValueError(f"{pre}.{k} differs from XMB0: units must be equal")
    kind = "pmosHV" if unit.model.endswith("pmos") else "nmosHV"
    wf = unit.w / unit.ng

    # fingers still to place, by map label, in the schematic's unit order
    queue: dict[str, list[str]] = {}
    for k in bottoms:
        d = blk[k].d
        label = "I" if d == "xin" else re.fullmatch(r"xo(\d)", d) and d[2:]
        if not label:
            raise ValueError(f"{pre}.{k}: drain {d} is neither xin nor a group node xoK")
        queue.setdefault(label, []).extend([k] * unit.ng)
    grid = [line.split() for line in ARRAY_MAP[pre]]
    if len({len(r) for r in grid}) != 1:
        raise ValueError(f"{pre}: map rows differ in length")
    placed = {lab: sum(r.count(lab) for r in grid) for lab in queue}
    if placed != {lab: len(q) for lab, q in queue.items()}:
        raise ValueError(f"{pre}: map holds {placed}, the schematic "
                         f"{ {lab: len(q) for lab, q in queue.items()} } fingers")

    def dummy(name, w):
        return Placed(f"{pre}.DUM.{name}", kind, w, unit.l, 1, 0, 0, rail, rail, rail, "bot", True)

    cols = len(grid[0]) + 2
    rows = [[dummy(f"t{c}", END_W) for c in range(cols)]]
    count: dict[str, int] = {}
    for r, labels in enumerate(grid):
        row = [dummy(f"r{r}c0", wf)]
        for c, lab in enumerate(labels, 1):
            if lab == "D":
                row.append(dummy(f"r{r}c{c}", wf))
                continue
            name = queue[lab].pop(0)
            i = count[name] = count.get(name, -1) + 1
            m = blk[name]
            row.append(Placed(f"{pre}.{name}.f{i}", kind, wf, unit.l, 1, 0, 0,
                              nm[m.s], nm[m.d], nm[m.g], "bot"))
        row.append(dummy(f"r{r}c{cols - 1}", wf))
        rows.append(row)
    rows.append([dummy(f"b{c}", END_W) for c in range(cols)])
    return rows


def switch_blocks(blk: dict[str, Mos], nm: dict, pre: str):
    """Blocks of the switch row beside the array and of the cascode row beyond it.
    The replica XSI follows the first group's pair, off the array's centre, where
    the rail tap runs."""
    n_out = sum(1 for k in blk if re.fullmatch(r"XMB\d+", k)) - 1
    groups = sorted(int(k[3:]) for k in blk if re.fullmatch(r"XSO\d+", k))
    if groups != list(GROUPS):
        raise ValueError(f"{pre}: output switches for groups {groups}, expected {list(GROUPS)}")
    for k in groups:
        for sw in ("XSO", "XSD"):
            m = blk.get(f"{sw}{k}")
            if m is None or m.d != f"xo{k}":
                raise ValueError(f"{pre}: group {k} has no {sw}{k} with its drain on xo{k}")
    half = n_out // 2
    corder = [f"XMC{k}" for k in range(1, half + 1)] + ["XMC0"] + \
             [f"XMC{k}" for k in range(half + 1, n_out + 1)]
    pnames = [f"{sw}{k}" for k in groups for sw in ("XSO", "XSD")]
    known = set(corder) | set(pnames) | {"XMD", "XSI"} | {f"XMB{k}" for k in range(n_out + 1)}
    missing = sorted(known - set(blk))
    extra = sorted(set(blk) - known)
    if missing or extra:
        raise ValueError(f"{pre}: switch and cascode rows miss {missing}, do not draw {extra}")

    def u(name):
        return _unit(blk[name], nm, f"{pre}.{name}")

    pairs = [[u(f"XSO{k}"), u(f"XSD{k}")] for k in groups]
    first = pairs[:1] + [[u("XSI")]] + pairs[1:]
    second = [[u(k) for k in corder], [u("XMD")]]
    return first, second


def spread(blocks: list[list[Placed]], x0: float, x1: float, inner: float = DEV_GAP) -> list[Placed]:
    """Blocks left to right, centred on x0..x1, spaced evenly up to BLOCK_GAP apart."""
    widths = [_row(b, 0.0, inner) for b in blocks]
    free = (x1 - x0) - sum(widths)
    gap = min(BLOCK_GAP, max(DEV_GAP, free / max(1, len(blocks) - 1)))
    total = sum(widths) + gap * (len(blocks) - 1)
    x = (x0 + x1) / 2 - total / 2
    for b, w in zip(blocks, widths):
        _shift(b, snap(x))
        x = b[-1].x + b[-1].width + gap
    return [d for b in blocks for d in b]


def fold_rows(blk: dict[str, Mos], nm: dict):
    """Each fold device as two halves (w/2, ng/2): the bottoms cross-quad on two
    rows (A B over B A), the cascodes A B B A."""
    halves = {}
    for b0, b1 in (("XMB0", "XMB1"), ("XMC0", "XMC1")):
        a, b = blk[b0], blk[b1]
        if (a.w, a.l, a.ng) != (b.w, b.l, b.ng) or a.ng % 2:
            raise ValueError("fold pair must be equal with an even ng for its halves")
        for m in (a, b):
            for suf in "ab":
                p = _unit(m, nm, f"XF.{m.name}{suf}")
                p.w, p.ng = m.w / 2, m.ng // 2
                halves[p.name[3:]] = p
    h = halves
    return ([h["XMB0a"], h["XMB1a"]], [h["XMB1b"], h["XMB0b"]],
            [h["XMC0a"], h["XMC1a"], h["XMC1b"], h["XMC0b"]])


def plan(ip: Path = ROOT / "ip") -> Plan:
    c = read_core(ip)
    P = Plan()
    pa = mirror_array(c["pmirror"], NETMAP["pmirror"], "XP", "vdd")
    na = mirror_array(c["nmirror"], NETMAP["nmirror"], "XN", "vss")
    ps1_blocks, ps2_blocks = switch_blocks(c["pmirror"], NETMAP["pmirror"], "XP")
    ns1_blocks, ns2_blocks = switch_blocks(c["nmirror"], NETMAP["nmirror"], "XN")
    f1, f2, fc = fold_rows(c["fold"], NETMAP["fold"])
    sw = _unit(c["short"]["XMS"], NETMAP["short"], "XS.XMS")

    # ---- x ----
    for row in pa:
        _row(row, 0.0)
    pa_x0, pa_x1 = _span(pa[1])
    _row(f1, pa_x1 + GROUP_GAP)
    _row(f2, pa_x1 + GROUP_GAP)
    xc_f = (f1[0].x + f1[0].width + f1[1].x) / 2
    _row(fc, 0.0)
    _shift(fc, xc_f - (fc[1].x + fc[1].width + fc[2].x) / 2)
    ps1 = spread(ps1_blocks, pa_x0, pa_x1, SWITCH_GAP)
    ps2 = [d for b in ps2_blocks for d in b] + [sw]
    _row(ps2, pa_x0)
    p_x0 = min(d.x for d in pa[1] + ps1 + ps2)
    p_x1 = max(d.x + d.width for d in f1 + fc + ps1 + ps2)

    for row in na:
        _row(row, 0.0)
    na_w = _span(na[1])[1]
    for row in na:
        _shift(row, (p_x0 + p_x1) / 2 - na_w / 2)
    na_x0, na_x1 = _span(na[1])
    ns1 = spread(ns1_blocks, na_x0, na_x1, SWITCH_GAP)
    ns2 = spread(ns2_blocks, na_x0, na_x1)

    # ---- y (Activ bottoms), top to bottom ----
    rows: dict[str, list[Placed]] = {}
    ys: dict[str, float] = {}
    y_ring_pt = 0.0
    top = y_ring_pt - RING_GAP
    p_rows = [("PD0", pa[0])] + [(f"PA{r}", pa[r]) for r in (1, 2, 3)] + \
             [("PD4", pa[4]), ("PS1", ps1), ("PS2", ps2)]
    strip_y: dict[str, float] = {}
    for name, devs in p_rows:
        h = max(d.wf for d in devs)
        ys[name] = snap(top - h)
        rows[name] = devs
        top = ys[name] - ROW_GAP
        if name in STRIPS:
            strip_y[name] = snap(ys[name] - POLY_EXT - BAR_H - RING_GAP - RING_W)
            top = ys[name] - STRIP_GAP
    for name, devs, beside in (("F1", f1, "PA1"), ("F2", f2, "PA2"), ("FC", fc, "PA3")):
        ys[name] = ys[beside]
        rows[name] = devs
    y_ring_pb = ys["PS2"] - POLY_EXT - BAR_H - RING_GAP - RING_W
    y_ring_nt = y_ring_pb - REGION_GAP - RING_W
    top = y_ring_nt - RING_GAP - POLY_EXT - BAR_H
    n_rows = [("NS2", ns2), ("NS1", ns1), ("ND0", na[0])] + \
             [(f"NA{r}", na[r]) for r in (1, 2, 3)] + [("ND4", na[4])]
    for name, devs in n_rows:
        h = max(d.wf for d in devs)
        ys[name] = snap(top - h)
        rows[name] = devs
        top = ys[name] - ROW_GAP
        if name in STRIPS:
            strip_y[name] = snap(ys[name] - RING_GAP - RING_W)
            top = ys[name] - STRIP_GAP
    y_ring_nb = ys["ND4"] - RING_GAP - RING_W
    for r, devs in rows.items():
        for d in devs:
            d.y = snap(ys[r])
            d.gate_side = "bot" if r[0] in "PF" else "top"
        P.devices += devs
    P.rows = rows
    P.arrays = {"XP": pa, "XN": na}

    # ---- Metal2 bands across the bodies ----
    for r, devs in rows.items():
        lv_row = _levels(r)
        spans: dict[str, list[float]] = {}
        for d in devs:
            for x, net in d.stripes():
                if net not in lv_row:
                    raise ValueError(f"{d.name}: net {net} has no level in row {r}")
                lv = lv_row[net]
                if ys[r] + lv[1] > d.y + d.wf:
                    raise ValueError(f"{d.name}: level of {net} above its fingers")
                spans.setdefault(net, []).append(x)
                P.via1.append((x, snap(ys[r] + lv[0]), snap(ys[r] + lv[1]), net))
        for net, xs in spans.items():
            b = Band(net, snap(min(xs) - 0.3), snap(ys[r] + lv_row[net][0]),
                     snap(max(xs) + 0.3), snap(ys[r] + lv_row[net][1]))
            b.row = r
            P.bands.append(b)

    # ---- gate segments (Metal2, beside each row): one a run of equal gate nets ----
    gsegs = []
    for r, devs in rows.items():
        last = None
        for d in sorted(devs, key=lambda d: d.x):
            b = d.bar()
            yc = (b[1] + b[3]) / 2
            if last is not None and last.net == d.gate and d.x - last.x1 < 8.0:
                last.x1 = snap(b[2])
                continue
            last = Band(d.gate, snap(b[0]), snap(yc - 0.25), snap(b[2]), snap(yc + 0.25))
            last.row = r
            gsegs.append(last)
    P.bands += gsegs

    # ---- rings ----
    def ring(net, x0, y0, x1, y1):
        P.rings.append((net, (snap(x0), snap(y0), snap(x1), snap(y1))))

    p_devs = [d for r in rows if r[0] in "PF" for d in rows[r]]
    n_devs = [d for r in rows if r[0] == "N" for d in rows[r]]
    # strips reach past the arrays' side wires, where they are joined
    reach = 0.75 + 0.6
    strip_x = {"P": (min(_span(p_devs)[0], pa_x0 - reach), max(_span(p_devs)[1], pa_x1 + reach)),
               "N": (min(_span(n_devs)[0], na_x0 - reach), max(_span(n_devs)[1], na_x1 + reach))}
    for r, y in strip_y.items():
        x0, x1 = strip_x[r[0]]
        P.strips.append(("vdd" if r[0] == "P" else "vss", (snap(x0), y, snap(x1), snap(y + RING_W))))
    px0 = min(_span(p_devs)[0] - RING_GAP, strip_x["P"][0] - 0.6) - RING_W
    px1 = max(_span(p_devs)[1] + RING_GAP, strip_x["P"][1] + 0.6) + RING_W
    nx0 = min(_span(n_devs)[0] - RING_GAP, strip_x["N"][0] - 0.6) - RING_W
    nx1 = max(_span(n_devs)[1] + RING_GAP, strip_x["N"][1] + 0.6) + RING_W
    ring("vdd", px0, y_ring_pb, px1, y_ring_pt + RING_W)
    ring("vss", nx0, y_ring_nb, nx1, y_ring_nt + RING_W)
    P.nwell = (snap(px0 - NW_ENC), snap(y_ring_pb - NW_ENC), snap(px1 + NW_ENC),
               snap(y_ring_pt + RING_W + NW_ENC))
    for r, devs in rows.items():
        if r[0] in "PF":
            x0, x1 = _span(devs)
            P.psd_rows.append((snap(x0 - 0.18), snap(ys[r] - 0.4), snap(x1 + 0.18),
                               snap(ys[r] + max(d.wf for d in devs) + 0.4)))

    # ---- spines (Metal4) over the outer ring sides ----
    x0, x1 = min(px0, nx0), max(px1, nx1)
    vdd_sp = Band("vdd", snap(x0), snap(y_ring_pt), snap(x1), snap(y_ring_pt + SPINE_H), "Metal4")
    vss_sp = Band("vss", snap(x0), snap(y_ring_nb + RING_W - SPINE_H), snap(x1),
                  snap(y_ring_nb + RING_W), "Metal4")
    P.spines += [vdd_sp, vss_sp]
    ox0, oy0, ox1, oy1 = snap(x0 - 1), snap(vss_sp.y0 - 1), snap(x1 + 1), snap(vdd_sp.y1 + 1)

    # ---- Metal3 verticals ----
    def band_of(net, row, x=None, must=True):
        lv = _levels(row)[net] if net in _levels(row) else None
        cands = [b for b in P.bands if b.net == net and getattr(b, "row", None) == row
                 and lv is not None and abs(b.y0 - snap(ys[row] + lv[0])) < 1e-6]
        if x is not None:
            cands.sort(key=lambda b: 0 if b.x0 <= x <= b.x1 else min(abs(b.x0 - x), abs(b.x1 - x)))
        if not cands:
            if must:
                raise ValueError(f"no band of {net} in {row}")
            return None
        return cands[0]

    def gseg(net, row, x):
        c2 = [b for b in gsegs if b.net == net and b.row == row]
        c2.sort(key=lambda b: 0 if b.x0 <= x <= b.x1 else min(abs(b.x0 - x), abs(b.x1 - x)))
        if not c2:
            raise ValueError(f"no gate segment of {net} in {row}")
        return c2[0]

    def vert(net, x, targets, w=M3_W, y_extra=()):
        """Metal3 at x joining the given Metal2 bands (extended to reach x)."""
        ys_ = list(y_extra)
        for b in targets:
            b.x0 = snap(min(b.x0, x - w / 2))
            b.x1 = snap(max(b.x1, x + w / 2))
            ys_ += [b.y0, b.y1]
        v = Band(net, snap(x - w / 2), snap(min(ys_)), snap(x + w / 2), snap(max(ys_)), "Metal3")
        v.targets = targets
        P.verticals.append(v)
        return v

    def free_x(lo, hi, y0, y1, w=M3_W, step=0.25):
        """An x in lo..hi, nearest its middle, where a Metal3 wire of width w from y0
        to y1 keeps M3_SPACE from every other vertical it would run beside."""
        if hi < lo:
            lo = hi = (lo + hi) / 2
        n = int((hi - lo) / step) + 1
        for x in sorted((lo + i * step for i in range(n)), key=lambda x: abs(x - (lo + hi) / 2)):
            if not any(v.x0 - M3_SPACE < x + w / 2 and x - w / 2 < v.x1 + M3_SPACE
                       and v.y0 < y1 and y0 < v.y1 for v in P.verticals):
                return snap(x)
        raise ValueError(f"no room for a Metal3 wire in x {lo:.2f}..{hi:.2f}, y {y0:.2f}..{y1:.2f}")

    def route(net, targets, lo, hi, w=M3_W, y_extra=()):
        targets = [t for t in targets if t is not None]
        yy = [b.y0 for b in targets] + [b.y1 for b in targets] + list(y_extra)
        return vert(net, free_x(lo, hi, min(yy), max(yy), w), targets, w, y_extra)

    def inside(b, w=M3_W):
        """lo, hi for a wire of width w kept on band b."""
        if b.x1 - b.x0 >= w + 0.6:
            return b.x0 + w / 2 + 0.3, b.x1 - w / 2 - 0.3
        return (b.x0 + b.x1) / 2, (b.x0 + b.x1) / 2

    def near(b, within, reach=15.0):
        """lo, hi about band b's middle, inside the band (segment) `within`."""
        xm = (b.x0 + b.x1) / 2
        return max(xm - reach, within.x0 + 0.8), min(xm + reach, within.x1 - 0.8)

    # supply taps: each array's rail bands at its centre, straight to the spine
    xc_p = (pa_x0 + pa_x1) / 2
    xc_n = (na_x0 + na_x1) / 2
    tp = vert("vdd", xc_p, [band_of("vdd", r) for r in ("PD0", "PA1", "PA2", "PA3", "PD4")] +
              [gseg("vdd", r, xc_p) for r in ("PD0", "PD4")], M3_RAIL_W, y_extra=(vdd_sp.y1,))
    tf = vert("vdd", xc_f, [band_of("vdd", "F1"), band_of("vdd", "F2")], M3_RAIL_W,
              y_extra=(vdd_sp.y1,))
    tn = vert("vss", xc_n, [band_of("vss", r) for r in ("ND0", "NA1", "NA2", "NA3", "ND4")] +
              [gseg("vss", r, xc_n) for r in ("ND0", "ND4")], M3_RAIL_W, y_extra=(vss_sp.y0,))
    for v, sp in ((tp, vdd_sp), (tf, vdd_sp), (tn, vss_sp)):
        v.spine = sp

    # array drains to their switches (the switch row's level is shared, so the
    # wire stays on the switches' band)
    for pre, arows, srow in (("p", ("PA1", "PA2", "PA3"), "PS1"), ("n", ("NA1", "NA2", "NA3"), "NS1")):
        for net in [f"{pre}_xin"] + [f"{pre}_xo{k}" for k in GROUPS]:
            sb = band_of(net, srow)
            route(net, [band_of(net, r, must=False) for r in arows] + [sb], *inside(sb))

    # gate lines: pin from XMC0's drain up to the PMOS array, fin between the fold's rows
    pin_b = band_of("pin", "PS2")
    route("pin", [gseg("pin", r, xc_p) for r in ("PA1", "PA2", "PA3")] + [pin_b],
          *near(pin_b, gseg("pin", "PA1", xc_p)))

    # switch lines: a Metal3 stub from each gate segment onto a Metal4 track over the
    # cascode row, out to the nearer side of the cell
    edge_pins = []
    for srow, crow in (("PS1", "PS2"), ("NS1", "NS2")):
        lines = sorted((gseg(d.gate, srow, d.cx) for d in rows[srow]
                        if re.fullmatch(r"XS[OD]\d+", d.name.split(".")[-1])), key=lambda g: g.x0)
        half = len(lines) // 2
        for i, g in enumerate(lines):
            track = i if i < half else len(lines) - 1 - i
            ty0 = snap(ys[crow] + 1.0 + 2.0 * track)
            v = route(g.net, [g], g.x0 + 0.5, g.x1 - 0.5, y_extra=(ty0, ty0 + 1.0))
            xv = (v.x0 + v.x1) / 2
            if i < half:
                t = Band(g.net, ox0, ty0, snap(xv + 0.5), snap(ty0 + 1.0), "Metal4")
                pin = Band(g.net, ox0, ty0, snap(ox0 + 1.0), snap(ty0 + 1.0), "Metal3")
            else:
                t = Band(g.net, snap(xv - 0.5), ty0, ox1, snap(ty0 + 1.0), "Metal4")
                pin = Band(g.net, snap(ox1 - 1.0), ty0, ox1, snap(ty0 + 1.0), "Metal3")
            pin.targets = []
            P.spines.append(t)
            P.verticals.append(pin)
            P.via3 += [(xv, ty0 + 0.5), ((pin.x0 + pin.x1) / 2, ty0 + 0.5)]
            edge_pins.append(pin)

    # switch rows: sources of the switches to the cascodes and the dump
    for pre, r1, r2 in (("p", "PS1", "PS2"), ("n", "NS1", "NS2")):
        for net in (f"{pre}_xm", f"{pre}_xd", f"{pre}_xmi"):
            b1, b2 = band_of(net, r1), band_of(net, r2)
            lo, hi = max(b1.x0, b2.x0), min(b1.x1, b2.x1)
            if hi - lo < M3_W + 0.6:
                if _levels(r2)[net] == L1:      # shared level in the cascode row: stay on it
                    lo, hi = inside(b2)
                else:
                    lo, hi = min(b1.x0, b2.x0) + 0.5, max(b1.x1, b2.x1) - 0.5
            else:
                lo, hi = lo + M3_W / 2 + 0.3, hi - M3_W / 2 - 0.3
            route(net, [b1, b2], lo, hi)

    # fout and ret between the regions: fout from the fold across to the NMOS input,
    # ret from the short switch to both replicas' gates
    y_mid = (y_ring_pb + y_ring_nt + RING_W) / 2
    fo = band_of("fout", "FC")
    nfo = band_of("fout", "NS2")
    fout_h = Band("fout", snap(min(fo.x0, nfo.x0)), snap(y_mid + 1.0),
                  snap(max(fo.x1, nfo.x1)), snap(y_mid + 2.0))
    XSIp, XSIn = _by(ps1, "XP.XSI"), _by(ns1, "XN.XSI")
    ret_h = Band("ret", ox0, snap(y_mid - 0.5),
                 snap(max(XSIp.x + XSIp.width, XSIn.x + XSIn.width, sw.x + sw.width)),
                 snap(y_mid + 0.5))
    elec_h = Band("elec", snap(ox1 - 1.0), snap(y_mid - 2.0), ox1, snap(y_mid - 1.0))
    P.bands += [fout_h, ret_h, elec_h]
    route("fout", [fo, fout_h], *inside(fo))
    # fold
    fx0, fx1 = _span(f1)
    route("f_xin", [band_of("f_xin", r) for r in ("F1", "F2", "FC")], fx0 + 1.0, fx1 - 1.0)
    route("f_xo", [band_of("f_xo", r) for r in ("F1", "F2", "FC")], fx0 + 1.0, fx1 - 1.0)
    route("fin", [gseg("fin", "F1", xc_f), gseg("fin", "F2", xc_f), band_of("fin", "FC")],
          fx0 + 1.0, fx1 - 1.0)


    route("fout", [fout_h, nfo] + [gseg("fout", r, xc_n) for r in ("NA1", "NA2", "NA3")],
          *near(nfo, gseg("fout", "NA1", xc_n)))

    # always-on replicas' gates and the short switch's source on ret
    for row, dev in (("PS1", XSIp), ("NS1", XSIn)):
        g = gseg("ret", row, dev.cx)
        route("ret", [g, ret_h], g.x0 + 0.5, g.x1 - 0.5)
    rs = band_of("ret", "PS2")
    route("ret", [rs, ret_h], *inside(rs))

    # the dumps' drains to the opposite rail's guard ring across the gap between the
    # regions, so their current never runs in the units' source rails
    bp = band_of("vss", "PS2")
    v = route("vss", [bp], *inside(bp), y_extra=(y_ring_nt, y_ring_nt + RING_W))
    P.ring_vias.append(("vss", (v.x0 + v.x1) / 2, snap(y_ring_nt + RING_W / 2), "Metal3"))
    bn = band_of("vdd", "NS2")
    v = route("vdd", [bn], *inside(bn), y_extra=(y_ring_pb, y_ring_pb + RING_W))
    P.ring_vias.append(("vdd", (v.x0 + v.x1) / 2, snap(y_ring_pb + RING_W / 2), "Metal3"))

    # elec: the PMOS cascodes and short switch, the NMOS cascodes
    pe, ne = band_of("elec", "PS2"), band_of("elec", "NS2")
    lo, hi = max(pe.x0, ne.x0) + 1.0, min(pe.x1, ne.x1) - 1.0
    if lo > hi:
        raise ValueError("the elec bands of PS2 and NS2 do not overlap in x")
    route("elec", [pe, ne, elec_h], lo, hi, w=2.0)

    # the edge dummies' gates and the well-tap strips: a rail wire down each side of
    # the array, just outside it
    for rail, arows in (("vdd", pa), ("vss", na)):
        names = [r for r in rows if rows[r] in arows[1:-1]]
        taps = [b for net, b in P.strips if net == rail]
        for side in (0, -1):
            end = [row[side] for row in arows[1:-1]]
            x = end[0].x - 0.75 if side == 0 else end[0].x + end[0].width + 0.75
            route(rail, [gseg(rail, r, d.cx) for r, d in zip(names, end)] +
                  [band_of(rail, r) for r in names], x, x,
                  y_extra=[b[1] for b in taps] + [b[3] for b in taps])
            P.strip_vias += [(rail, snap(x), snap((b[1] + b[3]) / 2)) for b in taps]

    # ring to spine via stacks (Metal1 to Metal4) every ~20 um, away from the taps
    for net, sp, yr in (("vdd", vdd_sp, y_ring_pt), ("vss", vss_sp, y_ring_nb)):
        rx0, rx1 = (px0, px1) if net == "vdd" else (nx0, nx1)
        n = max(2, int((rx1 - rx0) / 20))
        for i in range(n + 1):
            x = snap(rx0 + 1.0 + i * (rx1 - rx0 - 2.0) / n)
            if any(v.x0 - 1.5 < x < v.x1 + 1.5 and v.y0 < yr + RING_W and yr < v.y1
                   for v in P.verticals):
                continue
            P.ring_vias.append((net, x, snap(yr + RING_W / 2), "Metal4"))

    # ---- labels ----
    def lab(net, layer, b):
        P.labels.append((net, layer, b.box() if isinstance(b, Band) else b))

    def out(v, side):
        """Stretch vertical v to the outline and return its piece there."""
        if side == "top":
            v.y1 = oy1
            return (v.x0, snap(oy1 - 1.5), v.x1, oy1)
        v.y0 = oy0
        return (v.x0, oy0, v.x1, snap(oy0 + 1.5))

    def side(b, where):
        """Stretch Metal2 segment b to the outline and return its piece there."""
        if where == "left":
            b.x0 = ox0
            return (ox0, b.y0, snap(ox0 + 1.5), b.y1)
        b.x1 = ox1
        return (snap(ox1 - 1.5), b.y0, ox1, b.y1)

    pin_v = next(v for v in P.verticals if v.net == "pin")
    fin_v = next(v for v in P.verticals if v.net == "fin")
    lab("vdd", "Metal3", out(tp, "top"))
    lab("vss", "Metal3", out(tn, "bottom"))
    lab("pin", "Metal3", out(pin_v, "top"))
    lab("fin", "Metal3", out(fin_v, "top"))
    lab("ret", "Metal2", (ox0, ret_h.y0, snap(ox0 + 1.5), ret_h.y1))
    lab("elec", "Metal2", (snap(ox1 - 1.5), elec_h.y0, ox1, elec_h.y1))
    lab("pcas", "Metal2", side(gseg("pcas", "PS2", xc_p), "left"))
    lab("ncas", "Metal2", side(gseg("ncas", "NS2", xc_n), "left"))
    lab("shortg", "Metal2", side(gseg("shortg", "PS2", sw.cx), "right"))
    lab("fcas", "Metal2", side(gseg("fcas", "FC", xc_f), "right"))
    for pin in edge_pins:
        lab(pin.net, "Metal3", pin)

    # ---- source rails: each mirror's tap, its rail bands and their devices ----
    P.rails = {"P": (tp, [(band_of("vdd", r), rows[r]) for r in ("PA1", "PA2", "PA3")], "vdd"),
               "N": (tn, [(band_of("vss", r), rows[r]) for r in ("NA1", "NA2", "NA3")], "vss"),
               "F": (tf, [(band_of("vdd", r), rows[r]) for r in ("F1", "F2")], "vdd")}
    P.bbox = (ox0, oy0, ox1, oy1)
    P.tgo = P.bbox
    return P


def via_rows(h: float) -> int:
    """Via cuts that fit across a band of height h (0.05 end enclosure)."""
    return max(1, int(math.floor((h + 0.22 - 0.1) / VIA_PITCH + 1e-9)))


def kit_resistances(pdk_root: str | None = None) -> dict[str, float]:
    """Sheet resistance (ohm/sq) of Metal2 and Metal3 and the resistance of one Via1,
    Via2 and Via3 cut (ohm) from the kit's ITF file; a missing value is an error."""
    import os
    root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    p = Path(root) / ITF
    t = p.read_text()
    out = {}
    for key, pat in (("Metal2", r"CONDUCTOR\s+Metal2\s*\{[^}]*RPSQ=([0-9.]+)"),
                     ("Metal3", r"CONDUCTOR\s+Metal3\s*\{[^}]*RPSQ=([0-9.]+)"),
                     ("Via1", r"VIA\s+Via1\s*\{[^}]*RPV=([0-9.]+)"),
                     ("Via2", r"VIA\s+Via2\s*\{[^}]*RPV=([0-9.]+)"),
                     ("Via3", r"VIA\s+Via3\s*\{[^}]*RPV=([0-9.]+)")):
        m = re.search(pat, t)
        if not m:
            raise ValueError(f"{p}: {key} resistance not found")
        out[key] = float(m.group(1))
    return out


def _fed_line(x0: float, r_per_um: float, loads: dict[float, float]) -> dict[float, float]:
    """Voltage drop from x0 along a line of r_per_um to each load at x (current
    loads[x]); every segment carries the current of every load beyond it."""
    out = {}
    for side in (-1, 1):
        xs = sorted((x for x in loads if (x - x0) * side > 0 or (x == x0 and side > 0)),
                    key=lambda x: abs(x - x0))
        beyond = sum(loads[x] for x in xs)
        pos, v = x0, 0.0
        for x in xs:
            v += r_per_um * abs(x - pos) * beyond
            out[x] = v
            beyond -= loads[x]
            pos = x
    return out


def rail_drops(tap: Band, rows: list[tuple[Band, list[Placed]]], rail: str,
               k: dict[str, float]) -> dict[str, list[float]]:
    """Source-rail drop at each active finger (ohm, volts per ampere of finger
    current with every finger at that current), by device name.

    The tap is a Metal3 wire from its spine along the rows, meeting each row's rail
    band with a Via2 stack; each band runs from the tap to its source stripes, each
    stripe with its own Via1 cuts. Both are ladders."""
    w3 = tap.x1 - tap.x0
    xt = (tap.x0 + tap.x1) / 2
    sp = tap.spine
    ov = min(tap.y1, sp.y1) - max(tap.y0, sp.y0)
    y_sp = (min(tap.y1, sp.y1) + max(tap.y0, sp.y0)) / 2
    r_v3 = k["Via3"] / (via_rows(w3) * via_rows(ov))

    # each row's source stripes and the fingers they feed
    feeds = []
    for band, devs in rows:
        w2 = band.y1 - band.y0
        load: dict[float, float] = {}
        fingers: list[tuple[str, float]] = []
        for d in devs:
            if d.dummy:
                continue
            st = d.stripes()
            for j in range(d.ng):
                src = [x for x, net in (st[j], st[j + 1]) if net == rail]
                if len(src) != 1:
                    raise ValueError(f"{d.name}: finger {j} has {len(src)} source stripes on {rail}")
                load[src[0]] = load.get(src[0], 0.0) + 1.0
                fingers.append((d.name, src[0]))
        feeds.append((band, w2, load, fingers))

    # tap: from the spine to each band, in order of distance
    yb = {id(b): (b.y0 + b.y1) / 2 for b, *_ in feeds}
    tap_loads = {yb[id(b)]: sum(load.values()) for b, _, load, _ in feeds}
    along = _fed_line(y_sp, k["Metal3"] / w3, tap_loads)
    total = sum(tap_loads.values())

    out: dict[str, list[float]] = {}
    for band, w2, load, fingers in feeds:
        r_v2 = k["Via2"] / (via_rows(w3) * via_rows(w2))
        v_join = total * r_v3 + along[yb[id(band)]] + sum(load.values()) * r_v2
        line = _fed_line(xt, k["Metal2"] / w2, load)
        r_v1 = k["Via1"] / via_rows(w2)
        for name, x in fingers:
            out.setdefault(name, []).append(v_join + line[x] + load[x] * r_v1)
    return out


def rail_resistances(P: Plan | None = None, k: dict[str, float] | None = None) -> dict[str, float]:
    """Ohm from each mirror's supply to each unit's source, as one resistor a unit:
    the mean drop over the unit's fingers at full scale over the unit's current."""
    P = P or plan()
    k = k or kit_resistances()
    out: dict[str, float] = {}
    for key, (tap, rows, rail) in P.rails.items():
        per: dict[str, list[float]] = {}
        for name, drops in rail_drops(tap, rows, rail, k).items():
            base = name.split(".")[1]
            if key == "F":
                base = base[:-1]                  # XMB0a, XMB0b -> XMB0
            per.setdefault(base, []).extend(drops)
        for base, drops in per.items():
            unit = int(re.search(r"(\d+)$", base).group(1))
            out[f"rs_{key.lower()}{unit}"] = sum(drops) / len(drops) / len(drops)
    order = [f"rs_p{i}" for i in range(11)] + [f"rs_n{i}" for i in range(11)] + ["rs_f0", "rs_f1"]
    return {name: out[name] for name in order}


INC_HEAD = "* written by `make layout` (klayout -zz -r layout/logab_core.py); do not edit"


def rails_include(res: dict[str, float]) -> str:
    lines = [INC_HEAD,
             "* source-rail resistance (ohm) from each mirror's supply to each unit's source:",
             "* the mean ladder drop over the unit's fingers at full scale over the unit's",
             "* current (Metal3 tap, Metal2 rail bands, vias; layout/core_plan.py)"]
    lines += [f".param {name}={v:.4f}" for name, v in res.items()]
    return "\n".join(lines) + "\n"


def area(P: Plan) -> tuple[float, float]:
    x0, y0, x1, y1 = P.bbox
    return x1 - x0, y1 - y0


def conflicts(P: Plan, space: float = 0.3) -> list[str]:
    """Same-layer shapes of different nets closer than `space`."""
    out = []
    for layer, shapes in (("Metal2", P.bands), ("Metal3", P.verticals), ("Metal4", P.spines)):
        for i, a in enumerate(shapes):
            for b in shapes[i + 1:]:
                if a.net == b.net:
                    continue
                if a.x0 - space < b.x1 and b.x0 - space < a.x1 and a.y0 - space < b.y1 and b.y0 - space < a.y1:
                    out.append(f"{layer}: {a.net} {a.box()} against {b.net} {b.box()}")
    return out


if __name__ == "__main__":
    P = plan()
    for c in conflicts(P):
        print("conflict", c)
    w, h = area(P)
    print(f"area = {w:.1f} x {h:.1f} um = {w * h:.0f} um2")
    for name, v in rail_resistances(P).items():
        print(name, round(v, 4))
