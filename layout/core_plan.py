"""Floor plan of logab_core, in plain Python (no KLayout).

The KLayout script ``layout/logab_core.py`` draws what this module plans; the
pytest ``tests/test_layout_rails.py`` checks the committed rail include against
``rail_resistances()`` without KLayout.

Device sizes come from the X lines of ip/logab_pmirror.sp, logab_fold.sp,
logab_nmirror.sp and logab_short.sp, so the drawing follows the schematic.
Units are um. Every PCell is placed with its Activ's lower-left corner at its
origin; its fingers are vertical, its source/drain Metal1 stripes are vertical
and 0.16 um wide at x = i*(l + 0.38) + 0.15 (i = 0..ng), its Activ is
ng*(l + 0.38) + 0.3 wide and w/ng tall (the script checks this against the
PCell it gets).

Routing, one direction a layer: Metal1 the devices' stripes, Metal2 horizontal
bands across the device bodies (one y level per net in a row) and the gate
segments beside each row, Metal3 vertical wires between rows, Metal4 the two
supply spines. A net's band gets Via1 only on that net's stripes.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GRID = 0.005                    # um, the kit's manufacturing grid

# Sheet and via resistances are read from the kit (libs.tech/parasitics/itf/
# sg13g2_typ.itf, RPSQ and RPV: Metal2 0.088 ohm/sq, Via1 9 ohm a cut).
ITF = "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"

# ---- the kit's PCell geometry (checked by the KLayout script) ------------------
SD_W = 0.30                     # Activ at each source/drain stripe (Cnt 0.16 + 2 x 0.07)
POLY_SD = 0.38                  # finger pitch less L
POLY_EXT = 0.18                 # gate poly past Activ (Gat.c)
BAR_H = 0.50                    # gate poly bar joining the fingers, beside the Activ
VIA_PITCH = 0.41                # Via1/Via2: 0.19 cut, 0.22 space
CONT_PITCH = 0.34

DEV_GAP = 1.0                   # Activ to Activ inside a row
GROUP_GAP = 6.0                 # between the x10 group and the fold in row P1
ROW_GAP = 3.0                   # Activ to Activ across a gate channel
RING_GAP = 1.5                  # device Activ (or gate bar) to guard-ring Activ
REGION_GAP = 4.5                # ntap ring Activ to ptap ring Activ
RING_W = 1.0                    # ntap1/ptap1 width (NBL.a wants 1 um for the ntap1)
SPINE_H = 3.0                   # Metal4 supply spines over the outer ring sides
M3_W = 1.0                      # signal verticals
M3_RAIL_W = 2.0                 # rail taps
NW_ENC = 0.8                    # NWell past the ntap ring's Activ (NW.e1: 0.62 inside ThickGateOx)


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


# net of the core for each subcircuit's local net (logab_core.sp's X lines)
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


# ---- placed devices -------------------------------------------------------------
@dataclass
class Placed:
    name: str                   # instance name in the drawing (XP.XMB1, XF.XMB0a, ...)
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
    via1: list[tuple[float, float, float, float]] = field(default_factory=list)  # stripe via stacks: x, y0, y1, net
    rails: dict = field(default_factory=dict)
    labels: list[tuple[str, str, tuple]] = field(default_factory=list)          # net, layer, box
    nwell: tuple = ()
    tgo: tuple = ()
    psd_rows: list[tuple] = field(default_factory=list)
    bbox: tuple = ()


# ---- body levels of each row (y from the row's Activ bottom; one net a level,
# several nets on a level only where their x ranges are apart) ------------------
# six levels in a 10 um cascode row
L1, L2, L3, L4, L5, L6 = (0.3, 1.5), (1.9, 3.1), (3.5, 4.7), (5.1, 6.3), (6.7, 7.9), (8.3, 9.7)
LEVELS = {
    # PMOS x10 units and fold bottoms; gates below; the source rail on top, tapped upward
    "P1": {**{f"p_xo{k}": (0.3, 2.3) for k in GROUPS}, "f_xo": (0.3, 2.3),
           "p_xin": (2.8, 4.4), "f_xin": (2.8, 4.4), "vdd": (4.9, 9.7)},
    # PMOS switches, cascodes, dump, short switch and fold cascodes. The switch nodes
    # xm and xd run the whole row, because the range groups' switches sit under their
    # groups on both sides of the cascodes.
    "P2": {"p_xm": L1, "ret": L1, "f_xin": L1, "p_xmi": L2, "f_xo": L2,
           "p_xin": L3, **{f"p_xo{k}": L3 for k in GROUPS}, "p_xd": L4,
           "pin": L5, "fin": L5, "vss": L5, "elec": L6, "fout": L6},
    # NMOS switches, cascodes and dump; gates above (the switches' and XSI's below)
    "N2": {**{f"n_xo{k}": L1 for k in GROUPS}, "n_xin": L1, "n_xmi": L2, "n_xm": L3,
           "n_xd": L4, "fout": L5, "vdd": L5, "elec": L6},
    # NMOS x10 units; gates above; the source rail at the bottom, tapped downward
    "N1": {"vss": (0.3, 5.1), "n_xin": (5.6, 7.2), **{f"n_xo{k}": (7.7, 9.7) for k in GROUPS}},
}
GATE_SIDE = {"P1": "bot", "P2": "bot", "N2": "top", "N1": "top"}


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


@dataclass
class MirrorRows:
    bottom: list[Placed]
    cascodes: list[Placed]                  # XMC1..5, XSI, XMC0, XMC6..10
    pairs: dict[int, list[Placed]]          # range group k: XSOk, XSDk
    dump: Placed                            # XMD
    units: dict[int, list[str]]             # range group k: its bottom units


def mirror_rows(blk: dict[str, Mos], nm: dict, pre: str, rail: str) -> MirrorRows:
    """Bottom row (dummy, units 1..5, input, units 6..10, dummy), the cascode block
    centred on the input, each range group's switch pair and the dump cascode."""
    n_out = sum(1 for k in blk if re.fullmatch(r"XMB\d+", k)) - 1
    if n_out != 10:
        raise ValueError(f"{pre}: expected 1 + 10 bottom units, found 1 + {n_out}")
    unit = blk["XMB1"]
    for k in range(1, 11):
        b = blk[f"XMB{k}"]
        if (b.w, b.l, b.ng) != (blk["XMB0"].w, blk["XMB0"].l, blk["XMB0"].ng):
            raise ValueError(f"{pre}.XMB{k} differs from XMB0: units must be equal")
    half = n_out // 2
    order = [f"XMB{k}" for k in range(1, half + 1)] + ["XMB0"] + \
            [f"XMB{k}" for k in range(half + 1, n_out + 1)]
    bottom = [Placed(f"{pre}.DUM_L", "x", unit.w, unit.l, unit.ng, 0, 0, rail, rail, rail, "bot", True)]
    bottom += [_unit(blk[k], nm, f"{pre}.{k}") for k in order]
    bottom += [Placed(f"{pre}.DUM_R", "x", unit.w, unit.l, unit.ng, 0, 0, rail, rail, rail, "bot", True)]
    kind = "pmosHV" if unit.model.endswith("pmos") else "nmosHV"
    for d in bottom:
        d.kind = kind

    # range groups: the output units on each xo node, in the row's order
    units: dict[int, list[str]] = {}
    for name in order:
        if name == "XMB0":
            continue
        if blk[name].d == "xin":
            continue                    # drawn on the input line, as the schematic has it
        m = re.fullmatch(r"xo(\d+)", blk[name].d)
        if not m:
            raise ValueError(f"{pre}.{name}: drain {blk[name].d} is not a group node xoK")
        units.setdefault(int(m.group(1)), []).append(name)
    for k, names in units.items():
        ks = [order.index(n) for n in names]
        if max(ks) - min(ks) != len(ks) - 1:
            raise ValueError(f"{pre}: group {k} ({' '.join(names)}) is not one run of the row")
        for sw in ("XSO", "XSD"):
            m = blk.get(f"{sw}{k}")
            if m is None or m.d != f"xo{k}":
                raise ValueError(f"{pre}: group {k} has no {sw}{k} with its drain on xo{k}")

    corder = [f"XMC{k}" for k in range(1, half + 1)] + ["XSI", "XMC0"] + \
             [f"XMC{k}" for k in range(half + 1, n_out + 1)]
    pnames = [f"{sw}{k}" for k in units for sw in ("XSO", "XSD")]
    missing = [k for k in corder + ["XMD"] if k not in blk]
    extra = sorted(set(blk) - set(corder) - set(pnames) - {"XMD"} -
                   {f"XMB{k}" for k in range(n_out + 1)})
    if missing or extra:
        raise ValueError(f"{pre}: cascode row expects {corder + pnames + ['XMD']}; "
                         f"missing {missing}, not drawn {extra}")
    cascodes = [_unit(blk[k], nm, f"{pre}.{k}") for k in corder]
    pairs = {k: [_unit(blk[f"{sw}{k}"], nm, f"{pre}.{sw}{k}") for sw in ("XSO", "XSD")]
             for k in sorted(units)}
    return MirrorRows(bottom, cascodes, pairs, _unit(blk["XMD"], nm, f"{pre}.XMD"), units)


