# shared drawing helpers of the layout scripts (KLayout's Python)
import os

import pya

LIB = "SG13_dev"

LAYERS = {  # (layer, datatype) of the kit's GDS map
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0), "Via2": (29, 0), "Via3": (49, 0),
    "Via4": (66, 0), "NWell": (31, 0), "nBuLay": (32, 0), "ThickGateOx": (44, 0),
    "Metal2.pin": (10, 2), "Metal3.pin": (30, 2), "Metal4.pin": (50, 2),
}

# routing layers, named as in the kit's technology LEF
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

SUPPLY_USE = {"vdd": "POWER", "vddl": "POWER", "vss": "GROUND", "ret": "GROUND", "retd": "GROUND"}


class LayoutError(RuntimeError):
    """Stops the script with a message and exit code 1 (klayout -zz ignores sys.exit's)."""


def snap(v, grid=0.005):
    return round(round(v / grid) * grid, 4)


def um(v):
    return int(round(v * 1000))


def ubox(b):
    return pya.Box(um(b[0]), um(b[1]), um(b[2]), um(b[3]))


def lef_number(v):
    return f"{round(v, 3) + 0.0:.3f}"


def lef_shape(points):
    """RECT for a box (x0, y0, x1, y1), POLYGON for a longer list of x, y pairs."""
    word = "RECT" if len(points) == 4 else "POLYGON"
    return f"{word} {' '.join(lef_number(v) for v in points)} ;"


def lef_macro(name, origin, size, pins, obs):
    """LEF text of one block. pins: (net, use, [(layer, shape)]) in port order; obs:
    {layer: [shape]}; shapes in um, in the cell's own coordinates."""
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", "",
             f"MACRO {name}",
             "  CLASS BLOCK ;",
             f"  ORIGIN {lef_number(origin[0])} {lef_number(origin[1])} ;",
             f"  FOREIGN {name} ;",
             f"  SIZE {lef_number(size[0])} BY {lef_number(size[1])} ;"]
    for net, use, shapes in pins:
        if not shapes:
            raise ValueError(f"{name}: pin {net} has no shape")
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT"]
        for layer in dict.fromkeys(layer for layer, _ in shapes):
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        {lef_shape(s)}" for lay, s in shapes if lay == layer]
        lines += ["    END", f"  END {net}"]
    if any(obs.values()):
        lines.append("  OBS")
        for layer, shapes in obs.items():
            if shapes:
                lines.append(f"    LAYER {layer} ;")
                lines += [f"      {lef_shape(s)}" for s in shapes]
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


