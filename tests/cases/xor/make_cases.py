# small GDS inputs for tests/test_xor.tcl: make_cases.py FOLDER [CELL.gds X1 Y1 X2 Y2]

import os
import sys

import klayout.db as db

DBU = 0.001
PR_BOUNDARY = (235, 4)
DIFF = (65, 20)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
LI1_PIN = (67, 16)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)

# a two-gate block, the first gate with a pad for its licons, rectangles in um
BASE = {
    PR_BOUNDARY: [(0.0, 0.0, 2.76, 2.38)],
    DIFF: [(0.2, 0.3, 2.56, 0.66), (0.2, 1.7, 2.56, 2.06)],
    POLY: [(0.69, 0.145, 0.84, 2.235), (1.15, 0.145, 1.3, 2.235), (0.63, 1.0, 0.9, 1.33)],
    LICON: [(0.205, 0.37, 0.375, 0.54), (0.205, 1.84, 0.375, 2.01)],
    LI1: [(0.205, 0.285, 0.375, 2.095), (0.62, 1.0, 1.37, 1.33)],
    MET1: [(0.0, -0.24, 2.76, 0.24), (0.0, 2.14, 2.76, 2.62)],
    MET1_PIN: [(0.0, -0.24, 2.76, 0.24)],
    NPC: [(0.6, 1.0, 1.4, 1.3)],
    NSDM: [(0.0, 0.0, 2.76, 1.0)],
}
BASE_LABELS = {MET1_LABEL: [("VGND", 1.0, 0.0)]}


def rectangles(changes=None, removed=()):
    shapes = {key: list(boxes) for key, boxes in BASE.items() if key not in removed}
    for key, boxes in (changes or {}).items():
        shapes[key] = boxes
    return shapes


def added(key, *boxes):
    return rectangles({key: BASE.get(key, []) + list(boxes)})


def layout_of(shapes, labels=BASE_LABELS, dbu=DBU, name="case_block"):
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(name)
    for (layer, datatype), boxes in shapes.items():
        index = layout.layer(layer, datatype)
        for left, bottom, right, top_edge in boxes:
            top.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    for (layer, datatype), texts in labels.items():
        index = layout.layer(layer, datatype)
        for text, x, y in texts:
            top.shapes(index).insert(db.DText(text, x, y))
    return layout


def write(folder, name, layout):
    layout.write(os.path.join(folder, name + ".gds"))


def moved_poly(bottom):
    first, *others = BASE[POLY]
    return rectangles({POLY: [(first[0], bottom, first[2], first[3])] + others})


def cases(folder):
    write(folder, "base", layout_of(BASE))
    write(folder, "same", layout_of(BASE))

    # each poly line drawn as two abutting boxes, the shapes in another order and another cell name
    split = [(left, bottom, right, 1.2) for left, bottom, right, top in BASE[POLY]]
    split += [(left, 1.2, right, top) for left, bottom, right, top in reversed(BASE[POLY])]
    write(folder, "same_split", layout_of(rectangles({POLY: split}), name="other_name"))

    # one grid step, and one database unit
    write(folder, "poly_edge_5nm", layout_of(moved_poly(0.140)))
    write(folder, "poly_edge_1nm", layout_of(moved_poly(0.144)))

    # other masks
    left, bottom, right, top = BASE[NPC][0]
    write(folder, "npc_moved", layout_of(rectangles({NPC: [(left + 0.005, bottom, right + 0.005, top)]})))
    write(folder, "nsdm_extra", layout_of(added(NSDM, (0.0, 2.0, 0.5, 2.38))))
    write(folder, "psdm_added", layout_of(added(PSDM, (0.0, 1.0, 2.76, 2.38))))

    # contacts, pins and labels that a configuration may add
    write(folder, "licon_added", layout_of(added(LICON, (0.68, 1.08, 0.85, 1.25))))
    write(folder, "mcon_added", layout_of(added(MCON, (0.205, 0.0, 0.375, 0.17))))
    write(folder, "pin_added", layout_of(added(MET1_PIN, (0.0, 2.14, 2.76, 2.62))))
    labels = {MET1_LABEL: BASE_LABELS[MET1_LABEL] + [("VPWR", 1.0, 2.38)]}
    write(folder, "label_added", layout_of(added(MET1_LABEL, (0.9, 2.3, 1.1, 2.46)), labels=labels))

    # a licon on the pad with its left edge on the pad's, and one database unit further left
    write(folder, "licon_on_pad_edge", layout_of(added(LICON, (0.63, 1.08, 0.8, 1.25))))
    write(folder, "licon_past_pad_edge", layout_of(added(LICON, (0.629, 1.08, 0.799, 1.25))))

    write(folder, "licon_on_diff", layout_of(added(LICON, (1.465, 0.37, 1.635, 0.54))))
    write(folder, "licon_on_field", layout_of(added(LICON, (1.6, 1.0, 1.77, 1.17))))
    write(folder, "licon_across_poly_onto_diff", layout_of(added(LICON, (0.76, 0.37, 0.93, 0.54))))
    write(folder, "licon_across_poly_onto_field", layout_of(added(LICON, (1.14, 1.08, 1.31, 1.25))))

    # a source or drain contact of the base taken away
    write(folder, "licon_removed", layout_of(rectangles({LICON: BASE[LICON][:1]})))

    # inputs that can't be compared
    with open(os.path.join(folder, "not_gds.gds"), "w") as handle:
        handle.write("zr_base: this is text, not a GDS stream\n")
    open(os.path.join(folder, "empty.gds"), "w").close()
    with open(os.path.join(folder, "base.gds"), "rb") as handle:
        stream = handle.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as handle:
        handle.write(stream[:len(stream) // 2])

    layout = layout_of(BASE)
    layout.create_cell("stray").shapes(layout.layer(*POLY)).insert(db.DBox(3.0, 0.0, 3.15, 2.38))
    write(folder, "two_tops", layout)

    # a li1 pin and label do not count as li1 drawn
    shapes = rectangles({LI1_PIN: BASE[LI1][:1]}, removed=[LI1])
    labels = dict(BASE_LABELS)
    labels[(67, 5)] = [("A", 0.29, 1.0)]
    write(folder, "no_li1", layout_of(shapes, labels=labels))

    write(folder, "fine_dbu", layout_of(BASE, dbu=0.0005))


# a built cell with one poly box added, in um
def real_poly_moved(folder, path, box):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cells()[0]
    top.shapes(layout.layer(*POLY)).insert(db.DBox(*box))
    name = os.path.splitext(os.path.basename(path))[0]
    layout.write(os.path.join(folder, name + "_poly_moved.gds"))


if __name__ == "__main__":
    if len(sys.argv) not in (2, 7):
        sys.exit("usage: make_cases.py FOLDER [CELL.gds X1 Y1 X2 Y2]")
    os.makedirs(sys.argv[1], exist_ok=True)
    if len(sys.argv) == 7:
        real_poly_moved(sys.argv[1], sys.argv[2], [float(value) for value in sys.argv[3:]])
    else:
        cases(sys.argv[1])
