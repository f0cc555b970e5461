"""Add EXTBlock (111/0) over every rppd of a GDS that Magic wrote, in place."""
import sys

import klayout.db as db

POLY, POLYRES, EXTBLOCK = (5, 0), (52, 0), (111, 0)

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()


def region(pair):
    return db.Region(top.begin_shapes_rec(layout.layer(*pair)))


# The kit's deck takes a resistor only under EXTBlock, which Magic leaves out of its GDS.
# We cover each body with its poly heads, grown by 0.18 um as Magic's own output rules would.
body = region(POLYRES)
heads = region(POLY).interacting(body)
block = (body + heads).merged().sized(int(round(0.18 / layout.dbu)))
top.shapes(layout.layer(*EXTBLOCK)).insert(block)
layout.write(sys.argv[1])
print(f"extblock: {block.count()} areas added to {sys.argv[1]}")
