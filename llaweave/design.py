# ---------------------------------------------------------------------------
# design.py  reads the block's parameter file
# ---------------------------------------------------------------------------
import tomllib
from pathlib import Path

from .params import (ParamError, bias_cell_from, cap_array_from,
                     cascode_mirror_from,
                     cb_cell_from, cg_pair_from, gm_cell_from,
                     resistor_array_from, switch_array_from,
                     unit_array_from)

DESIGN_FILE = Path(__file__).resolve().parent.parent / "design" / "hrm8.toml"


def _tables(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParamError(str(path), f"cannot be read ({error.strerror})")
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ParamError(str(path), f"is not TOML ({error})")


def load(path=DESIGN_FILE):
    """Parameter sets of every cell in the design file, by table name."""
    path = Path(path)
    tables = _tables(path)
    if "switch_array" not in tables:
        raise ParamError(f"{path.name}.switch_array", "missing")
    cells = {"switch_array": switch_array_from(tables["switch_array"])}
    # a design file without the transconductor cell holds the core alone
    if "gm_cell" in tables:
        cells["gm_cell"] = gm_cell_from(tables["gm_cell"], tables)
    if "cb_cell" in tables:
        cells["cb_cell"] = cb_cell_from(tables["cb_cell"], tables)
    if "bias_cell" in tables:
        cells["bias_cell"] = bias_cell_from(tables["bias_cell"], tables)
    if "load_array" in tables:
        cells["load_array"] = resistor_array_from(tables["load_array"])
    for key in CAP_CELLS:
        if key in tables:
            cells[key] = cap_array_from(tables[key])
    return cells


# capacitor-array cells of the design file, each its own table
CAP_CELLS = ("cin_caps", "cbb_caps", "cc_caps")


# primitive named at the top of a sweep file -> reader of its sets
PRIMITIVES = {"switch_array":   switch_array_from,
              "unit_array":     unit_array_from,
              "cg_pair":        cg_pair_from,
              "cascode_mirror": cascode_mirror_from,
              "resistor_array": resistor_array_from,
              "cap_array":      cap_array_from}


def load_sweep(path):
    """Sets of a sweep file, in file order, names unique.

    A file without a primitive key holds switch-array sets.
    """
    path = Path(path)
    tables = _tables(path)
    primitive = tables.get("primitive", "switch_array")
    if primitive not in PRIMITIVES:
        raise ParamError(f"{path.name}.primitive",
                         f"unknown {primitive!r}, expected one of "
                         f"{', '.join(sorted(PRIMITIVES))}")
    entries = tables.get("set")
    if not isinstance(entries, list) or not entries:
        raise ParamError(f"{path.name}.set", "no [[set]] table")
    sets = [PRIMITIVES[primitive](entry) for entry in entries]
    names = [p.name for p in sets]
    for name in names:
        if names.count(name) > 1:
            raise ParamError(f"{path.name}.set", f"{name} is named twice")
    return sets
