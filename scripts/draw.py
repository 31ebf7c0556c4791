# ---------------------------------------------------------------------------
# draw.py  draws every cell of the design into GDS
# ---------------------------------------------------------------------------
# Run as: klayout -zz -r scripts/draw.py -rd out=build/gds [-rd design_file=FILE]
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from llaweave import design, layout  # noqa: E402


def main():
    out = globals().get("out", "build/gds")
    design_file = globals().get("design_file", design.DESIGN_FILE)
    cells = design.load(design_file)
    os.makedirs(out, exist_ok=True)

    sheet = layout.new_layout()
    top = layout.draw_switch_array(sheet, cells["switch_array"])
    path = os.path.join(out, f"{top.name}.gds")
    sheet.write(path)
    box = top.dbbox()
    print(f"{top.name}: {box.width():.3f} x {box.height():.3f} um, "
          f"{box.width() * box.height():.0f} um2 -> {path}")


try:
    main()
except Exception as error:  # klayout exits 0 on some errors, so leave here
    print(f"draw.py: {type(error).__name__}: {error}", file=sys.stderr)
    os._exit(1)