def place_switch_row(mr: MirrorRows, pre: str) -> list[Placed]:
    """Cascode block centred on the input unit, each group's switch pair centred under
    its units where the neighbours leave room, the dump cascode after the last pair on
    the right. Returns the row left to right."""
    xc = _by(mr.bottom, f"{pre}.XMB0").cx
    _row(mr.cascodes, 0.0)
    _shift(mr.cascodes, xc - _by(mr.cascodes, f"{pre}.XMC0").cx)

    def centre(k):
        ds = [_by(mr.bottom, f"{pre}.{n}") for n in mr.units[k]]
        return (min(d.x for d in ds) + max(d.x + d.width for d in ds)) / 2

    left = sorted((k for k in mr.pairs if centre(k) < xc), key=centre, reverse=True)
    right = sorted((k for k in mr.pairs if centre(k) > xc), key=centre)
    edge = mr.cascodes[0].x - DEV_GAP
    for k in left:
        pair = mr.pairs[k]
        w = _row(pair, 0.0)
        _shift(pair, min(edge - w, centre(k) - w / 2))
        edge = pair[0].x - DEV_GAP
    edge = mr.cascodes[-1].x + mr.cascodes[-1].width + DEV_GAP
    for k in right:
        pair = mr.pairs[k]
        w = _row(pair, 0.0)
        _shift(pair, max(edge, centre(k) - w / 2))
        edge = pair[-1].x + pair[-1].width + DEV_GAP
    _row([mr.dump], edge)
    row = [d for k in left[::-1] for d in mr.pairs[k]] + mr.cascodes + \
          [d for k in right for d in mr.pairs[k]] + [mr.dump]
    return row


