# Adds EXTBlock (111/0) around every poly resistor of a GDS, which Magic leaves out
#
# klayout -b -r layout/lib/extblock.py -rd gds=FILE -rd grow=UM -rd space=UM
#
# The block covers the resistor body (PolyRes) and the GatPoly heads that touch it, grown by
# grow; gaps narrower than space are closed. The file is rewritten in place.

import sys

import pya


def fail(message):
    print(f"extblock: {message}", file=sys.stderr)
    sys.exit(1)


def length(name):
    text = globals().get(name)
    if text is None:
        fail(f"no -rd {name}=... given")
    try:
        value = float(text)
    except ValueError:
        fail(f"{name} must be a length in um, got '{text}'")
    if value < 0:
        fail(f"{name} must not be negative, got {value}")
    return value


def main():
    path = globals().get("gds")
    if not path:
        fail("no -rd gds=FILE given")
    grow = length("grow")
    space = length("space")

    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        fail(f"cannot read {path}: {problem}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells, expected one")
    top = tops[0]

    def region(number):
        index = layout.find_layer(number, 0)
        if index is None:
            return pya.Region()
        return pya.Region(top.begin_shapes_rec(index))

    body = region(128)
    if body.is_empty():
        return
    heads = region(5).interacting(body)
    resistors = (body + heads).merged()

    dbu = layout.dbu
    half_space = int(round(space / dbu / 2))
    block = resistors.sized(int(round(grow / dbu)))
    block = block.sized(half_space).sized(-half_space)
    block = (block + region(111)).merged()

    target = layout.layer(111, 0)
    top.shapes(target).clear()
    top.shapes(target).insert(block)
    layout.write(path)


main()
