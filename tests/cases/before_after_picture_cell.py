# A small two-level layout for the picture tests, written to -rd out=FILE.gds: a poly resistor
# and a transistor in an n-well under Metal1 to Metal3, with ports in the top cell and a
# label in the subcell
#
# klayout -b -r tests/cases/before_after_picture_cell.py -rd out=FILE.gds

import pya

layout = pya.Layout()
layout.dbu = 0.001


def box(cell, layer, left, bottom, right, top):
    cell.shapes(layout.layer(layer, 0)).insert(pya.Box(left, bottom, right, top))


device = layout.create_cell("device")
box(device, 31, -1000, -1000, 4000, 3000)
box(device, 1, 0, 0, 3000, 2000)
box(device, 5, 1300, -300, 1700, 2300)
device.shapes(layout.layer(8, 25)).insert(pya.Text("inner", 500, 1000))

top = layout.create_cell("picture_top")
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans(0, 0)))
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans(6000, 0)))
box(top, 32, -2000, -2000, 11000, 4000)
box(top, 5, 0, 5000, 9000, 5500)
box(top, 128, 1000, 5000, 8000, 5500)
box(top, 8, 0, 2500, 9000, 3000)
box(top, 10, 4000, -1500, 4500, 6000)
box(top, 30, -1500, 6500, 10500, 7000)
top.shapes(layout.layer(8, 25)).insert(pya.Text("VDD", 500, 2750))
top.shapes(layout.layer(30, 25)).insert(pya.Text("Z", 0, 6750))

layout.write(out)
