# ---------------------------------------------------------------------------
# cascode_mirror.py  KLayout drawing of the cascoded current mirror
# ---------------------------------------------------------------------------
"""Runs inside `klayout -zz -r`; every size is an integer in nm."""

import pya

from . import kit, unit_array
from .cascode_plan import PIN_L, REF, STUB_W, TRACK_W, VCAS, plan, ring_net
from .gm_cell import _strip_pins
from .layout import DrawError, pin, rect, via


def draw(layout, p):
    """The mirror and cascode arrays, their channel and pins, one top cell."""
    layout_plan = plan(p)
    top = layout.create_cell(p.name)

    # both arrays, their own pins taken off
    for block in layout_plan.blocks.values():
        sub = unit_array.draw(layout, block.params)
        _strip_pins(sub)
        drawn = sub.bbox().moved(block.dx, block.dy)
        if drawn != pya.Box(*block.bbox):
            raise DrawError(f"{sub.name}: drawn outline {drawn} differs "
                            f"from the planned {pya.Box(*block.bbox)}")
        top.insert(pya.CellInstArray(sub.cell_index(),
                                     pya.Trans(block.dx, block.dy)))

    # trunks up to their channel tracks
    for net, x, start, end in layout_plan.stubs:
        rect(top, kit.METAL3, x - STUB_W // 2, start, x + STUB_W // 2, end)
        via(top, kit.VIA3, x, layout_plan.tracks[net][0])

    # channel tracks; REF and VCAS pinned at the left, outputs at the right
    half = TRACK_W // 2
    for net, (y, x1, x2) in layout_plan.tracks.items():
        rect(top, kit.METAL4, x1, y - half, x2, y + half)
        if net in (REF, VCAS):
            pin(top, "Metal4", net, x1, y - half, x1 + PIN_L, y + half)
        elif net.startswith("OUT"):
            pin(top, "Metal4", net, x2 - PIN_L, y - half, x2, y + half)

    # rings joined on Metal1 across the gap, pinned along their bottoms
    mirror = layout_plan.blocks["mirror"]
    cascode = layout_plan.blocks["cascode"]
    width = p.guard.width_nm
    bottom = mirror.outer[1]
    if cascode.outer[1] != bottom:
        raise DrawError(f"{p.name}: the rings' bottoms are not level")
    rect(top, kit.METAL1, mirror.outer[2] - width, bottom,
         cascode.outer[0] + width, bottom + width)
    pin(top, "Metal1", ring_net(p), mirror.outer[0], bottom,
        cascode.outer[2], bottom + width)

    drawn = top.bbox()
    if drawn != pya.Box(*layout_plan.outline):
        raise DrawError(f"{p.name}: drawn outline {drawn} differs from the "
                        f"planned {pya.Box(*layout_plan.outline)}")
    return top
