# logab_core layout: the output core (PMOS x10, fold, NMOS x10, short switch) drawn
# from the kit's sg13_hv PCells, one instance at a time.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/logab_core.py
#   (`make layout` runs it from the repository's root)
#
# The floor plan (positions, nets of each stripe, Metal2 bands, Metal3 verticals,
# rings, rail resistances) is layout/core_plan.py, plain Python; this script draws it,
# checks each PCell against the plan's geometry, and writes
#   build/layout/logab_core.gds        (never committed)
#   benches/common/core_rails.inc      (one .param per unit source)
#   doc/layout_core.png
import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import core_plan as cp  # noqa: E402

LIB = "SG13_dev"


class LayoutError(RuntimeError):
    """Stops the script with a message and exit code 1 (klayout -zz ignores sys.exit's)."""
L = {  # (layer, datatype) of the kit's GDS map
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "NWell": (31, 0),
    "nBuLay": (32, 0), "ThickGateOx": (44, 0),
    "Metal2.pin": (10, 2), "Metal3.pin": (30, 2), "Metal4.pin": (50, 2),
}

if pya.Library.library_by_name(LIB) is None:
    raise LayoutError("logab_core.py: library SG13_dev not registered: set KLAYOUT_PATH="
             "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("logab_core")
li = {k: ly.layer(*v) for k, v in L.items()}


def um(v):
    return int(round(v * 1000))


def box(layer, b):
    top.shapes(li[layer]).insert(pya.Box(um(b[0]), um(b[1]), um(b[2]), um(b[3])))


_cells = {}


def pcell(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in _cells:
        c = ly.create_cell(name, LIB, params)
        if c is None:
            raise LayoutError(f"logab_core.py: PCell {name} {params} not created")
        _cells[key] = c
    return _cells[key]


def place(cell, x, y, rot=0):
    t = pya.Trans(rot, False, um(x), um(y))
    top.insert(pya.CellInstArray(cell.cell_index(), t))


def activ_box(cell):
    r = pya.Region(cell.begin_shapes_rec(li["Activ"]))
    return r.bbox()


def via(b, t, x, y, cols, rows):
    c = pcell("via_stack", {"b_layer": b, "t_layer": t, "vn_columns": cols, "vn_rows": rows})
    place(c, x, y)


def fit(n_len):
    """Via columns of pitch 0.41 whose stack (0.05 end enclosure) fits in n_len."""
    return max(1, int((n_len + 0.22 - 0.1) / cp.VIA_PITCH + 1e-9))


P = cp.plan()
bad = cp.conflicts(P)
if bad:
    raise LayoutError("logab_core.py: routing conflicts in the plan:\n  " + "\n  ".join(bad))

# ---- devices: the kit's PCells with the schematic's W, L and ng ----
for d in P.devices:
    c = pcell(d.kind, {"w": f"{d.w:g}u", "l": f"{d.l:g}u", "ng": str(d.ng)})
    a = activ_box(c)
    if (a.left, a.bottom) != (0, 0) or a.width() != um(d.width) or a.height() != um(d.wf):
        raise LayoutError(f"logab_core.py: {d.name}: PCell Activ {a} differs from the plan "
                 f"({d.width:.3f} x {d.wf:.3f} um)")
    place(c, d.x, d.y)
    # gate bar joining the fingers, its contacts up to Metal2
    b = d.bar()
    ov = 0.005  # overlap into the fingers' ends
    if d.gate_side == "bot":
        box("GatPoly", (b[0], b[1], b[2], b[3] + ov))
    else:
        box("GatPoly", (b[0], b[1] - ov, b[2], b[3]))
    n = fit(b[2] - b[0])
    xc, yc = (b[0] + b[2]) / 2, (b[1] + b[3]) / 2
    via("GatPoly", "Metal2", xc, yc, n, 1)
    hw = max(0.41 * n - 0.12, 0.45) / 2     # Metal1 at least 0.09 um2 (M1.d) on a one-cut contact
    box("Metal1", (xc - hw, yc - 0.105, xc + hw, yc + 0.105))

# ---- Via1 on each stripe at its net's level ----
for x, y0, y1, net in P.via1:
    via("Metal1", "Metal2", x, (y0 + y1) / 2, 1, cp.via_rows(y1 - y0))

# ---- Metal2 bands and gate segments, Metal3 verticals, Metal4 spines ----
for b in P.bands:
    box("Metal2", b.box())
for v in P.verticals:
    box("Metal3", v.box())
    for t in v.targets:
        x0, x1 = max(v.x0, t.x0), min(v.x1, t.x1)
        y0, y1 = max(v.y0, t.y0), min(v.y1, t.y1)
        via("Metal2", "Metal3", (x0 + x1) / 2, (y0 + y1) / 2, fit(x1 - x0), fit(y1 - y0))
    sp = getattr(v, "spine", None)
    if sp is not None:
        y0, y1 = max(v.y0, sp.y0), min(v.y1, sp.y1)
        via("Metal3", "Metal4", (v.x0 + v.x1) / 2, (y0 + y1) / 2, fit(v.x1 - v.x0), fit(y1 - y0))
for s in P.spines:
    box("Metal4", s.box())

# ---- guard rings: ntap1 around the PMOS, ptap1 around the NMOS ----
W = cp.RING_W
for net, (x0, y0, x1, y1) in P.rings:
    tap = "ntap1" if net == "vdd" else "ptap1"
    hl = x1 - x0
    h = pcell(tap, {"w": f"{W:g}u", "l": f"{hl:g}u"})
    place(h, x1, y0, 1)                 # R90: Activ (x0..x1) x (y0..y0+W)
    place(h, x1, y1 - W, 1)
    g = 0.5                             # gap between the sides, bridged below
    vl = y1 - y0 - 2 * (W + g)
    v = pcell(tap, {"w": f"{W:g}u", "l": f"{cp.snap(vl):g}u"})
    place(v, x0, y0 + W + g)
    place(v, x1 - W, y0 + W + g)
    for xa in (x0, x1 - W):
        for ya, yb in ((y0 + 0.5, y0 + W + g + 0.5), (y1 - W - g - 0.5, y1 - 0.5)):
            box("Activ", (xa, ya - 0.5, xa + W, yb + 0.5))
            box("Metal1", (xa + 0.08, ya, xa + W - 0.08, yb))
            if tap == "ptap1":
                box("pSD", (xa - 0.03, ya - 0.53, xa + W + 0.03, yb + 0.53))
            else:
                box("nBuLay", (xa - 0.24, ya - 0.74, xa + W + 0.24, yb + 0.74))
for net, x, y, t in P.ring_vias:
    via("Metal1", t, x, y, 3, 2)

box("NWell", P.nwell)
box("ThickGateOx", P.tgo)
for r in P.psd_rows:
    box("pSD", r)

# ---- port labels on metal, in the top cell ----
for net, layer, b in P.labels:
    box(layer + ".pin", b)
    top.shapes(li[layer + ".pin"]).insert(
        pya.Text(net, pya.Trans(um((b[0] + b[2]) / 2), um((b[1] + b[3]) / 2))))

# ---- outputs ----
out = os.path.join(ROOT, "build", "layout")
os.makedirs(out, exist_ok=True)
gds = os.path.join(out, "logab_core.gds")
ly.write(gds)
w, h = cp.area(P)
print(f"logab_core: {gds}")
print(f"area = {w:.1f} x {h:.1f} um = {w * h:.0f} um2")
res = cp.rail_resistances(P)
for key, pre in (("P", "rs_p"), ("N", "rs_n"), ("F", "rs_f")):
    tap, band, devs, blk = P.rails[key]
    sq = (max(abs(d.cx - (tap.x0 + tap.x1) / 2) for d in devs if not d.dummy)) / (band.y1 - band.y0)
    vals = [v for k, v in res.items() if k.startswith(pre)]
    print(f"{blk} source rail: Metal2 {band.y1 - band.y0:.2f} um wide, {sq:.1f} squares to the "
          f"farthest unit; unit source resistance {min(vals):.3f} .. {max(vals):.3f} ohm")
inc = os.path.join(ROOT, "benches", "common", "core_rails.inc")
with open(inc, "w") as f:
    f.write(cp.rails_include(res))
print(f"wrote {inc}")

# picture of the layout (the kit's layer colours)
lv = pya.LayoutView()
lv.load_layout(gds, False)
lyp = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if not os.path.exists(lyp):
    raise LayoutError(f"logab_core.py: no layer properties at {lyp}")
lv.load_layer_props(lyp)
lv.max_hier()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.zoom_fit()
png = os.path.join(ROOT, "doc", "layout_core.png")
lv.save_image(png, 2400, int(2400 * h / w) + 40)
print(f"wrote {png}")
