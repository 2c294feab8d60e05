# logab_core layout: the output core (PMOS x10, fold, NMOS x10, short switch) drawn
# from the kit's sg13_hv PCells, one instance at a time.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/logab_core.py
#   (`make layout` runs it from the repository's root)
#
# The floor plan (positions, nets of each stripe, Metal2 bands, Metal3 verticals,
# rings, rail resistances) is layout/core_plan.py, plain Python; this script draws it
# and checks each PCell against the plan's geometry. It writes build/layout/logab_core.gds
# and .lef (never committed), benches/common/core_rails.inc and doc/layout_core.png.
import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import core_plan as cp  # noqa: E402

from kit_draw import Drawing, LayoutError, ubox, um  # noqa: E402,F401

draw = Drawing("logab_core", "logab_core.py")
ly, top, li = draw.ly, draw.top, draw.li
box, pcell, place = draw.box, draw.pcell, draw.place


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
for x, y in P.via3:
    via("Metal3", "Metal4", x, y, 2, 2)

# ---- guard rings: ntap1 around the PMOS, ptap1 around the NMOS ----
W = cp.RING_W
for net, (x0, y0, x1, y1) in P.rings:
    tap = "ntap1" if net == "vdd" else "ptap1"
    draw.guard_ring(tap, x0, y0, x1, y1, W)
for net, x, y, t in P.ring_vias:
    via("Metal1", t, x, y, 3, 2)

# well-tap strips inside the rings, each joined to its rail's wires at the array's sides
for net, (x0, y0, x1, y1) in P.strips:
    tap = "ntap1" if net == "vdd" else "ptap1"
    place(pcell(tap, {"w": f"{y1 - y0:g}u", "l": f"{cp.snap(x1 - x0):g}u"}), x1, y0, 1)
for net, x, y in P.strip_vias:
    via("Metal1", "Metal3", x, y, 2, 2)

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
gds = draw.write(ROOT)
lef = draw.write_lef(ROOT, cp.PORTS, P.labels)
w, h = cp.area(P)
print(f"logab_core: {gds}, {lef}")
print(f"area = {w:.1f} x {h:.1f} um = {w * h:.0f} um2")
res = cp.rail_resistances(P)
for key, pre in (("P", "rs_p"), ("N", "rs_n"), ("F", "rs_f")):
    vals = [v for k, v in res.items() if k.startswith(pre)]
    print(f"{pre}: unit source resistance {min(vals):.3f} .. {max(vals):.3f} ohm")
inc = os.path.join(ROOT, "benches", "common", "core_rails.inc")
with open(inc, "w") as f:
    f.write(cp.rails_include(res))
print(f"wrote {inc}")

draw.picture(gds, os.path.join(ROOT, "doc", "layout_core.png"), 1200, w, h)
