"""Add EXTBlock (111/0) over every rppd body in a GDS written by Magic."""
import sys

import klayout.db as db

POLY = (5, 0)
EXTBLOCK = (111, 0)
# The kit's rules grow the marker 0.18 um past the resistor's poly.
GROW_UM = 0.18

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(*POLY)
extblock = layout.layer(*EXTBLOCK)
grow = int(round(GROW_UM / layout.dbu))
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    if not cell.shapes(extblock).is_empty():
        continue
    region = db.Region(cell.shapes(poly))
    if region.is_empty():
        continue
    cell.shapes(extblock).insert(region.bbox().enlarged(grow, grow))
    count += 1
layout.write(path)
print(f"EXTBlock added in {count} resistor cells")
