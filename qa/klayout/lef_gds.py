# The QA kit's LEF-against-GDS measurement: run as `$PYTHON_EXE qa/klayout/lef_gds.py JOB` by qa/lefgds.tcl
import sys

from kit_files import db, fail, read_gds, read_lyp

LABEL_PURPOSES = ("drawing", "label", "pin")


def integers(words, line_number, line):
    try:
        return [int(word) for word in words]
    except ValueError:
        fail(f"job line {line_number}: a coordinate is not a whole number of nm: {line}")


def polygon(numbers, line_number, line):
    if len(numbers) < 6 or len(numbers) % 2:
        fail(f"job line {line_number}: a polygon needs an even count of 6 or more numbers: {line}")
    return db.Polygon([db.Point(numbers[i], numbers[i + 1]) for i in range(0, len(numbers), 2)])


def read_job(path):
    job = {"lyp": None, "gds": [], "boundary": None, "routing": [], "contacts": [], "cells": []}
    try:
        text = open(path).read()
    except OSError as error:
        fail(f"the job {path} can't be read: {error}")
    cell = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        keyword = words[0]
        if keyword in ("lyp", "gds"):
            value = line.split(None, 1)[1] if len(words) > 1 else ""
            if not value:
                fail(f"job line {number}: {keyword} gives no path")
            if keyword == "lyp":
                job["lyp"] = value
            else:
                job["gds"].append(value)
        elif keyword == "boundary" and len(words) == 3:
            job["boundary"] = tuple(integers(words[1:], number, line))
        elif keyword == "routing" and len(words) > 1:
            job["routing"] = words[1:]
        elif keyword == "contact" and len(words) == 4:
            job["contacts"].append(tuple(words[1:]))
        elif keyword == "cell" and len(words) == 2:
            cell = {"name": words[1], "pins": {}, "obs": {}}
            job["cells"].append(cell)
        elif keyword == "pin" and len(words) == 2 and cell is not None:
            cell["pins"].setdefault(words[1], {})
        elif keyword == "pinshape" and len(words) > 3 and cell is not None:
            if words[1] not in cell["pins"]:
                fail(f"job line {number}: a shape of a pin that is not declared: {line}")
            shape = polygon(integers(words[3:], number, line), number, line)
            cell["pins"][words[1]].setdefault(words[2], []).append(shape)
        elif keyword == "obsshape" and len(words) > 2 and cell is not None:
            shape = polygon(integers(words[2:], number, line), number, line)
            cell["obs"].setdefault(words[1], []).append(shape)
        else:
            fail(f"job line {number} is not understood: {line}")
    for key in ("lyp", "boundary"):
        if job[key] is None:
            fail(f"the job {path} gives no {key}")
    if not job["gds"] or not job["routing"] or not job["cells"]:
        fail(f"the job {path} gives no GDS, no routing layers or no cell")
    return job


def bbox_words(region):
    if region.is_empty():
        return "- - - -"
    box = region.bbox()
    return f"{box.left} {box.bottom} {box.right} {box.top}"


def compare(lef, gds):
    lef_only = lef - gds
    gds_only = gds - lef
    return f"{lef_only.area()} {gds_only.area()} {bbox_words(lef_only + gds_only)}"


# The texts on a layer as (string, x, y) in the top cell's frame: those of the top cell itself, or those of its
# subcells at any depth
def texts(top, layer_index, in_subcells):
    shapes = top.begin_shapes_rec(layer_index)
    if in_subcells:
        shapes.min_depth = 1
    else:
        shapes.max_depth = 0
    shapes.shape_flags = db.Shapes.STexts
    found = []
    while not shapes.at_end():
        text = shapes.shape().text.transformed(shapes.trans())
        found.append((text.string.replace("\n", " "), text.x, text.y))
        shapes.next()
    return found


