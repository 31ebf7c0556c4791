# ---------------------------------------------------------------------------
# design.py  reads the block's parameter file
# ---------------------------------------------------------------------------
import tomllib
from pathlib import Path

from .params import ParamError, switch_array_from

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
    return {"switch_array": switch_array_from(tables["switch_array"])}


def load_sweep(path):
    """Switch-array sets of a sweep file, in file order, names unique."""
    path = Path(path)
    tables = _tables(path)
    entries = tables.get("set")
    if not isinstance(entries, list) or not entries:
        raise ParamError(f"{path.name}.set", "no [[set]] table")
    sets = [switch_array_from(entry) for entry in entries]
    names = [p.name for p in sets]
    for name in names:
        if names.count(name) > 1:
            raise ParamError(f"{path.name}.set", f"{name} is named twice")
    return sets
