# ---------------------------------------------------------------------------
# read_outline.py  prints a drawn cell's outline as JSON
# ---------------------------------------------------------------------------
# Run as: klayout -zz -r tests/cases/gm/read_outline.py -rd gds=FILE -rd cell=NAME
import json
import os
import sys

import pya

try:
    layout = pya.Layout()
    layout.read(gds)  # noqa: F821
    top = layout.cell(cell)  # noqa: F821
    box = top.bbox()
    print(json.dumps([box.left, box.bottom, box.right, box.top]))
except Exception as error:  # klayout exits 0 on some errors, so leave here
    print(f"read_outline.py: {type(error).__name__}: {error}", file=sys.stderr)
    os._exit(1)
