"""Floor plan of logab_lvshift, in plain Python (no KLayout).

Units are um; a PCell sits with its Activ's lower-left corner at its origin.
Each level shifter is one tile (high side in row T, low side in row L) with its
latch nodes on short Metal2 inside it. Every terminal of a row, a tile's pads
included, drops a Metal2 stub into the channel under its own row, with Metal3
tracks there and Metal4 trunks between channels.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from core_plan import POLY_SD, ROOT, SD_W, activ_width, snap

ROWS = ["T", "P", "I", "W", "N", "R", "L", "C"]

# driver slices left to right, the PMOS-side rows, the NMOS-side rows and the
# capacitors each packed on their own, so a, ab, cf and cbf span only the drivers
SLICES = {
    ("P", "I", "W"): [["XDP4"], ["XDP3"], ["XDP2"], ["XDP1"], ["XDS"]],
    ("N", "R"): [["XDN4"], ["XDN3"], ["XDN2"], ["XIC1P", "XIC1N", "XIC2P", "XIC2N"], ["XDN1"], ["XDS"]],
    ("C",): [["XDN4"], ["XDN3"], ["XDN2"], ["XDN1"]],
}
# each tile over the drivers it feeds
FEEDS = {"XHG4": ["XDP4"], "XHG3": ["XDP3"], "XHG2": ["XDP2"], "XHA": ["XDP1", "XDP2", "XDP3", "XDP4"],
         "XHS": ["XDS"], "XLG4": ["XDN4"], "XLG3": ["XDN3"], "XLG2": ["XDN2"],
         "XLC": ["XIC1P", "XIC1N", "XIC2P", "XIC2N"], "XLS": ["XDS"]}
PORTS = ["vdd", "vss", "vddl", "ret", "vpb", "cath_en", "anod_en", "short_en", "grp2", "grp3", "grp4"] + \
        [f"pout_b{k}" for k in range(1, 5)] + [f"pdump_b{k}" for k in range(1, 5)] + \
        [f"nout{k}" for k in range(1, 5)] + [f"ndump{k}" for k in range(1, 5)] + ["shortg"]

WF_MAX = 2.5                    # finger width limit, keeps the rows low
DEV_GAP = 1.0                   # Activ to Activ in a row
GATE_X = 0.45                   # gate contact left of the Activ
GATE_Y = 0.43                   # gate contact below the Activ
DEV_LEFT = 0.7                  # gate contact's Metal1 left of the Activ
BAR_LO = 0.68                   # gate bar bottom below the Activ
RGAP_LB = 0.3                   # ring Activ past the gate bar and contact
RGAP_RT = 0.5                   # ring Activ past the Activ (right) and poly ends (top)
RING_W = 1.0                    # ntap1/ptap1 width (NBL.a for the ntap1)
NW_ENC = 0.65                   # NWell past an ntap, and a hole past a ptap (NW.e1, NW.f1: 0.62)
NBL_PAST_HOLE = 1.0             # nBuLay past the isolated PWell's hole (nmosi.b, nmosi.d)
WELL_GAP = 2.6                  # between islands of different nets (NBL.c with the ntaps' nBuLay)
PITCH = 0.6                     # Metal3 tracks and Metal4 trunks: 0.3 wide, 0.3 apart
WIRE = 0.3
STUB_CLEAR = 0.4                # first track below the lowest stub start
ROW_CLEAR = 0.55                # last track above the next row's highest pad
CAP_GAP = 3.0                   # MIM to MIM (TopMetal1 1.64 apart)
CAP_VIA_Y = -1.6                # plate via stacks below the MIM
CAP_TM1 = 0.82                  # half the TopMetal1 pad
CAP_TM1_X = 1.27                # its centre left of the MIM's right end: flush with the top plate
CAP_M4_KEEP = 0.8               # trunks keep this far from a capacitor's via stacks


# ---- netlist ----------------------------------------------------------------
@dataclass
class Dev:
    name: str
    kind: str                   # pmosHV, nmosHV, cmim
    nets: tuple                 # MOS: d g s b; cap: top, bottom
    w: float
    l: float
    ng: int = 1
    row: str = ""
    key: tuple = ()
    x: float = 0.0              # Activ (MIM) lower-left
    y: float = 0.0

    @property
    def wf(self) -> float:
        return self.w / self.ng

    @property
    def width(self) -> float:
        if self.kind == "cmim":
            return self.l
        return activ_width(self.l, self.ng)

    @property
    def left(self) -> float:
        return 0.6 if self.kind == "cmim" else DEV_LEFT

    @property
    def right(self) -> float:
        return self.width + (0.6 if self.kind == "cmim" else 0.0)

    def terminals(self) -> list[tuple[str, float, float]]:
        """(net, x, y) of each Metal2 pad, absolute."""
        if self.kind == "cmim":
            top, bot = self.nets
            return [(bot, snap(self.x + 0.5), snap(self.y + CAP_VIA_Y)),
                    (top, snap(self.x + self.l - CAP_TM1_X), snap(self.y + CAP_VIA_Y))]
        d, g, s, _ = self.nets
        p = self.l + POLY_SD
        yp = snap(self.y + min(self.wf / 2, 0.4))
        out = [(s if i % 2 == 0 else d, snap(self.x + i * p + SD_W / 2), yp) for i in range(self.ng + 1)]
        out.append((g, snap(self.x - GATE_X), snap(self.y - GATE_Y)))
        return out

    def bar(self) -> tuple[float, float, float, float]:
        return (snap(self.x - 0.6), snap(self.y - BAR_LO), snap(self.x + self.width - 0.34), snap(self.y - 0.175))


def _value(expr: str, params: dict[str, float]) -> float:
    """A size such as 2u, 0.45u or {2u*k}, in um."""
    e = expr.strip().strip("{}")
    e = re.sub(r"(\d(?:\.\d*)?)u\b", r"(\1)", e)
    for k, v in params.items():
        e = re.sub(rf"\b{k}\b", repr(v), e)
    if not re.fullmatch(r"[0-9.()*+/ -]+", e):
        raise ValueError(f"cannot read size {expr!r}")
    return float(eval(e))


def read_subckts(path: Path, seen=None) -> dict[str, dict]:
    """Every .subckt in PATH and its .include files: ports, parameters, X lines."""
    seen = {} if seen is None else seen
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    cur = None
    for line in lines:
        tok = line.split()
        if tok[0].lower() == ".include":
            read_subckts(path.parent / tok[1], seen)
        elif tok[0].lower() == ".subckt":
            params = {k: float(v) for k, v in (t.split("=", 1) for t in tok[2:] if "=" in t)}
            cur = seen[tok[1]] = {"ports": [t for t in tok[2:] if "=" not in t], "params": params, "x": []}
        elif tok[0].lower() == ".ends":
            cur = None
        elif cur is not None and tok[0][0] in "Xx":
            cur["x"].append(tok)
    return seen


def fingers(w: float) -> int:
    """Fingers of at most WF_MAX, each a whole number of 10 nm."""
    ng = max(1, math.ceil(w / WF_MAX - 1e-9))
    while round(w * 1000) % (ng * 10):
        ng += 1
    return ng


def flatten(top: str = "logab_lvshift", ip: Path = ROOT / "ip") -> list[Dev]:
    subs = read_subckts(ip / f"{top}.sp")
    out: list[Dev] = []

    def walk(name, netmap, params, prefix):
        for tok in subs[name]["x"]:
            pos = [t for t in tok if "=" not in t]
            kv = {k.lower(): v for k, v in (t.split("=", 1) for t in tok if "=" in t)}
            inst = (prefix + "." if prefix else "") + pos[0].upper()
            model = pos[-1]

            def net(n):
                return netmap.get(n, f"{prefix.replace('.', '_').lower()}_{n}" if prefix else n)
            if model in subs:
                sub = subs[model]
                local = dict(sub["params"])
                local.update({k: _value(v, params) for k, v in kv.items()})
                inner = {p: net(n) for p, n in zip(sub["ports"], pos[1:-1])}
                walk(model, inner, local, inst)
            elif model.startswith("sg13_hv_"):
                if kv.get("m", "1") != "1" or kv.get("ng", "1") != "1":
                    raise ValueError(f"{inst}: m and ng must be 1 in the schematic")
                w, l = _value(kv["w"], params), _value(kv["l"], params)
                kind = "pmosHV" if model.endswith("pmos") else "nmosHV"
                out.append(Dev(inst, kind, tuple(net(n) for n in pos[1:5]), w, l, fingers(w)))
            elif model == "cap_cmim":
                out.append(Dev(inst, "cmim", (net(pos[1]), net(pos[2])),
                               _value(kv["w"], params), _value(kv["l"], params)))
            else:
                raise ValueError(f"{inst}: model {model} is not drawn")

    walk(top, {p: p for p in subs[top]["ports"]}, {}, "")
    return out


def classify(d: Dev):
    if d.kind == "cmim":
        d.row, d.key = "C", ("cap", "")
        return
    b = d.nets[3]
    if d.kind == "pmosHV":
        d.row = {"vdd": "P", "ret": "R"}.get(b, "W")
        d.key = ("nwell", b)
    elif b == "vss":
        d.row, d.key = "N", ("sub", "vss")
    else:
        if b != "ret":
            raise ValueError(f"{d.name}: NMOS bulk {b} has no isolated well in the plan")
        d.row, d.key = "I", ("iso", b)


# ---- level shifter tiles ----------------------------------------------------------
HI = ("XHA", "XHG2", "XHG3", "XHG4", "XHS")
LO = ("XLC", "XLG2", "XLG3", "XLG4", "XLS")

# role nets of each device: d g s b
HI_NETS = {
    "XIP": ("inb", "in", "vddl", "vddl"), "XIN": ("inb", "in", "vss", "vss"),
    "XN1": ("m1", "in", "vss", "vss"), "XN2": ("m2", "inb", "vss", "vss"),
    "XNC1": ("c1", "vddl", "m1", "vss"), "XNC2": ("c2", "vddl", "m2", "vss"),
    "XPC1": ("c1", "vpb", "xb", "xb"), "XPC2": ("c2", "vpb", "x", "x"),
    "XP1": ("x", "xb", "vdd", "vdd"), "XP2": ("xb", "x", "vdd", "vdd"),
    "XK1": ("x", "xb", "ret", "ret"), "XK2": ("xb", "x", "ret", "ret"),
    "XOP": ("out", "xb", "vdd", "vdd"), "XON": ("out", "xb", "ret", "ret"),
    "XBP": ("outb", "x", "vdd", "vdd"), "XBN": ("outb", "x", "ret", "ret"),
}
LO_NETS = {
    "XIP": ("inb", "in", "vddl", "vddl"), "XIN": ("inb", "in", "vss", "vss"),
    "XN1": ("xb", "in", "vss", "vss"), "XN2": ("x", "inb", "vss", "vss"),
    "XP1": ("x", "xb", "ret", "ret"), "XP2": ("xb", "x", "ret", "ret"),
    "XK1": ("xb", "x", "vss", "vss"), "XK2": ("x", "xb", "vss", "vss"),
    "XOP": ("out", "xb", "ret", "ret"), "XON": ("out", "xb", "vss", "vss"),
    "XBP": ("outb", "x", "ret", "ret"), "XBN": ("outb", "x", "vss", "vss"),
}

# latch columns, PMOS over NMOS with one gate: left and right stripe of each
HI_COLS = [("XOP", "XON", "out", "src"), ("XP1", "XK1", "src", "x"),
           ("XP2", "XK2", "xb", "src"), ("XBP", "XBN", "src", "outb")]
LO_COLS = [("XOP", "XON", "out", "src"), ("XP1", "XK2", "src", "x"),
           ("XP2", "XK1", "xb", "src"), ("XBP", "XBN", "src", "outb")]

COL_GAP = 0.7                   # Activ to Activ between latch columns
NW_TGO = 0.62                   # NW.c1, NW.d1, NW.e1, NW.f1
PMOS_Y = 1.76                   # latch PMOS Activ over the NMOS Activ at 0: a well edge between
TRACK = {"x": 0.85, "xb": 1.26}  # latch nodes on Metal2 in the gate gap
SD_VIA_Y = 0.25                 # out and outb leave on the NMOS drain stripe
NTAP_Y = 3.3                    # clear of the PMOS pSD (pSD.d1)
PTAP_Y = -0.75                  # 0.4 from the NMOS gates (pSD.j1)
TAP_W = 0.3
NBL_ISO = 1.24                  # nmosi.b
NBL_NW = 2.2                    # NBL.d
TIE_X = 0.36                    # n+ tie centre past a PMOS Activ (pSD 0.18 + pSD.d1)
EXIT_W = 0.2
TILE_GAP = 3.3                  # tile to tile on every layer (NBL.c)

# metal around a via_stack's centre, half widths
PAD = {"GatPoly": (0.15, 0.15), "Metal1": (0.145, 0.105), "Metal2": (0.145, 0.1), "Metal3": (0.145, 0.1)}
STACK = ["Activ", "GatPoly", "Metal1", "Metal2", "Metal3"]
SPACE = {"GatPoly": 0.18, "Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21}


@dataclass
class Tile:
    name: str
    kind: str                   # hi, lo
    devs: dict                  # role: Dev, Activ lower-left in tile coordinates
    nets: dict                  # role net: block net
    shapes: list = field(default_factory=list)      # (layer, net, box); "hole" is the isolated PWell
    vias: list = field(default_factory=list)        # (bottom, top, x, y, net, rows)
    taps: list = field(default_factory=list)        # (cell, net, Activ box), strips along x
    pads: list = field(default_factory=list)        # (net, x) on Metal2 at the tile's y
    ext: tuple = ()
    pad_y: float = 0.0
    tap_x0: float = 0.0
    row: str = "T"
    key: tuple = ()
    x: float = 0.0
    y: float = 0.0

    @property
    def width(self) -> float:
        return self.ext[2] - self.ext[0]

    left = 0.0

    @property
    def right(self) -> float:
        return self.width

    def terminals(self) -> list[tuple[str, float, float]]:
        return [(n, snap(self.x + px), snap(self.y)) for n, px in self.pads]

    def net(self, role: str) -> str:
        return self.nets.get(role, role)

    def box(self, layer, role, x0, y0, x1, y1):
        self.shapes.append((layer, self.net(role), tuple(snap(v) for v in (x0, y0, x1, y1))))

    def via(self, bottom, top, role, x, y, rows=1):
        self.vias.append((bottom, top, snap(x), snap(y), self.net(role), rows))
        # widen one-cut pads to the minimum areas (M1.d, M2.d)
        if bottom == "GatPoly":
            self.box("Metal1", role, x - 0.145, y - 0.16, x + 0.145, y + 0.16)
        if bottom == "Metal1" and top == "Metal3":
            self.box("Metal2", role, x - 0.145, y - 0.25, x + 0.145, y + 0.25)

    def tap(self, cell, role, x0, x1, y, w=TAP_W):
        self.taps.append((cell, self.net(role), tuple(snap(v) for v in (x0, y, x1, y + w))))

    def pad(self, role, x):
        self.pads.append((self.net(role), snap(x)))

    def mos(self, role, x, y, left, right):
        """Place a device and name the nets of its two stripes."""
        d = self.devs[role]
        d.x, d.y = snap(x), snap(y)
        for sx, n in ((x + SD_W / 2, left), (x + d.width - SD_W / 2, right)):
            self.box("Metal1", n, sx - 0.08, y, sx + 0.08, y + d.wf)
        self.box("GatPoly", d.nets[1], x + 0.34, y - 0.18, x + 0.34 + d.l, y + d.wf + 0.18)

    def stripe(self, role, side) -> float:
        d = self.devs[role]
        return snap(d.x + (SD_W / 2 if side == "left" else d.width - SD_W / 2))

    def gate_below(self, role, y):
        """Poly from the gate down to a contact at y."""
        d = self.devs[role]
        xc = d.x + 0.34 + d.l / 2
        self.box("GatPoly", d.nets[1], d.x + 0.34, y - 0.15, d.x + 0.34 + d.l, d.y)
        self.via("GatPoly", "Metal2", d.nets[1], xc, y)
        return snap(xc)

    def tie(self, role, side, net):
        """n+ tie beside a PMOS in its own well, joined to the stripe on that side."""
        d = self.devs[role]
        xs = self.stripe(role, side)
        xt = d.x - TIE_X if side == "left" else d.x + d.width + TIE_X
        yc = d.y + d.wf / 2
        self.via("Activ", "Metal1", net, xt, yc, rows=2)
        self.box("Metal1", net, min(xs, xt) - 0.08, yc - 0.08, max(xs, xt) + 0.08, yc + 0.08)
        return snap(xt)

    def exit3(self, role, x, y_top):
        """Metal3 down from a via at y_top to the tile's pad row."""
        self.box("Metal3", role, x - EXIT_W / 2, self.pad_y - 0.1, x + EXIT_W / 2, y_top + 0.1)
        self.via("Metal2", "Metal3", role, x, self.pad_y)
        self.pad(role, x)

    def exit2(self, role, x, y_top):
        self.box("Metal2", role, x - EXIT_W / 2, self.pad_y - 0.1, x + EXIT_W / 2, y_top + 0.1)
        self.pad(role, x)

    def wire2(self, role, points):
        """Metal2 path through (x, y) corners, EXIT_W wide."""
        h = EXIT_W / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.box("Metal2", role, min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)


