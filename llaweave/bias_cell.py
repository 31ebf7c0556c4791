# ---------------------------------------------------------------------------
# bias_cell.py  KLayout drawing of the buffers' bias cell
# ---------------------------------------------------------------------------
"""Runs inside `klayout -zz -r`; every size is an integer in nm."""

import pya

from . import guard_ring, kit
from .bias_plan import PAD4_HALF, TOPVIA_W, cap_plan, plan
from .cap_array import cmim
from .gm_cell import draw_channel_cell
from .layout import rect, via
from .params import GuardRing
from .unit_plan import PAD_HALF_H, TRACK_W


# ---------------------------------------------------------------------------
# Decoupling capacitor
# ---------------------------------------------------------------------------

def _square(cell, layer, x, y, half):
    rect(cell, layer, x - half, y - half, x + half, y + half)


def draw_cap(layout, cell, name):
    """The VCG capacitor in a p-tap ring, with Metal3 trunks at the top."""
    cap = cap_plan(cell)
    w, l = cap["size"]
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(cmim(layout, w, l).cell_index(),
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
    return draw_channel_cell(layout, cell.name, plan(cell), {
        "cap": lambda name: draw_cap(layout, cell, name)})
