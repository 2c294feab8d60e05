"""Floor plan of logab_dacbias, in plain Python (no KLayout).

The KLayout script ``layout/logab_dacbias.py`` draws what this module plans.
Devices come from the flattened schematic (ip/logab_dacbias.sp and the bias and
DAC files it includes); a device with m > 1 is drawn as m equal devices.

Every PCell is placed with its Activ's lower-left corner at (ax, ay). A device
of one finger has its source and drain pins on a grid row below its Activ and
its gate pin on a grid row above; a device of several fingers joins its source
and drain stripes with Metal2 bars across its Activ. Wires run on a 0.75 um
grid, Metal2 and Metal4 horizontal, Metal3 and Metal5 vertical, 0.3 um wide,
with every via on a grid node. Metal1 is left to the devices and the rings.

The DAC units are one array (the integration rule at the top of
ip/logab_dac.sp): two columns of rows, DAC_A and DAC_C alternating along each
row and down each column, the bias replica in the middle row, a row of dummies
at each end. The units' sources go to a local vss bus (Metal3, 3.3 um wide) down
the middle of the array; the bus runs up to the vss pin and is joined to the
rest of the cell's vss there and nowhere else.

Each region's ring is its substrate or well tie. A tap strip runs under the bus
between the array's two columns of units, and across any other region between
the rows where the ring alone leaves a part of an Activ beyond TAP_REACH.
"""

from __future__ import annotations

import heapq
import re
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
for p in (str(HERE), str(ROOT)):
    if p not in sys.path:
        sys.path.insert(0, p)

from core_plan import RING_W, _num, activ_width, snap  # noqa: E402
from meas.netlist import flatten, parse  # noqa: E402

CELL = "logab_dacbias"
PORTS = ["vdd", "vss", "vddl", "retd", "iref", "pin", "fin", "pcas", "ncas", "fcas", "vpb",
         "ca3", "ca2", "ca1", "ca0", "cc3", "cc2", "cc1", "cc0"]

PITCH = 0.75                    # routing grid
WIRE = 0.3
PAD_LONG = 0.5                  # a via's lone landing, long enough for Mn.d (0.144 um2)
LAYERS = ("Metal2", "Metal3", "Metal4", "Metal5")
HORIZONTAL = (True, False, True, False)
VIAS = ("Via2", "Via3", "Via4")
HALO = 0.5                      # node centre to a foreign shape, for a lone pad's 0.25 and 0.24 space

TILE_GAP = 2                    # empty grid columns between devices in a row
ROW_GAP = 2                     # empty grid rows between rows of devices
RING_CLEAR = 1.5                # device shapes to the guard ring's Activ
REGION_GAP = 5.0                # ring to ring between regions
TAP_REACH = 19.5                # Activ to its region's ring or strips: LU.a and LU.b's 20 um, 0.5 to spare
TGO_ENC = 1.0
NW_ENC = 0.8
EDGE = 3                        # grid nodes between the outermost ring and the outline

# kit MOS -> PCell
PCELL = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos",
         "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}


def g2x(i: int) -> float:
    return round(i * PITCH, 4)


# ---- netlist ------------------------------------------------------------------
@dataclass
class Dev:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    ng: int

    @property
    def pcell(self) -> str:
        return PCELL[self.model]

    @property
    def hv(self) -> bool:
        return "_hv_" in self.model

    @property
    def pmos(self) -> bool:
        return self.model.endswith("pmos")


def read_devices(ip: Path = ROOT / "ip") -> list[Dev]:
    """The kit MOS of logab_dacbias, flattened; m copies get .m1, .m2 ... names."""
    texts = [(str(ip / f), (ip / f).read_text())
             for f in ("logab_bias.sp", "logab_dac.sp", f"{CELL}.sp")]
    net = parse([("<top>", f"top\nx {' '.join(PORTS)} {CELL}\n", True)] + texts)
    if list(net.subckts[CELL].ports) != PORTS:
        raise ValueError(f"{CELL}: ports {net.subckts[CELL].ports} differ from the plan's")

    def local(name):
        return name[2:] if name.startswith("x.") else name

    out = []
    for m in flatten(net):
        p = dict(m.params)
        copies = int(p.get("m", "1"))
        for k in range(copies):
            name = local(m.name) if copies == 1 else f"{local(m.name)}.m{k + 1}"
            out.append(Dev(name, m.model, *[local(n) for n in m.nets],
                           _num(p["w"]), _num(p["l"]), int(p.get("ng", "1"))))
    return out


# ---- shapes ---------------------------------------------------------------------
@dataclass
class Plan:
    pcells: list = field(default_factory=list)      # (pcell, params, x, y, instance)
    boxes: list = field(default_factory=list)       # (layer, (x0, y0, x1, y1))
    vstacks: list = field(default_factory=list)     # (bottom, top, x, y, cols, rows)
    rings: list = field(default_factory=list)       # (tap, (x0, y0, x1, y1))
    strips: list = field(default_factory=list)      # (tap, ring, horizontal, centre)
    labels: list = field(default_factory=list)      # (net, layer, box)
    devices: list = field(default_factory=list)     # Tile
    regions: list = field(default_factory=list)
    routes: dict = field(default_factory=dict)      # net -> list of node paths
    bbox: tuple = ()
    bus: tuple = ()
    join: tuple = ()


# ---- device tiles ---------------------------------------------------------------
@dataclass
class Pin:
    net: str
    nodes: list                  # (i, j, layer); all of them metal already
    soft: bool = False           # ring pins: any one node, via1 drawn where used


