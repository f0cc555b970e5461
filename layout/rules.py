#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-metal spacing on an IHP SG13G2 GDS.

Usage: rules.py GDS [CELL]. Prints each violation and exits 1 on any, 2 when
the file or the kit's layer table can't be read.
"""
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LAYER_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

TIE_DISTANCE = 20.0

# layer, width above, parallel run above, space (um)
WIDE_RULES = [("Metal1", 0.3, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.6)]
for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
    WIDE_RULES += [(metal, 0.39, 1.0, 0.24), (metal, 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TopMetal2", 5.0, 50.0, 5.0))


class RuleError(Exception):
    pass


def kit_layers():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's layer table can't be found")
    path = os.path.join(root, LAYER_TABLE)
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"can't read the kit's layer table {path}: {error}")
    layers = {}
    for properties in tree.iter("properties"):
        name = properties.findtext("name") or ""
        source = properties.findtext("source") or ""
        if name.endswith(".drawing") and "/" in source:
            number, datatype = source.split("@")[0].split("/")
            layers[name[: -len(".drawing")]] = (int(number), int(datatype))
    needed = ["Activ", "pSD", "NWell", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]
    missing = [name for name in needed if name not in layers]
    if missing:
        raise RuleError(f"the kit's layer table has no {', '.join(missing)}")
    return layers


def read(path, cell_name):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: can't be read as a layout: {error}")
    if cell_name:
        if not layout.has_cell(cell_name):
            raise RuleError(f"{path}: no cell {cell_name}")
        top = layout.cell(cell_name)
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one")
        top = layout.cell(tops[0])
    return layout, top


def shapes(layout, top, layers, name):
    number, datatype = layers[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def to_um(layout, box):
    return f"({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}; " \
           f"{box.right * layout.dbu:.3f}, {box.top * layout.dbu:.3f})"


def latchup(layout, top, layers):
    active = shapes(layout, top, layers, "Activ")
    psd = shapes(layout, top, layers, "pSD")
    nwell = shapes(layout, top, layers, "NWell")
    nplus = (active - psd) - nwell
    ties = (active & psd) - nwell

    # A polygon inscribed in the 20 um circle, so whatever it covers is within 20 um.
    radius = TIE_DISTANCE / layout.dbu
    sides = 256
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                                  round(radius * math.sin(2 * math.pi * k / sides)))
                         for k in range(sides)])
    reach = db.Region()
    for tie in ties.each():
        reach.insert(db.Region(tie).minkowski_sum(circle))
    far = nplus - reach.merged()
    return [f"LU.b: N+ active at {to_um(layout, part.bbox())} is more than {TIE_DISTANCE:g} um "
            f"from any substrate tie" for part in far.each()]


def wide_spacing(layout, top, layers):
    found = []
    for name, width, run, space in WIDE_RULES:
        metal = shapes(layout, top, layers, name)
        half = round(width / 2 / layout.dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        pairs = metal.separation_check(wide, round(space / layout.dbu), False, db.Region.Euclidian,
                                       None, round(run / layout.dbu) + 1, None)
        for pair in pairs.each():
            distance = pair.distance() * layout.dbu
            found.append(f"{name}: {distance:.3f} um at {to_um(layout, pair.bbox())} beside a line wider "
                         f"than {width:g} um over a run above {run:g} um, needs {space:g} um")
    return found


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: rules.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        layers = kit_layers()
        layout, top = read(argv[1], argv[2] if len(argv) == 3 else None)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    violations = latchup(layout, top, layers) + wide_spacing(layout, top, layers)
    for line in violations:
        print(line)
    print(f"rules: {len(violations)} violations in {argv[1]} ({top.name})")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
