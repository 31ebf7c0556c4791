# ---------------------------------------------------------------------------
# switch_array.py  KLayout drawing of the weighted switch array
# ---------------------------------------------------------------------------
"""Runs inside `klayout -zz -r`; every size is an integer in nm."""

import pya

from . import guard_ring, kit
from .grid import floor_grid
from .layout import DrawError, mos, pin, rect, via
from .netlist import buffer_net, path_net, phase_net
from .switch_plan import (BAR_GROWTH, BAR_H, DUMMY_FINGERS, GATE_PAD_L,
                          POLY_BAR_TOP, SHIELD_W, STRAP_MARGIN, STRAP_W,
                          STUB_DX, STUB_W, VIA_ENC_M1, VIA_HALF,
                          VIA_SPACE, WIDE_SPACE,
                          bus_cuts, bus_edges, centre_offset, column,
                          column_pitch, drain_bar,
                          inner_box,
                          pcell_strips, phase_y, row_order, row_pitch,
                          shields_y, strap_offset, strap_rows, strap_vias)

# ---------------------------------------------------------------------------
# Gate strap and tap strip, above the finger top
# ---------------------------------------------------------------------------

POLY_BAR_Y0  = 80
GATE_CONT_Y  = 330
M1_BAR_Y0    = 185
M1_BAR_Y1    = 475
GATE_BAR_MIN = 320           # Metal1 gate bar, wide enough for M1.d
TAP_Y        = 850           # tap strip centre, 225 nm over the gate bars (M1.e)
TAP_END      = 300           # tap strip activ short of the ring
STACK_H      = 600           # Metal2 and Metal3 pads of a shield's stack
STACK_W      = 290
CUT_PITCH    = 2 * VIA_HALF + VIA_SPACE


def _device(layout, p, ng, dummy):
    """A checked PCell, its extents, and its strips from its left edge."""
    device = mos(layout, p.device, ng * p.unit_w_nm, p.unit_l_nm, ng)
    activ = device["activ"]
    strips = [x - activ.left for x in device["strips"]]
    width, model = pcell_strips(ng, p.unit_l_nm)
    if (activ.width(), strips) != (width, model):
        raise DrawError(f"the {ng}-finger PCell at l={p.unit_l_nm} nm "
                        f"drew strips {strips} in {activ.width()} nm, "
                        f"not {model} in {width} nm as planned")
    return device, column(activ.width(), strips, dummy)


