# ---------------------------------------------------------------------------
# unit_array.py  KLayout drawing of the common-centroid unit array
# ---------------------------------------------------------------------------
"""Runs inside `klayout -zz -r`; every size is an integer in nm."""

import pya

from . import guard_ring, kit
from .grid import floor_grid
from .layout import DrawError, mos, pin, rect, via
from .switch_array import M1_BAR_Y1, _gate_strap, _place
from .switch_plan import pcell_strips
from .unit_plan import (PAD_HALF_H, PAD_HALF_W, PSD_ABOVE, PSD_BELOW,
                        PSD_SIDE, STUB_W, TIE_W, TRACK_END, TRACK_W,
                        column_pitch, edge_over, gate_nets, gate_y, grid,
                        group_nets,
                        inner_box, ring_net, row_pitch, tap_dy, track_nets,
                        track_y, trunk_nets, trunk_x)

TAP_END   = 300              # tap strip activ short of the ring
M1_BAR_Y0 = 185              # Metal1 gate bar bottom above the finger top
TIE_BELOW = 100              # dummy tie bar reaching down over the strips
PIN_H     = 400


def _unit(layout, p):
    """The checked unit PCell, compared with the plan's model of it."""
    device = mos(layout, p.device, p.fingers * p.unit_w_nm, p.unit_l_nm,
                 p.fingers)
    activ = device["activ"]
    strips = [x - activ.left for x in device["strips"]]
    width, model = pcell_strips(p.fingers, p.unit_l_nm)
    if (activ.width(), strips) != (width, model):
        raise DrawError(f"the {p.fingers}-finger PCell at l={p.unit_l_nm} "
                        f"nm drew strips {strips} in {activ.width()} nm, "
                        f"not {model} in {width} nm as planned")
    return device


def _pad(cell, x, y):
    """Metal1 pad and Via1 on a diffusion strip."""
    rect(cell, kit.METAL1, x - PAD_HALF_W, y - PAD_HALF_H, x + PAD_HALF_W,
         y + PAD_HALF_H)
    via(cell, kit.VIA1, x, y)


def _tie_dummy(cell, strips, cx, y0, height, tap_y):
    """Strips and gate bar of a dummy joined and taken up to the tap."""
    rect(cell, kit.METAL1, strips[0] - 80, y0 + height - TIE_BELOW,
         strips[-1] + 80, y0 + height + M1_BAR_Y1)
    rect(cell, kit.METAL1, cx - TIE_W // 2, y0 + height + M1_BAR_Y1 - 50,
         cx + TIE_W // 2, tap_y)


# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------

def draw(layout, p):
    """The unit array as one top cell with pins on metal."""
    chosen = grid(p)
    if chosen is None:
        raise DrawError(f"{p.name}: no common-centroid grid")
    rows, columns, slots = chosen
    height = p.unit_w_nm
    device = _unit(layout, p)
    pitch_x = column_pitch(p)
    pitch_y = row_pitch(p)
    nets = group_nets(p)
    gate_tracks = gate_nets(p)
    ring = ring_net(p)
    first = -p.dummies
    last = columns - 1 + p.dummies

    top = layout.create_cell(p.name)
    outer = guard_ring.draw(top, p.guard, pya.Box(*inner_box(p, rows,
                                                             columns)))
    x_left = outer.left + p.guard.width_nm
    x_right = outer.right - p.guard.width_nm
    y_top = outer.top - p.guard.width_nm
    ring_x = outer.right - floor_grid(p.guard.width_nm // 2, 5)
    edge = outer.top + edge_over(p.guard.kind)

    # units, fillers and dummies row by row
    for row in range(rows):
        y0 = row * pitch_y
        tap_y = min(y0 + height + tap_dy(p), y_top + kit.TAP_BAR_H // 2)
        for column in range(first, last + 1):
            cx = column * pitch_x
            strips, gates = _place(top, device, cx, y0)
            _gate_strap(top, gates, cx, y0 + height, stub=False)
            group = None
            if 0 <= column < columns:
                group = slots[(row, column)]
            if group is None:
                _tie_dummy(top, strips, cx, y0, height, tap_y)
                continue

            # sources on even strips, drains on odd ones
            _, _, gate, drain, source = nets[group]
            for k, x in enumerate(strips):
                net = drain if k % 2 else source
                _pad(top, x, y0 + track_y(p, net))

            # gate bar up to the group's gate track
            y_gate = y0 + gate_y(p, gate_tracks.index(gate))
            rect(top, kit.METAL1, cx - STUB_W // 2,
                 y0 + height + M1_BAR_Y0, cx + STUB_W // 2,
                 y_gate + PAD_HALF_H)
            via(top, kit.VIA1, cx, y_gate)

        # a pMOS row shares one pSD, so no gap between units breaks pSD.b
        if p.guard.kind == "ntap":
            place_left = first * pitch_x - _half(device)
            place_right = last * pitch_x - _half(device) + \
                device["activ"].width()
            rect(top, kit.PSD, place_left - PSD_SIDE, y0 - PSD_BELOW,
                 place_right + PSD_SIDE, y0 + height + PSD_ABOVE)

        # Metal2 tracks across the row: sources and drains, then gates
        track_left = x_left + TRACK_END
        track_right = x_right - TRACK_END
        for net in track_nets(p):
            y = y0 + track_y(p, net)
            right = track_right
            if net == ring:
                right = ring_x + PAD_HALF_H
                via(top, kit.VIA1, ring_x, y)
            rect(top, kit.METAL2, track_left, y - TRACK_W // 2, right,
                 y + TRACK_W // 2)
        for k in range(len(gate_tracks)):
            y = y0 + gate_y(p, k)
            rect(top, kit.METAL2, track_left, y - TRACK_W // 2, track_right,
                 y + TRACK_W // 2)

        # tap strip between rows; the ring's top side serves the last row
        if row < rows - 1:
            guard_ring.tap_bar(top, x_left + TAP_END, x_right - TAP_END,
                               tap_y, p.guard.contact_pitch_nm,
                               p.guard.kind)
            half = kit.TAP_BAR_H // 2
            rect(top, kit.METAL1, x_left, tap_y - half, x_right,
                 tap_y + half)
            if p.guard.kind == "ptap":
                rect(top, kit.PSD, x_left, tap_y - half - kit.PSD_ENC_ACTIV,
                     x_right, tap_y + half + kit.PSD_ENC_ACTIV)

    # Metal3 trunks from the lowest track to pins at the top edge
    groups_by_gate = {gate: k for k, gate in enumerate(gate_tracks)}
    for t, net in enumerate(trunk_nets(p)):
        x = trunk_x(p, x_left, t)
        if net in groups_by_gate:
            ys = [row * pitch_y + gate_y(p, groups_by_gate[net])
                  for row in range(rows)]
        else:
            ys = [row * pitch_y + track_y(p, net) for row in range(rows)]
        for y in ys:
            via(top, kit.VIA2, x, y)
        rect(top, kit.METAL3, x - TRACK_W // 2, ys[0] - PAD_HALF_H,
             x + TRACK_W // 2, edge)
        pin(top, "Metal3", net, x - TRACK_W // 2, edge - PIN_H,
            x + TRACK_W // 2, edge)

    # well or substrate pin on the ring
    pin(top, "Metal1", ring, outer.left, outer.bottom, outer.right,
        outer.bottom + p.guard.width_nm)
    return top


def _half(device):
    activ = device["activ"]
    return floor_grid(activ.width() // 2, 5)
