# ---------------------------------------------------------------------------
# make_layout.py  small unit arrays and rings for the own checks
# ---------------------------------------------------------------------------
"""Writes test layouts for tests/test_checks.py; nothing here is a kit cell.

Each unit is an nMOS of one gate finger: a diffusion with its left and
right contacts labelled on Metal1, and the gate poly rising to a contacted
pad labelled with the gate net.
"""
import klayout.db as db

ACTIV, POLY, CONT, METAL1, PSD = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0)
TEXT1 = (8, 25)


def _box(cell, layout, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.Box(x1, y1, x2, y2))


def _label(cell, layout, net, x, y):
    _box(cell, layout, METAL1, x - 120, y - 120, x + 120, y + 120)
    _box(cell, layout, CONT, x - 80, y - 80, x + 80, y + 80)
    cell.shapes(layout.layer(*TEXT1)).insert(db.Text(net, db.Trans(x, y)))


def unit(cell, layout, gate, left, right, x, y, w=2000, l=130):
    """One finger with its lower-left diffusion corner at (x, y)."""
    _box(cell, layout, ACTIV, x, y, x + 500 + l + 500, y + w)
    _box(cell, layout, POLY, x + 500, y - 180, x + 500 + l, y + w + 600)
    _box(cell, layout, POLY, x + 500 + l // 2 - 170, y + w + 300,
         x + 500 + l // 2 + 170, y + w + 640)
    _label(cell, layout, left, x + 250, y + w // 2)
    _label(cell, layout, right, x + 500 + l + 250, y + w // 2)
    _label(cell, layout, gate, x + 500 + l // 2, y + w + 470)


def ring(cell, layout, box, width=300, gap=0):
    """A p-tap ring around box, with a gap of gap nm in its bottom side."""
    outer = box.enlarged(width, width)
    tap = db.Region(outer) - db.Region(box)
    if gap:
        middle = outer.center().x
        tap -= db.Region(db.Box(middle, outer.bottom, middle + gap,
                                box.bottom))
    cell.shapes(layout.layer(*ACTIV)).insert(tap)
    cell.shapes(layout.layer(*PSD)).insert(tap.sized(30))


def write(path, units, ring_box=None, gap=0, name="array"):
    """A GDS holding the units, and a ring around ring_box if given."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for u in units:
        unit(cell, layout, **u)
    if ring_box is not None:
        ring(cell, layout, ring_box, gap=gap)
    layout.write(str(path))
    return path


def row(gates, pairs, pitch=2000, y=0, mirrored=True, shift=None):
    """Units side by side; every other one mirrored when asked.

    gates and pairs name each unit's gate and its (source, drain); shift
    maps a unit's index to an extra x offset in nm.
    """
    shift = shift or {}
    units = []
    for k, (gate, (source, drain)) in enumerate(zip(gates, pairs)):
        left, right = (drain, source) if mirrored and k % 2 else (source,
                                                                    drain)
        units.append(dict(gate=gate, left=left, right=right,
                          x=k * pitch + shift.get(k, 0), y=y))
    return units