def _gate_strap(cell, gates, centre, top, stub=True):
    """Poly bar over the finger ends, contacted, with a Metal1 bar.

    The Metal1 bar reaches the gate stub left of the column centre.
    """
    rect(cell, kit.GATPOLY, gates[0][0] - 100, top + POLY_BAR_Y0,
         gates[-1][1] + 100, top + POLY_BAR_TOP)

    # contacts on the 5 nm grid, a half step off centre on odd lengths
    cont_half = kit.CONT_W // 2
    contacts = [floor_grid((left + right) // 2, 5) for left, right in gates]
    for x in contacts:
        rect(cell, kit.CONT, x - cont_half, top + GATE_CONT_Y - cont_half,
             x + cont_half, top + GATE_CONT_Y + cont_half)
    left = min(contacts[0] - cont_half - 50, centre - GATE_BAR_MIN // 2)
    if stub:
        left = min(left, centre + STUB_DX - VIA_HALF - VIA_ENC_M1)
    right = max(contacts[-1] + cont_half + 50, centre + GATE_BAR_MIN // 2)
    rect(cell, kit.METAL1, left, top + M1_BAR_Y0, right, top + M1_BAR_Y1)


def _strip_pad(cell, x, y):
    """Metal1 pad and Via1 on a 0.16 um diffusion strip."""
    rect(cell, kit.METAL1, x - 105, y - 145, x + 105, y + 145)
    via(cell, kit.VIA1, x, y)


def _shield_stack(cell, x, y):
    """Via stack from a Metal4 shield down to the ring's Metal1."""
    for cut in (kit.VIA3, kit.VIA2, kit.VIA1):
        via(cell, cut, x, y)
    for metal in (kit.METAL3, kit.METAL2):
        rect(cell, metal, x - STACK_W // 2, y - STACK_H // 2,
             x + STACK_W // 2, y + STACK_H // 2)


def _tie_dummy(cell, strips, y0, height, left_side, edge_x):
    """Every strip and the gate bar of a dummy tied to the ring."""
    rect(cell, kit.METAL1, strips[0] - 80, y0 + height, strips[-1] + 80,
         y0 + height + M1_BAR_Y1)
    outer_strip = strips[0] if left_side else strips[-1]
    y = y0 + floor_grid(height // 2, 5)
    rect(cell, kit.METAL1, edge_x, y - 150, outer_strip, y + 150)


def _place(top, device, cx, y0):
    """Instance of a PCell with its activ centred on cx."""
    activ = device["activ"]
    dx = cx - activ.left - centre_offset(activ.width())
    dy = y0 - activ.bottom
    top.insert(pya.CellInstArray(device["cell"].cell_index(),
                                 pya.Trans(dx, dy)))
    return ([x + dx for x in device["strips"]],
            [(left + dx, right + dx) for left, right in device["gates"]])


# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------

def draw(layout, p):
    """The weighted switch array as one top cell with pins on metal."""
    paths = row_order(p)
    height = p.unit_w_nm
    dummy, dummy_kind = _device(layout, p, DUMMY_FINGERS, True)
    devices, kinds = [], []
    for _, weight in paths:
        device, kind = _device(layout, p, weight * p.fingers, False)
        devices.append(device)
        kinds.append(kind)
    pitch_x = column_pitch(kinds, dummy_kind, p.dummies)
    pitch_y = row_pitch(p)
    y_source, y_drain = strap_rows(height)
    bus_left, bus_right = bus_edges(pitch_x)
    cuts = bus_cuts(pitch_x)

    # path bar grown downward, clear of the gate pad of the row below
    pad_top = height + GATE_CONT_Y + CUT_PITCH + 145
    room = pitch_y - pad_top + y_source - BAR_H // 2 - kit.MX_SPACE
    growth = floor_grid(min(BAR_GROWTH, room), 10)
    bar_top = min(y_source + BAR_H // 2, y_drain - BAR_H // 2 - WIDE_SPACE)
    gate_y = height + GATE_CONT_Y
    stub_low = min(phase_y(0), gate_y) - 145
    stub_high = max(phase_y(p.phases - 1), gate_y + CUT_PITCH) + 145
    shields = shields_y(p, pitch_y)
    first = -p.dummies
    last = p.phases - 1 + p.dummies

    top = layout.create_cell(p.name)
    outer = guard_ring.draw(top, p.guard,
                            pya.Box(*inner_box(p, kinds, dummy_kind, pitch_x,
                                               pitch_y)))
    x_left = outer.left + p.guard.width_nm
    x_right = outer.right - p.guard.width_nm
    ring_x = outer.left + floor_grid(p.guard.width_nm // 2, 5)

    # switches and dummies row by row
    for row, (i, _) in enumerate(paths):
        y0 = row * pitch_y
        path_start = None
        for column_index in range(first, last + 1):
            is_dummy = not 0 <= column_index < p.phases
            cx = column_index * pitch_x
            strips, gates = _place(top, dummy if is_dummy else devices[row],
                                     cx, y0)
            _gate_strap(top, gates, cx, y0 + height, not is_dummy)

            if is_dummy:
                _tie_dummy(top, strips, y0, height, column_index < 0,
                           x_left if column_index < 0 else x_right)
                continue

            # source strips to the path bar, drain strips to a local bar
            for k, x in enumerate(strips):
                _strip_pad(top, x, y0 + (y_source if k % 2 == 0
                                         else y_drain))
            if path_start is None:
                path_start = strips[0] - BAR_H // 2
            bar_left, bar_right = drain_bar(strips[1::2], cx, cuts)
            rect(top, kit.METAL2, bar_left, y0 + y_drain - BAR_H // 2,
                 bar_right, y0 + y_drain + BAR_H // 2)
            for x in cuts:
                via(top, kit.VIA2, cx + x, y0 + y_drain)

            # gate stack 1.5 um from the bus, to keep the LO off it; every
            # stub spans all tracks, so each phase sees the same Metal3
            xg = cx + STUB_DX
            y_gate = y0 + gate_y
            y_track = y0 + phase_y(p.slot(i, column_index))

            # two cuts per level
            for x in (xg, xg + CUT_PITCH):
                via(top, kit.VIA1, x, y_gate)
            rect(top, kit.METAL2, xg - GATE_PAD_L // 2, y_gate - 145,
                 xg + CUT_PITCH + VIA_HALF + 50,
                 y_gate + CUT_PITCH + 145)
            for y in (y_gate, y_gate + CUT_PITCH):
                via(top, kit.VIA2, xg, y)
            rect(top, kit.METAL3, xg - STUB_W // 2, y0 + stub_low,
                 xg + STUB_W // 2, y0 + stub_high)
            rect(top, kit.METAL3, xg - STUB_W // 2, y_track - 100,
                 xg + CUT_PITCH + VIA_HALF + 50, y_track + 100)
            for x in (xg, xg + CUT_PITCH):
                via(top, kit.VIA3, x, y_track)

        # path bar along the row, and a tap strip above the gate straps
        rect(top, kit.METAL2, path_start,
             y0 + y_source - BAR_H // 2 - growth, x_right, y0 + bar_top)
        tap_y = y0 + height + TAP_Y
        guard_ring.tap_bar(top, x_left + TAP_END, x_right - TAP_END, tap_y,
                           p.guard.contact_pitch_nm)
        half = kit.TAP_BAR_H // 2
        rect(top, kit.METAL1, x_left, tap_y - half, x_right, tap_y + half)
        rect(top, kit.PSD, x_left, tap_y - half - kit.PSD_ENC_ACTIV,
             x_right, tap_y + half + kit.PSD_ENC_ACTIV)

    # phase tracks with a grounded shield under, between and over them
    for y in shields:
        rect(top, kit.METAL4, ring_x - 145, y - 100, x_right - 200, y + 100)
        _shield_stack(top, ring_x, y)
    for row in range(len(paths)):
        for m in range(p.phases):
            y = row * pitch_y + phase_y(m)
            rect(top, kit.METAL4, x_left + 200, y - 100, x_right - 200,
                 y + 100)

    # wide phase straps on Metal5 between grounded straps, over the left
    # columns; a strap feeds every row, so its resistance skews the rows
    straps_x = [x_left + STRAP_MARGIN + strap_offset(k)
                for k in range(2 * p.phases + 1)]
    bottom = shields[0] - 145
    for k, x in enumerate(straps_x):
        if k % 2 == 0:
            rect(top, kit.METAL5, x - SHIELD_W // 2, bottom,
                 x + SHIELD_W // 2, outer.top)
            for y in shields:
                via(top, kit.VIA4, x, y)
            continue
        rect(top, kit.METAL5, x - STRAP_W // 2, bottom, x + STRAP_W // 2,
             outer.top)
        m = k // 2
        for row in range(len(paths)):
            for dx in strap_vias():
                via(top, kit.VIA4, x + dx, row * pitch_y + phase_y(m))
        pin(top, "Metal5", phase_net(m), x - STRAP_W // 2, outer.top - 400,
            x + STRAP_W // 2, outer.top)

    # buffer buses on Metal3 up to the top edge
    for j in range(p.phases):
        left, right = j * pitch_x + bus_left, j * pitch_x + bus_right
        rect(top, kit.METAL3, left, y_drain - 150, right, outer.top)
        pin(top, "Metal3", buffer_net(j), left, outer.top - 400, right,
            outer.top)

    # path pins at the right edge
    for row, (i, _) in enumerate(paths):
        y = row * pitch_y + y_source
        rect(top, kit.METAL2, x_right - 200, y - BAR_H // 2, outer.right,
             y + BAR_H // 2)
        pin(top, "Metal2", path_net(i), outer.right - 400, y - BAR_H // 2,
            outer.right, y + BAR_H // 2)

    # ground pin on the ring
    pin(top, "Metal1", "VSS", outer.left, outer.bottom, outer.right,
        outer.bottom + p.guard.width_nm)
    return top