@dataclass
class Tile:
    dev: Dev
    flip: bool                   # stripe 0 is the drain
    c0: int                      # left grid column
    j0: int                      # pin row (one finger) or the row below the Activ
    pins: list = field(default_factory=list)
    shapes: list = field(default_factory=list)      # (layer, box)
    m2: list = field(default_factory=list)          # (net, box)
    vstacks: list = field(default_factory=list)
    ax: float = 0.0
    ay: float = 0.0
    c1: int = 0                  # rightmost column used
    j1: int = 0                  # topmost row used
    y_lo: float = 0.0            # lowest shape (for ring clearance)
    x_lo: float = 0.0
    x_hi: float = 0.0
    y_hi: float = 0.0

    @property
    def width(self) -> float:
        return activ_width(self.dev.l, self.dev.ng)

    @property
    def height(self) -> float:
        return round(self.dev.w / self.dev.ng, 4)


def pad(x: float, y: float) -> tuple:
    """A pin's Metal2 landing, long enough on its own for the area rule."""
    return (snap(x - PAD_LONG / 2), snap(y - 0.15), snap(x + PAD_LONG / 2), snap(y + 0.15))


def build_tile(dev: Dev, c0: int, j0: int, flip: bool = False) -> Tile:
    t = Tile(dev, flip, c0, j0)
    wa, h = t.width, t.height
    ax = snap(g2x(c0) - 0.05)
    ng, l = dev.ng, dev.l
    p = l + 0.38
    stripes = [snap(ax + 0.15 + k * p) for k in range(ng + 1)]
    first, second = (dev.d, dev.s) if flip else (dev.s, dev.d)
    net_of = [first if k % 2 == 0 else second for k in range(ng + 1)]
    shapes, vst = t.shapes, t.vstacks

    if ng == 1:
        ay = snap(g2x(j0) + 0.6)
        y = g2x(j0)
        c_right = max(c0 + 1, round(stripes[1] / PITCH))
        for sx, col, net in ((stripes[0], c0, net_of[0]), (stripes[1], c_right, net_of[1])):
            px = g2x(col)
            shapes.append(("Metal1", (snap(sx - 0.08), snap(y), snap(sx + 0.08), ay)))
            shapes.append(("Metal1", (snap(min(sx - 0.08, px - 0.15)), snap(y - 0.15),
                                      snap(max(sx + 0.08, px + 0.15)), snap(y + 0.15))))
            vst.append(("Metal1", "Metal2", px, y, 1, 1))
            shapes.append(("Metal2", pad(px, y)))
            t.pins.append(Pin(net, [(col, j0, 0)]))
            t.m2.append((net, pad(px, y)))
        c_hi = c_right
        y_lo = y - 0.15
    else:
        ay = snap(g2x(j0) + 0.6)
        rows = [j for j in range(j0, j0 + int(h / PITCH) + 3)
                if g2x(j) - 0.35 >= ay and g2x(j) + 0.35 <= ay + h]
        if len(rows) < 2:
            raise ValueError(f"{dev.name}: {h} um fingers leave no room for two Metal2 bars")
        c_hi = c0
        for row, net, parity in ((rows[0], net_of[0], 0), (rows[1], net_of[1], 1)):
            xs = [sx for k, sx in enumerate(stripes) if k % 2 == parity]
            ca = math.floor((min(xs) - 0.145) / PITCH + 1e-9)
            cb = math.ceil((max(xs) + 0.145) / PITCH - 1e-9)
            ca = max(ca, c0)
            y = g2x(row)
            for sx in xs:
                vst.append(("Metal1", "Metal2", sx, y, 1, 1))
            bar = (snap(g2x(ca) - 0.15), snap(y - 0.15), snap(g2x(cb) + 0.15), snap(y + 0.15))
            shapes.append(("Metal2", bar))
            t.m2.append((net, bar))
            t.pins.append(Pin(net, [(c, row, 0) for c in range(ca, cb + 1)]))
            c_hi = max(c_hi, cb)
        y_lo = ay - 0.18

    # gate: poly from the fingers' ends up to a contact on the next free grid row
    jg = math.ceil((ay + h + 0.4) / PITCH - 1e-9)
    yg = g2x(jg)
    px0, px1 = snap(ax + 0.34), snap(ax + wa - 0.34)
    centre = (ax + 0.34 + (ax + wa - 0.34)) / 2
    cg = round(centre / PITCH)
    gx = g2x(cg)
    shapes.append(("GatPoly", (px0, snap(ay + h + 0.175), px1, snap(yg + 0.15))))
    shapes.append(("GatPoly", (snap(min(px0, gx - 0.15)), snap(yg - 0.15),
                               snap(max(px1, gx + 0.15)), snap(yg + 0.15))))
    vst.append(("GatPoly", "Metal2", gx, yg, 1, 1))
    shapes.append(("Metal1", (snap(gx - 0.15), snap(yg - 0.15), snap(gx + 0.15), snap(yg + 0.15))))
    shapes.append(("Metal2", pad(gx, yg)))
    t.pins.append(Pin(dev.g, [(cg, jg, 0)]))
    t.m2.append((dev.g, pad(gx, yg)))

    t.ax, t.ay = ax, ay
    t.c1 = max(c_hi, cg, math.ceil((ax + wa) / PITCH))
    t.j1 = jg
    t.x_lo = min(ax, g2x(c0) - PAD_LONG / 2)
    t.x_hi = max(ax + wa, g2x(c_hi) + PAD_LONG / 2, gx + PAD_LONG / 2)
    t.y_lo = y_lo
    t.y_hi = yg + 0.15
    return t


