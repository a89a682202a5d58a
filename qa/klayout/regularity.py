# The QA kit's regularity measurement: run as `$PYTHON_EXE qa/klayout/regularity.py JOB` by qa/regularity.tcl
import sys

from kit_files import db, fail, read_gds, read_lyp

LAYERS = ("diff", "poly")


def read_job(path):
    job = {"lyp": None, "gds": [], "cells": []}
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        fail(f"the job {path} can't be read: {error}")
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        keyword, _, value = line.partition(" ")
        if keyword in ("lyp", "gds", "cell") and value.strip():
            if keyword == "lyp":
                if job["lyp"] is not None:
                    fail(f"job line {number}: a second lyp")
                job["lyp"] = value
            else:
                job[keyword if keyword == "gds" else "cells"].append(value)
        else:
            fail(f"job line {number} is not understood: {line}")
    if job["lyp"] is None or not job["gds"] or not job["cells"]:
        fail(f"the job {path} must give a lyp, a GDS and a cell")
    if len(set(job["cells"])) != len(job["cells"]):
        fail(f"the job {path} names a cell twice")
    return job


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def um(value):
    return f"{value / 1000:.3f}"


# The axis along which a gate's channel runs: 0 (x) when its source and drain lie left and right of it, 1 (y)
# when they lie below and above, None when it has neither.
def channel_axis(cell, gate, sides):
    shared = db.Region(gate).edges() & sides.edges()
    axes = set()
    for edge in shared.each():
        if edge.dx() == 0:
            axes.add(0)
        elif edge.dy() == 0:
            axes.add(1)
        else:
            axes.add(2)
    box = gate.bbox()
    if 2 in axes or len(axes) > 1:
        fail(f"{cell}: the gate at ({um(box.left)}, {um(box.bottom)}) um has source or drain on two "
             f"neighbouring sides or a slanted one, so it has no one direction")
    return axes.pop() if axes else None


# Doubled distances between the centres of neighbouring gates in each diffusion, so that a half nm stays whole.
# Returns {doubled distance: count} and the counts of diffusions and gates.
def pitches(cell, diff, poly):
    found = {}
    gate_count = 0
    for island in diff.each():
        island_region = db.Region(island)
        gates = island_region & poly
        gates.merge()
        gate_list = list(gates.each())
        gate_count += len(gate_list)
        if len(gate_list) < 2:
            continue
        sides = island_region - poly
        axes = {channel_axis(cell, gate, sides) for gate in gate_list}
        box = island.bbox()
        if len(axes) != 1 or None in axes:
            fail(f"{cell}: the gates of the diffusion at ({um(box.left)}, {um(box.bottom)}) um don't all run "
                 f"across it one way")
        axis = axes.pop()
        spans = sorted((b.left, b.right) if axis == 0 else (b.bottom, b.top) for b in (g.bbox() for g in gate_list))
        for (low, high), (next_low, next_high) in zip(spans, spans[1:]):
            if next_low < high:
                fail(f"{cell}: two gates of the diffusion at ({um(box.left)}, {um(box.bottom)}) um overlap along "
                     f"it, so they can't be put in order")
            doubled = (next_low + next_high) - (low + high)
            found[doubled] = found.get(doubled, 0) + 1
    return found, diff.count(), gate_count


def nm(doubled):
    return str(doubled // 2) if doubled % 2 == 0 else f"{doubled // 2}.5"


# Cells share a pattern when both layers XOR to nothing. Area, perimeter and box are the same for equal regions,
# so only cells alike in those are compared.
def patterns(regions):
    groups = []
    candidates = {}
    empty = []
    for name, (diff, poly) in regions.items():
        if diff.is_empty() and poly.is_empty():
            empty.append(name)
            continue
        key = tuple((layer.area(), layer.perimeter(), str(layer.bbox())) for layer in (diff, poly))
        for index in candidates.get(key, []):
            first_diff, first_poly, members = groups[index]
            if (first_diff ^ diff).is_empty() and (first_poly ^ poly).is_empty():
                members.append(name)
                break
        else:
            candidates.setdefault(key, []).append(len(groups))
            groups.append((diff, poly, [name]))
    return [members for _, _, members in groups], empty


def main(arguments):
    if len(arguments) != 1:
        fail("usage: regularity.py JOB")
    job = read_job(arguments[0])
    lyp = read_lyp(job["lyp"])
    for name in LAYERS:
        if (name, "drawing") not in lyp:
            fail(f"the KLayout layer file {job['lyp']} has no {name}.drawing")
    layers = {name: lyp[(name, "drawing")] for name in LAYERS}
    cells = read_gds(job["gds"], job["cells"])

    regions = {}
    for name in job["cells"]:
        _, layout, cell = cells[name]
        diff, poly = (region(layout, cell, layers[layer]) for layer in LAYERS)
        regions[name] = (diff, poly)
        found, diffusions, gates = pitches(name, diff, poly)
        print(f"CELL {name} {diffusions} {gates}")
        for doubled in sorted(found):
            print(f"PITCH {name} {nm(doubled)} {found[doubled]}")

    groups, empty = patterns(regions)
    for number, members in enumerate(groups, 1):
        for name in members:
            print(f"PATTERN {number} {name}")
    for name in empty:
        print(f"EMPTY {name}")
    print("QA KLAYOUT DONE")


if __name__ == "__main__":
    main(sys.argv[1:])
