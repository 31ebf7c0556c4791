# ---------------------------------------------------------------------------
# read_outlines.py  prints the size of every top cell of a GDS
# ---------------------------------------------------------------------------
# Run as: klayout -zz -r read_outlines.py -rd gds=FILE; prints one JSON line.
import json
import os

import pya

sheet = pya.Layout()
sheet.read(gds)  # noqa: F821  (set by -rd)
sizes = {top.name: [top.bbox().width(), top.bbox().height()]
         for top in sheet.top_cells()}
print(json.dumps(sizes))
os._exit(0)
