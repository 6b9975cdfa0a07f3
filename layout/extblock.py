import sys

import klayout.db as db

# Magic writes rppd without EXTBlock (111/0), which the resistor recognition
# needs, so it is added over the SalBlock (28/0) of every rppd cell.
for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    salblock = layout.layer(28, 0)
    extblock = layout.layer(111, 0)
    for cell in layout.each_cell():
        if cell.name.startswith("rppd"):
            cell.shapes(extblock).insert(db.Region(cell.shapes(salblock)))
    layout.write(path)
