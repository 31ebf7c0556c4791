# ---------------------------------------------------------------------------
# layout.py  shared KLayout drawing helpers and kit transistors
# ---------------------------------------------------------------------------
"""Runs inside `klayout -zz -r`; every size is an integer in nm."""

import pya

from . import kit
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
        "poly":    poly.bbox(),
        "strips":  strips,
        "fingers": [g.bbox().center().x for g in gates],
        "gates":   [(g.bbox().left, g.bbox().right) for g in gates],
    }
