# ---------------------------------------------------------------------------
# lef.py  LEF abstracts of drawn cells
# ---------------------------------------------------------------------------
"""LEF 5.8 abstract of one drawn cell, read from its GDS with KLayout."""

from dataclasses import dataclass, field
from pathlib import Path
import re

import klayout.db as db

from . import kit

GROUND_NETS = {"VSS", "GND", "VGND"}
POWER_NETS  = {"VDD", "VCC", "VPWR"}
DIRECTIONS  = {"INPUT", "OUTPUT", "INOUT", "FEEDTHRU"}
LEF_NAME    = re.compile(r"[^\s;#\"]+")
RULE        = "# " + "-" * 75


class LefError(ValueError):
    """A cell whose abstract cannot be written."""


@dataclass
class Pin:
    """One labelled net: its pin shapes by LEF layer, in database units."""
    name: str
    direction: str
    use: str
    shapes: dict = field(default_factory=dict)


@dataclass
class Abstract:
    """A cell's outline, pins and obstructions, in database units."""
    name: str
    box: db.Box
    dbu: float
    pins: list
    obstructions: dict


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_layout(gds):
    """The layout of a GDS file, or LefError."""
    path = Path(gds)
    if not path.is_file():
        raise LefError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path}: cannot be read as GDS ({error})")
    return layout


def find_cell(layout, gds, cell):
    """A named cell of a read layout, or LefError."""
    top = layout.cell(cell)
    if top is None:
        raise LefError(f"{gds}: no cell {cell!r}")
    return top


def _texts(layout, top, number):
    """Texts on every datatype of one layer number, in the cell's top only."""
    found = []
    for index in layout.layer_indexes():
        if layout.get_info(index).layer != number:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            found.append(shape.text)
    return found


def _holds(region, point):
    """Whether a point lies inside or on the edge of a region's polygon."""
    probe = db.Region(db.Box(point, point).enlarged(1, 1))
    return any(piece.inside(point)
               for piece in region.interacting(probe).each())


def _um(value, dbu):
    text = f"{value * dbu:.6f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def _at(box, dbu):
    return (f"({_um(box.left, dbu)}, {_um(box.bottom, dbu)}; "
            f"{_um(box.right, dbu)}, {_um(box.top, dbu)}) um")


def _point(point, dbu):
    return f"({_um(point.x, dbu)}, {_um(point.y, dbu)}) um"


def _natural(name):
    return [int(part) if part.isdigit() else part
            for part in re.split(r"(\d+)", name)]


# ---------------------------------------------------------------------------
# Abstract
# ---------------------------------------------------------------------------

def abstract(layout, top, directions=None):
    """Pins from the labelled pin boxes and obstructions from all other
    metal of one cell, or LefError naming every problem found."""
    directions = dict(directions or {})
    box = top.bbox()
    if box.empty():
        raise LefError(f"cell {top.name} is empty")

    metal = {}
    pin_boxes = {}
    for name, (number, datatype) in kit.METALS.items():
        metal[name] = db.Region(
            top.begin_shapes_rec(layout.layer(number, datatype))).merged()
        pin_boxes[name] = db.Region(
            top.shapes(layout.layer(number, kit.PIN_DATATYPE))).merged()

    problems = []
    labels = {name: [] for name in kit.METALS}
    for name, (number, _) in kit.METALS.items():
        for text in _texts(layout, top, number):
            point = text.position()
            if not LEF_NAME.fullmatch(text.string):
                problems.append(f"the {name} label {text.string!r} is no "
                                f"LEF pin name")
                continue
            if not _holds(pin_boxes[name], point):
                under = [other for other in kit.METALS if other != name
                         and _holds(metal[other] + pin_boxes[other], point)]
                where = (f", it lies over {' and '.join(under)}" if under
                         else "")
                problems.append(f"the {name} label {text.string} at "
                                f"{_point(point, layout.dbu)} is on no "
                                f"{name} pin box{where}")
                continue
            labels[name].append((text.string, point))

    # each merged pin box carries exactly one net's labels
    pins = {}
    for name in kit.METALS:
        for piece in pin_boxes[name].each():
            inside = db.Region(piece)
            nets = sorted({net for net, point in labels[name]
                           if piece.inside(point)})
            where = _at(piece.bbox(), layout.dbu)
            if not nets:
                problems.append(f"the {name} pin box at {where} has no label")
                continue
            if len(nets) > 1:
                problems.append(f"the {name} pin box at {where} has the "
                                f"labels {' and '.join(nets)}")
                continue
            off = inside - metal[name]
            if not off.is_empty():
                under = [other for other in kit.METALS if other != name
                         and not metal[other].interacting(off).is_empty()]
                what = (f"over {' and '.join(under)} only" if under
                        else "over no metal")
                problems.append(f"the {name} pin box of {nets[0]} at {where} "
                                f"is not on {name} metal (part of it lies "
                                f"{what})")
                continue
            pin = pins.setdefault(nets[0], Pin(nets[0], "INOUT", _use(nets[0])))
            pin.shapes.setdefault(name, db.Region()).insert(piece)

    for net, direction in directions.items():
        if net not in pins:
            problems.append(f"a direction is given for {net}, which has no "
                            f"pin")
        elif direction not in DIRECTIONS:
            problems.append(f"{net} has the direction {direction!r}, not one "
                            f"of {', '.join(sorted(DIRECTIONS))}")
        else:
            pins[net].direction = direction
    if not pins and not problems:
        problems.append(f"cell {top.name} has no labelled pin box")
    if problems:
        raise LefError(f"{top.name}: " + "; ".join(problems))

    # The obstruction is the exact metal less the pin boxes, not a cover of
    # each layer. It holds every drawn wire and leaves each pin box open on
    # its own layer and from above wherever the cell draws no metal.
    obstructions = {}
    for name in kit.METALS:
        rest = metal[name] - pin_boxes[name]
        if not rest.is_empty():
            obstructions[name] = rest
    ordered = [pins[net] for net in sorted(pins, key=_natural)]
    return Abstract(top.name, box, layout.dbu, ordered, obstructions)


