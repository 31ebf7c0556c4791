#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# write_lef.py  writes LEF abstracts of drawn cells
# ---------------------------------------------------------------------------
import argparse
from pathlib import Path
import sys

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from llaweave.lef import LefError, write_lefs  # noqa: E402

GENERATOR = "python3 scripts/write_lef.py"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Writes the LEF abstract of each named cell of a GDS "
                    "file, or of every top cell.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--out", required=True, type=Path,
                        help="folder of the CELL.lef files")
    parser.add_argument("--cell", action="append", default=[],
                        help="a cell to abstract, may be repeated")
    args = parser.parse_args(argv)
    try:
        written = write_lefs(args.gds, args.cell, args.out, GENERATOR)
    except LefError as error:
        print(f"write_lef.py: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
