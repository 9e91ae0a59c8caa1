#!/usr/bin/env python3
# GDS from a list of boxes

import argparse
import sys
from pathlib import Path

import klayout.db as db

from own_rules import LAYERS


def fail(case, number, message):
    sys.exit(f"{case}:{number}: {message}")


def main():
    parser = argparse.ArgumentParser(
        description="Write a GDS from a case file of lines 'LAYER x1 y1 x2 y2' (a box) or "
                    "'LAYER x1 y1 x2 y2 x3 y3 ...' (a polygon) in um, '#' starts a comment, "
                    "and 'cell NAME' starts another top cell.")
    parser.add_argument("case", type=Path)
    parser.add_argument("gds", type=Path)
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(args.case.stem)

    # read the case line by line
    for number, line in enumerate(args.case.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        name, values = words[0], words[1:]
        if name == "cell":
            if len(values) != 1:
                fail(args.case, number, "cell takes one name")
            cell = layout.create_cell(values[0])
            continue
        if name not in LAYERS:
            fail(args.case, number, f"unknown layer {name}")
        try:
            coordinates = [float(value) for value in values]
        except ValueError:
            fail(args.case, number, f"not a number in '{line.strip()}'")
        if len(coordinates) == 4:
            shape = db.DBox(*coordinates)
        elif len(coordinates) >= 6 and len(coordinates) % 2 == 0:
            shape = db.DPolygon([db.DPoint(x, y)
                                 for x, y in zip(coordinates[::2], coordinates[1::2])])
        else:
            fail(args.case, number, "a box takes 4 numbers and a polygon an even number from 6")
        cell.shapes(layout.layer(*LAYERS[name])).insert(shape)

    layout.write(str(args.gds))
    print(f"gds_from_boxes: wrote {args.gds}")


if __name__ == "__main__":
    main()