def fold_rows(blk: dict[str, Mos], nm: dict):
    """Common centroid A B B A: each fold device drawn as two halves (w/2, ng/2)."""
    rows = []
    for b0, b1 in (("XMB0", "XMB1"), ("XMC0", "XMC1")):
        a, b = blk[b0], blk[b1]
        if (a.w, a.l, a.ng) != (b.w, b.l, b.ng) or a.ng % 2:
            raise ValueError("fold pair must be equal with an even ng for A B B A halves")
        half = []
        for m, suf in ((a, "a"), (b, "a"), (b, "b"), (a, "b")):
            p = _unit(m, nm, f"XF.{m.name}{suf}")
            p.w, p.ng = m.w / 2, m.ng // 2
            half.append(p)
        rows.append(half)
    return rows


def plan(ip: Path = ROOT / "ip") -> Plan:
    c = read_core(ip)
    P = Plan()
    pm = mirror_rows(c["pmirror"], NETMAP["pmirror"], "XP", "vdd")
    nm = mirror_rows(c["nmirror"], NETMAP["nmirror"], "XN", "vss")
    fb, fc = fold_rows(c["fold"], NETMAP["fold"])
    sw = _unit(c["short"]["XMS"], NETMAP["short"], "XS.XMS")
    pb, nb = pm.bottom, nm.bottom

    # rows in x: each device's source on its even stripes, drain on its odd ones
    x_end = _row(pb, 0.0)
    _row(fb, x_end + GROUP_GAP)
    xc_p = _by(pb, "XP.XMB0").cx
    xc_f = (fb[1].x + fb[1].width + fb[2].x) / 2
    pc = place_switch_row(pm, "XP")
    _row([sw], pc[-1].x + pc[-1].width + 3.0)
    _row(fc, 0.0)
    _shift(fc, xc_f - (fc[1].x + fc[1].width + fc[2].x) / 2)
    if fc[0].x < sw.x + sw.width + 3.0:
        raise ValueError("fold cascodes run into the short switch")
    x_end_n = _row(nb, 0.0)
    nc = place_switch_row(nm, "XN")

    # NMOS region centred under the PMOS region
    p_x0 = min(d.x for d in pb + pc + fb + fc + [sw])
    p_x1 = max(d.x + d.width for d in pb + pc + fb + fc + [sw])
    _shift(nb + nc, (p_x0 + p_x1) / 2 - x_end_n / 2)
    xc_n = _by(nb, "XN.XMB0").cx
    for d in pc + nc:
        if d.x < min(b.x for b in (pb if d in pc else nb)):
            raise ValueError(f"{d.name} lies outside its bottom row")

    # rows in y (top to bottom); Activ bottoms
    wf = max(d.wf for d in pb + fb)
    y_p1 = 0.0
    y_ring_pt = y_p1 + wf + RING_GAP
    y_p2 = y_p1 - ROW_GAP - max(d.wf for d in pc + fc + [sw])
    y_ring_pb = y_p2 - POLY_EXT - BAR_H - RING_GAP - RING_W
    y_ring_nt = y_ring_pb - REGION_GAP - RING_W
    hn2 = max(d.wf for d in nc)
    y_n2 = y_ring_nt - RING_GAP - POLY_EXT - BAR_H - hn2
    y_n1 = y_n2 - ROW_GAP - max(d.wf for d in nb)
    y_ring_nb = y_n1 - RING_GAP - RING_W
    rows = {"P1": pb + fb, "P2": pc + [sw] + fc, "N2": nc, "N1": nb}
    ys = {"P1": y_p1, "P2": y_p2, "N2": y_n2, "N1": y_n1}
    for r, devs in rows.items():
        for d in devs:
            d.y = snap(ys[r])
            d.gate_side = GATE_SIDE[r]
            if d.wf < max(x.wf for x in devs) and d.gate_side == "bot":
                d.gate_side = "top"         # a shorter device's gate above it, out of the run below
            # switches and replicas take their gates on the far side of the row, so the
            # cascode gate line runs on past them to the dump cascode XMD
            if d.name.split(".")[0] in ("XP", "XN") and \
                    re.fullmatch(r"XS(I|[OD]\d+)", d.name.split(".")[-1]):
                d.gate_side = "top" if GATE_SIDE[r] == "bot" else "bot"
        P.devices += devs

    # ---- Metal2 bands across the bodies ----
    def add_band(net, row, x0, x1):
        lv = LEVELS[row][net]
        P.bands.append(Band(net, snap(x0), snap(ys[row] + lv[0]), snap(x1), snap(ys[row] + lv[1])))

    for r, devs in rows.items():
        spans: dict[str, list[float]] = {}
        groups = {"P1": [pb, fb], "P2": [pc + [sw], fc], "N2": [nc], "N1": [nb]}[r]
        for grp in groups:
            spans = {}
            for d in grp:
                for x, net in d.stripes():
                    if net not in LEVELS[r]:
                        raise ValueError(f"{d.name}: net {net} has no level in row {r}")
                    lv = LEVELS[r][net]
                    if ys[r] + lv[1] > d.y + d.wf:
                        raise ValueError(f"{d.name}: level of {net} above its fingers")
                    spans.setdefault(net, []).append(x)
                    P.via1.append((x, snap(ys[r] + lv[0]), snap(ys[r] + lv[1]), net))
            for net, xs in spans.items():
                add_band(net, r, min(xs) - 0.3, max(xs) + 0.3)

    # ---- gate segments (Metal2, beside each row) ----
    def gate_y(d):
        b = d.bar()
        yc = (b[1] + b[3]) / 2
        return yc - 0.25, yc + 0.25

    # one segment per run of equal gate nets at one y; a device whose gate sits at
    # another y (a shorter replica) does not break the run over it
    # (the run stops at a gap of 8 um or more between neighbouring devices)
    gsegs = []
    for r, devs in rows.items():
        last: dict[float, Band] = {}
        dev_end = -1e9
        for d in sorted(devs, key=lambda d: d.x):
            b = d.bar()
            y0, y1 = gate_y(d)
            k = snap(y0)
            prev = last.get(k)
            near = d.x - dev_end < 8.0
            dev_end = max(dev_end, d.x + d.width)
            if prev is not None and prev.net == d.gate and near:
                prev.x1 = snap(b[2])
            else:
                s_ = Band(d.gate, snap(b[0]), snap(y0), snap(b[2]), snap(y1))
                s_.row = r
                gsegs.append(s_)
                last[k] = s_
    P.bands += gsegs

    # ---- rings ----
    def ring(net, x0, y0, x1, y1):
        P.rings.append((net, (snap(x0), snap(y0), snap(x1), snap(y1))))

    px0 = min(d.x for d in rows["P1"] + rows["P2"]) - RING_GAP - RING_W
    px1 = max(d.x + d.width for d in rows["P1"] + rows["P2"]) + RING_GAP + RING_W
    nx0 = min(d.x for d in rows["N1"] + rows["N2"]) - RING_GAP - RING_W
    nx1 = max(d.x + d.width for d in rows["N1"] + rows["N2"]) + RING_GAP + RING_W
    ring("vdd", px0, y_ring_pb, px1, y_ring_pt + RING_W)
    ring("vss", nx0, y_ring_nb, nx1, y_ring_nt + RING_W)
    P.nwell = (snap(px0 - NW_ENC), snap(y_ring_pb - NW_ENC), snap(px1 + NW_ENC), snap(y_ring_pt + RING_W + NW_ENC))
    for r in ("P1", "P2"):
        P.psd_rows.append((snap(min(d.x for d in rows[r]) - 0.18), snap(ys[r] - 0.4),
                           snap(max(d.x + d.width for d in rows[r]) + 0.18),
                           snap(ys[r] + max(d.wf for d in rows[r]) + 0.4)))

    # ---- spines (Metal4) over the outer ring sides ----
    x0 = min(px0, nx0)
    x1 = max(px1, nx1)
    # each spine lies over its ring's outer side (the ring's Metal1 under it) and outward
    vdd_sp = Band("vdd", snap(x0), snap(y_ring_pt), snap(x1), snap(y_ring_pt + SPINE_H), "Metal4")
    vss_sp = Band("vss", snap(x0), snap(y_ring_nb + RING_W - SPINE_H), snap(x1), snap(y_ring_nb + RING_W),
                  "Metal4")
    P.spines += [vdd_sp, vss_sp]

    # ---- Metal3 verticals ----
    def band_of(net, row, x=None):
        lv = LEVELS[row][net]
        cands = [b for b in P.bands if b.net == net and abs(b.y0 - snap(ys[row] + lv[0])) < 1e-6]
        if x is not None:
            cands.sort(key=lambda b: 0 if b.x0 <= x <= b.x1 else min(abs(b.x0 - x), abs(b.x1 - x)))
        if not cands:
            raise ValueError(f"no band of {net} in {row}")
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
            if x - w / 2 < b.x0 + 0.0:
                b.x0 = snap(min(b.x0, x - w / 2))
            if x + w / 2 > b.x1:
                b.x1 = snap(max(b.x1, x + w / 2))
            ys_ += [b.y0, b.y1]
        v = Band(net, snap(x - w / 2), snap(min(ys_)), snap(x + w / 2), snap(max(ys_)), "Metal3")
        v.targets = targets
        P.verticals.append(v)
        return v

    def free_x(lo, hi, y0, y1, w=M3_W, step=0.25):
        """An x in lo..hi, nearest its middle, where a Metal3 wire of width w from y0
        to y1 keeps 1.3 um from every other vertical it would run beside."""
        n = int((hi - lo) / step) + 1
        for x in sorted((lo + i * step for i in range(n)), key=lambda x: abs(x - (lo + hi) / 2)):
            if not any(v.x0 - 1.3 < x + w / 2 and x - w / 2 < v.x1 + 1.3 and v.y0 < y1 and y0 < v.y1
                       for v in P.verticals):
                return snap(x)
        raise ValueError(f"no room for a Metal3 wire in x {lo:.2f}..{hi:.2f}, y {y0:.2f}..{y1:.2f}")

    XSIp, MC0p = _by(pc, "XP.XSI"), _by(pc, "XP.XMC0")
    XSIn, MC0n = _by(nc, "XN.XSI"), _by(nc, "XN.XMC0")

    # supply taps: input unit's source at the centroid of its output group (Kelvin)
    tp = vert("vdd", xc_p, [band_of("vdd", "P1", xc_p)], M3_RAIL_W, y_extra=(vdd_sp.y1,))
    tf = vert("vdd", xc_f, [band_of("vdd", "P1", xc_f)], M3_RAIL_W, y_extra=(vdd_sp.y1,))
    tn = vert("vss", xc_n, [band_of("vss", "N1", xc_n)], M3_RAIL_W, y_extra=(vss_sp.y0,))
    for v, sp in ((tp, vdd_sp), (tf, vdd_sp), (tn, vss_sp)):
        v.spine = sp

    # PMOS x10
    vert("p_xin", XSIp.cx - 0.9, [band_of("p_xin", "P1", XSIp.cx), band_of("p_xin", "P2", XSIp.cx)])
    vert("pin", MC0p.cx, [gseg("pin", "P1", MC0p.cx), band_of("pin", "P2", MC0p.cx)])
    for d in (pb[0], pb[-1]):
        vert("vdd", d.cx, [gseg("vdd", "P1", d.cx), band_of("vdd", "P1", d.cx)])

    # fold
    vert("f_xin", xc_f - 6.0, [band_of("f_xin", "P1", xc_f), band_of("f_xin", "P2", xc_f)])
    vert("f_xo", xc_f - 3.0, [band_of("f_xo", "P1", xc_f), band_of("f_xo", "P2", xc_f)])
    vert("fin", xc_f + 6.0, [gseg("fin", "P1", xc_f), band_of("fin", "P2", xc_f)])

    # fout and ret between the regions: fout from the fold across to the NMOS input,
    # ret from the short switch to both replicas' gates
    y_mid = (y_ring_pb + y_ring_nt + RING_W) / 2
    fout_h = Band("fout", snap(min(xc_n, xc_f) - 0.5), snap(y_mid + 0.3),
                  snap(max(xc_n, xc_f + 3.0) + 0.5), snap(y_mid + 1.3))
    ret_h = Band("ret", snap(min(XSIp.cx, XSIn.cx)), snap(y_mid - 1.3), snap(sw.cx), snap(y_mid - 0.3))
    P.bands += [fout_h, ret_h]
    vert("fout", xc_f + 3.0, [band_of("fout", "P2", xc_f), fout_h])
    vert("fout", xc_n, [fout_h, band_of("fout", "N2", xc_n), gseg("fout", "N1", xc_n)])

    # NMOS x10
    vert("n_xin", XSIn.cx + 0.9, [band_of("n_xin", "N2", XSIn.cx), band_of("n_xin", "N1", XSIn.cx)])
    for d in (nb[0], nb[-1]):
        vert("vss", d.cx, [gseg("vss", "N1", d.cx), band_of("vss", "N1", d.cx)])

    # always-on replicas' gates and the short switch's source on ret
    vert("ret", XSIp.cx + 0.9, [gseg("ret", "P2", XSIp.cx), ret_h])
    vert("ret", XSIn.cx - 0.9, [gseg("ret", "N2", XSIn.cx), ret_h])
    rs = band_of("ret", "P2", sw.cx)
    vert("ret", free_x(sw.x + 0.5, sw.x + sw.width - 0.5, ret_h.y0, rs.y1), [rs, ret_h])

    # each range group's node from its units down (or up) to its switch pair
    for pre, mr, top, bot in (("p", pm, "P1", "P2"), ("n", nm, "N1", "N2")):
        for k, pair in mr.pairs.items():
            net = f"{pre}_xo{k}"
            b1 = band_of(net, top, pair[0].cx)
            b2 = band_of(net, bot, pair[0].cx)
            lo, hi = max(b1.x0, b2.x0), min(b1.x1, b2.x1)
            if lo > hi:
                raise ValueError(f"{net}: switch pair {pair[0].name} lies beside its units")
            if hi - lo > M3_W:
                lo, hi = lo + M3_W / 2, hi - M3_W / 2
            else:
                lo = hi = (lo + hi) / 2         # a one-stripe band is widened under the wire
            vert(net, free_x(lo, hi, min(b1.y0, b2.y0), max(b1.y1, b2.y1)), [b1, b2])

    # the dumps' drains to the opposite rail's guard ring, a Metal3 wire across the gap
    # between the regions: the PMOS XMD to the ptap ring (vss), the NMOS XMD to the
    # ntap ring (vdd); their current never runs in the units' source rails
    MDp, MDn = _by(pc, "XP.XMD"), _by(nc, "XN.XMD")
    bp = band_of("vss", "P2", MDp.cx)
    x = free_x(MDp.x + 1.0, MDp.x + MDp.width - 1.0, y_ring_nt, bp.y1)
    vert("vss", x, [bp], y_extra=(y_ring_nt, y_ring_nt + RING_W))
    P.ring_vias.append(("vss", x, snap(y_ring_nt + RING_W / 2), "Metal3"))
    bn = band_of("vdd", "N2", MDn.cx)
    x = free_x(MDn.x + 1.0, MDn.x + MDn.width - 1.0, bn.y0, y_ring_pb + RING_W)
    vert("vdd", x, [bn], y_extra=(y_ring_pb, y_ring_pb + RING_W))
    P.ring_vias.append(("vdd", x, snap(y_ring_pb + RING_W / 2), "Metal3"))

    # elec: the PMOS cascodes, the NMOS cascodes and the short switch
    pe, ne = band_of("elec", "P2", sw.x), band_of("elec", "N2", xc_n)
    lo, hi = max(pe.x0, ne.x0) + 1.0, min(pe.x1, ne.x1) - 1.0
    if lo > hi:
        raise ValueError("the elec bands of P2 and N2 do not overlap in x")
    ve = vert("elec", free_x(lo, hi, ne.y0, pe.y1, w=2.0), [pe, ne], 2.0)

    # ring to spine via stacks (Metal1 to Metal4) every ~20 um, away from the taps
    for net, sp, yr in (("vdd", vdd_sp, y_ring_pt), ("vss", vss_sp, y_ring_nb)):
        rx0, rx1 = (px0, px1) if net == "vdd" else (nx0, nx1)
        n = max(2, int((rx1 - rx0) / 20))
        for i in range(n + 1):
            x = snap(rx0 + 1.0 + i * (rx1 - rx0 - 2.0) / n)
            if any(v.x0 - 1.5 < x < v.x1 + 1.5 for v in P.verticals):
                continue
            P.ring_vias.append((net, x, snap(yr + RING_W / 2), "Metal4"))

    # ---- labels ----
    def lab(net, layer, b):
        P.labels.append((net, layer, b.box() if isinstance(b, Band) else b))

    lab("vdd", "Metal4", vdd_sp)
    lab("vss", "Metal4", vss_sp)
    lab("elec", "Metal3", ve)
    lab("ret", "Metal2", ret_h)
    lab("pin", "Metal2", gseg("pin", "P1", xc_p))
    lab("fin", "Metal2", gseg("fin", "P1", xc_f))
    lab("pcas", "Metal2", gseg("pcas", "P2", xc_p))
    lab("fcas", "Metal2", gseg("fcas", "P2", xc_f))
    lab("shortg", "Metal2", gseg("shortg", "P2", sw.cx))
    lab("ncas", "Metal2", gseg("ncas", "N2", xc_n))
    for devs, row in ((pc, "P2"), (nc, "N2")):
        for d in devs:
            if re.fullmatch(r"XS[OD]\d+", d.name.split(".")[-1]):
                lab(d.gate, "Metal2", gseg(d.gate, row, d.cx))

    # ---- rails: resistance from each mirror's supply tap to each unit's source ----
    P.rails = {"P": (tp, band_of("vdd", "P1", xc_p), pb, "XP"),
               "N": (tn, band_of("vss", "N1", xc_n), nb, "XN"),
               "F": (tf, band_of("vdd", "P1", xc_f), fb, "XF")}
    allx = [b.x0 for b in P.bands + P.spines] + [r[1][0] for r in P.rings]
    allx1 = [b.x1 for b in P.bands + P.spines] + [r[1][2] for r in P.rings]
    ally = [b.y0 for b in P.spines] + [r[1][1] for r in P.rings]
    ally1 = [b.y1 for b in P.spines] + [r[1][3] for r in P.rings]
    P.bbox = (snap(min(allx) - 1), snap(min(ally) - 1), snap(max(allx1) + 1), snap(max(ally1) + 1))
    P.tgo = P.bbox
    return P