def _latch(t: Tile, cols) -> tuple[float, float]:
    """The four latch columns from x = 0; returns the Activ span."""
    x = 0.0
    points = {"x": [], "xb": []}
    for p_role, n_role, left, right in cols:
        p, n = t.devs[p_role], t.devs[n_role]
        g = "x" if t.net("x") == p.nets[1] else "xb"
        t.mos(n_role, x, 0.0, *(r if r != "src" else "src_n" for r in (left, right)))
        t.mos(p_role, x, PMOS_Y, *(r if r != "src" else "src_p" for r in (left, right)))
        t.box("GatPoly", g, x + 0.34, n.wf, x + 0.34 + n.l, PMOS_Y)
        if n.l > 1.0:
            xg = x + 0.34 + n.l / 2 - (0.35 if right == "x" else -0.35)
        else:
            xg = x + 0.34 + n.l / 2
        t.via("GatPoly", "Metal2", g, xg, TRACK[g])
        points[g].append(xg)
        for side, role in (("left", left), ("right", right)):
            xs = t.stripe(n_role, side)
            if role == "src":
                t.box("Metal1", "src_n", xs - 0.08, PTAP_Y + 0.07, xs + 0.08, 0.0)
                t.box("Metal1", "src_p", xs - 0.08, PMOS_Y + p.wf, xs + 0.08, NTAP_Y + 0.2)
                continue
            t.box("Metal1", role, xs - 0.08, 0.0, xs + 0.08, PMOS_Y + p.wf)
            if role in TRACK:
                t.via("Metal1", "Metal2", role, xs, TRACK[role])
                points[role].append(xs)
            else:
                t.via("Metal1", "Metal3", role, xs, SD_VIA_Y)
        x += n.width + COL_GAP
    for g, xs in points.items():
        t.box("Metal2", g, min(xs) - 0.145, TRACK[g] - 0.1, max(xs) + 0.145, TRACK[g] + 0.1)
    x1 = x - COL_GAP
    t.tap("ptap1", "src_n", t.tap_x0, x1, PTAP_Y)
    t.tap("ntap1", "src_p", -NW_TGO, x1 + NW_TGO, NTAP_Y, 1.0)
    return 0.0, snap(x1)


