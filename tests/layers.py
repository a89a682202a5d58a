"""Print the merged rectangles of some layers of a GDS file: one line 'L/D x1 y1 x2 y2' each, in um"""

import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
for spec in sys.argv[2:]:
    layer, datatype = (int(value) for value in spec.split("/"))
    index = layout.find_layer(layer, datatype)
    if index is None:
        continue
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    for polygon in region.each():
        box = polygon.bbox()
        print(f"{spec} {box.left * layout.dbu:.3f} {box.bottom * layout.dbu:.3f} "
              f"{box.right * layout.dbu:.3f} {box.top * layout.dbu:.3f}")
