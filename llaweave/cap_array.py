# ---------------------------------------------------------------------------
# cap_array.py  KLayout drawing of the MIM capacitor array
# ---------------------------------------------------------------------------
"""Runs inside `klayout -zz -r`; every size is an integer in nm."""

import pya

from . import kit
from .cap_plan import (PAD_W, PIN_H, PLATE_OVER, TAB_W, TRACK_W, TV1_W,
                       TV2_W, choose, gap_centre, grow, track_y, trunk_x,
                       unit_x)
from .cap_rows import (M5_STUB_W, REACH, TAB_H, TAB_START, TM1_W, TM2_W,
                       UNIT_SPACE, VIA_START, choose_rows, group_width, middle,
                       row_of, strap_span, unit_centres)
from .layout import DrawError, pin, rect

TOPVIA2 = (133, 0)


def cmim(layout, w_nm, l_nm):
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
    if p.placement == "rows":
        return draw_rows(layout, p)
    chosen = choose(p)
    w, l = p.unit_w_nm, p.unit_l_nm
    unit = cmim(layout, w, l)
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


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

def _bridge(cell, p, chosen, left, right, y0):
    """Join opposite halves: each group's top plate to the other's Metal5."""
    l_grow = grow(p.unit_l_nm)
    xa = chosen.x[left] + group_width(p, p.capacitors[left][1])
    xb = chosen.x[right]
    low = y0 - l_grow
    high = y0 + p.unit_l_nm + l_grow
    bands = ((low, low + TM1_W, +1), (high - TM1_W, high, -1))
    for (y1, y2, sense) in bands:
        centre = (y1 + y2) // 2
        if sense > 0:
            # left top plate over a tab of the right bottom plate
            rect(cell, kit.TOPMETAL1, xa, y1, xa + REACH, y2)
            rect(cell, kit.METAL5, xa + TAB_START, centre - TAB_H // 2,
                 xb, centre + TAB_H // 2)
            via = xa + VIA_START
        else:
            rect(cell, kit.TOPMETAL1, xb - REACH, y1, xb, y2)
            rect(cell, kit.METAL5, xa, centre - TAB_H // 2,
                 xb - TAB_START, centre + TAB_H // 2)
            via = xb - VIA_START - TV1_W
        rect(cell, kit.TOPVIA1, via, centre - TV1_W // 2, via + TV1_W,
             centre + TV1_W // 2)


def draw_rows(layout, p):
    """Groups of units in rows, each on one Metal5 sheet and one strap."""
    chosen = choose_rows(p)
    w, l = p.unit_w_nm, p.unit_l_nm
    unit = cmim(layout, w, l)
    top = layout.create_cell(p.name)
    left, bottom, right, edge = chosen.outline
    upper_row = len(chosen.rows) - 1

    for k, (_, units, plus, minus) in enumerate(p.capacitors):
        r = row_of(chosen, k)
        y0 = chosen.y[r]
        x0 = chosen.x[k]
        x1 = x0 + group_width(p, units)
        for u in range(units):
            top.insert(pya.CellInstArray(
                unit.cell_index(),
                pya.Trans(x0 + u * (w + UNIT_SPACE), y0)))

        # one Metal5 sheet, one TopMetal1 sheet, one TopMetal2 strap
        rect(top, kit.METAL5, x0 - PLATE_OVER, y0 - PLATE_OVER,
             x1 + PLATE_OVER, y0 + l + PLATE_OVER)
        rect(top, kit.TOPMETAL1, x0 - grow(w), y0 - grow(l), x1 + grow(w),
             y0 + l + grow(l))
        s1, s2 = strap_span(p, chosen, k)
        strap_y = y0 + middle(p)
        rect(top, kit.TOPMETAL2, s1, strap_y - TM2_W // 2, s2,
             strap_y + TM2_W // 2)
        for x, y in unit_centres(p, chosen, k):
            _square(top, TOPVIA2, x, y, TV2_W)

        # pin stubs to the outer edge of the row
        if r == upper_row and upper_row > 0:
            sheet_edge, outer = y0 + l + PLATE_OVER, edge
        else:
            sheet_edge, outer = y0 - PLATE_OVER, bottom
        if chosen.pins[plus] == (k, "top"):
            y1, y2 = sorted((strap_y, outer))
            rect(top, kit.TOPMETAL2, s1, y1, s1 + TM2_W, y2)
            p1, p2 = sorted((outer, outer + (PIN_H if outer == bottom
                                             else -PIN_H)))
            pin(top, "TopMetal2", plus, s1, p1, s1 + TM2_W, p2)
        if chosen.pins[minus] == (k, "bottom"):
            x2 = x1 + PLATE_OVER
            y1, y2 = sorted((sheet_edge, outer))
            rect(top, kit.METAL5, x2 - M5_STUB_W, y1, x2, y2)
            p1, p2 = sorted((outer, outer + (PIN_H if outer == bottom
                                             else -PIN_H)))
            pin(top, "Metal5", minus, x2 - M5_STUB_W, p1, x2, p2)

    for a, b in chosen.joined:
        _bridge(top, p, chosen, a, b, chosen.y[row_of(chosen, a)])

    box = top.bbox()
    if (box.left, box.bottom, box.right, box.top) != chosen.outline:
        raise DrawError(f"{p.name}: drawn {box} is not the planned outline "
                        f"{chosen.outline}")
    return top