def _hi(t: Tile):
    t.nets["src_p"], t.nets["src_n"] = t.net("vdd"), t.net("ret")
    xa0, xa1 = _latch(t, HI_COLS)
    d = t.devs

    # isolated PWell under the latch NMOS, the vdd NWell around it
    nb_bot = PTAP_Y - NBL_ISO
    top = NTAP_Y + 1.0 + NW_TGO
    t.box("hole", "ret", xa0 - NW_TGO, PTAP_Y - NW_TGO, xa1 + NW_TGO, PMOS_Y - NW_TGO)
    t.box("NWell", "vdd", xa0 - NBL_ISO, nb_bot, xa1 + NBL_ISO, top)
    t.box("nBuLay", "vdd", xa0 - NBL_ISO, nb_bot, xa1 + NBL_ISO, NTAP_Y + 1.0 + 0.24)

    # pull-down chains: cascode PMOS in their own wells, NMOS on vss below them
    pc = d["XPC1"]
    pc_y = nb_bot - NBL_NW - NW_TGO - pc.wf
    x1 = 1.45
    t.mos("XPC1", x1, pc_y, "xb", "c1")
    tie1 = t.tie("XPC1", "left", "xb")
    nw1 = (tie1 - 0.15 - NW_TGO, pc_y - NW_TGO, x1 + pc.width + NW_TGO, pc_y + pc.wf + NW_TGO)
    x2 = nw1[2] + 1.8 + NW_TGO
    t.mos("XPC2", x2, pc_y, "c2", "x")
    tie2 = t.tie("XPC2", "right", "x")
    nw2 = (x2 - NW_TGO, nw1[1], tie2 + 0.15 + NW_TGO, nw1[3])
    t.box("NWell", "xb", *nw1)
    t.box("NWell", "x", *nw2)
    pc_gate = pc_y - 0.44
    g1 = t.gate_below("XPC1", pc_gate)
    g2 = t.gate_below("XPC2", pc_gate)
    t.wire2("vpb", [(g1, pc_gate), (g2, pc_gate)])

    n_top = nw1[1] - NW_TGO
    xn = d["XN1"]
    n_y = n_top - xn.wf
    xnc1 = x1 + pc.width - xn.width
    t.mos("XNC1", xnc1, n_y, "m1", "c1")
    t.mos("XN1", xnc1 - 0.6 - xn.width, n_y, "vss", "m1")
    t.mos("XNC2", x2, n_y, "c2", "m2")
    t.mos("XN2", x2 + xn.width + 0.6, n_y, "m2", "vss")
    for a, b, n in (("XN1", "XNC1", "m1"), ("XNC2", "XN2", "m2")):
        t.box("Metal1", n, t.stripe(a, "right") - 0.08, n_top - 0.3, t.stripe(b, "left") + 0.08, n_top)
    for role, side in (("XNC1", "right"), ("XNC2", "left")):
        xs = t.stripe(role, side)
        t.box("Metal1", d[role].nets[0], xs - 0.08, n_top, xs + 0.08, pc_y)

    # latch nodes down to the cascodes
    xb_drop, x_drop = t.stripe("XPC1", "left"), t.stripe("XPC2", "right")
    for role, xs in (("xb", xb_drop), ("x", x_drop)):
        t.via("Metal1", "Metal2", role, xs, pc_y + pc.wf / 2)
        t.wire2(role, [(xs, TRACK[role]), (xs, pc_y + pc.wf / 2)])

    # input inverter: one column, its PMOS level with the cascodes
    xi = nw2[2] + 1.8 + NW_TGO
    xin = d["XIN"]
    t.mos("XIN", xi, n_top - xin.wf, "inb", "vss")
    t.mos("XIP", xi, pc_y, "inb", "vddl")
    t.box("GatPoly", "in", xi + 0.34, n_top, xi + 0.34 + xin.l, pc_y)
    gap_y = (n_top + pc_y) / 2
    t.via("GatPoly", "Metal2", "in", xi + 0.34 + xin.l / 2, gap_y)
    xs = t.stripe("XIN", "left")
    t.box("Metal1", "inb", xs - 0.08, n_top - xin.wf, xs + 0.08, pc_y + d["XIP"].wf)
    tie3 = t.tie("XIP", "right", "vddl")
    t.box("NWell", "vddl", xi - NW_TGO, nw1[1], tie3 + 0.15 + NW_TGO, nw1[3])

    # chain gates, vss ties
    gate_y = n_y - 0.45
    gn1 = t.gate_below("XN1", gate_y)
    gc1 = t.gate_below("XNC1", gate_y)
    gc2 = t.gate_below("XNC2", gate_y)
    gn2 = t.gate_below("XN2", gate_y)
    t.wire2("vddl", [(gc1, gate_y), (gc2, gate_y)])
    t.via("Metal1", "Metal2", "inb", xs, n_top - xin.wf / 2)
    t.wire2("inb", [(xs, n_top - xin.wf / 2), (xs, gate_y), (gn2, gate_y)])
    tap_y = gate_y - 0.85
    t.tap("ptap1", "vss", d["XN1"].x - 0.4, xi + xin.width + 0.4, tap_y)
    for role, side in (("XN1", "left"), ("XN2", "right"), ("XIN", "right")):
        xs = t.stripe(role, side)
        t.box("Metal1", "vss", xs - 0.08, tap_y + 0.07, xs + 0.08, d[role].y)

    # exits to the pad row
    t.pad_y = tap_y - 0.55
    t.exit3("out", t.stripe("XON", "left"), SD_VIA_Y)
    t.exit2("in", gn1, gate_y)
    t.exit2("vddl", gc1 + 1.25, gate_y)
    t.via("Metal2", "Metal3", "vpb", 4.5, pc_gate)
    t.exit3("vpb", 4.5, pc_gate)
    t.via("Metal1", "Metal3", "ret", 5.3, PTAP_Y + TAP_W / 2)
    t.exit3("ret", 5.3, PTAP_Y + TAP_W / 2)
    t.via("Metal1", "Metal2", "vss", 6.0, tap_y + TAP_W / 2)
    t.exit2("vss", 6.0, tap_y + TAP_W / 2)
    t.exit3("outb", t.stripe("XBN", "right"), SD_VIA_Y)
    t.via("Metal1", "Metal3", "vdd", xa1 + 0.48, NTAP_Y + 0.5)
    t.exit3("vdd", xa1 + 0.48, NTAP_Y + 0.5)
    xg = xi + 0.34 + xin.l / 2
    t.wire2("in", [(xg, gap_y), (xi + xin.width - 0.23, gap_y)])
    t.exit2("in", xi + xin.width - 0.23, gap_y)
    t.via("Metal1", "Metal2", "vddl", tie3, pc_y + d["XIP"].wf / 2)
    t.exit2("vddl", tie3, pc_y + d["XIP"].wf / 2)


