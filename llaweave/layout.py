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


def _floor(value, grid=10):
    return grid * (value // grid)


def _ceil(value, grid=10):
    return -grid * (-value // grid)


# ---------------------------------------------------------------------------
# Guard ring
# ---------------------------------------------------------------------------

def guard_ring(cell, ring, inner):
    """Closed tap ring around the inner box; returns its outer box."""
    if ring.kind != "ptap":
        raise ParamError("GuardRing.kind",
                         f"{ring.kind} rings are not drawn yet")
    width = ring.width_nm
    inner = pya.Box(_floor(inner.left), _floor(inner.bottom),
                    _ceil(inner.right), _ceil(inner.top))
    outer = inner.enlarged(width, width)
    tap = pya.Region(outer) - pya.Region(inner)
    implant = (pya.Region(outer.enlarged(kit.PSD_ENC_ACTIV,
                                         kit.PSD_ENC_ACTIV))
               - pya.Region(inner.enlarged(-kit.PSD_ENC_ACTIV,
                                           -kit.PSD_ENC_ACTIV)))
    layout = cell.layout()
    cell.shapes(layout.layer(*kit.ACTIV)).insert(tap)
    cell.shapes(layout.layer(*kit.METAL1)).insert(tap)
    cell.shapes(layout.layer(*kit.PSD)).insert(implant)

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

COLUMN_MIN    = 4400          # a 7-finger switch plus 0.53 um
COLUMN_GAP    = 530
FINGER_PITCH  = 510           # of the kit's PCell at 0.13 um
FINGERS_MIN   = 5             # room for the gate stack and the bus via
TRACK_PITCH   = 420           # Metal4 and Metal5 at minimum width and space
GATE_STACK_DX = -750          # gate via stack left of the column centre
BUS_DX        = 750           # buffer bus right of the column centre
BUS_W         = 300
BAR_H         = 300           # Metal2 source and drain straps
RING_GAP      = 800           # activ to guard ring
PAD_L         = 600           # Metal2 and Metal3 pads of a shield's stack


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


def _strip_pad(cell, x, y):
    """Metal1 pad and Via1 on a 0.16 um diffusion strip."""
    rect(cell, kit.METAL1, x - 105, y - 145, x + 105, y + 145)
    via(cell, kit.VIA1, x, y)


def _column_pitch(p):
    """Widest switch plus the gap, on a 20 nm grid."""
    widest = max(weight for _, weight in p.paths) * p.fingers
    pitch = max(COLUMN_MIN, widest * FINGER_PITCH + 300 + COLUMN_GAP)
    return -(-pitch // 20) * 20


def _row_pitch(p):
    """Room for a shield under, between and over the phase tracks."""
    pitch = 2 * TRACK_PITCH * p.phases
    while pitch < p.unit_w_nm + 1500:
        pitch += 2 * TRACK_PITCH
    return pitch


def _phase_y(m):
    return TRACK_PITCH + 2 * TRACK_PITCH * m


def draw_switch_array(layout, p):
    """The weighted switch array as one top cell with pins on metal."""
    if p.unit_w_nm < 1000:
        raise ParamError("SwitchArray.unit_w_nm",
                         f"{p.unit_w_nm} nm leaves no room for two strap "
                         f"rows (at least 1000 nm)")
    for i, weight in p.paths:
        if weight * p.fingers < FINGERS_MIN:
            raise ParamError(f"SwitchArray.weights[{i}]",
                             f"a switch of {weight * p.fingers} fingers "
                             f"leaves no room for its gate stack and bus "
                             f"(at least {FINGERS_MIN})")
    column_pitch = _column_pitch(p)
    top = layout.create_cell(p.name)
    height = p.unit_w_nm
    y_source = height // 4
    y_drain = 3 * height // 4
    paths = p.paths
    pitch = _row_pitch(p)
    first = -p.dummies
    last = p.phases - 1 + p.dummies
    x_left = first * column_pitch - column_pitch // 2
    x_right = last * column_pitch + column_pitch // 2
    gate_y = height + 330
    stub_low = min(_phase_y(0), gate_y) - 145
    stub_high = max(_phase_y(p.phases - 1), gate_y) + 145

    # switches and dummies row by row
    for row, (i, weight) in enumerate(paths):
        y0 = row * pitch
        ng = weight * p.fingers
        for column in range(first, last + 1):
            dummy = not 0 <= column < p.phases
            count = 2 if dummy else ng
            device = mos(layout, p.device, count * p.unit_w_nm,
                         p.unit_l_nm, count)
            activ = device["activ"]
            cx = column * column_pitch
            dx = cx - activ.center().x
            dy = y0 - activ.bottom
            top.insert(pya.CellInstArray(device["cell"].cell_index(),
                                         pya.Trans(dx, dy)))
            strips = [x + dx for x in device["strips"]]
            fingers = [x + dx for x in device["fingers"]]
            _gate_strap(top, fingers, y0 + height, p.unit_l_nm)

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

            # gate stack; every stub spans all tracks, so each phase sees
            # the same Metal3 whatever its track
            xg = cx + GATE_STACK_DX
            via(top, kit.VIA1, xg, y0 + gate_y)
            rect(top, kit.METAL2, xg - 260, y0 + gate_y - 145, xg + 260,
                 y0 + gate_y + 145)
            via(top, kit.VIA2, xg, y0 + gate_y)
            rect(top, kit.METAL3, xg - 100, y0 + stub_low, xg + 100,
                 y0 + stub_high)
            via(top, kit.VIA3, xg, y0 + _phase_y(p.slot(i, column)))

        # path bar along the row, clear of the shield stacks
        rect(top, kit.METAL2, x_left + 600, y0 + y_source - BAR_H // 2,
             x_right, y0 + y_source + BAR_H // 2)

    # guard ring around every device and strap
    rows_top = (len(paths) - 1) * pitch + height + 485
    shields_y = [k * 2 * TRACK_PITCH for k in range(len(paths) * pitch
                                                   // (2 * TRACK_PITCH) + 1)]
    inner = pya.Box(x_left, -180 - RING_GAP, x_right,
                    max(rows_top + RING_GAP, shields_y[-1] + 400))
    outer = guard_ring(top, p.guard, inner)
    ring_x = outer.left + p.guard.width_nm // 2

    # phase tracks with a grounded shield under, between and over them
    for y in shields_y:
        rect(top, kit.METAL4, ring_x - 145, y - 100, x_right - 200, y + 100)
        _shield_stack(top, ring_x, y)
    for row in range(len(paths)):
        for m in range(p.phases):
            y = row * pitch + _phase_y(m)
            rect(top, kit.METAL4, x_left + 200, y - 100, x_right - 200,
                 y + 100)

    # phase straps on Metal5 between grounded straps, over the left columns
    straps_x = [x_left + 400 + TRACK_PITCH * k
                for k in range(2 * p.phases + 1)]
    bottom = shields_y[0] - 145
    for k, x in enumerate(straps_x):
        rect(top, kit.METAL5, x - 100, bottom, x + 100, outer.top)
        if k % 2 == 0:
            for y in shields_y:
                via(top, kit.VIA4, x, y)
            continue
        m = k // 2
        for row in range(len(paths)):
            via(top, kit.VIA4, x, row * pitch + _phase_y(m))
        pin(top, "Metal5", phase_net(m), x - 100, outer.top - 400, x + 100,
            outer.top)

    # buffer buses on Metal3 up to the top edge
    for j in range(p.phases):
        x = j * column_pitch + BUS_DX
        rect(top, kit.METAL3, x - BUS_W // 2, y_drain - 150,
             x + BUS_W // 2, outer.top)
        pin(top, "Metal3", buffer_net(j), x - BUS_W // 2, outer.top - 400,
            x + BUS_W // 2, outer.top)

    # path pins at the right edge
    for row, (i, _) in enumerate(paths):
        y = row * pitch + y_source
        rect(top, kit.METAL2, x_right - 200, y - BAR_H // 2, outer.right,
             y + BAR_H // 2)
        pin(top, "Metal2", path_net(i), outer.right - 400, y - BAR_H // 2,
            outer.right, y + BAR_H // 2)

    # ground pin on the ring
    pin(top, "Metal1", "VSS", outer.left, outer.bottom, outer.right,
        outer.bottom + p.guard.width_nm)
    return top


def _shield_stack(cell, x, y):
    """Via stack from a Metal4 shield down to the ring's Metal1."""
    for cut in (kit.VIA3, kit.VIA2, kit.VIA1):
        via(cell, cut, x, y)
    for metal in (kit.METAL3, kit.METAL2):
        rect(cell, metal, x - PAD_L // 2, y - 145, x + PAD_L // 2, y + 145)


def _tie_dummy(cell, strips, y0, height, left_side, edge_x):
    """Every strip and the gate bar of a dummy tied to the ring."""
    rect(cell, kit.METAL1, strips[0] - 80, y0 + height, strips[-1] + 80,
         y0 + height + 475)
    outer_strip = strips[0] if left_side else strips[-1]
    y = y0 + height // 2
    rect(cell, kit.METAL1, edge_x, y - 150, outer_strip, y + 150)
