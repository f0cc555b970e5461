#!/usr/bin/env python3
"""Writes small GDS cases for layout/rules.py into a folder: make_rules_cases.py FOLDER."""
import sys
from pathlib import Path

import klayout.db as db

# IHP SG13G2 drawing layers, as in the kit's layer table
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def write(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, (x1, y1, x2, y2) in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1))]


def main(folder):
    Path(folder).mkdir(parents=True, exist_ok=True)

    # every rule met, each near its limit
    clean = tie(0, 0) + [
        (ACTIV, (19.5, 0, 21, 1)),                  # N+ whose far end is 20 um from the tie
        (ACTIV, (-5, 10, 5, 11)), (NWELL, (-6, 9, -4, 12)),   # partly in an NWell
        (METAL2, (0, 20, 0.5, 30)), (METAL2, (0.74, 20, 0.94, 30)),   # 0.24 um beside a wide line
        (METAL2, (2, 20, 2.2, 30)), (METAL2, (2.41, 20, 2.61, 30)),   # narrow lines at 0.21 um
        (METAL1, (4, 20, 4.4, 21)), (METAL1, (4.6, 20, 4.8, 21)),     # wide, run of 1 um exactly
        (METAL3, (10, 20, 22, 35)), (METAL3, (22.6, 20, 30, 35)),     # 0.6 um beside a 12 um plate
        (TOPMETAL2, (40, 0, 46, 60)), (TOPMETAL2, (51, 0, 53, 60)),   # 5 um beside a 6 um line
    ]
    write(folder, "clean", clean)

    # N+ reaching 25 um from the only tie
    write(folder, "lub_far", tie(0, 0) + [(ACTIV, (20, 0, 25, 1))])

    # one wide-line spacing slip per rule
    write(folder, "wide_metal1", [(METAL1, (0, 0, 0.4, 5)), (METAL1, (0.6, 0, 0.8, 5))])
    write(folder, "wide_metal2", [(METAL2, (0, 0, 0.5, 5)), (METAL2, (0.72, 0, 0.92, 5))])
    write(folder, "wide_metal3_plate", [(METAL3, (0, 0, 12, 15)), (METAL3, (12.5, 0, 20, 15))])
    write(folder, "wide_topmetal2", [(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (10, 0, 12, 60))])


if __name__ == "__main__":
    main(sys.argv[1])