def _lo(t: Tile):
    t.nets["src_p"], t.nets["src_n"] = t.net("ret"), t.net("vss")
    t.tap_x0 = -0.4
    xa0, xa1 = _latch(t, LO_COLS)
    d = t.devs
    top = NTAP_Y + 1.0 + NW_TGO
    t.box("NWell", "ret", xa0 - NBL_ISO, PMOS_Y - NW_TGO, xa1 + NBL_ISO, top)

    # input pair under the latch, its drains up to the latch nodes
    xn = d["XN1"]
    n_top = PTAP_Y - 0.45
    n_y = n_top - xn.wf
    t.mos("XN1", 2.5, n_y, "vss", "xb")
    t.mos("XN2", 5.5, n_y, "x", "vss")
    for role, side, net in (("XN1", "right", "xb"), ("XN2", "left", "x")):
        xs = t.stripe(role, side)
        t.via("Metal1", "Metal2", net, xs, n_y + xn.wf / 2)
        t.wire2(net, [(xs, TRACK[net]), (xs, n_y + xn.wf / 2)])

    # input inverter: one column under the out column, PMOS below
    xin, xip = d["XIN"], d["XIP"]
    t.mos("XIN", 0.0, n_top - xin.wf, "vss", "inb")
    ip_y = n_top - xin.wf - 2 * NW_TGO - xip.wf
    t.mos("XIP", 0.0, ip_y, "vddl", "inb")
    t.box("GatPoly", "in", 0.34, ip_y + xip.wf, 0.34 + xin.l, n_top - xin.wf)
    gap_y = ip_y + xip.wf + NW_TGO
    xg = 0.34 + xin.l / 2
    t.via("GatPoly", "Metal2", "in", xg, gap_y)
    xs = t.stripe("XIN", "right")
    t.box("Metal1", "inb", xs - 0.08, ip_y, xs + 0.08, n_top)
    tie = t.tie("XIP", "left", "vddl")
    t.box("NWell", "vddl", tie - 0.15 - NW_TGO, ip_y - NW_TGO, xip.width + NW_TGO, gap_y)
    for role, side in (("XIN", "left"), ("XN1", "left"), ("XN2", "right")):
        xv = t.stripe(role, side)
        t.box("Metal1", "vss", xv - 0.08, d[role].y + d[role].wf, xv + 0.08, PTAP_Y + TAP_W - 0.07)

    # gates of the pair: in above, inb below
    g1 = t.gate_below("XN1", n_y - 0.45)
    g2 = t.gate_below("XN2", n_y - 0.9)
    t.wire2("in", [(xg, gap_y), (1.7, gap_y), (1.7, n_y - 0.45), (g1, n_y - 0.45)])
    t.via("Metal1", "Metal2", "inb", xs, ip_y + xip.wf / 2)
    t.wire2("inb", [(xs, ip_y + xip.wf / 2), (xs, n_y - 0.9), (g2, n_y - 0.9)])

    # exits to the pad row
    t.pad_y = min(ip_y - NW_TGO, n_y - 1.05) - 0.35
    t.wire2("in", [(xg, gap_y), (-1.0, gap_y)])
    t.exit2("in", -1.0, gap_y)
    t.via("Metal1", "Metal2", "vddl", tie, ip_y + xip.wf / 2)
    t.wire2("vddl", [(tie, ip_y + xip.wf / 2), (-0.45, ip_y + xip.wf / 2)])
    t.exit2("vddl", -0.45, ip_y + xip.wf / 2)
    t.exit3("out", t.stripe("XON", "left"), SD_VIA_Y)
    t.via("Metal1", "Metal3", "vss", 4.6, PTAP_Y + TAP_W / 2)
    t.exit3("vss", 4.6, PTAP_Y + TAP_W / 2)
    t.exit3("outb", t.stripe("XBN", "right"), SD_VIA_Y)
    t.via("Metal1", "Metal3", "ret", xa1 + 0.48, NTAP_Y + 0.5)
    t.exit3("ret", xa1 + 0.48, NTAP_Y + 0.5)


