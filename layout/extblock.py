#!/usr/bin/env python3
"""Add EXTBlock over every rppd of a GDS file"""

# Magic writes rppd without EXTBlock (111/0), and without it the extractor sees no
# resistor. The block covers the poly body and both contact heads, grown a little.

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_X_UM = 0.2
GROW_Y_UM = 0.18


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*GATPOLY)
    marker = layout.layer(*POLYRES)
    block = layout.layer(*EXTBLOCK)
    grow_x = round(GROW_X_UM / layout.dbu)
    grow_y = round(GROW_Y_UM / layout.dbu)

    # Cover each cell's own resistors
    count = 0
    for cell in layout.each_cell():
        resistors = db.Region(cell.shapes(marker))
        if resistors.is_empty():
            continue
        bodies = (db.Region(cell.shapes(poly)).interacting(resistors) + resistors).merged()
        cover = bodies.sized(grow_x, grow_y) - db.Region(cell.shapes(block))
        cell.shapes(block).insert(cover)
        count += resistors.count()
        print(f"{cell.name}: EXTBlock over {resistors.count()} rppd marker shapes")

    if count == 0:
        raise SystemExit(f"error: {path} holds no rppd marker (128/0)")
    layout.write(path)
    print(f"{path}: EXTBlock added in {count} places")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: extblock.py FILE.gds")
    add_extblock(sys.argv[1])
