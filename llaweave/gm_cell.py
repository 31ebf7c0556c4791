# ---------------------------------------------------------------------------
# gm_cell.py  KLayout drawing of the transconductor cell
# ---------------------------------------------------------------------------
"""Runs inside `klayout -zz -r`; every size is an integer in nm."""

import pya

from . import guard_ring, kit, unit_array
from .gm_plan import (HEAD_HALF_H, HEAD_INSET, HEAD_Y, PIN_L, RING_PAD_H,
                      RING_PAD_W, STUB_W, feed_plan, plan)
from .layout import DrawError, pin, rect, via
from .params import GuardRing
from .unit_plan import PAD_HALF_H

FEED_PAD_W = 300             # Metal2 pad of a feed via stack
FEED_PAD_H = 480


def _strip_pins(cell):
    """Pin boxes and labels of a subcell, which the top cell names."""
    layout = cell.layout()
    for number, _ in kit.METALS.values():
        for datatype in (kit.PIN_DATATYPE, kit.TEXT_DATATYPE):
            cell.shapes(layout.layer(number, datatype)).clear()


def _stack(cell, x, y, pad_w, pad_h):
    """Via1, Metal2 pad and Via2 at one point."""
    via(cell, kit.VIA1, x, y)
    rect(cell, kit.METAL2, x - pad_w // 2, y - pad_h // 2, x + pad_w // 2,
         y + pad_h // 2)
    via(cell, kit.VIA2, x, y)


# ---------------------------------------------------------------------------
# Feed resistors
# ---------------------------------------------------------------------------

def _rppd(layout, w_nm, l_nm):
    """The kit's rppd PCell, checked against the plan's model of it."""
    cell = layout.create_cell("rppd", "SG13_dev", {
        "w": kit.pcell_size(w_nm),
        "l": kit.pcell_size(l_nm),
        "b": "0",
    })
    if cell is None or cell.is_empty():
        raise DrawError(f"rppd: the PCell drew nothing (w={w_nm} nm, "
                        f"l={l_nm} nm)")
    body = pya.Region(cell.begin_shapes_rec(layout.layer(*kit.POLYRES)))
    if body.merged().bbox() != pya.Box(0, 0, w_nm, l_nm):
        raise DrawError(f"rppd: body drawn at {body.bbox()}, not 0, 0 to "
                        f"{w_nm}, {l_nm} nm as planned")
    heads = pya.Region(cell.begin_shapes_rec(layout.layer(*kit.METAL1)))
    wanted = [pya.Box(HEAD_INSET, y - HEAD_HALF_H, w_nm - HEAD_INSET,
                      y + HEAD_HALF_H) for y in (-HEAD_Y, l_nm + HEAD_Y)]
    drawn = sorted((p.bbox() for p in heads.merged().each()),
                   key=lambda box: box.bottom)
    if drawn != wanted:
        raise DrawError(f"rppd: heads drawn at {drawn}, not {wanted} as "
                        f"planned")
    return cell


def draw_feeds(layout, cell, name):
    """Two rppd feeds in a p-tap ring, with Metal3 trunks at the top."""
    feed = feed_plan(cell)
    w, l = cell.sizes.feed.w_nm, cell.sizes.feed.l_nm
    resistor = _rppd(layout, w, l)
    top = layout.create_cell(name)
    for x in feed["bodies"]:
        top.insert(pya.CellInstArray(resistor.cell_index(), pya.Trans(x, 0)))
    outer = guard_ring.draw(top, GuardRing("ptap", cell.ring_width_nm,
                                           cell.contact_pitch_nm),
                            pya.Box(*feed["inner"]))
    edge = outer.top + kit.PSD_ENC_ACTIV

    # both far heads join REP
    low, high = feed["head_low"], feed["head_high"]
    rect(top, kit.METAL1, feed["bodies"][0] + HEAD_INSET, low - HEAD_HALF_H,
         feed["bodies"][1] + w - HEAD_INSET, low + HEAD_HALF_H)
    for net, x in feed["trunks"]:
        y = low if net == "REP" else high
        _stack(top, x, y, FEED_PAD_W, FEED_PAD_H)
        rect(top, kit.METAL3, x - STUB_W // 2, y - PAD_HALF_H,
             x + STUB_W // 2, edge)
    return top


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

def draw(layout, cell):
    """The transconductor cell as one top cell with pins on metal."""
    return draw_channel_cell(layout, cell.name, plan(cell), {
        "feed": lambda name: draw_feeds(layout, cell, name)})


def draw_channel_cell(layout, name, layout_plan, special):
    """The blocks of a channel plan, their stubs, tracks and edge pins.

    special maps a block role to the function that draws it from its cell
    name; every other block is a unit array.
    """
    top = layout.create_cell(name)

    # blocks
    for role, block in layout_plan.blocks.items():
        if role in special:
            sub = special[role](block.name)
        else:
            sub = unit_array.draw(layout, block.params)
        _strip_pins(sub)
        drawn = sub.bbox()
        wanted = pya.Box(*block.bbox)
        if drawn != wanted:
            raise DrawError(f"{block.name}: drawn outline {drawn} differs "
                            f"from the planned {wanted}")
        rotation = 2 if block.turned else 0
        top.insert(pya.CellInstArray(sub.cell_index(),
                                     pya.Trans(rotation, False, block.dx,
                                               block.dy)))

        # ring taps: Via1 on the ring, Metal2 pad, Via2 under the stub
        for own_x in block.taps:
            x, y = block.to_top(own_x, block.tap_y)
            _stack(top, x, y, RING_PAD_W, RING_PAD_H)

    # stubs down or up to their tracks
    for net, x, start, end, _ in layout_plan.stubs:
        if start < end:
            start -= PAD_HALF_H
        else:
            start += PAD_HALF_H
        rect(top, kit.METAL3, x - STUB_W // 2, start, x + STUB_W // 2, end)
        y = layout_plan.tracks[net][0]
        via(top, kit.VIA3, x, y)

    # channel tracks, ports with a pin at the cell edge
    for net, (y, width, x1, x2) in layout_plan.tracks.items():
        half = width // 2
        rect(top, kit.METAL4, x1, y - half, x2, y + half)
        if net in layout_plan.left_ports:
            pin(top, "Metal4", net, x1, y - half, x1 + PIN_L, y + half)
        elif net in layout_plan.right_ports:
            pin(top, "Metal4", net, x2 - PIN_L, y - half, x2, y + half)

    drawn = top.bbox()
    wanted = pya.Box(*layout_plan.outline)
    if drawn != wanted:
        raise DrawError(f"{name}: drawn outline {drawn} differs from "
                        f"the planned {wanted}")
    return top
