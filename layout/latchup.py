#!/usr/bin/env python3
# =============================================================================
# latchup.py : N+ active out of reach of a substrate tie
# =============================================================================
# The kit deck's LU.b keeps only N+ areas that touch no grown tie, so a long
# run tied at both ends passes with its middle out of reach. This measures
# every point instead: the N+ active in the p-well, less every tie grown by
# the rule's distance, must be empty.
import math
import sys
from pathlib import Path

import klayout.db as db

REACH_UM = 20.0             # LU.b
SIDES = 64                  # inscribed polygon, so the reach is never overstated

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "nsd_block": (7, 21),
    "nwell": (31, 0), "pwell_block": (46, 21),
}


class LatchupError(Exception):
    pass


def regions(path):
    if not Path(path).is_file():
        raise LatchupError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LatchupError(f"{path}: unreadable ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LatchupError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]

    shapes = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        shapes[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        shapes[name].merge()
    return layout, top, shapes


def reach(region, dbu):
    """region grown by REACH_UM along every direction (circle, inscribed)."""
    radius = REACH_UM / dbu
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                       round(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)]
    circle = db.Polygon(points)
    grown = db.Region()
    for polygon in region.each():
        grown.insert(polygon.minkowski_sum(circle, False))
    return grown.merged()


def measure(path):
    layout, top, shapes = regions(path)
    extent = db.Region(top.bbox()).sized(int(REACH_UM / layout.dbu))
    pwell = extent - shapes["pwell_block"] - shapes["nwell"]
    n_active = (shapes["activ"] - shapes["psd"] - shapes["nsd_block"]) & pwell
    ties = (shapes["activ"] & shapes["psd"]) & pwell
    if n_active.is_empty():
        raise LatchupError(f"{path}: no N+ active outside NWell, so the layers are not the kit's")

    far = (n_active - reach(ties, layout.dbu)).merged()
    unit = layout.dbu ** 2
    return n_active.area() * unit, ties.area() * unit, far, layout.dbu


def main(arguments):
    if not arguments:
        print("usage: latchup.py LAYOUT.gds ...", file=sys.stderr)
        return 2

    # every layout is measured before any figure is printed
    results = []
    for path in arguments:
        try:
            results.append((Path(path).stem,) + measure(path))
        except LatchupError as error:
            print(f"latchup: error: {error}", file=sys.stderr)
            return 1

    for cell, n_area, tie_area, far, dbu in results:
        print(f"case {cell}")
        for polygon in far.each():
            box = polygon.bbox().to_dtype(dbu)
            print(f"  out of reach: {box.left:.2f} {box.bottom:.2f} to {box.right:.2f} {box.top:.2f} um")
        print(f"nplus_um2 = {n_area:.4f}")
        print(f"tie_um2 = {tie_area:.4f}")
        print(f"nplus_far_um2 = {far.area() * dbu ** 2:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
