import sys

import klayout.db as db

# Magic's rppd carries PolyRes but no EXTBlock. Draw it as the PCell does, over the
# body and both contact heads with the pSD margin of 0.18 um.
MARGIN_UM = 0.18

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(5, 0)
body = layout.layer(128, 0)
block = layout.layer(111, 0)
margin = int(round(MARGIN_UM / layout.dbu))

for cell in layout.each_cell():
    resistor = db.Region(cell.shapes(body))
    if resistor.is_empty():
        continue
    heads = db.Region(cell.shapes(poly)) + resistor
    cell.shapes(block).insert(heads.merged().interacting(resistor).sized(margin))

layout.write(path)
