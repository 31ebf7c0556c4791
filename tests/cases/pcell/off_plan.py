# ---------------------------------------------------------------------------
# off_plan.py  a PCell that differs from the planned pitch
# ---------------------------------------------------------------------------
# Run as: klayout -zz -r off_plan.py -rd root=REPO; prints one line.
import os
import sys

sys.path.insert(0, root)  # noqa: F821  (set by -rd)

from llaweave import design, layout, switch_array  # noqa: E402

planned = switch_array.pcell_strips


def widened(ng, l_nm):
    """The planned strips with the finger pitch 5 nm too wide."""
    width, strips = planned(ng, l_nm + 5)
    return width, strips


switch_array.pcell_strips = widened
try:
    switch_array.draw(layout.new_layout(), design.load()["switch_array"])
    print("drawn")
except layout.DrawError as error:
    print(f"refused: {error}")
os._exit(0)
