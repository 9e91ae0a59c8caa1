"""Add the EXTBlock layer over every rppd body of a GDS written by Magic."""
import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
polyres = layout.find_layer(*POLYRES)
extblock = layout.layer(*EXTBLOCK)

# copy PolyRes shapes onto EXTBlock, cell by cell
count = 0
for cell in layout.each_cell() if polyres is not None else []:
    for shape in cell.shapes(polyres).each():
        cell.shapes(extblock).insert(shape)
        count += 1
layout.write(path)
print(f"{path}: EXTBlock over {count} rppd bodies")
