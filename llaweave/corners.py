# ---------------------------------------------------------------------------
# corners.py  corners of the specification or of signoff's run
# ---------------------------------------------------------------------------
import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS_FILE = (Path(__file__).resolve().parent.parent / "signoff"
               / "hrm8.limits.toml")
PROCESSES   = ("tt", "ss", "ff", "sf", "fs")


class CornerError(ValueError):
    """A corner that is unknown, missing a field or garbled."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    @property
    def mos_library(self):
        """Section of the kit's cornerMOSlv.lib for this corner."""
        return f"mos_{self.process}"


def _number(where, name, value):
    if isinstance(value, bool):
        raise CornerError(f"{where}: {name} {value!r} is no number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise CornerError(f"{where}: {name} {value!r} is no number")
    if not math.isfinite(number):
        raise CornerError(f"{where}: {name} {value!r} is no number")
    return number


def _corner(where, name, process, vdd, temp, res, cap):
    if process not in PROCESSES:
        raise CornerError(f"{where}: process {process!r} is not one of "
                          f"{', '.join(PROCESSES)}")
    return Corner(name, process, _number(where, "vdd", vdd),
                  _number(where, "temp", temp), res or "typ", cap or "typ")


# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------

def load(path=LIMITS_FILE):
    """Every [[corner]] of a limits file, by name, in file order."""
    path = Path(path)
    try:
        tables = tomllib.loads(path.read_text())
    except OSError as error:
        raise CornerError(f"{path}: cannot be read ({error.strerror})")
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: is not TOML ({error})")
    entries = tables.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{path}: no [[corner]] table")
    corners = {}
    for entry in entries:
        where = f"{path.name} corner {entry.get('name')!r}"
        for key in ("name", "process", "vdd", "temp"):
            if key not in entry:
                raise CornerError(f"{where}: {key} is missing")
        corners[entry["name"]] = _corner(
            where, entry["name"], entry["process"], entry["vdd"],
            entry["temp"], entry.get("res"), entry.get("cap"))
    return corners


def from_environment(environ):
    """The corner that signoff names in its run's environment, or None."""
    name = environ.get("SIGNOFF_CORNER")
    if name is None:
        return None
    where = f"signoff corner {name!r}"
    values = {}
    for key in ("PROCESS", "VDD", "TEMP"):
        value = environ.get(f"SIGNOFF_{key}")
        if value is None:
            raise CornerError(f"{where}: SIGNOFF_{key} is not set")
        values[key] = value
    return _corner(where, name, values["PROCESS"], values["VDD"],
                   values["TEMP"], environ.get("SIGNOFF_RES"),
                   environ.get("SIGNOFF_CAP"))


def select(name=None, environ=None, path=LIMITS_FILE):
    """signoff's corner when it runs the script, else the named one."""
    environ = os.environ if environ is None else environ
    corner = from_environment(environ)
    if corner is not None:
        if name is not None and name != corner.name:
            raise CornerError(f"corner {name!r} asked for, but signoff runs "
                              f"{corner.name!r}")
        return corner
    corners = load(path)
    name = "tt" if name is None else name
    if name not in corners:
        raise CornerError(f"corner {name!r} is not in {Path(path).name} "
                          f"(it has {', '.join(corners)})")
    return corners[name]
