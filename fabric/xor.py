"""XOR of each configuration of the base block against the base; exit 1 on a difference, 2 on bad input"""

import os
import sys

import klayout.db as db

# A configuration may add only poly licons and mcons, so every other mask must equal the base's. A licon is a
# poly licon only where it lies wholly on poly; every other licon (on diffusion, tap or field, or across a poly
# edge) is compared. Label and pin purposes carry no mask. The named layers must be drawn in every file, so
# that an empty file can't pass.
LICON = (66, 44)
POLY = (66, 20)
OFF_POLY = ("licon not wholly on poly",)
CONFIGURABLE = {LICON: "licon", (67, 44): "mcon"}
NON_MASK_PURPOSES = {5: "label", 16: "pin"}
REQUIRED = {(65, 20): "diff", (66, 20): "poly", (67, 20): "li1", (68, 20): "met1"}
NAMES = dict(REQUIRED)
NAMES.update({(95, 20): "npc", (64, 20): "nwell", (81, 4): "areaid.sc", (93, 44): "nsdm", (94, 20): "psdm", (78, 44): "hvtp",
              (235, 4): "prBoundary"})


class InputError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise InputError(f"{path} is not there")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"{path} can't be read as GDS: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]
    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        region = db.Region(top.begin_shapes_rec(index))
        region.merge()
        if not region.is_empty():
            regions[key] = region
    if LICON in regions:
        regions[OFF_POLY] = regions[LICON].not_inside(regions.get(POLY, db.Region()))
    for key, name in REQUIRED.items():
        if key not in regions:
            raise InputError(f"{path} draws no {name} ({key[0]}/{key[1]})")
    return layout.dbu, regions


def compared(key):
    return len(key) == 1 or (key not in CONFIGURABLE and key[1] not in NON_MASK_PURPOSES)


def name(key):
    if len(key) == 1:
        return key[0]
    return f"{NAMES.get(key, 'layer')} {key[0]}/{key[1]}"


def differences(base, configuration):
    dbu, base_regions = base
    config_dbu, config_regions = configuration
    if abs(dbu - config_dbu) > 1e-12:
        raise InputError(f"database units differ ({dbu} and {config_dbu} um)")
    found = []
    keys = sorted((k for k in set(base_regions) | set(config_regions) if compared(k)),
                  key=lambda k: (len(k) == 1, k if len(k) == 2 else (0, 0)))
    for key in keys:
        empty = db.Region()
        difference = base_regions.get(key, empty) ^ config_regions.get(key, empty)
        if not difference.is_empty():
            box = difference.bbox()
            found.append((key, difference.area() * dbu * dbu, box.left * dbu, box.bottom * dbu))
    return keys, found


def main(arguments):
    if len(arguments) < 2:
        print("usage: xor.py BASE.gds CONFIG.gds [CONFIG.gds ...]", file=sys.stderr)
        return 2
    try:
        base = read(arguments[0])
        failed = 0
        for path in arguments[1:]:
            keys, found = differences(base, read(path))
            for key, area, x, y in found:
                print(f"{path}: {name(key)} differs from the base over {area:.6f} um2, first at ({x:.3f}, {y:.3f})")
            if found:
                failed += 1
            else:
                print(f"{path}: empty on {len(keys)} layers ({', '.join(name(k) for k in keys)})")
    except InputError as error:
        print(f"xor: {error}", file=sys.stderr)
        return 2
    if failed:
        print(f"xor: {failed} of {len(arguments) - 1} configurations differ from {arguments[0]}")
        return 1
    print(f"xor: {len(arguments) - 1} configurations equal {arguments[0]} on every mask but poly licon and mcon")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