def pcell_params(dev: Dev) -> dict:
    return {"w": f"{dev.w:g}u", "l": f"{dev.l:g}u", "ng": str(dev.ng)}


def tile_height(dev: Dev) -> int:
    """Grid rows from the pin row to the gate row."""
    return build_tile(dev, 0, 0).j1


# ---- regions --------------------------------------------------------------------
@dataclass
class Region:
    name: str
    tap: str                     # ptap1 or ntap1
    net: str                     # the ring's net
    hv: bool
    nwell: bool
    tiles: list = field(default_factory=list)
    ci0: int = 0                 # ring centre lines, grid
    cj0: int = 0
    ci1: int = 0
    cj1: int = 0
    psd_rows: list = field(default_factory=list)
    strips: list = field(default_factory=list)      # tap strips across the ring: (horizontal, grid line)

    def shift(self, di: int, dj: int):
        for t in self.tiles:
            t.c0 += di
            t.j0 += dj
        self.strips = [(h, k + (dj if h else di)) for h, k in self.strips]
        self.ci0 += di
        self.ci1 += di
        self.cj0 += dj
        self.cj1 += dj

    @property
    def outer(self) -> tuple:
        return (g2x(self.ci0) - RING_W / 2, g2x(self.cj0) - RING_W / 2,
                g2x(self.ci1) + RING_W / 2, g2x(self.cj1) + RING_W / 2)

    def taps(self) -> list[tuple]:
        """Activ of the ring's sides and strips."""
        x0, y0, x1, y1 = self.outer
        w = RING_W
        out = [(x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1), (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)]
        for h, k in self.strips:
            c = g2x(k)
            out.append((x0, c - w / 2, x1, c + w / 2) if h else (c - w / 2, y0, c + w / 2, y1))
        return out


def rebuild(region: Region):
    region.tiles = [build_tile(t.dev, t.c0, t.j0, t.flip) for t in region.tiles]


def pack_rows(devs: list[Dev], max_cols: int) -> list[Tile]:
    """Rows left to right, tallest first, each row's pins on one grid row."""
    order = sorted(devs, key=lambda d: (-d.w / d.ng, d.name))
    tiles, j0, c, row_top = [], 0, 0, 0
    for d in order:
        t = build_tile(d, c, j0)
        if t.c1 > max_cols and c > 0:
            j0 = row_top + ROW_GAP
            c = 0
            t = build_tile(d, c, j0)
        tiles.append(t)
        c = t.c1 + TILE_GAP
        row_top = max(row_top, t.j1)
    return tiles


def ring_around(region: Region):
    """Ring centre lines on grid nodes, RING_CLEAR from every device shape."""
    x0 = min(t.x_lo for t in region.tiles)
    x1 = max(t.x_hi for t in region.tiles)
    y0 = min(t.y_lo for t in region.tiles)
    y1 = max(t.y_hi for t in region.tiles)
    m = RING_CLEAR + RING_W / 2
    region.ci0 = math.floor((x0 - m) / PITCH)
    region.ci1 = math.ceil((x1 + m) / PITCH)
    region.cj0 = math.floor((y0 - m) / PITCH)
    region.cj1 = math.ceil((y1 + m) / PITCH)


def beyond_reach(region: Region, step: float = 0.25) -> list[str]:
    """Devices with a part of their Activ farther than TAP_REACH from every tap of
    their region."""
    taps = region.taps()
    out = []
    for t in region.tiles:
        x0, y0, x1, y1 = t.ax, t.ay, t.ax + t.width, t.ay + t.height
        nx, ny = math.ceil((x1 - x0) / step), math.ceil((y1 - y0) / step)
        for a in range(nx + 1):
            px = x0 + (x1 - x0) * a / nx
            for b in range(ny + 1):
                py = y0 + (y1 - y0) * b / ny
                if all(math.hypot(max(tx0 - px, 0, px - tx1), max(ty0 - py, 0, py - ty1)) > TAP_REACH
                       for tx0, ty0, tx1, ty1 in taps):
                    out.append(t.dev.name)
                    break
            else:
                continue
            break
    return out


def strip_clear(region: Region):
    """Every strip RING_CLEAR from every device shape."""
    for s in region.taps()[4:]:
        for t in region.tiles:
            if (s[0] < t.x_hi + RING_CLEAR and t.x_lo - RING_CLEAR < s[2]
                    and s[1] < t.y_hi + RING_CLEAR and t.y_lo - RING_CLEAR < s[3]):
                raise ValueError(f"{region.name}: tap strip {s} within {RING_CLEAR} um of {t.dev.name}")


def tap_strips(region: Region):
    """Strips across the region between rows of devices, each where it leaves the fewest
    devices out of reach, until every Activ lies within TAP_REACH of a tap."""
    while beyond_reach(region):
        rows = sorted({t.j0 for t in region.tiles})
        best = None
        for below, above in zip(rows, rows[1:]):
            y_hi = max(t.y_hi for t in region.tiles if t.j0 == below)
            y_lo = min(t.y_lo for t in region.tiles if t.j0 == above)
            js = math.ceil((y_hi + RING_CLEAR + RING_W / 2) / PITCH - 1e-9)
            dj = max(0, math.ceil((g2x(js) + RING_W / 2 + RING_CLEAR - y_lo) / PITCH - 1e-9))
            trial = Region(region.name, region.tap, region.net, region.hv, region.nwell,
                           [build_tile(t.dev, t.c0, t.j0 + (dj if t.j0 >= above else 0), t.flip)
                            for t in region.tiles],
                           strips=[(h, k + (dj if h and k > js else 0)) for h, k in region.strips]
                           + [(True, js)])
            ring_around(trial)
            key = (len(beyond_reach(trial)), dj)
            if best is None or key < best[0]:
                best = (key, trial)
        if best is None or best[0][0] >= len(beyond_reach(region)):
            raise ValueError(f"{region.name}: no tap strip brings {beyond_reach(region)} "
                             f"within {TAP_REACH} um of a tap")
        region.tiles, region.strips = best[1].tiles, best[1].strips
        ring_around(region)
    strip_clear(region)


