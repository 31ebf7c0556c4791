# ---------------------------------------------------------------------------
# layout.py  KLayout drawing of devices, rings and arrays
# ---------------------------------------------------------------------------
"""Runs inside `klayout -zz -r`; every size is an integer in nm."""

import pya

from . import kit
from .netlist import buffer_net, path_net, phase_net
from .params import DEVICES, ParamError


class DrawError(RuntimeError):
    """A PCell that drew nothing, or not what was asked for."""


# ---------------------------------------------------------------------------
# Shapes
# ---------------------------------------------------------------------------

def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def rect(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(pya.Box(min(x1, x2), min(y1, y2),
                                      max(x1, x2), max(y1, y2)))


def region(cell, layer):
    index = cell.layout().layer(*layer)
    return pya.Region(cell.begin_shapes_rec(index)).merged()


def via(cell, cut, x, y):
    half = kit.VIA_W // 2
    rect(cell, cut, x - half, y - half, x + half, y + half)


def pin(cell, metal_name, net, x1, y1, x2, y2):
    """Pin box and label on a metal's pin and text layers."""
    number = kit.METALS[metal_name][0]
    rect(cell, (number, kit.PIN_DATATYPE), x1, y1, x2, y2)
    index = cell.layout().layer(number, kit.TEXT_DATATYPE)
    cell.shapes(index).insert(pya.Text(net, pya.Trans((x1 + x2) // 2,
                                                      (y1 + y2) // 2)))


# ---------------------------------------------------------------------------
# Kit transistors
# ---------------------------------------------------------------------------

def mos(layout, model, w_nm, l_nm, ng):
    """One kit PCell transistor, checked after it is drawn."""
    if model not in DEVICES:
        raise ParamError("device", f"unknown {model!r}")
    pcell = "nmos" if model.endswith("nmos") else "pmos"
    cell = layout.create_cell(pcell, "SG13_dev", {
        "model": model,
        "w":     kit.pcell_size(w_nm),
        "l":     kit.pcell_size(l_nm),
        "ng":    str(ng),
    })
    return check_mos(cell, model, w_nm, l_nm, ng)


def check_mos(cell, model, w_nm, l_nm, ng):
    """Gates, contacts and drawn W and L of a PCell, or DrawError."""
    if cell is None or cell.is_empty() or cell.bbox().empty():
        raise DrawError(f"{model}: the PCell drew nothing "
                        f"(w={w_nm} nm, l={l_nm} nm, ng={ng})")
    limits = DEVICES[model]
    if l_nm < limits["l_min_nm"]:
        raise DrawError(f"l: {l_nm} nm is under the kit's "
                        f"{limits['l_min_nm']} nm")
    if w_nm % ng or w_nm // ng < limits["w_min_nm"]:
        raise DrawError(f"w: {w_nm} nm over {ng} fingers is no legal finger")

    activ = region(cell, kit.ACTIV)
    poly = region(cell, kit.GATPOLY)
    contacts = region(cell, kit.CONT)
    gates = sorted((activ & poly).each(), key=lambda p: p.bbox().left)
    if len(gates) != ng:
        raise DrawError(f"ng: {len(gates)} gates drawn, {ng} asked for")
    for gate in gates:
        box = gate.bbox()
        if box.width() != l_nm or box.height() != w_nm // ng:
            raise DrawError(f"w, l: gate drawn {box.height()} x "
                            f"{box.width()} nm, asked for "
                            f"{w_nm // ng} x {l_nm} nm")

    diffusions = sorted((activ - poly).each(), key=lambda p: p.bbox().left)
    if len(diffusions) != ng + 1:
        raise DrawError(f"ng: {len(diffusions)} diffusions for {ng} gates")
    metal = region(cell, kit.METAL1)
    strips = []
    for diffusion in diffusions:
        inside = contacts & pya.Region(diffusion)
        if inside.is_empty():
            raise DrawError(f"w: a diffusion of the {w_nm} nm device has "
                            f"no contact")
        strip = metal.interacting(inside)
        if strip.count() != 1:
            raise DrawError(f"w: a diffusion of the {w_nm} nm device has "
                            f"no Metal1 strip")
        strips.append(strip.bbox().center().x)
    return {
        "cell":    cell,
        "activ":   activ.bbox(),
        "strips":  strips,
        "fingers": [g.bbox().center().x for g in gates],
    }


def _snap(value, grid=10):
    return grid * round(value / grid)


# ---------------------------------------------------------------------------
# Guard ring
# ---------------------------------------------------------------------------

def guard_ring(cell, ring, inner):
    """Closed tap ring around the inner box; returns its outer box."""
    width = ring.width_nm
    inner = pya.Box(_snap(inner.left - 5), _snap(inner.bottom - 5),
                    _snap(inner.right + 5), _snap(inner.top + 5))
    outer = inner.enlarged(width, width)
    tap = pya.Region(outer) - pya.Region(inner)
    implant = (pya.Region(outer.enlarged(kit.PSD_ENC_ACTIV,
                                         kit.PSD_ENC_ACTIV))
               - pya.Region(inner.enlarged(-kit.PSD_ENC_ACTIV,
                                           -kit.PSD_ENC_ACTIV)))
    layout = cell.layout()
    cell.shapes(layout.layer(*kit.ACTIV)).insert(tap)
    cell.shapes(layout.layer(*kit.METAL1)).insert(tap)
    if ring.kind == "ptap":
        cell.shapes(layout.layer(*kit.PSD)).insert(implant)
    else:
        well = outer.enlarged(kit.NWELL_ENC_TAP, kit.NWELL_ENC_TAP)
        rect(cell, kit.NWELL, well.left, well.bottom, well.right, well.top)

    # contacts along the centre line, corners first
    half = kit.CONT_W // 2
    offset = width // 2
    left, right = outer.left + offset, outer.right - offset
    bottom, top = outer.bottom + offset, outer.top - offset
    points = set()
    for x1, y1, x2, y2 in ((left, bottom, right, bottom),
                           (left, top, right, top),
                           (left, bottom, left, top),
                           (right, bottom, right, top)):
        length = max(x2 - x1, y2 - y1)
        count = max(1, length // ring.contact_pitch_nm)
        for k in range(count + 1):
            points.add((x1 + (x2 - x1) * k // count,
                        y1 + (y2 - y1) * k // count))
    for x, y in sorted(points):
        x, y = _snap(x), _snap(y)
        rect(cell, kit.CONT, x - half, y - half, x + half, y + half)
    return outer


# ---------------------------------------------------------------------------
# Weighted switch array
# ---------------------------------------------------------------------------

COLUMN_PITCH  = 4400          # the widest 7-finger switch plus 0.53 um
ROW_PITCH     = 3800          # device, gate strap and eight phase tracks
TRACK_PITCH   = 420
TRACK_BASE    = 200           # first phase track above the row's activ
GATE_STACK_DX = -750          # gate via stack left of the column centre
BUS_DX        = 750           # buffer bus right of the column centre
BUS_W         = 300
BAR_H         = 300           # Metal2 source and drain straps
RING_GAP      = 800           # activ to guard ring


def _gate_strap(cell, fingers, top, l_nm):
    """Poly bar over the finger ends, contacted, with a Metal1 bar."""
    half_l = l_nm // 2
    cont_half = kit.CONT_W // 2
    poly_bottom = top + 80
    cont_y = top + 330
    rect(cell, kit.GATPOLY, fingers[0] - half_l - 100, poly_bottom,
         fingers[-1] + half_l + 100, poly_bottom + 405)
    for x in fingers:
        rect(cell, kit.CONT, x - cont_half, cont_y - cont_half,
             x + cont_half, cont_y + cont_half)
    rect(cell, kit.METAL1, fingers[0] - cont_half - 50, top + 185,
         fingers[-1] + cont_half + 50, top + 475)
    return cont_y


def _strip_pad(cell, x, y):
    """Metal1 pad and Via1 on a 0.16 um diffusion strip."""
    rect(cell, kit.METAL1, x - 105, y - 145, x + 105, y + 145)
    via(cell, kit.VIA1, x, y)


def _column_x(p, column):
    return column * COLUMN_PITCH


def draw_switch_array(layout, p):
    """The weighted switch array as one top cell with pins on metal."""
    if p.unit_w_nm < 1000:
        raise ParamError("SwitchArray.unit_w_nm",
                         f"{p.unit_w_nm} nm leaves no room for two strap "
                         f"rows (at least 1000 nm)")
    top = layout.create_cell(p.name)
    height = p.unit_w_nm
    y_source = height // 4
    y_drain = 3 * height // 4
    paths = p.paths
    first = -p.dummies
    last = p.phases - 1 + p.dummies
    x_left = _column_x(p, first) - COLUMN_PITCH // 2
    x_right = _column_x(p, last) + COLUMN_PITCH // 2

    # switches and dummies row by row
    for row, (i, weight) in enumerate(paths):
        y0 = row * ROW_PITCH
        ng = weight * p.fingers
        for column in range(first, last + 1):
            dummy = not 0 <= column < p.phases
            count = 2 if dummy else ng
            device = mos(layout, p.device, count * p.unit_w_nm,
                         p.unit_l_nm, count)
            activ = device["activ"]
            cx = _column_x(p, column)
            dx = cx - activ.center().x
            dy = y0 - activ.bottom
            top.insert(pya.CellInstArray(device["cell"].cell_index(),
                                         pya.Trans(dx, dy)))
            strips = [x + dx for x in device["strips"]]
            fingers = [x + dx for x in device["fingers"]]
            gate_y = _gate_strap(top, fingers, y0 + height, p.unit_l_nm)

            if dummy:
                _tie_dummy(top, strips, y0, height, column < 0,
                           x_left if column < 0 else x_right)
                continue

            # source strips to the path bar, drain strips to a local bar
            for k, x in enumerate(strips):
                _strip_pad(top, x, y0 + (y_source if k % 2 == 0
                                         else y_drain))
            drains = strips[1::2]
            rect(top, kit.METAL2, drains[0] - 150, y0 + y_drain - BAR_H // 2,
                 drains[-1] + 150, y0 + y_drain + BAR_H // 2)
            via(top, kit.VIA2, cx + BUS_DX, y0 + y_drain)

            # gate stack up to the phase track
            m = p.slot(i, column)
            track_y = y0 + TRACK_BASE + TRACK_PITCH * m
            xg = cx + GATE_STACK_DX
            via(top, kit.VIA1, xg, gate_y)
            rect(top, kit.METAL2, xg - 260, gate_y - 145, xg + 260,
                 gate_y + 145)
            via(top, kit.VIA2, xg, gate_y)
            low = min(gate_y, track_y) - 145
            high = max(gate_y, track_y) + 145
            if high - low < 750:
                high = low + 750
            rect(top, kit.METAL3, xg - 100, low, xg + 100, high)
            via(top, kit.VIA3, xg, track_y)

        # path bar along the whole row
        rect(top, kit.METAL2, x_left + 200, y0 + y_source - BAR_H // 2,
             x_right, y0 + y_source + BAR_H // 2)

        # phase tracks along the whole row
        for m in range(p.phases):
            track_y = y0 + TRACK_BASE + TRACK_PITCH * m
            rect(top, kit.METAL4, x_left + 200, track_y - 100,
                 x_right - 200, track_y + 100)

    # guard ring around everything drawn so far
    rows_top = (len(paths) - 1) * ROW_PITCH + height + 485
    inner = pya.Box(x_left, -180 - RING_GAP,
                    x_right, rows_top + RING_GAP)
    outer = guard_ring(top, p.guard, inner)

    # phase straps on Metal5 over the left dummies
    strap_x0 = _column_x(p, first) - (p.phases - 1) * TRACK_PITCH // 2
    for m in range(p.phases):
        x = strap_x0 + TRACK_PITCH * m
        for row in range(len(paths)):
            via(top, kit.VIA4, x, row * ROW_PITCH + TRACK_BASE
                + TRACK_PITCH * m)
        rect(top, kit.METAL5, x - 100, TRACK_BASE - 145, x + 100, outer.top)
        pin(top, "Metal5", phase_net(m), x - 100, outer.top - 400, x + 100,
            outer.top)

    # buffer buses on Metal3 up to the top edge
    for j in range(p.phases):
        x = _column_x(p, j) + BUS_DX
        rect(top, kit.METAL3, x - BUS_W // 2, y_drain - 150,
             x + BUS_W // 2, outer.top)
        pin(top, "Metal3", buffer_net(j), x - BUS_W // 2, outer.top - 400,
            x + BUS_W // 2, outer.top)

    # path pins at the right edge
    for row, (i, _) in enumerate(paths):
        y = row * ROW_PITCH + y_source
        rect(top, kit.METAL2, x_right - 200, y - BAR_H // 2, outer.right,
             y + BAR_H // 2)
        pin(top, "Metal2", path_net(i), outer.right - 400, y - BAR_H // 2,
            outer.right, y + BAR_H // 2)

    # ground pin on the ring
    pin(top, "Metal1", "VSS", outer.left, outer.bottom, outer.right,
        outer.bottom + p.guard.width_nm)
    return top


def _tie_dummy(cell, strips, y0, height, left_side, edge_x):
    """Every strip and the gate bar of a dummy tied to the ring."""
    rect(cell, kit.METAL1, strips[0] - 80, y0 + height, strips[-1] + 80,
         y0 + height + 475)
    outer_strip = strips[0] if left_side else strips[-1]
    y = y0 + height // 2
    rect(cell, kit.METAL1, edge_x, y - 150, outer_strip, y + 150)