def _extent(t: Tile) -> tuple:
    boxes = [b for layer, _, b in t.shapes] + [b for _, _, b in t.taps]
    for d in t.devs.values():
        e = NW_TGO if d.kind == "pmosHV" else 0.27
        boxes.append((d.x - e, d.y - 0.18, d.x + d.width + e, d.y + d.wf + e))
    boxes += [(x - 0.15, t.pad_y - 0.15, x + 0.15, t.pad_y + 0.1) for _, x in t.pads]
    ntap = [b for c, _, b in t.taps if c == "ntap1"]
    boxes += [(b[0] - 0.24, b[1] - 0.24, b[2] + 0.24, b[3] + 0.24) for b in ntap]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def _shift(t: Tile, dx: float, dy: float):
    def mv(b):
        return (snap(b[0] + dx), snap(b[1] + dy), snap(b[2] + dx), snap(b[3] + dy))
    t.shapes = [(layer, n, mv(b)) for layer, n, b in t.shapes]
    t.taps = [(c, n, mv(b)) for c, n, b in t.taps]
    t.vias = [(bl, tl, snap(x + dx), snap(y + dy), n, r) for bl, tl, x, y, n, r in t.vias]
    t.pads = [(n, snap(x + dx)) for n, x in t.pads]
    for d in t.devs.values():
        d.x, d.y = snap(d.x + dx), snap(d.y + dy)
    t.pad_y = snap(t.pad_y + dy)


def make_tile(name: str, devs: list[Dev]) -> Tile:
    kind = "hi" if name in HI else "lo"
    roles = HI_NETS if kind == "hi" else LO_NETS
    by_role = {d.name.split(".", 1)[1]: d for d in devs}
    if set(by_role) != set(roles):
        raise ValueError(f"{name}: devices {sorted(by_role)} differ from the tile's {sorted(roles)}")
    nets: dict[str, str] = {}
    for role, want in roles.items():
        for r, n in zip(want, by_role[role].nets):
            if nets.setdefault(r, n) != n:
                raise ValueError(f"{name}.{role}: {r} is {n} here and {nets[r]} elsewhere")
    t = Tile(name, kind, by_role, nets, key=("tile", name), row="T" if kind == "hi" else "L")
    (_hi if kind == "hi" else _lo)(t)
    x0, _, _, _ = _extent(t)
    _shift(t, -x0, -t.pad_y)
    t.ext = _extent(t)
    return t


