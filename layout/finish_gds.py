#!/usr/bin/env python3
"""Add the marking layers that Magic leaves out of a GDS written for SG13G2.

Magic writes rppd without its EXTBlock, which the kit's DRC and LVS decks need to find the
resistor. It goes into each resistor's own cell, on its poly with the 0.18 um enclosure of rule
Rppd.d, so that a reader of the hierarchy finds the device where it is drawn.
"""
import argparse
import sys
from pathlib import Path

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18


def finish(path: Path) -> int:
    layout = db.Layout()
    layout.read(str(path))
    if layout.top_cell() is None:
        raise SystemExit(f"finish_gds: {path} has no single top cell")
    for cell in layout.each_cell():
        marker = db.Region(cell.shapes(layout.layer(*POLYRES)))
        if marker.is_empty():
            continue
        # Magic draws the body on the marker layer and only the heads on poly
        poly = (db.Region(cell.shapes(layout.layer(*GATPOLY))) + marker).merged()
        resistors = poly.interacting(marker)
        cell.shapes(layout.layer(*EXTBLOCK)).insert(resistors.sized(round(ENCLOSURE_UM / layout.dbu)))
    # every placement of every resistor, through nesting and arrays
    count = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*POLYRES))).merged().count()
    layout.write(str(path))
    return count


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    args = parser.parse_args()
    if not args.gds.is_file():
        sys.exit(f"finish_gds: no layout at {args.gds}")
    count = finish(args.gds)
    if count == 0:
        sys.exit(f"finish_gds: no rppd found in {args.gds}")
    print(f"finish_gds: EXTBlock over {count} rppd in {args.gds}")


if __name__ == "__main__":
    main()
