"""Adds the EXTBlock layer (111/0) that Magic leaves off its rppd cells, in place."""
import sys

import klayout.db as db

POLY = (5, 0)
RESISTOR = (128, 0)
SALICIDE_BLOCK = (28, 0)
EXTBLOCK = (111, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
extblock = layout.layer(*EXTBLOCK)
fixed = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd_"):
        continue
    region = db.Region()
    for layer in (POLY, RESISTOR, SALICIDE_BLOCK):
        region += db.Region(cell.shapes(layout.layer(*layer)))
    if region.is_empty():
        sys.exit(f"{path}: {cell.name} has no poly")
    # the kit's rppd cell draws EXTBlock 0.18 um beyond the poly heads and as wide as the salicide block
    box = region.bbox().enlarged(db.Vector(0, round(0.18 / layout.dbu)))
    cell.shapes(extblock).clear()
    cell.shapes(extblock).insert(box)
    fixed += 1
if fixed == 0:
    sys.exit(f"{path}: no rppd cell")
layout.write(path)
print(f"EXTBlock added to {fixed} rppd cells")
