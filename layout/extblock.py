import sys

import klayout.db as db

# Magic's GDS has no EXTBlock (111/0) over rppd and rhigh and no nSD (7/0)
# over rhigh, and its Tcl cannot draw GDS layers of its own, so they are
# added here in each resistor cell: EXTBlock 0.18 um round the poly, nSD on
# the rhigh's pSD.
layout = db.Layout()
layout.read(sys.argv[1])
for cell in layout.each_cell():
    model = cell.name.split("_")[0]
    if model not in ("rppd", "rhigh"):
        continue
    poly = db.Region(cell.shapes(layout.layer(5, 0)))
    margin = round(0.18 / layout.dbu)
    cell.shapes(layout.layer(111, 0)).insert(poly.bbox().enlarged(margin, margin))
    if model == "rhigh":
        cell.shapes(layout.layer(7, 0)).insert(db.Region(cell.shapes(layout.layer(14, 0))))
layout.write(sys.argv[1])
