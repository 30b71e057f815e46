"""Writes a small layout for tests/test_latchup.py: python latchup_layout.py OUT SHAPES [TOP], with a Python
that has the klayout module.

SHAPES: boxes separated by ';', each 'LAYER x1 y1 x2 y2' in um, LAYER one of the names below.
"""
import sys

import klayout.db as db

LAYERS = {"activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "nsdblock": (7, 21), "pwellblock": (46, 21),
          "digisub": (16, 0)}

out, shapes = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(sys.argv[3] if len(sys.argv) > 3 else "osi_lna")
for item in shapes.split(";"):
    name, *numbers = item.split()
    top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*map(float, numbers)))
layout.write(out)
