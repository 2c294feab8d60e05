# logab_dacbias layout: the bias block and the DAC pair, drawn from the kit's PCells
# one instance at a time.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/logab_dacbias.py
#
# The floor plan and the routes are layout/dacbias_plan.py, plain Python; this script
# draws them, checks each PCell against the plan's geometry, and writes
# build/layout/logab_dacbias.gds and .lef (never committed) and doc/layout_dacbias.png.
import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import dacbias_plan as dp  # noqa: E402

from kit_draw import Drawing, LayoutError, ubox, um  # noqa: E402,F401

draw = Drawing(dp.CELL, "logab_dacbias.py")
ly, top, li = draw.ly, draw.top, draw.li
box, pcell, place = draw.box, draw.pcell, draw.place


P = dp.plan()

# devices
for tile, (kind, params, x, y, name) in zip(P.devices, P.pcells):
    c = pcell(kind, params)
    a = pya.Region(c.begin_shapes_rec(ly.layer(1, 0))).bbox()
    if (a.left, a.bottom) != (0, 0) or a.width() != um(tile.width) or a.height() != um(tile.height):
        raise LayoutError(f"logab_dacbias.py: {name}: PCell Activ {a} differs from the plan "
                          f"({tile.width:.3f} x {tile.height:.3f} um)")
    place(c, x, y)

for layer, b in P.boxes:
    box(layer, b)
for bottom, top_layer, x, y, cols, rows in P.vstacks:
    c = pcell("via_stack", {"b_layer": bottom, "t_layer": top_layer,
                            "vn_columns": cols, "vn_rows": rows})
    place(c, x, y)

# guard rings: four sides, the corners bridged; tap strips across them, ends bridged
for tap, (x0, y0, x1, y1) in P.rings:
    draw.guard_ring(tap, x0, y0, x1, y1)
for tap, ring, horizontal, at in P.strips:
    draw.ring_strip(tap, ring, horizontal, at)

# port labels on metal, in the top cell
for net, layer, b in P.labels:
    box(layer + ".pin", b)
    top.shapes(li[layer + ".pin"]).insert(
        pya.Text(net, pya.Trans(um((b[0] + b[2]) / 2), um((b[1] + b[3]) / 2))))

# outputs
gds = draw.write(ROOT)
lef = draw.write_lef(ROOT, dp.PORTS, P.labels)
bb = top.dbbox()
w, h = bb.width(), bb.height()
print(f"{dp.CELL}: {gds}, {lef}")
print(f"area = {w:.1f} x {h:.1f} um = {w * h:.0f} um2")
print(f"local vss bus {P.bus}, joined to vss at {P.join}")

draw.picture(gds, os.path.join(ROOT, "doc", "layout_dacbias.png"), 1200, w, h)