def tile_metal(t: Tile, dx: float = 0.0, dy: float = 0.0) -> dict[str, list[tuple[str, tuple]]]:
    """Every GatPoly and metal shape of a tile with its net, via pads and tap metal included."""
    out: dict[str, list] = {k: [] for k in SPACE}

    def add(layer, net, b):
        out[layer].append((net, (snap(b[0] + dx), snap(b[1] + dy), snap(b[2] + dx), snap(b[3] + dy))))
    for layer, net, b in t.shapes:
        if layer in out:
            add(layer, net, b)
    for bl, tl, x, y, net, rows in t.vias:
        if bl == "Activ":
            add("Metal1", net, (x - 0.08, y - 0.3, x + 0.08, y + 0.3))
            continue
        for layer in STACK[STACK.index(bl):STACK.index(tl) + 1]:
            hx, hy = PAD[layer]
            add(layer, net, (x - hx, y - hy, x + hx, y + hy))
    for cell, net, b in t.taps:
        inset = 0.07 if cell == "ptap1" else 0.08
        add("Metal1", net, (b[0] + 0.02, b[1] + inset, b[2] - 0.02, b[3] - inset))
    return out


def tile_conflicts(t: Tile) -> list[str]:
    out = []
    for layer, shapes in tile_metal(t).items():
        s = SPACE[layer]
        shapes = sorted(shapes, key=lambda v: v[1][0])
        for i, (na, a) in enumerate(shapes):
            for nb, b in shapes[i + 1:]:
                if b[0] >= a[2] + s:
                    break
                if na != nb and a[0] - s < b[2] - 1e-6 and b[0] - s < a[2] - 1e-6 and \
                        a[1] - s < b[3] - 1e-6 and b[1] - s < a[3] - 1e-6:
                    out.append(f"{t.name} {layer}: {na} {a} against {nb} {b}")
    return out


# ---- islands: devices of one well and their guard ring --------------------------
def ring_ext(key) -> float:
    """Outer box past the ring's Activ."""
    return {"nwell": NW_ENC, "iso": 3 * NW_ENC + RING_W, "sub": 0.0, "cap": 0.0, "tile": 0.0}[key[0]]


def left_margin(key) -> float:
    """Left device feature to the outer box."""
    return 0.0 if key[0] in ("cap", "tile") else RGAP_LB + RING_W + ring_ext(key)


def right_margin(key) -> float:
    return 0.0 if key[0] in ("cap", "tile") else RGAP_RT + RING_W + ring_ext(key)


@dataclass
class Island:
    key: tuple
    devs: list
    ring: tuple = ()            # ring Activ outer box
    outer: tuple = ()
    hole: tuple = ()            # isolated PWell (NWell hole)
    iso_ring: tuple = ()        # the hole's ntap ring, outer box
    nbl: tuple = ()
    ties: list = field(default_factory=list)     # (net, x, y) Metal1 to Metal2

    @property
    def net(self):
        return self.key[1]


def island_boxes(isl: Island):
    ds = isl.devs
    if isl.key[0] == "tile":
        t = ds[0]
        isl.outer = (t.x + t.ext[0], t.y + t.ext[1], t.x + t.ext[2], t.y + t.ext[3])
        return
    if isl.key[0] == "cap":
        isl.outer = (min(d.x - 0.6 for d in ds), min(d.y + CAP_VIA_Y - CAP_TM1 for d in ds),
                     max(d.x + d.l + 0.6 for d in ds), max(d.y + d.w + 0.6 for d in ds))
        return
    x0 = min(d.x - DEV_LEFT for d in ds) - RGAP_LB
    y0 = min(d.y - BAR_LO for d in ds) - RGAP_LB
    x1 = max(d.x + d.width for d in ds) + RGAP_RT
    y1 = max(d.y + d.wf + 0.18 for d in ds) + RGAP_RT
    r = (x0 - RING_W, y0 - RING_W, x1 + RING_W, y1 + RING_W)
    isl.ring = tuple(snap(v) for v in r)
    e = ring_ext(isl.key)
    isl.outer = tuple(snap(v) for v in (r[0] - e, r[1] - e, r[2] + e, r[3] + e))
    if isl.key[0] == "iso":
        h = NW_ENC
        isl.hole = tuple(snap(v) for v in (r[0] - h, r[1] - h, r[2] + h, r[3] + h))
        g = 2 * NW_ENC + RING_W
        isl.iso_ring = tuple(snap(v) for v in (r[0] - g, r[1] - g, r[2] + g, r[3] + g))
        n = NW_ENC + NBL_PAST_HOLE
        isl.nbl = tuple(snap(v) for v in (r[0] - n, r[1] - n, r[2] + n, r[3] + n))


# ---- the plan -------------------------------------------------------------------
@dataclass
class Track:
    net: str
    x0: float
    x1: float
    y: float = 0.0
    index: int = 0
    vias: list = field(default_factory=list)    # x of each Via2


@dataclass
class Trunk:
    net: str
    x: float
    first: int                  # channel index range
    last: int
    y0: float = 0.0
    y1: float = 0.0
    vias: list = field(default_factory=list)    # y of each Via3


@dataclass
class Plan:
    devices: list = field(default_factory=list)         # drawn in rows
    tiles: list = field(default_factory=list)
    islands: dict = field(default_factory=dict)         # row: [Island]
    ys: dict = field(default_factory=dict)              # row: Activ bottom
    stubs: list = field(default_factory=list)           # net, x, y_pad, y_track
    tracks: dict = field(default_factory=dict)          # row: [Track]
    trunks: list = field(default_factory=list)
    labels: list = field(default_factory=list)          # net, layer, (x0, y0, x1, y1)
    bbox: tuple = ()


def _place_x(devs: list[Dev], rows, slices):
    """Slices left to right; in each row a slice's devices follow on with DEV_GAP
    where the well goes on, and with both rings and WELL_GAP where it changes."""
    last: dict[str, tuple] = {}                 # row: (key, right end of the last device)
    origin = 0.0
    for names in slices:
        parts = {}
        for r in rows:
            ds = [d for d in devs if d.row == r and d.name.split(".")[0] in names]
            if r == "W":
                ds.sort(key=lambda d: d.nets[3] == "vddl")
            if ds:
                parts[r] = ds
        # offsets inside each part from the slice origin (the first device's left feature)
        offs = {}
        for r, ds in parts.items():
            x, prev, o = 0.0, None, []
            for d in ds:
                if prev is not None:
                    if prev.key == d.key:
                        x = x + (CAP_GAP if d.kind == "cmim" else DEV_GAP)
                    else:
                        x = x + (prev.right - prev.width) + right_margin(prev.key) + WELL_GAP + \
                            left_margin(d.key) + d.left
                else:
                    x = d.left
                o.append(x)
                x = x + d.width
                prev = d
            offs[r] = o
        need = origin
        for r, ds in parts.items():
            if r in last:
                key, end = last[r]
                first = ds[0]
                if key == first.key:
                    gap = CAP_GAP if first.kind == "cmim" else DEV_GAP
                    need = max(need, end + gap - offs[r][0])
                else:
                    need = max(need, end + right_margin(key) + WELL_GAP + left_margin(first.key)
                               + first.left - offs[r][0])
        for r, ds in parts.items():
            for d, o in zip(ds, offs[r]):
                d.x = snap(need + o)
            last[r] = (ds[-1].key, ds[-1].x + ds[-1].width)
        origin = need


