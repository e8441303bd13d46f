"""Add EXTBlock over every rppd of a GDS that Magic wrote."""

import sys

import klayout.db as db

POLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)
MARGIN = 180  # nm, as the kit's Magic rule would grow it
CLOSE = 160  # nm, to fill the notches between neighbours (EXTB.b)

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()

# Cover each body and its contact heads
bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
resistors = (bodies + poly).merged().interacting(bodies)
print(f"extblock: {resistors.count()} resistors")
top.shapes(layout.layer(*EXTBLOCK)).insert(resistors.sized(MARGIN + CLOSE).sized(-CLOSE))
layout.write(target)
