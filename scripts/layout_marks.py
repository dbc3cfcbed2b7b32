# Adds the marker layers listed in CELL.marks (layer, datatype, box in um) to the top cell of CELL.gds
import sys

import klayout.db as db

gds, marks = sys.argv[1:3]
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
with open(marks) as file:
    for line in file:
        layer, datatype, *box = line.split()
        shapes = top.shapes(layout.layer(int(layer), int(datatype)))
        shapes.insert(db.DBox(*map(float, box)))
layout.write(gds)
