# ---------------------------------------------------------------------------
# draw.py  draws every cell of the design into GDS
# ---------------------------------------------------------------------------
# Run as: klayout -zz -r scripts/draw.py -rd out=build/gds [-rd design_file=FILE]
#         klayout -zz -r scripts/draw.py -rd out=build/gds -rd sweep=FILE
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from llaweave import design, gm_cell, layout, switch_array  # noqa: E402
from llaweave import cascode_mirror, cb_cell, cg_pair, unit_array  # noqa: E402
from llaweave import bias_cell, cap_array, resistor_array  # noqa: E402
from llaweave.params import CapArray, CascodeMirror, CgPair  # noqa: E402
from llaweave.params import ResistorArray, UnitArray  # noqa: E402

# primitive of a sweep set -> its drawing
SWEEP_DRAWERS = {UnitArray:     unit_array.draw,
                 CgPair:        cg_pair.draw,
                 CascodeMirror: cascode_mirror.draw,
                 ResistorArray: resistor_array.draw,
                 CapArray:      cap_array.draw}


def _report(top, path):
    box = top.dbbox()
    print(f"{top.name}: {box.width():.3f} x {box.height():.3f} um, "
          f"{box.width() * box.height():.0f} um2 -> {path}")


def draw_design(out, design_file):
    cells = design.load(design_file)
    drawers = {"switch_array": switch_array.draw, "gm_cell": gm_cell.draw,
               "cb_cell": cb_cell.draw,
               "bias_cell": bias_cell.draw,
               "load_array": resistor_array.draw}
    drawers.update({key: cap_array.draw for key in design.CAP_CELLS})
    for key, p in cells.items():
        sheet = layout.new_layout()
        top = drawers[key](sheet, p)
        path = os.path.join(out, f"{top.name}.gds")
        sheet.write(path)
        _report(top, path)


def draw_sweep(out, sweep_file):
    """Every set of a sweep file as a top cell of one GDS."""
    sets = design.load_sweep(sweep_file)
    sheet = layout.new_layout()
    tops = [SWEEP_DRAWERS.get(type(p), switch_array.draw)(sheet, p)
            for p in sets]
    name = os.path.splitext(os.path.basename(sweep_file))[0]
    path = os.path.join(out, f"sweep_{name}.gds")
    sheet.write(path)
    for top in tops:
        _report(top, path)


def main():
    out = globals().get("out", "build/gds")
    os.makedirs(out, exist_ok=True)
    if "sweep" in globals():
        draw_sweep(out, globals()["sweep"])
    else:
        draw_design(out, globals().get("design_file", design.DESIGN_FILE))


try:
    main()
except Exception as error:  # klayout exits 0 on some errors, so leave here
    print(f"draw.py: {type(error).__name__}: {error}", file=sys.stderr)
    os._exit(1)
