"""Floor plan of logab_lvshift, in plain Python (no KLayout).

Devices come from ip/logab_lvshift.sp and its leaves, flattened, and are drawn
by ``layout/logab_lvshift.py``. Units are um; PCells sit with their Activ's
lower-left corner at their origin, as in core_plan.

Rows, top to bottom: P (PMOS on vdd), I (NMOS on ret in an isolated PWell),
W (PMOS on their own wells), N (NMOS on vss), R (PMOS on ret), C (the drivers'
MIM capacitors). Every terminal of a row drops a Metal2 stub into the channel
below that row only, so the Metal3 tracks there need no vertical order; nets in
several channels are joined by Metal4 trunks.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from core_plan import POLY_SD, ROOT, SD_W, activ_width, snap

ROWS = ["P", "I", "W", "N", "R", "C"]

# slices left to right: each group's level shifters, then its drivers
SLICES = [
    ["XHG4", "XLG4"], ["XDP4", "XDN4"],
    ["XHG3", "XLG3"], ["XDP3", "XDN3"],
    ["XHG2", "XLG2"], ["XDP2", "XDN2"],
    ["XHA", "XLC"], ["XIC1P", "XIC1N", "XIC2P", "XIC2N"], ["XDP1", "XDN1"],
    ["XHS", "XLS", "XDS"],
]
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


# ---- islands: devices of one well and their guard ring --------------------------
def ring_ext(key) -> float:
    """Outer box past the ring's Activ."""
    return {"nwell": NW_ENC, "iso": 3 * NW_ENC + RING_W, "sub": 0.0, "cap": 0.0}[key[0]]


def left_margin(key) -> float:
    """Left device feature to the outer box."""
    return 0.0 if key[0] == "cap" else RGAP_LB + RING_W + ring_ext(key)


def right_margin(key) -> float:
    return 0.0 if key[0] == "cap" else RGAP_RT + RING_W + ring_ext(key)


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
    devices: list = field(default_factory=list)
    islands: dict = field(default_factory=dict)         # row: [Island]
    ys: dict = field(default_factory=dict)              # row: Activ bottom
    stubs: list = field(default_factory=list)           # net, x, y_pad, y_track
    tracks: dict = field(default_factory=dict)          # row: [Track]
    trunks: list = field(default_factory=list)
    pins: list = field(default_factory=list)            # net, (x0, y0, x1, y1) on Metal3
    bbox: tuple = ()


def _place_x(devs: list[Dev]):
    """Slices left to right; in each row a slice's devices follow on with DEV_GAP
    where the well goes on, and with both rings and WELL_GAP where it changes."""
    last: dict[str, tuple] = {}                 # row: (key, right end of the last device)
    origin = 0.0
    for names in SLICES:
        parts = {}
        for r in ROWS:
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
    if isl.key[0] == "cap":
        return
    along(isl.ring, isl.net, isl.ring[1] + RING_W / 2)
    if isl.key[0] == "iso":
        along(isl.iso_ring, "vdd", isl.iso_ring[1] + RING_W / 2)


def plan(ip: Path = ROOT / "ip") -> Plan:
    P = Plan()
    devs = flatten(ip=ip)
    for d in devs:
        classify(d)
    P.devices = devs
    _place_x(devs)

    # rows in local y (Activ bottom at 0), islands, ties
    for r in ROWS:
        P.islands[r] = _islands(devs, r)
        for isl in P.islands[r]:
            island_boxes(isl)
    for r in ROWS:
        xs = [t[1] for d in devs if d.row == r for t in d.terminals()]
        for isl in P.islands[r]:
            _ties(isl, xs)

    def terms(r):
        out = [t for d in devs if d.row == r for t in d.terminals()]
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

    # tracks: left-edge packing in each channel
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
        ends: list[float] = []
        for s in segs:
            for i, e in enumerate(ends):
                if s.x0 >= e + WIRE:
                    s.index, ends[i] = i, s.x1
                    break
            else:
                s.index = len(ends)
                ends.append(s.x1)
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
    for d in devs:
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
        P.pins.append((n, (snap(x0), snap(tr.y - WIRE / 2), snap(x0 + 1.0), snap(tr.y + WIRE / 2))))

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
    for c in conflicts(P)[:40]:
        print("conflict", c)
    w, h = area(P)
    print(f"{len(P.devices)} devices, {len(P.trunks)} trunks")
    for r in ROWS:
        n = max((t.index for t in P.tracks[r]), default=-1) + 1
        print(f"row {r}: y {P.ys[r]:.2f}, {len(P.islands[r])} islands, {n} tracks")
    print(f"area = {w:.1f} x {h:.1f} um = {w * h:.0f} um2")
