#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# stack_trial.py  one cell drawn over another for a floorplan trial
# ---------------------------------------------------------------------------
# Run as: python3 scripts/stack_trial.py --base hrm8_gm --over hrm8_cin
#             [--gds-dir build/gds] [--out build/stack]
# then:   signoff run build/stack/stack.toml --only drc,lvs,pex
# The upper cell is centred on the lower one and the stack flattened into
# one top cell, the upper cell's pin labels prefixed with O_ so that the two
# cells keep apart nets of the same name. The schematic holds both cells'
# subcircuits as committed under spice/.
import argparse
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from llaweave import kit  # noqa: E402
from llaweave.xschem import NetlistError, read_subckt  # noqa: E402

PREFIX = "O_"
RULE   = "* " + "-" * 75


class StackError(RuntimeError):
    """A cell or view that the trial cannot read."""


def read_cell(layout, path, name):
    if not path.is_file():
        raise StackError(f"no GDS {path}; run make first")
    source = db.Layout()
    source.read(str(path))
    cell = source.cell(name)
    if cell is None:
        raise StackError(f"{path} holds no cell {name}")
    target = layout.create_cell(name)
    target.copy_tree(cell)
    return target


def prefix_labels(layout, cell):
    """Upper cell's labels get the prefix, so its nets stay its own."""
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != kit.TEXT_DATATYPE:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            text.string = PREFIX + text.string
            shape.text = text


def stack(base_gds, over_gds, base, over, top_name):
    layout = db.Layout()
    layout.dbu = 0.001
    lower = read_cell(layout, base_gds, base)
    upper = read_cell(layout, over_gds, over)
    upper.flatten(-1, True)
    prefix_labels(layout, upper)
    lower_box, upper_box = lower.bbox(), upper.bbox()
    shift = db.Vector(lower_box.center().x - upper_box.center().x,
                      lower_box.center().y - upper_box.center().y)
    top = layout.create_cell(top_name)
    top.insert(db.CellInstArray(lower.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(upper.cell_index(), db.Trans(shift)))
    top.flatten(-1, True)
    return layout, top


def schematic(base, over, top_name, spice_dir):
    texts, ports = [], {}
    for name in (base, over):
        path = spice_dir / f"{name}.spice"
        try:
            found = read_subckt(path, name)
        except NetlistError as error:
            raise StackError(str(error))
        ports[name] = found.ports
        texts.append(path.read_text())
    upper = [PREFIX + p for p in ports[over]]
    lines = [RULE, f"* {top_name}.spice  written by scripts/stack_trial.py",
             RULE, *texts,
             f".subckt {top_name} {' '.join(ports[base])} {' '.join(upper)}",
             f"xbase {' '.join(ports[base])} {base}",
             f"xover {' '.join(upper)} {over}",
             f".ends {top_name}"]
    return "\n".join(lines) + "\n"


def config(top_name, gds, spice):
    return "\n".join([
        f'include = "signoff/hrm8.limits.toml"',
        f'name    = "{top_name}"',
        "",
        "[[cell]]",
        f'name       = "{top_name}"',
        f'layout     = "{gds}"',
        f'schematic  = "{spice}"',
        'parasitics = "c"',
        'extracted  = ""',
        ""])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--base", required=True)
    parser.add_argument("--over", required=True)
    parser.add_argument("--gds-dir", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--out", default=str(ROOT / "build" / "stack"))
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    top_name = f"stack_{arguments.base}_{arguments.over}"
    gds_dir = Path(arguments.gds_dir)
    try:
        layout, top = stack(gds_dir / f"{arguments.base}.gds",
                            gds_dir / f"{arguments.over}.gds",
                            arguments.base, arguments.over, top_name)
        text = schematic(arguments.base, arguments.over, top_name,
                         ROOT / "spice")
    except StackError as error:
        print(f"stack_trial.py: {error}", file=sys.stderr)
        return 1
    gds = out / f"{top_name}.gds"
    spice = out / f"{top_name}.spice"
    # a layout of the stack alone: the two source cells are dropped
    for cell in [c for c in layout.each_cell() if c.cell_index() !=
                 top.cell_index()]:
        layout.delete_cell(cell.cell_index())
    layout.write(str(gds))
    spice.write_text(text)
    (out / "stack.toml").write_text(config(
        top_name, gds.relative_to(ROOT) if gds.is_absolute() and
        ROOT in gds.parents else gds, spice.relative_to(ROOT)
        if spice.is_absolute() and ROOT in spice.parents else spice))
    box = top.dbbox()
    print(f"stack_trial.py: {top_name} {box.width():.2f} x "
          f"{box.height():.2f} um -> {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