def via_rows(h: float) -> int:
    """Via1 cuts that fit in a band of height h (0.05 end enclosure)."""
    return max(1, int(math.floor((h + 0.22 - 0.1) / VIA_PITCH + 1e-9)))


def kit_resistances(pdk_root: str | None = None) -> tuple[float, float]:
    """Metal2 sheet resistance (ohm/sq) and Via1 resistance (ohm a cut) from the
    kit's ITF file; a missing file or value is an error, never a default."""
    import os
    root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    p = Path(root) / ITF
    t = p.read_text()
    m = re.search(r"CONDUCTOR\s+Metal2\s*\{[^}]*RPSQ=([0-9.]+)", t)
    v = re.search(r"VIA\s+Via1\s*\{[^}]*RPV=([0-9.]+)", t)
    if not (m and v):
        raise ValueError(f"{p}: Metal2 RPSQ or Via1 RPV not found")
    return float(m.group(1)), float(v.group(1))


def rail_resistances(P: Plan | None = None, rsh: float | None = None,
                     rvia: float | None = None) -> dict[str, float]:
    """Ohm from each mirror's supply tap to each unit's source.

    The rail is a Metal2 band of width W (its level's height) along the row; the
    tap is a Metal3 wire at the input unit's centre. A unit of centre x sees
    Rsh*|x - x_tap|/W of rail plus its own Via1 cuts in parallel (each source
    stripe has via_rows(W) cuts). A fold device drawn as two halves is the two
    paths in parallel."""
    P = P or plan()
    if rsh is None or rvia is None:
        k = kit_resistances()
        rsh = k[0] if rsh is None else rsh
        rvia = k[1] if rvia is None else rvia
    out: dict[str, float] = {}
    for key, (tap, band, devs, pre) in P.rails.items():
        xt = (tap.x0 + tap.x1) / 2
        W = band.y1 - band.y0
        per: dict[str, list[float]] = {}
        for d in devs:
            if d.dummy:
                continue
            rail_net = "vdd" if key in "PF" else "vss"
            n_src = sum(1 for _, net in d.stripes() if net == rail_net)
            r = rsh * abs(d.cx - xt) / W + rvia / (n_src * via_rows(W))
            base = d.name.split(".")[1]
            if key == "F":
                base = base[:-1]                  # XMB0a, XMB0b -> XMB0
            per.setdefault(base, []).append(r)
        for base, rs in per.items():
            k = int(re.search(r"(\d+)$", base).group(1))
            r = 1.0 / sum(1.0 / x for x in rs)
            name = {"P": f"rs_p{k}", "N": f"rs_n{k}", "F": f"rs_f{k}"}[key]
            out[name] = r
    order = [f"rs_p{k}" for k in range(11)] + [f"rs_n{k}" for k in range(11)] + ["rs_f0", "rs_f1"]
    return {k: out[k] for k in order}


INC_HEAD = "* written by `make layout` (klayout -zz -r layout/logab_core.py); do not edit"


def rails_include(res: dict[str, float]) -> str:
    lines = [INC_HEAD,
             "* source-rail resistance (ohm) from each mirror's supply tap to each unit's source:",
             "* Metal2 rail squares x Rsh plus the unit's Via1 cuts (layout/core_plan.py)"]
    lines += [f".param {k}={v:.4f}" for k, v in res.items()]
    return "\n".join(lines) + "\n"


def area(P: Plan) -> tuple[float, float]:
    x0, y0, x1, y1 = P.bbox
    return x1 - x0, y1 - y0


def conflicts(P: Plan, space: float = 0.3) -> list[str]:
    """Same-layer shapes of different nets closer than `space` (my own routing
    check before the kit's DRC and LVS see it)."""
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
    for k, v in rail_resistances(P).items():
        print(k, round(v, 4))