def psd_rows(region: Region):
    rows: dict[int, list[Tile]] = {}
    for t in region.tiles:
        rows.setdefault(t.j0, []).append(t)
    out = []
    for ts in rows.values():
        out.append((snap(min(t.ax for t in ts) - 0.4), snap(min(t.ay for t in ts) - 0.4),
                    snap(max(t.ax + t.width for t in ts) + 0.4),
                    snap(max(t.ay + t.height for t in ts) + 0.4)))
    region.psd_rows = out


# ---- the unit array -------------------------------------------------------------
ARRAY_ROWS = 16                 # rows of two slots between the dummy rows
CENTRE_ROW = 7                  # the replica's row (0 = top row of slots)


def unit_slots() -> dict[str, tuple[int, int]]:
    """(row, side) of each DAC unit: side 0 left, 1 right. DAC_A and DAC_C alternate
    along every row and down every column; each bit takes the slots nearest the centre
    that are left, the lowest bit first, so that every bit lies about the replica."""
    slots = {"a": [], "c": []}
    for r in range(ARRAY_ROWS):
        if r == CENTRE_ROW:
            continue
        for side in (0, 1):
            dac = "a" if (r + side) % 2 == 0 else "c"
            slots[dac].append((r, side))
    out = {}
    for dac, ss in slots.items():
        ss.sort(key=lambda rs: (abs(rs[0] - CENTRE_ROW), rs[0] < CENTRE_ROW, rs[1]))
        units = ["0a", "1a", "1b"] + [f"2{c}" for c in "abcd"] + [f"3{c}" for c in "abcdefgh"]
        if len(ss) != len(units):
            raise ValueError(f"DAC_{dac.upper()}: {len(ss)} slots for {len(units)} units")
        for u, rs in zip(units, ss):
            out[f"xdac{dac}.xu{u}"] = rs
    return out


def array_region(devs: dict[str, Dev]) -> tuple[Region, dict]:
    """Rows from the top: dummies, slots, dummies. Left side, from the outside in:
    dump cascode, cascode, unit (drain out, source in); the bus; the right side
    mirrored. Returns the region and the bus columns."""
    reg = Region("array", "ptap1", "vss_dac", False, False)
    unit = devs["xdaca.xu0a"]
    for name, d in devs.items():
        if name.startswith(("xdaca.xu", "xdacc.xu")) or name in ("xbias.xru", "xbias.xdh2"):
            if (d.w, d.l, d.ng, d.model) != (unit.w, unit.l, unit.ng, unit.model):
                raise ValueError(f"{name} differs from the DAC unit")
    casc = devs["xdaca.xc0a"]
    uh = tile_height(unit)
    pitch_rows = uh + 1
    wu = build_tile(unit, 0, 0).c1             # columns of a unit from its left column
    wc = build_tile(casc, 0, 0).c1
    cb = 0                                      # bus centre; the region is moved later
    right_u = cb + 4
    left_u = cb - 4 - wu
    right_c = [right_u + wu + TILE_GAP, right_u + wu + 2 * TILE_GAP + wc]
    left_c = [left_u - TILE_GAP - wc, left_u - 2 * TILE_GAP - 2 * wc]

    def dummy(tag):
        return Dev(f"dummy.{tag}", unit.model, "vss_dac", "vss_dac", "vss_dac", "vss",
                   unit.w, unit.l, unit.ng)

    slots = unit_slots()
    rows: list[list] = [[] for _ in range(ARRAY_ROWS + 2)]
    rows[0] = [(dummy("t0"), 0), (dummy("t1"), 1)]
    rows[-1] = [(dummy("b0"), 0), (dummy("b1"), 1)]
    for name, (r, side) in slots.items():
        rows[r + 1].append((devs[name], side))
    rows[CENTRE_ROW + 1] = [(devs["xbias.xru"], 0), (devs["xbias.xdh2"], 1)]

    n = len(rows)
    for k, row in enumerate(rows):
        j0 = (n - 1 - k) * pitch_rows
        for d, side in row:
            # the source faces the bus
            reg.tiles.append(build_tile(d, right_u if side else left_u, j0, flip=(side == 0)))
            if d.name.startswith("dummy"):
                continue
            if d.name == "xbias.xdh2":
                continue
            if d.name == "xbias.xru":
                cascodes = [devs["xbias.xrc"]]
            else:
                pre, u = d.name.split(".xu")
                cascodes = [devs[f"{pre}.xc{u}"], devs[f"{pre}.xd{u}"]]
            cols = right_c if side else left_c
            for cd, col in zip(cascodes, cols):
                # the source (unit side) nearest the unit
                reg.tiles.append(build_tile(cd, col, j0, flip=(side == 0)))
    ring_around(reg)
    reg.strips.append((False, cb))      # under the bus, between the two columns of units
    strip_clear(reg)
    return reg, {"bus": (cb - 2, cb + 2), "units": (left_u, right_u + wu)}


