# ---------------------------------------------------------------------------
# cb_cell.py  KLayout drawing of the common-gate buffer cell
# ---------------------------------------------------------------------------
"""Runs inside `klayout -zz -r`; every size is an integer in nm."""

import pya

from . import cg_pair, kit
from .cb_plan import GATE, PIN_L, RING, STUB_W, VCG_W, plan
from .gm_cell import _strip_pins
from .layout import DrawError, pin, rect, via


def draw(layout, cell):
    """The four pairs, the VCG track and the pins, one top cell."""
    layout_plan = plan(cell)
    top = layout.create_cell(cell.name)
    edge = layout_plan.outline[3]

    # pairs, their own pins taken off
    for block in layout_plan.blocks:
        sub = cg_pair.draw(layout, block.params)
        _strip_pins(sub)
        drawn = sub.bbox().moved(block.dx, block.dy)
        if drawn != pya.Box(*block.bbox):
            raise DrawError(f"{sub.name}: drawn outline {drawn} differs "
                            f"from the planned {pya.Box(*block.bbox)}")
        top.insert(pya.CellInstArray(sub.cell_index(),
                                     pya.Trans(block.dx, block.dy)))

    # gate trunks end on the track, the others at the top edge
    y, x1, x2 = layout_plan.vcg
    for net, x, start, end in layout_plan.stubs:
        rect(top, kit.METAL3, x - STUB_W // 2, start, x + STUB_W // 2, end)
        if net == GATE:
            via(top, kit.VIA3, x, y)
        else:
            pin(top, "Metal3", net, x - STUB_W // 2, edge - PIN_L,
                x + STUB_W // 2, edge)

    # VCG track, pinned at the left edge
    half = VCG_W // 2
    rect(top, kit.METAL4, x1, y - half, x2, y + half)
    pin(top, "Metal4", GATE, x1, y - half, x1 + PIN_L, y + half)

    # rings joined on Metal1 across the gaps, pinned along their bottoms
    width = cell.ring_width_nm
    first, last = layout_plan.blocks[0], layout_plan.blocks[-1]
    bottom = first.outer[1]
    for left, right in zip(layout_plan.blocks, layout_plan.blocks[1:]):
        if right.outer[1] != bottom:
            raise DrawError(f"{cell.name}: the rings' bottoms are not level")
        rect(top, kit.METAL1, left.outer[2] - width, bottom,
             right.outer[0] + width, bottom + width)
    pin(top, "Metal1", RING, first.outer[0], bottom, last.outer[2],
        bottom + width)

    drawn = top.bbox()
    if drawn != pya.Box(*layout_plan.outline):
        raise DrawError(f"{cell.name}: drawn outline {drawn} differs from "
                        f"the planned {pya.Box(*layout_plan.outline)}")
    return top
