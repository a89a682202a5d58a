# The QA kit's KLayout scripts share these: a failure, the kit's layer file and the library's GDS files
import os
import re
import sys
import xml.etree.ElementTree as ElementTree


def fail(message):
    print(f"{os.path.basename(sys.argv[0])}: {message}", file=sys.stderr)
    sys.exit(2)


try:
    import klayout.db as db
except ImportError as error:
    fail(f"the klayout module can't be imported by {sys.executable}: {error}")


# Entries are named like "met1.drawing - 68/20", at the top or inside a group; entries of other forms are no
# layer of ours. Returns {(name, purpose): (layer, datatype)}.
def read_lyp(path):
    if not os.path.isfile(path):
        fail(f"the KLayout layer file {path} is not there")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        fail(f"the KLayout layer file {path} is not XML: {error}")
    layers = {}
    for element in root.iter():
        if element.tag not in ("properties", "group-members"):
            continue
        found = re.fullmatch(r"\s*(\w+)\.(\w+) - (\d+)/(\d+)\s*", element.findtext("name") or "")
        if not found:
            continue
        key = (found.group(1), found.group(2))
        layer = (int(found.group(3)), int(found.group(4)))
        if layers.get(key, layer) != layer:
            fail(f"the KLayout layer file {path} names {key[0]}.{key[1]} twice, as "
                 f"{layers[key][0]}/{layers[key][1]} and {layer[0]}/{layer[1]}")
        layers[key] = layer
    if not layers:
        fail(f"the KLayout layer file {path} names no layer as 'name.purpose - layer/datatype'")
    return layers


# Each file is read into a layout of its own, because two of Magic's files may hold unlike subcells of one name.
# Returns {name: (path, layout, cell)}.
def read_gds(paths, names):
    found = {}
    for path in paths:
        if not os.path.isfile(path):
            fail(f"the GDS {path} is not there")
        layout = db.Layout()
        try:
            layout.read(path)
        except RuntimeError as error:
            fail(f"the GDS {path} can't be read: {error}")
        if abs(layout.dbu - 0.001) > 1e-9:
            fail(f"the GDS {path} has a database unit of {layout.dbu:g} um, where 0.001 um is needed")
        for name in names:
            if layout.has_cell(name):
                if name in found:
                    fail(f"the cell {name} is in two GDS files, {found[name][0]} and {path}")
                found[name] = (path, layout, layout.cell(name))
    missing = [name for name in names if name not in found]
    if missing:
        fail(f"no GDS file holds the cell {', '.join(missing)}")
    return found