def _place_tiles(tiles: list[Tile], devs: list[Dev]):
    """Tiles of a row in the order of the drivers they feed, each centred over them
    where its neighbours leave room."""
    def centre(t):
        under = [d for d in devs if d.name.split(".")[0] in FEEDS[t.name]]
        return (min(d.x - d.left for d in under) + max(d.x + d.right for d in under)) / 2
    for row in ("T", "L"):
        end = -math.inf
        for t in sorted((t for t in tiles if t.row == row), key=centre):
            t.x = snap(max(centre(t) - t.width / 2, end + TILE_GAP))
            end = t.x + t.width


def _islands(devs: list[Dev], row: str) -> list[Island]:
    out: list[Island] = []
    for d in sorted((d for d in devs if d.row == row), key=lambda d: d.x):
        if out and out[-1].key == d.key:
            out[-1].devs.append(d)
        else:
            out.append(Island(d.key, [d]))
    return out


def _free_x(lo, hi, taken, clear=0.6, step=0.05):
    n = int((hi - lo) / step) + 1
    for x in sorted((lo + i * step for i in range(n)), key=lambda x: abs(x - lo)):
        if all(abs(x - t) >= clear for t in taken):
            return snap(x)
    return None


def _ties(isl: Island, stub_x: list[float]):
    """Ring ties on the bottom side, about one every 25 um, clear of the stubs
    that cross it."""
    def along(box, net, y):
        lo, hi = box[0] + 0.4, box[2] - 0.4
        n = max(1, int((hi - lo) / 25.0) + 1)
        for i in range(n):
            a = lo + i * (hi - lo) / n
            x = _free_x(a, min(hi, a + (hi - lo) / n), stub_x + [t[1] for t in isl.ties])
            if x is None and i == n - 1 and not any(t[0] == net for t in isl.ties):
                x = _free_x(lo, hi, stub_x + [t[1] for t in isl.ties])
                if x is None:
                    raise ValueError(f"no room for a ring tie of {net} in {lo:.1f}..{hi:.1f}")
            if x is not None:
                isl.ties.append((net, x, snap(y)))
    if isl.key[0] in ("cap", "tile"):
        return
    along(isl.ring, isl.net, isl.ring[1] + RING_W / 2)
    if isl.key[0] == "iso":
        along(isl.iso_ring, "vdd", isl.iso_ring[1] + RING_W / 2)