# ---- routing grid ---------------------------------------------------------------
class Grid:
    BLOCKED = -1

    def __init__(self, nx: int, ny: int):
        self.nx, self.ny, self.nl = nx, ny, len(LAYERS)
        self.occ = [0] * (nx * ny * self.nl)       # pins, bus and blockages
        self.used = [0] * (nx * ny * self.nl)      # routed wires
        self.history = [0.0] * (nx * ny * self.nl)
        self.zone = bytearray(nx * ny * self.nl)
        self.nets: list[str] = [""]
        self.net_id: dict[str, int] = {}

    def nid(self, net: str) -> int:
        if net not in self.net_id:
            self.net_id[net] = len(self.nets)
            self.nets.append(net)
        return self.net_id[net]

    def idx(self, i, j, layer=0):
        return (layer * self.ny + j) * self.nx + i

    def ijl(self, k):
        i = k % self.nx
        r = k // self.nx
        return i, r % self.ny, r // self.ny

    def own(self, i, j, layer, net):
        k = self.idx(i, j, layer)
        v = self.nid(net)
        if self.occ[k] not in (0, v):
            other = "a blockage" if self.occ[k] < 0 else self.nets[self.occ[k]]
            raise ValueError(f"node {i},{j} {LAYERS[layer]}: {net} over {other}")
        self.occ[k] = v

    def halo(self, layer: int, box):
        """Free nodes closer than HALO to the box are blocked: a wire or a lone pad
        there would come closer than the metal space."""
        x0, y0, x1, y1 = box
        i0 = max(0, math.ceil((x0 - HALO) / PITCH))
        i1 = min(self.nx - 1, math.floor((x1 + HALO) / PITCH))
        j0 = max(0, math.ceil((y0 - HALO) / PITCH))
        j1 = min(self.ny - 1, math.floor((y1 + HALO) / PITCH))
        for j in range(j0, j1 + 1):
            for i in range(i0, i1 + 1):
                x, y = g2x(i), g2x(j)
                dx = max(x0 - x, 0, x - x1)
                dy = max(y0 - y, 0, y - y1)
                k = self.idx(i, j, layer)
                if self.occ[k] == 0 and max(dx, dy) < HALO:
                    self.occ[k] = self.BLOCKED


RIP_COST = 30.0                 # a step onto another net's wire, when ripping up is allowed