def _use(net):
    if net.upper() in GROUND_NETS:
        return "GROUND"
    if net.upper() in POWER_NETS:
        return "POWER"
    return "SIGNAL"


# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------

def _shapes(region, dbu, indent):
    """RECT or POLYGON lines of a region, bottom to top and left to right."""
    lines = []
    slabs = region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    pieces = sorted(slabs.each(), key=lambda piece: (
        piece.bbox().bottom, piece.bbox().left, piece.bbox().top,
        piece.bbox().right))
    for piece in pieces:
        if piece.is_box():
            b = piece.bbox()
            lines.append(f"{indent}RECT {_um(b.left, dbu)} {_um(b.bottom, dbu)} "
                         f"{_um(b.right, dbu)} {_um(b.top, dbu)} ;")
        else:
            points = " ".join(f"{_um(p.x, dbu)} {_um(p.y, dbu)}"
                              for p in piece.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def lef_text(cell, source, generator):
    """LEF 5.8 text of an abstract, with a header naming its generator."""
    dbu, box = cell.dbu, cell.box

    # Shapes keep their GDS coordinates and ORIGIN brings the outline's lower
    # left corner to 0 0, so the LEF and the GDS agree without a shift.
    lines = [RULE,
             f"# {cell.name}.lef  LEF abstract of {cell.name}",
             RULE,
             f"# Generated from {source} by {generator}.",
             "# Rebuild it rather than edit it.",
             "VERSION 5.8 ;",
             'BUSBITCHARS "[]" ;',
             'DIVIDERCHAR "/" ;',
             "",
             f"MACRO {cell.name}",
             "  CLASS BLOCK ;",
             f"  ORIGIN {_um(-box.left, dbu)} {_um(-box.bottom, dbu)} ;",
             f"  FOREIGN {cell.name} 0 0 ;",
             f"  SIZE {_um(box.width(), dbu)} BY {_um(box.height(), dbu)} ;"]
    for pin in cell.pins:
        lines += [f"  PIN {pin.name}",
                  f"    DIRECTION {pin.direction} ;",
                  f"    USE {pin.use} ;",
                  "    PORT"]
        for layer in kit.METALS:
            if layer in pin.shapes:
                lines.append(f"      LAYER {layer} ;")
                lines += _shapes(pin.shapes[layer], dbu, "        ")
        lines += ["    END", f"  END {pin.name}"]
    if cell.obstructions:
        lines.append("  OBS")
        for layer in kit.METALS:
            if layer in cell.obstructions:
                lines.append(f"    LAYER {layer} ;")
                lines += _shapes(cell.obstructions[layer], dbu, "      ")
        lines.append("  END")
    lines += [f"END {cell.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write_lefs(gds, cells, folder, generator, directions=None):
    """Writes folder/CELL.lef for each named cell of a GDS file, or for
    every top cell when no cell is named."""
    layout = read_layout(gds)
    if not cells:
        cells = sorted(top.name for top in layout.top_cells())
    abstracts = [abstract(layout, find_cell(layout, gds, cell), directions)
                 for cell in cells]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in abstracts:
        path = folder / f"{cell.name}.lef"
        path.write_text(lef_text(cell, Path(gds).name, generator))
        written.append(path)
    return written
