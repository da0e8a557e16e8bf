# Adds the EXTBlock (111/0) that Magic leaves out around each rppd resistor
import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
polyres = layout.layer(128, 0)
gatpoly = layout.layer(5, 0)
extblock = layout.layer(111, 0)
margin = round(0.18 / layout.dbu)

for cell in layout.each_cell():
    body = db.Region(cell.shapes(polyres))
    if body.is_empty():
        continue
    poly = (db.Region(cell.shapes(gatpoly)) + body).merged()
    cell.shapes(extblock).insert(poly.interacting(body).sized(margin))

layout.write(sys.argv[1])
