# ---------------------------------------------------------------------------
# cap_array.py  KLayout drawing of the MIM capacitor array
# ---------------------------------------------------------------------------
"""Runs inside `klayout -zz -r`; every size is an integer in nm."""

import pya

from . import kit
from .cap_plan import (PAD_W, PIN_H, PLATE_OVER, TAB_W, TRACK_W, TV1_W,
                       TV2_W, choose, gap_centre, grow, track_y, trunk_x,
                       unit_x)
from .layout import DrawError, pin, rect

TOPVIA2 = (133, 0)


def _cmim(layout, w_nm, l_nm):
    """The kit's cmim PCell, checked against the plan's model of it."""
    cell = layout.create_cell("cmim", "SG13_dev", {
        "w": kit.pcell_size(w_nm),
        "l": kit.pcell_size(l_nm),
    })
    if cell is None or cell.is_empty():
        raise DrawError(f"cmim: the PCell drew nothing (w={w_nm} nm, "
                        f"l={l_nm} nm)")
    box = pya.Box(0, 0, w_nm, l_nm)
    mim = pya.Region(cell.begin_shapes_rec(layout.layer(*kit.MIM)))
    if mim.merged().bbox() != box:
        raise DrawError(f"cmim: MIM drawn at {mim.bbox()}, not 0, 0 to "
                        f"{w_nm}, {l_nm} nm as planned")
    plate = pya.Region(cell.begin_shapes_rec(layout.layer(*kit.METAL5)))
    if plate.merged().bbox() != box.enlarged(PLATE_OVER, PLATE_OVER):
        raise DrawError(f"cmim: Metal5 drawn at {plate.bbox()}, not "
                        f"{PLATE_OVER} nm around the MIM as planned")
    top = pya.Region(cell.begin_shapes_rec(layout.layer(*kit.TOPMETAL1)))
    drawn = box.enlarged(grow(w_nm), grow(l_nm))
    if not (top - pya.Region(drawn)).is_empty():
        raise DrawError(f"cmim: TopMetal1 drawn at {top.bbox()}, beyond "
                        f"the planned top plate {drawn}")
    return cell


def _square(cell, layer, x, y, side):
    rect(cell, layer, x - side // 2, y - side // 2, x + side // 2,
         y + side // 2)


def _lift(cell, x, y):
    """TopVia1, TopMetal1 pad and TopVia2 from Metal5 up to TopMetal2."""
    _square(cell, kit.TOPVIA1, x, y, TV1_W)
    _square(cell, kit.TOPMETAL1, x, y, PAD_W)
    _square(cell, TOPVIA2, x, y, TV2_W)


# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------

def draw(layout, p):
    """The capacitor array as one top cell with pins on Metal5."""
    chosen = choose(p)
    w, l = p.unit_w_nm, p.unit_l_nm
    unit = _cmim(layout, w, l)
    top = layout.create_cell(p.name)
    left, bottom, right, edge = chosen.outline
    reach = {}                       # track -> (least, greatest x)

    def reached(row, index, x):
        low, high = reach.get((row, index), (x, x))
        reach[(row, index)] = (min(low, x), max(high, x))

    # units: top plate to its track, bottom plate to a pad in the gap
    for (row, column), (plus, minus, _) in sorted(chosen.cells.items()):
        x0 = unit_x(chosen, column)
        y0 = row * chosen.pitch_y
        top.insert(pya.CellInstArray(unit.cell_index(), pya.Trans(x0, y0)))
        rect(top, kit.TOPMETAL1, x0 - grow(w), y0 - grow(l),
             x0 + w + grow(w), y0 + l + grow(l))

        order = chosen.tracks[row]
        x_top = x0 + (w // 10) * 5
        y_top = track_y(chosen, row, order.index(plus))
        _square(top, TOPVIA2, x_top, y_top, TV2_W)
        reached(row, order.index(plus), x_top)

        x_pad = gap_centre(p, chosen, column)
        y_pad = track_y(chosen, row, order.index(minus))
        half = TAB_W // 2
        plate_right = x0 + w + PLATE_OVER
        if y_pad - half >= y0 - PLATE_OVER:
            rect(top, kit.METAL5, plate_right - 100, y_pad - half,
                 x_pad + half, y_pad + half)
        else:
            rect(top, kit.METAL5, plate_right - 300, y_pad - half,
                 x_pad + half, y0 - PLATE_OVER + TAB_W)
        _lift(top, x_pad, y_pad)
        reached(row, order.index(minus), x_pad)

    # tracks right to their trunks, lifted there from the Metal5 trunk
    lowest = {}
    for (row, index), (low, _) in sorted(reach.items()):
        net = chosen.tracks[row][index]
        x = trunk_x(chosen, net)
        y = track_y(chosen, row, index)
        rect(top, kit.TOPMETAL2, low - PAD_W // 2, y - TRACK_W // 2,
             x + PAD_W // 2, y + TRACK_W // 2)
        _lift(top, x, y)
        lowest[net] = min(lowest.get(net, y), y)

    # trunks up to pins at the top edge
    for net in chosen.trunks:
        if net not in lowest:
            raise DrawError(f"{p.name}: net {net} has a trunk and no track")
        x = trunk_x(chosen, net)
        half = TAB_W // 2
        rect(top, kit.METAL5, x - half, lowest[net] - half, x + half, edge)
        pin(top, "Metal5", net, x - half, edge - PIN_H, x + half, edge)

    if top.bbox().left < left or top.bbox().bottom < bottom or \
            top.bbox().right > right:
        raise DrawError(f"{p.name}: drawn {top.bbox()} beyond the planned "
                        f"outline {chosen.outline}")
    return top
