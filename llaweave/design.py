# ---------------------------------------------------------------------------
# design.py  reads the block's parameter file
# ---------------------------------------------------------------------------
import tomllib
from pathlib import Path

from .params import ParamError, switch_array_from

DESIGN_FILE = Path(__file__).resolve().parent.parent / "design" / "hrm8.toml"


def load(path=DESIGN_FILE):
    """Parameter sets of every cell in the design file, by table name."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParamError(str(path), f"cannot be read ({error.strerror})")
    try:
        tables = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ParamError(str(path), f"is not TOML ({error})")
    if "switch_array" not in tables:
        raise ParamError(f"{path.name}.switch_array", "missing")
    return {"switch_array": switch_array_from(tables["switch_array"])}
