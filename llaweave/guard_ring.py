# ---------------------------------------------------------------------------
# guard_ring.py  closed substrate or well tap ring around a cell
# ---------------------------------------------------------------------------
"""Runs inside `klayout -zz -r`; every size is an integer in nm."""

import pya

from . import kit
from .grid import ceil_grid, contact_centres, floor_grid
from .layout import rect
from .params import ParamError


def draw(cell, ring, inner):
    """Closed tap ring around the inner box; returns its outer box.

    A p-tap ring carries pSD. An n-tap ring is Activ without pSD inside one
    NWell that covers the whole ring and what it encloses, as the kit's
    ntap1 PCell draws it (the deck takes Activ outside pSD as N+).
    """
    if ring.kind not in ("ptap", "ntap"):
        raise ParamError("GuardRing.kind", f"unknown {ring.kind!r}")
    width = ring.width_nm
    inner = pya.Box(floor_grid(inner.left), floor_grid(inner.bottom),
                    ceil_grid(inner.right), ceil_grid(inner.top))
    outer = inner.enlarged(width, width)
    tap = pya.Region(outer) - pya.Region(inner)
    layout = cell.layout()
    cell.shapes(layout.layer(*kit.ACTIV)).insert(tap)
    cell.shapes(layout.layer(*kit.METAL1)).insert(tap)
    if ring.kind == "ptap":
        implant = (pya.Region(outer.enlarged(kit.PSD_ENC_ACTIV,
                                             kit.PSD_ENC_ACTIV))
                   - pya.Region(inner.enlarged(-kit.PSD_ENC_ACTIV,
                                               -kit.PSD_ENC_ACTIV)))
        cell.shapes(layout.layer(*kit.PSD)).insert(implant)
    else:
        well = outer.enlarged(kit.NWELL_ENC_TAP, kit.NWELL_ENC_TAP)
        cell.shapes(layout.layer(*kit.NWELL)).insert(well)

    # contacts along the centre line, corners first
    offset = floor_grid(width // 2, 5)
    left, right = outer.left + offset, outer.right - offset
    bottom, top = outer.bottom + offset, outer.top - offset
    points = set()
    for x in contact_centres(left, right, ring.contact_pitch_nm):
        points.update({(x, bottom), (x, top)})
    for y in contact_centres(bottom, top, ring.contact_pitch_nm):
        points.update({(left, y), (right, y)})
    half = kit.CONT_W // 2
    for x, y in sorted(points):
        rect(cell, kit.CONT, x - half, y - half, x + half, y + half)
    return outer


def tap_bar(cell, x1, x2, y, pitch, kind="ptap"):
    """Contacted tap strip from x1 to x2, centred on y; both ends on grid.

    An n-tap strip gets no implant and relies on the ring's NWell.
    """
    half = kit.TAP_BAR_H // 2
    rect(cell, kit.ACTIV, x1, y - half, x2, y + half)
    rect(cell, kit.METAL1, x1, y - half, x2, y + half)
    if kind == "ptap":
        rect(cell, kit.PSD, x1 - kit.PSD_ENC_ACTIV,
             y - half - kit.PSD_ENC_ACTIV, x2 + kit.PSD_ENC_ACTIV,
             y + half + kit.PSD_ENC_ACTIV)
    end = kit.ACTIV_ENC_CONT + kit.CONT_W // 2
    contact = kit.CONT_W // 2
    for x in contact_centres(x1 + end, x2 - end, pitch):
        rect(cell, kit.CONT, x - contact, y - contact, x + contact,
             y + contact)
