# ---------------------------------------------------------------------------
# bias_cell.py  KLayout drawing of the buffers' bias cell
# ---------------------------------------------------------------------------
"""Runs inside `klayout -zz -r`; every size is an integer in nm."""

import pya

from . import guard_ring, kit, unit_array
from .bias_plan import (LEFT_PORTS, PAD4_HALF, TOPVIA_W, cap_plan,
                        plan)
from .gm_cell import _stack, _strip_pins
from .gm_plan import PIN_L, RING_PAD_H, RING_PAD_W, STUB_W
from .layout import DrawError, pin, rect, via
from .params import GuardRing
from .unit_plan import PAD_HALF_H, TRACK_W


# ---------------------------------------------------------------------------
# Decoupling capacitor
# ---------------------------------------------------------------------------

def _cmim(layout, w_nm, l_nm):
    """The kit's cmim PCell, checked against the plan's model of it."""
    cell = layout.create_cell("cmim", "SG13_dev", {
        "w": kit.pcell_size(w_nm),
        "l": kit.pcell_size(l_nm),
    })
    if cell is None or cell.is_empty():
        raise DrawError(f"cmim: the PCell drew nothing (w={w_nm} nm, "
                        f"l={l_nm} nm)")
    mim = pya.Region(cell.begin_shapes_rec(layout.layer(*kit.MIM)))
    if mim.merged().bbox() != pya.Box(0, 0, w_nm, l_nm):
        raise DrawError(f"cmim: MIM drawn at {mim.bbox()}, not 0, 0 to "
                        f"{w_nm}, {l_nm} nm as planned")
    return cell


def _square(cell, layer, x, y, half):
    rect(cell, layer, x - half, y - half, x + half, y + half)


def draw_cap(layout, cell, name):
    """The VCG capacitor in a p-tap ring, with Metal3 trunks at the top."""
    cap = cap_plan(cell)
    w, l = cap["size"]
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(_cmim(layout, w, l).cell_index(),
                                 pya.Trans(0, 0)))
    outer = guard_ring.draw(top, GuardRing("ptap", cell.ring_width_nm,
                                           cell.contact_pitch_nm),
                            pya.Box(*cap["inner"]))
    edge = outer.top + kit.PSD_ENC_ACTIV

    # bottom plate: Via4 row on the rim under one Metal4 pad
    for x, y in cap["rim"]:
        via(top, kit.VIA4, x, y)
    rect(top, kit.METAL4, *cap["rim_pad"])

    # top plate: TopMetal1 tongue, TopVia1 to the island, Via4 beside it
    rect(top, kit.TOPMETAL1, *cap["tongue"])
    rect(top, kit.METAL5, *cap["island"])
    _square(top, kit.TOPVIA1, *cap["topvia"], TOPVIA_W // 2)
    via(top, kit.VIA4, *cap["via4"])
    _square(top, kit.METAL4, *cap["via4"], PAD4_HALF)

    # Via3 and Metal3 trunk of each plate up to the edge
    for _, x, y in cap["trunks"]:
        via(top, kit.VIA3, x, y)
        rect(top, kit.METAL3, x - TRACK_W // 2, y - PAD_HALF_H,
             x + TRACK_W // 2, edge)
    return top


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

def draw(layout, cell):
    """The bias cell as one top cell with pins on metal."""
    layout_plan = plan(cell)
    top = layout.create_cell(cell.name)

    # blocks
    for role, block in layout_plan.blocks.items():
        if role == "cap":
            sub = draw_cap(layout, cell, block.name)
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
        if net in LEFT_PORTS:
            pin(top, "Metal4", net, x1, y - half, x1 + PIN_L, y + half)
        elif net in layout_plan.right_ports:
            pin(top, "Metal4", net, x2 - PIN_L, y - half, x2, y + half)

    drawn = top.bbox()
    wanted = pya.Box(*layout_plan.outline)
    if drawn != wanted:
        raise DrawError(f"{cell.name}: drawn outline {drawn} differs from "
                        f"the planned {wanted}")
    return top
