"""Add the nSD (7/0) and EXTBlock (111/0) that Magic leaves off rhigh: rhigh_layers.py CELL.gds"""
import sys

import klayout.db as db

GROW_UM = 0.18

gds = sys.argv[1]
layout = db.Layout()
layout.read(gds)
poly = layout.layer(5, 0)
body = layout.layer(128, 0)
grow = round(GROW_UM / layout.dbu)

# Magic's own output rule: the resistor's poly, heads included, grown by 0.18 um
found = 0
for cell in layout.each_cell():
    if cell.shapes(body).is_empty():
        continue
    region = (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))).merged().sized(grow)
    for layer in (layout.layer(7, 0), layout.layer(111, 0)):
        cell.shapes(layer).insert(region)
    found += 1

if found == 0:
    sys.exit(f"{gds}: no rhigh body (128/0) found")
layout.write(gds)
