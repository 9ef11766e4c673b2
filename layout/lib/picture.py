# Floorplan picture of a GDS for the design notes
#
# klayout -b -r layout/lib/picture.py -rd gds=FILE -rd out=FILE.png [-rd size=PIXELS]
#
# size is the longer side of the picture, 1000 pixels unless given.

import os
import sys

import pya

# name, layer, datatype, colour, dither pattern; later entries are drawn over earlier ones
LAYERS = [
    ("nBuLay", 32, 0, 0xB8A9D9, 1),
    ("PWell", 46, 0, 0x9ECAE1, 1),
    ("NWell", 31, 0, 0x74C476, 3),
    ("Activ", 1, 0, 0x31A354, 2),
    ("GatPoly", 5, 0, 0xE31A1C, 0),
    ("rppd body", 128, 0, 0x8C510A, 5),
    ("Metal1", 8, 0, 0x3182BD, 9),
    ("Metal2", 10, 0, 0xA04BC0, 10),
    ("Metal3", 30, 0, 0xF28E2B, 13),
]
LABEL_COLOUR = 0x000000
LARGEST_FILE = 200 * 1024


def fail(message):
    print(f"picture: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    if not os.path.isfile(path):
        fail(f"no GDS {path}")
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        fail(f"cannot read {path}: {problem}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


# The drawn layers flattened into a layout of their own, with the top cell's labels and a
# legend right of the cell. Labels of the subcells are left out, so that only ports show.
def picture(layout, top):
    scene = pya.Layout()
    scene.dbu = layout.dbu
    cell = scene.create_cell(top.name)

    def region(number, datatype):
        source = layout.find_layer(number, datatype)
        return pya.Region() if source is None else pya.Region(top.begin_shapes_rec(source)).merged()

    # poly is cut away under the rppd bodies, whose hatching would not show on it
    drawn = []
    bodies = region(128, 0)
    for name, number, datatype, colour, dither in LAYERS:
        target = scene.layer(number, datatype)
        shapes = region(number, datatype)
        if (number, datatype) == (5, 0):
            shapes -= bodies
        cell.shapes(target).insert(shapes)
        drawn.append((name, target, colour, dither))

    box = cell.bbox()
    if box.empty():
        fail(f"{top.name} holds no shape on the drawn layers")

    # port labels, centred on their points
    labels = scene.layer(1000, 0)
    label_size = max(min(box.width(), box.height()) // 30, int(0.2 / scene.dbu))
    seen = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(pya.Shapes.STexts):
            text = shape.text
            key = (text.string, text.x, text.y)
            if key in seen:
                continue
            seen.add(key)
            label = pya.Text(text.string, pya.Trans(text.x, text.y), label_size, -1)
            label.halign = pya.HAlign.HAlignCenter
            label.valign = pya.VAlign.VAlignCenter
            cell.shapes(labels).insert(label)

    # legend column right of the cell
    key_size = max(box.height() // 30, int(0.5 / scene.dbu))
    left = box.right + 2 * key_size
    legend = scene.layer(1001, 0)
    for row, (name, target, colour, dither) in enumerate(drawn):
        y = box.top - row * 2 * key_size
        cell.shapes(target).insert(pya.Box(left, y - key_size, left + key_size, y))
        cell.shapes(legend).insert(pya.Text(name, pya.Trans(left + int(1.5 * key_size), y - key_size), key_size, -1))

    # text takes no room in a bounding box, so the legend's names are given their width here
    longest = max(len(name) for name, *_ in LAYERS)
    frame = cell.bbox() + pya.Box(left, box.bottom, left + int((2.5 + 0.8 * longest) * key_size), box.top)
    return scene, frame.enlarged(key_size, key_size), drawn, labels, legend


def render(scene, frame, drawn, labels, legend, out, size):
    view = pya.LayoutView()
    index = view.show_layout(scene, False)
    view.active_cellview_index = index
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-font", "2")
    view.set_config("text-color", "#000000")
    view.set_config("no-stipple", "false")
    view.clear_layers()

    for name, target, colour, dither in drawn:
        info = scene.get_info(target)
        node = pya.LayerPropertiesNode()
        node.source = f"{info.layer}/{info.datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        node.width = 1
        view.insert_layer(view.end_layers(), node)

    for target in (labels, legend):
        info = scene.get_info(target)
        node = pya.LayerPropertiesNode()
        node.source = f"{info.layer}/{info.datatype}@{index + 1}"
        node.fill_color = LABEL_COLOUR
        node.frame_color = LABEL_COLOUR
        node.dither_pattern = 1
        # no frame, which would put a dot at each text's origin
        node.width = 0
        view.insert_layer(view.end_layers(), node)

    view.max_hier()
    box = frame.to_dtype(scene.dbu)
    scale = size / max(box.width(), box.height())
    width = max(1, int(round(scale * box.width())))
    height = max(1, int(round(scale * box.height())))
    try:
        view.save_image_with_options(out, width, height, 0, 1, 0, box, False)
    except RuntimeError as problem:
        fail(f"cannot write {out}: {problem}")


def main():
    path = globals().get("gds")
    out = globals().get("out")
    if not path:
        fail("no -rd gds=FILE given")
    if not out or not out.endswith(".png"):
        fail("no -rd out=FILE.png given")
    text = globals().get("size", "1000")
    try:
        size = int(text)
    except ValueError:
        fail(f"size must be a count of pixels, got '{text}'")
    if size < 200:
        fail(f"size must be at least 200 pixels, got {size}")

    layout, top = read(path)
    scene, frame, drawn, labels, legend = picture(layout, top)

    # smaller until the file is small enough for the notes
    while True:
        render(scene, frame, drawn, labels, legend, out, size)
        written = os.path.getsize(out)
        if written <= LARGEST_FILE:
            break
        if size <= 400:
            os.remove(out)
            fail(f"{out} takes {written} bytes even at {size} pixels, more than {LARGEST_FILE}")
        size = size * 3 // 4
    print(f"picture: wrote {out} of {top.name}, {size} pixels on its longer side, {written} bytes")


main()