def plan(ip: Path = ROOT / "ip") -> Plan:
    P = Plan()
    flat = flatten(ip=ip)
    devs = [d for d in flat if d.name.split(".")[0] not in HI + LO]
    for d in devs:
        classify(d)
    P.devices = devs
    P.tiles = [make_tile(n, [d for d in flat if d.name.split(".")[0] == n]) for n in HI + LO]
    for rows, slices in SLICES.items():
        _place_x(devs, rows, slices)
    _place_tiles(P.tiles, devs)
    items = devs + P.tiles

    # rows in local y (Activ bottom at 0), islands, ties
    for r in ROWS:
        P.islands[r] = _islands(items, r)
        for isl in P.islands[r]:
            island_boxes(isl)
    for r in ROWS:
        xs = [t[1] for d in items if d.row == r for t in d.terminals()]
        for isl in P.islands[r]:
            _ties(isl, xs)

    def terms(r):
        out = [t for d in items if d.row == r for t in d.terminals()]
        return out + [t for isl in P.islands[r] for t in isl.ties]

    def extent(r):
        boxes = [isl.outer for isl in P.islands[r]]
        return min(b[1] for b in boxes), max(b[3] for b in boxes)

    pad_half = {r: 0.31 if r == "C" else 0.1 for r in ROWS}

    # block width
    all_x0 = min(isl.outer[0] for r in ROWS for isl in P.islands[r])
    all_x1 = max(isl.outer[2] for r in ROWS for isl in P.islands[r])
    XMIN, XMAX = snap(all_x0 - 1.0), snap(all_x1 + 1.0)

    # channel nets: terminals by row, trunks for nets in several channels
    chan: dict[str, dict[str, list[float]]] = {}
    for r in ROWS:
        chan[r] = {}
        for net, x, _ in terms(r):
            chan[r].setdefault(net, []).append(x)
    nets = sorted({n for r in ROWS for n in chan[r]})
    for n in PORTS:
        if n not in nets:
            raise ValueError(f"port {n} reaches no device")
    idx = {r: i for i, r in enumerate(ROWS)}
    cap_keep = [x for d in devs if d.row == "C" for _, x, _ in d.terminals()]

    multi = []
    for n in nets:
        rs = [r for r in ROWS if n in chan[r]]
        if len(rs) > 1:
            xs = sorted(x for r in rs for x in chan[r][n])
            multi.append((idx[rs[-1]] - idx[rs[0]], n, idx[rs[0]], idx[rs[-1]], xs[len(xs) // 2]))
    multi.sort(key=lambda m: (-m[0], m[1]))
    for _, n, a, b, xm in multi:
        through_cap = b >= idx["C"]

        def ok(x):
            if x < XMIN + 1.0 or x > XMAX - 1.0:
                return False
            if through_cap and any(abs(x - c) < CAP_M4_KEEP for c in cap_keep):
                return False
            return all(abs(x - t.x) >= PITCH or t.last < a or t.first > b for t in P.trunks)
        x = next((snap(xm + s * i * 0.05) for i in range(4000) for s in (1, -1) if ok(snap(xm + s * i * 0.05))), None)
        if x is None:
            raise ValueError(f"no room for the Metal4 trunk of {n}")
        P.trunks.append(Trunk(n, x, a, b))

    # pins: each port's track runs to the nearer side in the channel nearest a side
    pin_at: dict[str, tuple[str, float]] = {}
    for n in PORTS:
        best = None
        for r in ROWS:
            if n in chan[r]:
                xs = chan[r][n]
                for edge, dist in ((XMIN, min(xs) - XMIN), (XMAX, XMAX - max(xs))):
                    if best is None or dist < best[0]:
                        best = (dist, r, edge)
        pin_at[n] = (best[1], best[2])

    # tracks: left-edge packing in each channel; nets that switch against each other
    # are kept a track apart, as their coupling counts twice, and the long gate lines
    # of the drivers a track from the rails
    pairs = {frozenset((t.net("out"), t.net("outb"))) for t in P.tiles} | {frozenset(("cf", "cbf"))}
    pairs |= {frozenset((f"{a}{k}", f"{b}{k}")) for k in range(1, 5) for a, b in (("pout_b", "pdump_b"), ("nout", "ndump"))}
    pairs |= {frozenset((n, rail)) for n in ("a", "ab", "cf", "cbf") for rail in ("vdd", "vss", "ret", "vddl")}
    for r in ROWS:
        segs = []
        for n, xs in chan[r].items():
            pts = list(xs)
            pts += [t.x for t in P.trunks if t.net == n]
            lo, hi = min(pts) - 0.2, max(pts) + 0.2
            if n in pin_at and pin_at[n][0] == r:
                lo, hi = min(lo, pin_at[n][1]), max(hi, pin_at[n][1])
            if hi - lo < 0.8:
                lo, hi = (lo + hi) / 2 - 0.4, (lo + hi) / 2 + 0.4
            segs.append(Track(n, snap(lo), snap(hi), vias=sorted(xs)))
        segs.sort(key=lambda s: (s.x0, s.net))
        lanes: list[list[Track]] = []
        for s in segs:
            i = 0
            while True:
                if i == len(lanes):
                    lanes.append([])
                free = all(s.x0 >= o.x1 + WIRE or o.x0 >= s.x1 + WIRE for o in lanes[i])
                near = any(frozenset((s.net, o.net)) in pairs and s.x0 < o.x1 + WIRE and o.x0 < s.x1 + WIRE
                           for j in (i - 1, i + 1) if 0 <= j < len(lanes) for o in lanes[j])
                if free and not near:
                    break
                i += 1
            s.index = i
            lanes[i].append(s)
        P.tracks[r] = segs

    # rows and channels in y, top to bottom
    y = 0.0
    for i, r in enumerate(ROWS):
        if i:
            prev = ROWS[i - 1]
            n_prev = max((t.index for t in P.tracks[prev]), default=-1) + 1
            bottom_track = P.ys[prev] + min(t[2] for t in terms(prev)) - pad_half[prev] - STUB_CLEAR \
                - WIRE / 2 - (n_prev - 1) * PITCH
            top_pad = max(t[2] for t in terms(r)) + pad_half[r]
            y_a = bottom_track - WIRE / 2 - ROW_CLEAR - top_pad
            y_b = P.ys[prev] + extent(prev)[0] - WELL_GAP - extent(r)[1]
            y = snap(min(y_a, y_b))
        P.ys[r] = y
    for d in items:
        d.y = P.ys[d.row]
    for r in ROWS:
        for isl in P.islands[r]:
            island_boxes(isl)
            isl.ties = [(n, x, snap(yy + P.ys[r])) for n, x, yy in isl.ties]
    for r in ROWS:
        top = min(t[2] for t in terms(r)) - pad_half[r] - STUB_CLEAR - WIRE / 2
        for t in P.tracks[r]:
            t.y = snap(top - t.index * PITCH)
        for net, x, yp in terms(r):
            tr = next(t for t in P.tracks[r] if t.net == net)
            P.stubs.append((net, x, yp, tr.y))
    for t in P.trunks:
        ys_ = [tr.y for r in ROWS for tr in P.tracks[r] if tr.net == t.net]
        t.vias = sorted(ys_)
        t.y0, t.y1 = min(ys_), max(ys_)
    for n, (r, edge) in pin_at.items():
        tr = next(t for t in P.tracks[r] if t.net == n)
        x0 = edge if edge == XMIN else edge - 1.0
        P.labels.append((n, "Metal3", (snap(x0), snap(tr.y - WIRE / 2), snap(x0 + 1.0), snap(tr.y + WIRE / 2))))

    ylo = min([isl.outer[1] for r in ROWS for isl in P.islands[r]] + [t.y for r in ROWS for t in P.tracks[r]])
    yhi = max(isl.outer[3] for r in ROWS for isl in P.islands[r])
    P.bbox = (XMIN, snap(ylo - 1.0), XMAX, snap(yhi + 1.0))
    return P


# ---- checks of the plan before the kit's DRC ---------------------------------------
def metal_shapes(P: Plan) -> dict[str, list[tuple[str, tuple]]]:
    m2, m3, m4 = [], [], []
    for net, x, yp, yt in P.stubs:
        m2.append((net, (x - 0.15, yt - 0.15, x + 0.15, yp + 0.1)))
    for d in P.devices:
        if d.kind != "cmim":
            _, x, yp = d.terminals()[-1]
            m2.append((d.nets[1], (x - 0.145, yp - 0.1, x + 0.145, yp + 0.1)))
    for r, ts in P.tracks.items():
        for t in ts:
            m3.append((t.net, (t.x0, t.y - WIRE / 2, t.x1, t.y + WIRE / 2)))
    for t in P.trunks:
        m4.append((t.net, (t.x - WIRE / 2, t.y0 - 0.15, t.x + WIRE / 2, t.y1 + 0.15)))
    for d in P.devices:
        if d.kind == "cmim":
            for net, x, yp in d.terminals():
                for lst in (m2, m3, m4):
                    lst.append((net, (x - 0.35, yp - 0.31, x + 0.35, yp + 0.31)))
    for t in P.tiles:
        inner = tile_metal(t, t.x, t.y)
        m2 += inner["Metal2"]
        m3 += inner["Metal3"]
    return {"Metal2": m2, "Metal3": m3, "Metal4": m4}


def conflicts(P: Plan, space: float = 0.21) -> list[str]:
    out = []
    for layer, shapes in metal_shapes(P).items():
        shapes = sorted(shapes, key=lambda s: s[1][0])
        for i, (na, a) in enumerate(shapes):
            for nb, b in shapes[i + 1:]:
                if b[0] >= a[2] + space:
                    break
                if na != nb and a[0] - space < b[2] and b[0] - space < a[2] and \
                        a[1] - space < b[3] and b[1] - space < a[3]:
                    out.append(f"{layer}: {na} {a} against {nb} {b}")
    return out


def area(P: Plan) -> tuple[float, float]:
    x0, y0, x1, y1 = P.bbox
    return x1 - x0, y1 - y0


if __name__ == "__main__":
    P = plan()
    for c in (conflicts(P) + [c for t in P.tiles for c in tile_conflicts(t)])[:40]:
        print("conflict", c)
    w, h = area(P)
    print(f"{len(P.devices)} devices, {len(P.trunks)} trunks")
    for r in ROWS:
        n = max((t.index for t in P.tracks[r]), default=-1) + 1
        print(f"row {r}: y {P.ys[r]:.2f}, {len(P.islands[r])} islands, {n} tracks")
    print(f"area = {w:.1f} x {h:.1f} um = {w * h:.0f} um2")
