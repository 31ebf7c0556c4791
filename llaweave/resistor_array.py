# ---------------------------------------------------------------------------
# resistor_array.py  KLayout drawing of the rppd resistor array
# ---------------------------------------------------------------------------
"""Runs inside `klayout -zz -r`; every size is an integer in nm."""

import pya

from . import guard_ring, kit
from .gm_cell import _rppd
from .layout import DrawError, pin, rect, via
from .resistor_plan import (BOTTOM, PIN_L, STUB_W, TRACK_W, dummy_bars, plan)


def draw(layout, p):
    """Segments, ring, dummy ties, stubs, channel tracks and pins."""
    layout_plan = plan(p)
    top = layout.create_cell(p.name)

    # segments and their ring
    segment = _rppd(layout, p.w_nm, p.l_nm)
    for column in layout_plan.columns:
        top.insert(pya.CellInstArray(segment.cell_index(),
                                     pya.Trans(column.x, 0)))
    outer = guard_ring.draw(top, p.guard, pya.Box(*layout_plan.inner))
    if outer != pya.Box(*layout_plan.outer):
        raise DrawError(f"{p.name}: ring drawn at {outer}, not at the "
                        f"planned {layout_plan.outer}")

    # dummy heads tied to the ring
    for box in dummy_bars(p, layout_plan):
        rect(top, kit.METAL1, *box)

    # head vias and Metal2 stubs, a Via2 on each track
    half = STUB_W // 2
    for net, side, x, head, end in layout_plan.stubs:
        via(top, kit.VIA1, x, head)
        start = head + (kit.VIA_W // 2 + kit.VIA_ENC_END) * \
            (1 if side == BOTTOM else -1)
        rect(top, kit.METAL2, x - half, start, x + half, end)
        if net in layout_plan.tracks:
            via(top, kit.VIA2, x, layout_plan.tracks[net][1])

    # channel tracks; a bus port is pinned at the left edge
    half = TRACK_W // 2
    for net, (_, y, x1, x2) in layout_plan.tracks.items():
        rect(top, kit.METAL3, x1, y - half, x2, y + half)
        if net in layout_plan.track_pins:
            pin(top, "Metal3", net, x1, y - half, x1 + PIN_L, y + half)

    # one-head ports pinned on their stubs at the cell edge
    half = STUB_W // 2
    for net, side, x, end in layout_plan.edge_pins:
        inward = PIN_L if side == BOTTOM else -PIN_L
        pin(top, "Metal2", net, x - half, end, x + half, end + inward)

    # ring net pinned along the ring's left side
    left, bottom, _, upper = layout_plan.outer
    pin(top, "Metal1", p.ring_net, left, bottom, left + p.guard.width_nm,
        upper)

    drawn = top.bbox()
    wanted = pya.Box(*layout_plan.outline)
    if drawn != wanted:
        raise DrawError(f"{p.name}: drawn outline {drawn} differs from the "
                        f"planned {wanted}")
    return top
