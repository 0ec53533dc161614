"""Prints how much of a cell's outline the areaid.standardc marker leaves uncovered."""
import os
import sys

import klayout.db as db

STANDARDC = (81, 4)
BOUNDARY = (235, 4)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def main(path):
    if not os.path.isfile(path):
        raise SystemExit(f"no GDS {path}")
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{path}: {len(tops)} top cells")
    top = tops[0]
    outline = region(layout, top, BOUNDARY)
    if outline.is_empty():
        raise SystemExit(f"{path}: no boundary layer {BOUNDARY}")
    marker = region(layout, top, STANDARDC)
    uncovered = outline - marker
    scale = layout.dbu * layout.dbu
    print(f"{top.name} outline_um2={outline.area() * scale:.4f} "
          f"marker_um2={marker.area() * scale:.4f} uncovered_um2={uncovered.area() * scale:.4f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: gds_marker.py CELL.gds")
    main(sys.argv[1])