def route_net(G: Grid, net: str, terms: list[Pin], allowed_zones: set, margin: int = 25,
              rip: bool = False):
    """A tree joining every terminal: from the first, each step a search from the whole
    tree to the nearest terminal left. Returns (edges, soft nodes used) or None; with
    rip, other nets' wires may be crossed at a cost (the caller rips them up)."""
    v = G.nid(net)
    nx, ny, nl = G.nx, G.ny, G.nl
    occ, used, zone, hist = G.occ, G.used, G.zone, G.history
    plane = nx * ny
    if terms[0].soft:
        raise ValueError(f"{net}: the first terminal must be metal")
    tree: set[int] = {G.idx(*n) for n in terms[0].nodes}
    left = list(terms[1:])
    edges, soft_used = [], []
    while left:
        targets: dict[int, int] = {}
        for n, t in enumerate(left):
            for node in t.nodes:
                k = G.idx(*node)
                if occ[k] in (0, v) and (rip or used[k] in (0, v)):
                    targets[k] = n
        if not targets:
            return None
        ti = [k % nx for k in targets]
        tj = [(k // nx) % ny for k in targets]
        bx0, bx1, by0, by1 = min(ti), max(ti), min(tj), max(tj)
        tr_i = [k % nx for k in tree]
        tr_j = [(k // nx) % ny for k in tree]
        lo_i = max(0, min(bx0, min(tr_i)) - margin)
        hi_i = min(nx - 1, max(bx1, max(tr_i)) + margin)
        lo_j = max(0, min(by0, min(tr_j)) - margin)
        hi_j = min(ny - 1, max(by1, max(tr_j)) + margin)

        def h(k):
            i = k % nx
            j = (k // nx) % ny
            dx = bx0 - i if i < bx0 else (i - bx1 if i > bx1 else 0)
            dy = by0 - j if j < by0 else (j - by1 if j > by1 else 0)
            return dx + dy

        gbest: dict[int, float] = {}
        parent: dict[int, int] = {}
        heap = []
        for k in tree:
            gbest[k] = 0.0
            parent[k] = -1
            heapq.heappush(heap, (h(k), 0.0, k))
        found = -1
        while heap:
            f, gcost, k = heapq.heappop(heap)
            if gcost > gbest[k]:
                continue
            if k in targets and k not in tree:
                found = k
                break
            layer = k // plane
            rem = k - layer * plane
            j = rem // nx
            i = rem - j * nx
            nbrs = []
            if HORIZONTAL[layer]:
                if i > lo_i:
                    nbrs.append((k - 1, 1.0))
                if i < hi_i:
                    nbrs.append((k + 1, 1.0))
            else:
                if j > lo_j:
                    nbrs.append((k - nx, 1.0))
                if j < hi_j:
                    nbrs.append((k + nx, 1.0))
            if layer > 0:
                nbrs.append((k - plane, 3.0))
            if layer < nl - 1:
                nbrs.append((k + plane, 3.0 + layer))
            for k2, c in nbrs:
                o = occ[k2]
                if o != 0 and o != v:
                    continue
                u = used[k2]
                if u != 0 and u != v:
                    if not rip:
                        continue
                    c += RIP_COST + hist[k2]
                z = zone[k2]
                if z and z not in allowed_zones:
                    continue
                g2 = gcost + c
                if g2 < gbest.get(k2, 1e18):
                    gbest[k2] = g2
                    parent[k2] = k
                    heapq.heappush(heap, (g2 + h(k2), g2, k2))
        if found < 0:
            return None
        t = left.pop(targets[found])
        k = found
        while parent[k] != -1:
            edges.append((parent[k], k))
            tree.add(k)
            k = parent[k]
        if t.soft:
            soft_used.append(G.ijl(found))
        else:
            tree.update(G.idx(*n) for n in t.nodes)
    return edges, soft_used


def route_all(G: Grid, terms: dict, order: list[str], zones_of, verbose=False, limit=4000):
    """Each net in turn; a net that finds no free way crosses others' wires, which are
    ripped up and queued again, and the crossed nodes cost more from then on."""
    routes: dict[str, tuple] = {}
    queue = list(order)
    steps = 0
    while queue:
        steps += 1
        if steps > limit:
            raise ValueError(f"routing did not settle; still queued: {', '.join(queue[:10])}")
        net = queue.pop(0)
        ps = terms[net]
        zones = zones_of(net)
        v = G.nid(net)
        res = route_net(G, net, ps, zones) or route_net(G, net, ps, zones, margin=10 ** 6)
        if res is None:
            res = route_net(G, net, ps, zones, margin=10 ** 6, rip=True)
            if res is None:
                raise ValueError(f"net {net} cannot be routed even over other nets")
            nodes = {k for e in res[0] for k in e}
            victims = {G.used[k] for k in nodes} - {0, v}
            for k in nodes:
                if G.used[k] not in (0, v):
                    G.history[k] += 10.0
            for w in victims:
                name = G.nets[w]
                for k in range(len(G.used)):
                    if G.used[k] == w:
                        G.used[k] = 0
                routes.pop(name, None)
                queue.append(name)
            if verbose:
                print(f"{net}: ripped up {', '.join(G.nets[w] for w in victims)}", flush=True)
        for a, b in res[0]:
            G.used[a] = v
            G.used[b] = v
        for i, j, layer in res[1]:
            G.used[G.idx(i, j, layer)] = v
        routes[net] = res
    return routes


# ---- the plan -------------------------------------------------------------------
ARRAY_DEVICE = re.compile(r"xdac[ac]\.x[ucd]\d[a-h]|xbias\.x(ru|rc|dh2)")


def classify(devs: list[Dev]) -> dict[str, list[Dev]]:
    groups: dict[str, list[Dev]] = {k: [] for k in REGION_KIND}
    for d in devs:
        if not d.pmos and d.b != "vss":
            raise ValueError(f"{d.name}: NMOS bulk {d.b}, expected vss")
        if ARRAY_DEVICE.fullmatch(d.name):
            if d.model != "sg13_lv_nmos":
                raise ValueError(f"{d.name}: {d.model} in the LV unit array")
            continue
        if d.model == "sg13_lv_nmos":
            groups["lvn"].append(d)
        elif d.model == "sg13_lv_pmos":
            if d.b != "vddl":
                raise ValueError(f"{d.name}: LV PMOS bulk {d.b}, expected vddl")
            groups["lvp"].append(d)
        elif d.model == "sg13_hv_nmos":
            groups["hvb" if d.name.startswith("xbias") else "hvn"].append(d)
        else:
            key = {"vddl": "hvpl", "vdd": "hvpd", "retd": "hvpr"}.get(d.b)
            if key is None:
                raise ValueError(f"{d.name}: PMOS bulk {d.b} has no region")
            groups[key].append(d)
    return groups


REGION_KIND = {  # tap, ring net, hv, nwell, row width in grid columns
    "lvn": ("ptap1", "vss", False, False, 120),
    "lvp": ("ntap1", "vddl", False, True, 60),
    "hvn": ("ptap1", "vss", True, False, 120),
    "hvb": ("ptap1", "vss", True, False, 100),
    "hvpl": ("ntap1", "vddl", True, True, 110),
    "hvpd": ("ntap1", "vdd", True, True, 90),
    "hvpr": ("ntap1", "retd", True, True, 40),
}

# columns of the floor, left to right; each a stack of rows of regions, top down
FLOOR = [[["hvpd", "hvpr"], ["hvb"]],
         [["array"]],
         [["hvpl"], ["lvp"], ["lvn"], ["hvn"]]]


def regions(devs: list[Dev]):
    by_name = {d.name: d for d in devs}
    arr, cols = array_region(by_name)
    out = {"array": arr}
    for key, ds in classify(devs).items():
        tap, net, hv, nw, width = REGION_KIND[key]
        r = Region(key, tap, net, hv, nw)
        r.tiles = pack_rows(ds, width)
        ring_around(r)
        tap_strips(r)
        out[key] = r
    drawn = sorted(t.dev.name for r in out.values() for t in r.tiles if not t.dev.name.startswith("dummy"))
    if drawn != sorted(by_name):
        raise ValueError("drawn devices differ from the schematic's: "
                         f"{sorted(set(by_name) ^ set(drawn))}")
    return out, cols


def place(regs: dict[str, Region]) -> tuple[int, int]:
    """Regions in the columns of FLOOR, each column's rows centred on it, every column
    hung from the same top line; returns the grid size."""
    gap = math.ceil((REGION_GAP + RING_W) / PITCH)

    def size(row):
        return (sum(regs[n].ci1 - regs[n].ci0 for n in row) + gap * (len(row) - 1),
                max(regs[n].cj1 - regs[n].cj0 for n in row))

    widths = [max(size(row)[0] for row in col) for col in FLOOR]
    heights = [sum(size(row)[1] for row in col) + gap * (len(col) - 1) for col in FLOOR]
    nx = sum(widths) + gap * (len(FLOOR) - 1) + 2 * EDGE + 1
    ny = max(heights) + 2 * EDGE + 1 + PIN_ROWS
    left = EDGE
    for col, width in zip(FLOOR, widths):
        top = ny - 1 - EDGE - PIN_ROWS
        for row in col:
            w, h = size(row)
            i = left + (width - w) // 2
            for n in row:
                r = regs[n]
                r.shift(i - r.ci0, top - r.cj1)
                i = r.ci1 + gap
            top -= h + gap
        left += width + gap
    for r in regs.values():
        rebuild(r)
    return nx, ny


PIN_ROWS = 4                    # grid rows above the top rings for the pins
JOIN_HALF = 5                   # the vss pin's half width past the bus, in columns


def plan(ip: Path = ROOT / "ip", verbose: bool = False) -> Plan:
    devs = read_devices(ip)
    regs, cols = regions(devs)
    arr = regs["array"]
    before = arr.ci0
    nx, ny = place(regs)
    dx = arr.ci0 - before
    bus0, bus1 = cols["bus"][0] + dx, cols["bus"][1] + dx
    units0, units1 = cols["units"][0] + dx, cols["units"][1] + dx
    P = Plan()
    G = Grid(nx, ny)
    j_top = ny - 1

    # the array's sources are the local bus's
    for t in arr.tiles:
        for p in t.pins:
            if p.net == "vss":
                p.net = "vss_dac"
        t.m2 = [("vss_dac" if n == "vss" else n, b) for n, b in t.m2]

    # pins of the devices: owned on Metal2, their pads' surroundings blocked
    terms: dict[str, list[Pin]] = {}
    for r in regs.values():
        for t in r.tiles:
            P.devices.append(t)
            for p in t.pins:
                for node in p.nodes:
                    G.own(*node, p.net)
                terms.setdefault(p.net, []).append(p)
    for r in regs.values():
        for t in r.tiles:
            for net, b in t.m2:
                G.halo(0, b)

    # the local vss bus (Metal3) from the array's bottom ring to the vss pin, and the pin
    # (Metal3 and Metal4), a wider piece at the top edge where the other vss wires end
    bus_box = (snap(g2x(bus0) - 0.15), snap(g2x(arr.cj0) - 0.15),
               snap(g2x(bus1) + 0.15), snap(g2x(j_top - 1) - 0.15))
    pin_box = (snap(g2x(bus0 - JOIN_HALF) - 0.15), snap(g2x(j_top - 1) - 0.15),
               snap(g2x(bus1 + JOIN_HALF) + 0.15), snap(g2x(j_top) + 0.15))
    bus_nodes, pin_nodes = [], []
    for layer in (1, 2):
        for i in range(bus0, bus1 + 1):
            for j in range(arr.cj0, j_top - 1):
                if layer == 1:
                    G.own(i, j, layer, "vss_dac")
                    bus_nodes.append((i, j, layer))
        for i in range(bus0 - JOIN_HALF, bus1 + JOIN_HALF + 1):
            for j in (j_top - 1, j_top):
                G.own(i, j, layer, "vss")
                pin_nodes.append((i, j, layer))
        P.boxes.append((LAYERS[layer], pin_box))
    P.boxes.append(("Metal3", bus_box))
    for i in range(bus0 - JOIN_HALF, bus1 + JOIN_HALF + 1, 2):
        P.boxes.append(("Via3", (snap(g2x(i) - 0.095), snap(g2x(j_top - 1) - 0.095),
                                 snap(g2x(i) + 0.095), snap(g2x(j_top - 1) + 0.095))))
    terms.setdefault("vss_dac", []).insert(0, Pin("vss_dac", bus_nodes))
    terms.setdefault("vss", []).insert(0, Pin("vss", pin_nodes))
    P.bus, P.join = bus_box, pin_box

    # over the units only the array's own nets run on Metal2 and Metal3, so that the
    # switched cascode gate lines cross ndac on Metal4 at most and never run beside it
    ZONE_UNITS = 1
    for layer in (0, 1):
        for j in range(arr.cj0 + 1, arr.cj1):
            for i in range(units0, units1 + 1):
                G.zone[G.idx(i, j, layer)] = ZONE_UNITS
    array_nets = {"vss_dac", "ndac"}
    for t in arr.tiles:
        if t.dev.name.startswith(("xdaca.xu", "xdacc.xu")) or t.dev.name in ("xbias.xru", "xbias.xdh2"):
            array_nets.update((t.dev.d, t.dev.g))

    # ring pins: any node on a ring's centre line away from its corners
    for r in regs.values():
        nodes = [(i, j, 0) for j in (r.cj0, r.cj1) for i in range(r.ci0 + 2, r.ci1 - 1)] + \
                [(i, j, 0) for i in (r.ci0, r.ci1) for j in range(r.cj0 + 2, r.cj1 - 1)]
        terms.setdefault(r.net, []).append(Pin(r.net, nodes, soft=True))

    # the other ports on Metal3 at the top edge, in the order of their devices
    want = {}
    for net in PORTS:
        if net == "vss":
            continue
        ps = [p for p in terms.get(net, ()) if not p.soft]
        if not ps:
            raise ValueError(f"port {net} reaches no device")
        xs = [p.nodes[0][0] for p in ps]
        want[net] = sum(xs) / len(xs)
    taken = list(range(bus0 - JOIN_HALF - 2, bus1 + JOIN_HALF + 3))
    for net in sorted(want, key=want.get):
        c0 = max(EDGE, min(nx - 1 - EDGE, int(round(want[net]))))
        c = next(cc for cc in sorted(range(EDGE, nx - EDGE), key=lambda cc: abs(cc - c0))
                 if all(abs(cc - x) >= 3 for x in taken))
        taken.append(c)
        for j in (j_top - 1, j_top):
            G.own(c, j, 1, net)
        terms[net].insert(0, Pin(net, [(c, j_top - 1, 1), (c, j_top, 1)]))
        box = (snap(g2x(c) - 0.15), snap(g2x(j_top - 1) - 0.15), snap(g2x(c) + 0.15), snap(g2x(j_top) + 0.15))
        P.boxes.append(("Metal3", box))
        P.labels.append((net, "Metal3", box))
    P.labels.append(("vss", "Metal3", pin_box))

    # route: the array's bias lines first, then the nets by size
    def span(net):
        xs = [p.nodes[0][0] for p in terms[net]]
        ys = [p.nodes[0][1] for p in terms[net]]
        return (max(xs) - min(xs)) + (max(ys) - min(ys))

    first = ["vss_dac", "ndac", "ndcas"]
    order = first + sorted((n for n in terms if n not in first), key=lambda n: (span(n), n))
    P.routes = route_all(G, terms, order,
                         lambda net: {ZONE_UNITS} if net in array_nets else set(), verbose)

    # ---- shapes of the routes ----
    for net, (edges, soft) in P.routes.items():
        nodes: dict[int, set] = {}
        runs: dict[int, set] = {}
        for a, b in edges:
            ia, ja, la = G.ijl(a)
            ib, jb, lb = G.ijl(b)
            nodes.setdefault(la, set()).add((ia, ja))
            nodes.setdefault(lb, set()).add((ib, jb))
            if la == lb:
                runs.setdefault(la, set()).add(((min(ia, ib), min(ja, jb)), (max(ia, ib), max(ja, jb))))
            else:
                x, y = g2x(ia), g2x(ja)
                P.boxes.append((VIAS[min(la, lb)], (snap(x - 0.095), snap(y - 0.095),
                                                    snap(x + 0.095), snap(y + 0.095))))
        for layer, es in runs.items():
            for (i0, j0), (i1, j1) in es:
                P.boxes.append((LAYERS[layer], (snap(g2x(i0) - 0.15), snap(g2x(j0) - 0.15),
                                                snap(g2x(i1) + 0.15), snap(g2x(j1) + 0.15))))
        for layer, ns in nodes.items():
            touched = {n for e in runs.get(layer, ()) for n in e}
            for i, j in ns - touched:
                x, y = g2x(i), g2x(j)
                if HORIZONTAL[layer]:
                    b = (x - PAD_LONG / 2, y - 0.15, x + PAD_LONG / 2, y + 0.15)
                else:
                    b = (x - 0.15, y - PAD_LONG / 2, x + 0.15, y + PAD_LONG / 2)
                P.boxes.append((LAYERS[layer], tuple(snap(v) for v in b)))
        for i, j, _ in soft:
            P.vstacks.append(("Metal1", "Metal2", g2x(i), g2x(j), 1, 1))

    # ---- devices, rings, wells ----
    for t in P.devices:
        P.pcells.append((t.dev.pcell, pcell_params(t.dev), t.ax, t.ay, t.dev.name))
        P.boxes += t.shapes
        P.vstacks += t.vstacks
    for r in regs.values():
        o = tuple(snap(v) for v in r.outer)
        P.rings.append((r.tap, o))
        P.strips += [(r.tap, o, h, g2x(k)) for h, k in r.strips]
        far = beyond_reach(r)
        if far:
            raise ValueError(f"{r.name}: Activ of {far} beyond {TAP_REACH} um of a tap")
        if r.nwell:
            psd_rows(r)
            P.boxes.append(("NWell", (snap(o[0] - NW_ENC), snap(o[1] - NW_ENC),
                                      snap(o[2] + NW_ENC), snap(o[3] + NW_ENC))))
            P.boxes += [("pSD", b) for b in r.psd_rows]
        if r.hv:
            e = TGO_ENC + (NW_ENC if r.nwell else 0)
            P.boxes.append(("ThickGateOx", (snap(o[0] - e), snap(o[1] - e), snap(o[2] + e), snap(o[3] + e))))
    P.regions = list(regs.values())
    P.bbox = (0.0, 0.0, snap(g2x(nx - 1) + 0.15), snap(g2x(ny - 1) + 0.15))
    if verbose:
        for r in regs.values():
            o = r.outer
            print(f"{r.name:6s} {len(r.tiles):3d} devices, ring {o[2] - o[0]:.1f} x {o[3] - o[1]:.1f} um")
    return P


if __name__ == "__main__":
    P = plan(verbose="-v" in sys.argv)
    print(f"routing grid {P.bbox[2]:.1f} x {P.bbox[3]:.1f} um, {len(P.devices)} devices, "
          f"{len(P.routes)} nets")
