"""List the layer/datatype pairs of a GDS's top cell (flow/run_flow.sh).

    $PYTHON_EXE flow/gds_layers.py LAYOUT.gds TOPCELL > layers.txt

Prints "layer/datatype shapes" a line, for every pair that holds shapes under the
top cell. Exits non-zero when the file cannot be read or the top cell is absent.
Needs the klayout module ($PYTHON_EXE).
"""
import sys

import klayout.db as kdb


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: gds_layers.py LAYOUT.gds TOPCELL\n")
        return 2
    layout = kdb.Layout()
    layout.read(argv[1])
    if not layout.has_cell(argv[2]):
        sys.stderr.write(f"gds_layers: no cell {argv[2]} in {argv[1]}\n")
        return 1
    top = layout.cell(argv[2])
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        count = 0
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            count += 1
            shapes.next()
        if count:
            print(f"{info.layer}/{info.datatype} {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
