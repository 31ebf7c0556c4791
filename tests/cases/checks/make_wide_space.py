#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_wide_space.py  line pairs just under each wide-line space
# ---------------------------------------------------------------------------
# Run as: python3 tests/cases/checks/make_wide_space.py OUT.gds
"""One pair of lines for every rule of kit.WIDE_SPACE_RULES, in the cell pairs.

Both lines of a pair are 20 nm wider than the rule's width and stand 10 nm
closer than its space, over twice its run, so each pair breaks its rule once.
"""
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from llaweave import kit  # noqa: E402

PAIR_APART = 20000


def write(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pairs")
    y = 0
    for _, layer, space, width, run in kit.WIDE_SPACE_RULES:
        index = layout.layer(*layer)
        line = width + 20
        height = max(2 * run, 5000)
        right = line + space - 10
        top.shapes(index).insert(db.Box(0, y, line, y + height))
        top.shapes(index).insert(db.Box(right, y, right + line, y + height))
        y += height + PAIR_APART
    layout.write(str(path))
    return path


if __name__ == "__main__":
    write(sys.argv[1])
