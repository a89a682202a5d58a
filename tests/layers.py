"""Print the merged rectangles of some layers of a GDS file, in um, or write a copy with one of them replaced"""

import sys

import klayout.db as db

USAGE = "usage: layers.py GDS L/D [L/D ...] | layers.py GDS --replace L/D N X1 Y1 X2 Y2 COPY.gds"


def layer_index(layout, spec):
    layer, datatype = (int(value) for value in spec.split("/"))
    return layout.find_layer(layer, datatype)


# A merged shape that is no rectangle stops the run, because its bounding box would claim area it does not cover.
def rectangles(layout, spec, index):
    region = db.Region(layout.top_cell().begin_shapes_rec(index))
    region.merge()
    boxes = []
    for polygon in region.each():
        if not polygon.is_box():
            box = polygon.bbox()
            sys.exit(f"layers.py: {spec} has a shape that is no rectangle at ({box.left * layout.dbu:.3f}, "
                     f"{box.bottom * layout.dbu:.3f})")
        boxes.append(polygon.bbox())
    return boxes


def show(layout, specs):
    for spec in specs:
        index = layer_index(layout, spec)
        if index is None:
            continue
        for box in rectangles(layout, spec, index):
            print(f"{spec} {box.left * layout.dbu:.3f} {box.bottom * layout.dbu:.3f} "
                  f"{box.right * layout.dbu:.3f} {box.top * layout.dbu:.3f}")


# the copy draws the layer as its merged rectangles in the top cell
def replace(layout, spec, number, edges, copy):
    index = layer_index(layout, spec)
    if index is None:
        sys.exit(f"layers.py: the file draws no {spec}")
    boxes = rectangles(layout, spec, index)
    if not 0 <= number < len(boxes):
        sys.exit(f"layers.py: {spec} has {len(boxes)} rectangles, so none numbered {number}")
    boxes[number] = db.DBox(*edges).to_itype(layout.dbu)
    layout.clear_layer(index)
    for box in boxes:
        layout.top_cell().shapes(index).insert(box)
    layout.write(copy)


if len(sys.argv) < 3:
    sys.exit(USAGE)
layout = db.Layout()
layout.read(sys.argv[1])
if sys.argv[2] == "--replace":
    if len(sys.argv) != 10:
        sys.exit(USAGE)
    replace(layout, sys.argv[3], int(sys.argv[4]), [float(value) for value in sys.argv[5:9]], sys.argv[9])
else:
    show(layout, sys.argv[2:])