def measure(job, lyp, where):
    routing = job["routing"]
    conductors = []
    for name in routing + [name for contact in job["contacts"] for name in contact]:
        if name not in conductors:
            conductors.append(name)
    for name in conductors:
        if (name, "drawing") not in lyp:
            fail(f"the KLayout layer file {job['lyp']} has no {name}.drawing")
    named = {first for first, purpose in lyp}
    lef_layers = set()
    for cell in job["cells"]:
        for shapes in cell["pins"].values():
            lef_layers.update(shapes)
        lef_layers.update(cell["obs"])
    for name in sorted(lef_layers):
        if name not in named:
            fail(f"the KLayout layer file {job['lyp']} has no layer {name}, which the LEF uses")
    label_layers = [(name, lyp[(name, purpose)]) for name in conductors + sorted(lef_layers - set(conductors))
                    for purpose in LABEL_PURPOSES if (name, purpose) in lyp]

    for cell in job["cells"]:
        name = cell["name"]
        path, layout, top = where[name]

        # outline
        boundary_index = layout.find_layer(*job["boundary"])
        outline = db.Region() if boundary_index is None else db.Region(top.begin_shapes_rec(boundary_index))
        print(f"BOUNDARY {name} {'none' if outline.is_empty() else bbox_words(outline)}")

        # nets
        netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        regions = {}
        for layer in conductors:
            regions[layer] = netlist.make_polygon_layer(layout.layer(*lyp[(layer, "drawing")]), layer)
        # Source and drain are diff outside the gates, so a contact never joins two nets through a channel.
        if "diff" in regions and "poly" in regions:
            regions["diff"] = regions["diff"] - regions["poly"]
            netlist.register(regions["diff"], "diff_outside_poly")
        # A poly resistor, and the short that a tie cell draws in poly, are devices, so they join no net.
        if "poly" in regions:
            for purpose in ("res", "short"):
                if ("poly", purpose) in lyp:
                    marker = netlist.make_polygon_layer(layout.layer(*lyp[("poly", purpose)]), f"poly_{purpose}")
                    regions["poly"] = regions["poly"] - marker
            netlist.register(regions["poly"], "poly_outside_devices")
        for layer in conductors:
            netlist.connect(regions[layer])
        for lower, cut, upper in job["contacts"]:
            netlist.connect(regions[lower], regions[cut])
            netlist.connect(regions[cut], regions[upper])
        netlist.extract_netlist()

        # labels of the top cell, and texts in subcells that name a pin
        labels = {}
        nested = []
        for layer, (gds_layer, datatype) in label_layers:
            layer_index = layout.find_layer(gds_layer, datatype)
            if layer_index is None:
                continue
            for string, x, y in texts(top, layer_index, False):
                labels.setdefault(string, []).append((layer, x, y))
            for string, x, y in texts(top, layer_index, True):
                if string in cell["pins"]:
                    nested.append((string, layer, x, y))
        for string, layer, x, y in sorted(nested):
            print(f"NESTED {name} {string} {layer} {x} {y}")

        # pins
        metal = {layer: db.Region(top.begin_shapes_rec(layout.layer(*lyp[(layer, "drawing")]))).merged()
                 for layer in conductors}
        pinned = {}
        for pin, shapes in cell["pins"].items():
            found = labels.get(pin, [])
            print(f"LABELS {name} {pin} {len(found)}")
            nets = {}
            for layer, x, y in found:
                if layer not in regions:
                    continue
                net = netlist.probe_net(regions[layer], db.Point(x, y))
                if net is None:
                    print(f"OFFLABEL {name} {pin} {layer} {x} {y}")
                else:
                    nets[net.cluster_id] = net
            print(f"NETS {name} {pin} {len(nets)}")
            lef = {layer: db.Region(polygons).merged() for layer, polygons in shapes.items()}
            if not nets:
                for layer, region in lef.items():
                    pinned[layer] = pinned.get(layer, db.Region()) + region
                continue
            gds = {}
            for layer in conductors:
                region = db.Region()
                for net in nets.values():
                    region += netlist.shapes_of_net(net, regions[layer], True)
                gds[layer] = region.merged()
                pinned[layer] = pinned.get(layer, db.Region()) + gds[layer]
            for layer in conductors:
                if layer in lef or (layer in routing and not gds[layer].is_empty()):
                    print(f"PIN {name} {pin} {layer} {compare(lef.get(layer, db.Region()), gds[layer])}")

        # labels of no pin
        for string in sorted(labels):
            if string not in cell["pins"]:
                for layer in sorted({layer for layer, x, y in labels[string]}):
                    print(f"EXTRA {name} {layer} {string}")

        # obstructions
        for layer in conductors:
            if layer in routing or layer in cell["obs"]:
                lef = db.Region(cell["obs"].get(layer, [])).merged()
                gds = metal[layer] - pinned.get(layer, db.Region())
                print(f"OBS {name} {layer} {compare(lef, gds)}")


def main():
    if len(sys.argv) != 2:
        fail("usage: lef_gds.py JOB")
    job = read_job(sys.argv[1])
    lyp = read_lyp(job["lyp"])
    where = read_gds(job["gds"], [cell["name"] for cell in job["cells"]])
    measure(job, lyp, where)
    print("QA KLAYOUT DONE")


main()
