# logab_lvshift layout: the switch drive drawn from the kit's sg13_hv PCells, one
# instance at a time, after the floor plan in layout/lvshift_plan.py.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/logab_lvshift.py
#
# writes build/layout/logab_lvshift.gds and .lef (never committed) and doc/layout_lvshift.png
import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import lvshift_plan as lp  # noqa: E402

from kit_draw import Drawing, LayoutError, ubox, um  # noqa: E402,F401

draw = Drawing("logab_lvshift", "logab_lvshift.py")
ly, top, li = draw.ly, draw.top, draw.li
box, pcell, place = draw.box, draw.pcell, draw.place


def via(b, t, x, y, cols=1, rows=1):
    place(pcell("via_stack", {"b_layer": b, "t_layer": t, "vn_columns": cols, "vn_rows": rows}), x, y)


def layer_bbox(cell, layer):
    return pya.Region(cell.begin_shapes_rec(li[layer])).bbox()


P = lp.plan()
bad = lp.conflicts(P) + [c for t in P.tiles for c in lp.tile_conflicts(t)]
if bad:
    raise LayoutError("logab_lvshift.py: routing conflicts in the plan:\n  " + "\n  ".join(bad[:20]))


def mos(d, x, y):
    c = pcell(d.kind, {"w": f"{d.w:g}u", "l": f"{d.l:g}u", "ng": str(d.ng)})
    a = layer_bbox(c, "Activ")
    if (a.left, a.bottom) != (0, 0) or a.width() != um(d.width) or a.height() != um(d.wf):
        raise LayoutError(f"logab_lvshift.py: {d.name}: PCell Activ {a} differs from the plan "
                          f"({d.width:.3f} x {d.wf:.3f} um)")
    place(c, x, y)


nwell = pya.Region()
holes = pya.Region()

# level shifter tiles
for t in P.tiles:
    for d in t.devs.values():
        mos(d, t.x + d.x, t.y + d.y)
    for layer, _, b in t.shapes:
        b = (t.x + b[0], t.y + b[1], t.x + b[2], t.y + b[3])
        if layer == "NWell":
            nwell.insert(ubox(b))
        elif layer == "hole":
            holes.insert(ubox(b))
        else:
            box(layer, b)
    for cell, _, b in t.taps:
        strip = pcell(cell, {"w": f"{lp.snap(b[3] - b[1]):g}u", "l": f"{lp.snap(b[2] - b[0]):g}u"})
        place(strip, t.x + b[2], t.y + b[1], 1)
    for bottom, top_layer, x, y, _, rows in t.vias:
        via(bottom, top_layer, t.x + x, t.y + y, 1, rows)

# devices in rows
for d in P.devices:
    if d.kind == "cmim":
        # lying down: the PCell's l runs along x
        c = pcell("cmim", {"w": f"{d.w:g}u", "l": f"{d.l:g}u"})
        m = layer_bbox(c, "Metal5")
        if m.width() != um(d.w + 1.2) or m.height() != um(d.l + 1.2):
            raise LayoutError(f"logab_lvshift.py: {d.name}: cmim plate {m} differs from the plan")
        place(c, d.x + d.l, d.y, 1)
        yv = d.y + lp.CAP_VIA_Y
        xb, xt = d.x + 0.5, d.x + d.l - lp.CAP_TM1_X
        box("Metal5", (xb - 0.35, yv - 0.305, xb + 0.35, d.y - 0.5))
        via("Metal2", "Metal5", xb, yv, 2, 2)
        box("TopMetal1", (xt - lp.CAP_TM1, yv - lp.CAP_TM1, xt + lp.CAP_TM1, d.y + 1.0))
        via("Metal2", "TopMetal1", xt, yv, 2, 2)
        continue
    mos(d, d.x, d.y)

    # gate bar under the fingers, contact left of the Activ
    box("GatPoly", d.bar())
    _, xg, yg = d.terminals()[-1]
    via("GatPoly", "Metal2", xg, yg)
    box("Metal1", (xg - 0.225, yg - 0.105, xg + 0.225, yg + 0.105))   # M1.d area on a one-cut contact
    for _, x, y in d.terminals()[:-1]:
        via("Metal1", "Metal2", x, y)
        if d.wf < 0.6:
            box("Metal1", (x - 0.145, y - 0.17, x + 0.145, y + 0.17))   # M1.d on a short stripe

# guard rings: four tap PCells each, the corners bridged
W = lp.RING_W


def ring(tap, x0, y0, x1, y1):
    draw.guard_ring(tap, x0, y0, x1, y1, W)


for r in lp.ROWS:
    for isl in P.islands[r]:
        kind = isl.key[0]
        if kind in ("cap", "tile"):
            continue
        ring("ntap1" if kind == "nwell" else "ptap1", *isl.ring)
        if kind == "nwell":
            nwell.insert(ubox(isl.outer))
        elif kind == "iso":
            ring("ntap1", *isl.iso_ring)
            nwell.insert(ubox(isl.outer))
            holes.insert(ubox(isl.hole))
            box("nBuLay", isl.nbl)
        for _, x, y in isl.ties:
            via("Metal1", "Metal2", x, y)
top.shapes(li["NWell"]).insert((nwell - holes).merged())

# stubs, tracks, trunks
for net, x, yp, yt in P.stubs:
    box("Metal2", (x - 0.15, yt - 0.15, x + 0.15, yp + 0.1))
    via("Metal2", "Metal3", x, yt)
for r, ts in P.tracks.items():
    for t in ts:
        box("Metal3", (t.x0, t.y - lp.WIRE / 2, t.x1, t.y + lp.WIRE / 2))
for t in P.trunks:
    box("Metal4", (t.x - lp.WIRE / 2, t.y0 - 0.15, t.x + lp.WIRE / 2, t.y1 + 0.15))
    for y in t.vias:
        via("Metal3", "Metal4", t.x, y)

box("ThickGateOx", P.bbox)

# port labels on the outline
for net, layer, b in P.labels:
    box(layer + ".pin", b)
    top.shapes(li[layer + ".pin"]).insert(pya.Text(net, pya.Trans(um((b[0] + b[2]) / 2), um((b[1] + b[3]) / 2))))

gds = draw.write(ROOT)
lef = draw.write_lef(ROOT, lp.PORTS, P.labels)
w, h = lp.area(P)
print(f"logab_lvshift: {gds}, {lef}")
print(f"{len(P.tiles)} level shifter tiles, {len(P.devices)} devices in rows, {len(P.trunks)} Metal4 trunks")
print(f"area = {w:.1f} x {h:.1f} um = {w * h:.0f} um2")

draw.picture(gds, os.path.join(ROOT, "doc", "layout_lvshift.png"), 1600, w, h)
