# ---------------------------------------------------------------------------
# read_outlines.py  size and off-grid shapes of every top cell
# ---------------------------------------------------------------------------
# Run as: klayout -zz -r read_outlines.py -rd gds=FILE; prints one JSON line
# of {cell: [width, height, shapes off the 5 nm grid]}. Texts are left out,
# because the PCells place their marker texts at finger centres.
import json
import os

import pya

GRID = 5

sheet = pya.Layout()
sheet.read(gds)  # noqa: F821  (set by -rd)
report = {}
for top in sheet.top_cells():
    off = 0
    for index in sheet.layer_indexes():
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            box = shape.bbox().transformed(shapes.trans())
            if not shape.is_text() and any(v % GRID for v in (box.left, box.bottom, box.right,
                                      box.top)):
                off += 1
            shapes.next()
    report[top.name] = [top.bbox().width(), top.bbox().height(), off]
print(json.dumps(report))
os._exit(0)
