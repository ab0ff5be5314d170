#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# drop_via_column.py : deliberate test bug, one via column out of the cage
# ------------------------------------------------------------------------------
#
# This is a deliberate test bug for the fault runs. It removes the via1 cut and
# the via2 cut nearest the middle of the cage's left wall, the wall that faces
# the aggressor in ficc_probe, from each GDS file named on the command line.

import sys

import klayout.db as db

VIA1 = (68, 44)
VIA2 = (69, 44)
MET3 = (70, 20)


def drop_column(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    roof = db.Region(top.begin_shapes_rec(layout.layer(*MET3))).merged()
    cage = max(roof.each(), key=lambda p: p.area()).bbox()
    target = db.Point(cage.left + 160, (cage.bottom + cage.top) // 2)
    for spec in (VIA1, VIA2):
        shapes = top.shapes(layout.layer(*spec))
        cuts = [s for s in shapes.each() if s.is_box() or s.is_polygon()]
        if not cuts:
            sys.exit(f"{path}: no cuts on {spec[0]}/{spec[1]}")
        nearest = min(cuts, key=lambda s: s.bbox().center().distance(target))
        print(f"{path}: removed {spec[0]}/{spec[1]} cut at {nearest.bbox().center().to_dtype(layout.dbu)}")
        shapes.erase(nearest)
    layout.write(path)


for name in sys.argv[1:]:
    drop_column(name)
