#!/usr/bin/env python3
# Copies of the conveyor's GDS with one end dummy or one ring cut out, for the structure check
#
#   $PYTHON_EXE tests/cases/structure_ccii.py GDS OUTDIR
#
# Writes OUTDIR/ccii_no_dummy/ccii.gds and OUTDIR/ccii_no_ring/ccii.gds. The dummy is the one
# left of the first matched finger of the MP7/MP8 array; the ring is the p+ ring round the
# MN7/MN8 array.

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "checks"))
import structure  # noqa: E402


def fail(message):
    print(f"structure_ccii: {message}", file=sys.stderr)
    sys.exit(1)


def write(layout, top, edits, path):
    """Subtract each (layer, region) from a fresh copy of the layout and write it to path."""
    copy = db.Layout()
    copy.assign(layout)
    cell = copy.cell(top.name)
    cell.flatten(True)
    for (number, datatype), cut in edits:
        index = copy.find_layer(number, datatype)
        if index is None:
            fail(f"the layout has no layer {number}/{datatype}")
        # a flat copy, since a region read from the cell follows its shapes
        shapes = db.Region()
        shapes.insert(cell.begin_shapes_rec(index))
        shapes = shapes - cut
        cell.shapes(index).clear()
        cell.shapes(index).insert(shapes)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    copy.write(path)


def main(argv):
    if len(argv) != 2:
        print("usage: structure_ccii.py GDS OUTDIR", file=sys.stderr)
        sys.exit(2)
    gds, out = argv
    layout, top = structure.load_layout(gds, "ccii")
    extraction = structure.Extraction(layout, top)
    elements = structure.find_elements(extraction)

    # gate of the dummy left of the first MP7 or MP8 finger in its lowest row
    mirror = [e for e in elements if e["kind"] == "hv_pmos" and e["gate"] and e["gate"][1] == "DP"]
    if not mirror:
        fail("no finger with its gate on DP")
    lowest = min(e["box"].bottom for e in mirror)
    row = [e for e in mirror if e["box"].bottom == lowest]
    first = min(row, key=lambda e: e["box"].left)
    left = [e for e in elements if e["family"] == "mos" and e["box"].bottom == lowest
            and e["box"].right <= first["box"].left]
    if not left:
        fail("no finger left of the first MP7/MP8 finger")
    dummy = max(left, key=lambda e: e["box"].right)["box"]
    grown = db.Region(dummy.enlarged(0, 10))
    write(layout, top, [(structure.LAYERS["poly"], grown), (structure.LAYERS["activ"], grown)],
          os.path.join(out, "ccii_no_dummy", "ccii.gds"))

    # p+ ring round the first MN7 or MN8 finger
    raw = extraction.raw
    ptap = ((raw["activ"] & raw["psd"]) - raw["nwell"]).merged()
    mirror = [e for e in elements if e["kind"] == "hv_nmos" and e["gate"] and e["gate"][1] == "DN"]
    if not mirror:
        fail("no finger with its gate on DN")
    centre = mirror[0]["box"].center()
    rings = [polygon for polygon in ptap.each() if polygon.holes()
             and any(db.Polygon(list(polygon.each_point_hole(k))).inside(centre) for k in range(polygon.holes()))]
    if not rings:
        fail("no p+ ring round the MN7/MN8 fingers")
    inner = min(rings, key=lambda polygon: polygon.area())
    write(layout, top, [(structure.LAYERS["activ"], db.Region(inner))],
          os.path.join(out, "ccii_no_ring", "ccii.gds"))
    print(f"structure_ccii: 2 copies in {out}")


if __name__ == "__main__":
    main(sys.argv[1:])