class Drawing:
    """One top cell drawn from the kit's PCells, each PCell variant made once."""

    def __init__(self, cell, script):
        if pya.Library.library_by_name(LIB) is None:
            raise LayoutError(f"{script}: library {LIB} not registered: set KLAYOUT_PATH="
                              "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
        self.script = script
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(cell)
        self.li = {k: self.ly.layer(*v) for k, v in LAYERS.items()}
        self._cells = {}

    def box(self, layer, b):
        self.top.shapes(self.li[layer]).insert(ubox(b))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self._cells:
            c = self.ly.create_cell(name, LIB, params)
            if c is None:
                raise LayoutError(f"{self.script}: PCell {name} {params} not created")
            self._cells[key] = c
        return self._cells[key]

    def place(self, cell, x, y, rot=0):
        self.top.insert(pya.CellInstArray(cell.cell_index(),
                                          pya.Trans(rot, False, um(x), um(y))))

    def guard_ring(self, tap, x0, y0, x1, y1, width=1.0):
        """A ptap1 or ntap1 ring: four sides, the corners bridged."""
        h = self.pcell(tap, {"w": f"{width:g}u", "l": f"{snap(x1 - x0):g}u"})
        self.place(h, x1, y0, 1)
        self.place(h, x1, y1 - width, 1)
        gap = 0.5
        v = self.pcell(tap, {"w": f"{width:g}u", "l": f"{snap(y1 - y0 - 2 * (width + gap)):g}u"})
        self.place(v, x0, y0 + width + gap)
        self.place(v, x1 - width, y0 + width + gap)
        for xa in (x0, x1 - width):
            for ya, yb in ((y0 + 0.5, y0 + width + gap + 0.5),
                           (y1 - width - gap - 0.5, y1 - 0.5)):
                self._bridge(tap, (xa, ya - 0.5, xa + width, yb + 0.5),
                             (xa + 0.08, ya, xa + width - 0.08, yb))

    def _bridge(self, tap, act, m1):
        """Activ and Metal1 joining two tap PCells, with the tap's implant or buried layer."""
        self.box("Activ", act)
        self.box("Metal1", m1)
        if tap == "ptap1":
            self.box("pSD", (act[0] - 0.03, act[1] - 0.03, act[2] + 0.03, act[3] + 0.03))
        else:
            self.box("nBuLay", (act[0] - 0.24, act[1] - 0.24, act[2] + 0.24, act[3] + 0.24))

    def ring_strip(self, tap, ring, horizontal, at, width=1.0):
        """A strip of the ring's tap across a guard ring (x0, y0, x1, y1), centred on x or
        y = at, its ends bridged to the ring's sides as the corners are."""
        x0, y0, x1, y1 = ring
        gap, w = 0.5, width
        lo, hi = at - w / 2, at + w / 2
        if horizontal:
            a, b = x0 + w + gap, x1 - w - gap
            self.place(self.pcell(tap, {"w": f"{w:g}u", "l": f"{snap(b - a):g}u"}), b, lo, 1)
            self._bridge(tap, (x0, lo, a + 1.0, hi), (x0 + 0.5, lo + 0.08, a + 0.5, hi - 0.08))
            self._bridge(tap, (b - 1.0, lo, x1, hi), (b - 0.5, lo + 0.08, x1 - 0.5, hi - 0.08))
        else:
            a, b = y0 + w + gap, y1 - w - gap
            self.place(self.pcell(tap, {"w": f"{w:g}u", "l": f"{snap(b - a):g}u"}), lo, a)
            self._bridge(tap, (lo, y0, hi, a + 1.0), (lo + 0.08, y0 + 0.5, hi - 0.08, a + 0.5))
            self._bridge(tap, (lo, b - 1.0, hi, y1), (lo + 0.08, b - 0.5, hi - 0.08, y1 - 0.5))

    def write(self, root):
        out = os.path.join(root, "build", "layout")
        os.makedirs(out, exist_ok=True)
        gds = os.path.join(out, f"{self.top.name}.gds")
        self.ly.write(gds)
        return gds

    def write_lef(self, root, ports, labels, use=None):
        """LEF abstract of the top cell: a pin for each port on its labelled shapes
        (net, layer, box), and every other piece of metal as an obstruction."""
        uses = {**SUPPLY_USE, **(use or {})}
        name = self.top.name
        labelled = [net for net, _, _ in labels]
        missing = [p for p in ports if p not in labelled]
        extra = sorted(set(labelled) - set(ports))
        if missing or extra:
            raise LayoutError(f"{self.script}: LEF of {name}: ports without a label {missing}, "
                              f"labels that are no port {extra}")

        dbu = self.ly.dbu
        pins, cut = [], {}
        for net in ports:
            shapes = [(layer, tuple(b)) for n, layer, b in labels if n == net]
            pins.append((net, uses.get(net, "SIGNAL"), shapes))
            for layer, b in shapes:
                cut.setdefault(layer, pya.Region()).insert(ubox(b))

        # obstructions: metal less the pins
        obs = {}
        for layer in METALS:
            metal = pya.Region(self.top.begin_shapes_rec(self.li[layer])).merged()
            metal -= cut.get(layer, pya.Region())
            shapes = []
            for piece in metal.decompose_trapezoids_to_region(pya.Polygon.TD_htrapezoids).each():
                if piece.is_box():
                    b = piece.bbox()
                    shapes.append((b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu))
                else:
                    shapes.append(tuple(v * dbu for pt in piece.each_point_hull() for v in (pt.x, pt.y)))
            shapes.sort(key=lambda s: (s[1], s[0]))
            obs[layer] = shapes

        # shapes keep the cell's coordinates and ORIGIN moves the outline's lower-left
        # corner to the placement point, because no drawn cell starts at (0, 0)
        bb = self.top.bbox()
        text = lef_macro(name, (-bb.left * dbu, -bb.bottom * dbu),
                         (bb.width() * dbu, bb.height() * dbu), pins, obs)
        out = os.path.join(root, "build", "layout")
        os.makedirs(out, exist_ok=True)
        lef = os.path.join(out, f"{name}.lef")
        with open(lef, "w") as f:
            f.write(text)
        return lef

    def picture(self, gds, png, width, w, h):
        """PNG of the layout in the kit's layer colours."""
        view = pya.LayoutView()
        view.load_layout(gds, False)
        lyp = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
        if not os.path.exists(lyp):
            raise LayoutError(f"{self.script}: no layer properties at {lyp}")
        view.load_layer_props(lyp)
        view.max_hier()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.zoom_fit()
        view.save_image(png, width, int(width * h / w) + 40)
        print(f"wrote {png}")
