# ---------------------------------------------------------------------------
# cap_figure.py  renders a drawn capacitor array to PNG
# ---------------------------------------------------------------------------
# Run as: klayout -zz -r scripts/cap_figure.py -rd gds=FILE -rd cell=NAME
#             -rd out=FILE.png [-rd width=PIXELS]
import os
import sys

import pya

# layer, datatype -> fill colour, drawn from the bottom up
LAYERS = [((67, 0),  0x3060c0, "Metal5"),
          ((36, 0),  0xc0a040, "MIM"),
          ((126, 0), 0x40a060, "TopMetal1"),
          ((125, 0), 0x000000, "TopVia1"),
          ((133, 0), 0x800000, "TopVia2"),
          ((134, 0), 0xd04040, "TopMetal2")]


def main():
    width = int(globals().get("width", "1200"))
    view = pya.LayoutView()
    view.load_layout(gds, 0)  # noqa: F821  (set by -rd)
    top = view.cellview(0).layout().cell(cell)  # noqa: F821
    view.select_cell(top.cell_index(), 0)
    view.clear_layers()
    for (number, datatype), colour, name in LAYERS:
        props = pya.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if name in ("TopVia1", "TopVia2") else 5
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = top.dbbox()
    height = int(width * box.height() / box.width())
    view.zoom_box(box.enlarged(box.width() / 50, box.width() / 50))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(out, width, height)  # noqa: F821
    print(f"{cell}: {out}")  # noqa: F821


try:
    main()
except Exception as error:  # klayout exits 0 on some errors, so leave here
    print(f"cap_figure.py: {type(error).__name__}: {error}", file=sys.stderr)
    os._exit(1)
