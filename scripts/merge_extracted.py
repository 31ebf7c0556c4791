# ---------------------------------------------------------------------------
# merge_extracted.py  parallel fingers of an extracted netlist merged
# ---------------------------------------------------------------------------
# Run as: python3 scripts/merge_extracted.py IN.spice OUT.spice [--cell NAME]
#         [--short NET ...]
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from llaweave.merged import MergeError, merge_file  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("source", metavar="IN.spice")
    parser.add_argument("target", metavar="OUT.spice")
    parser.add_argument("--cell", default=None)
    parser.add_argument("--short", action="append", default=[],
                        metavar="NET", help="drop the wire resistance "
                        "inside NET (its pieces become NET)")
    arguments = parser.parse_args(argv)
    try:
        summary = merge_file(arguments.source, arguments.target,
                             arguments.cell, arguments.short)
    except MergeError as error:
        print(f"merge_extracted.py: {error}", file=sys.stderr)
        return 1
    print(f"merge_extracted.py: {summary.text()}")
    print(f"merge_extracted.py: wrote {arguments.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
