# ---------------------------------------------------------------------------
# cb_extracted.py  fingers of the extracted buffer cell by buffer
# ---------------------------------------------------------------------------
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from .cb_block import NMOS
from .gm_extracted import ExtractionError, _element, _fault, _lines, \
    _nanometres
from .xschem import spice_number

__all__ = ["ExtractionError", "Finger", "Extraction", "read"]


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Finger:
    """One device line of the extraction with the buffer its nets give it."""
    name: str           # as in the file, X0 ...
    model: str
    drain: str          # OUTj, whichever diffusion the file gives first
    gate: str
    source: str         # INj
    bulk: str
    role: str           # buffer
    group: str          # CB0 ... CB7
    line: int

    @property
    def element(self):
        return self.name.lower()


@dataclass(frozen=True)
class Extraction:
    path: str
    fingers: tuple      # every buffer finger, dummies left out
    dummies: tuple
    text: str


# ---------------------------------------------------------------------------
# Fingers
# ---------------------------------------------------------------------------

def expected_fingers(params):
    """Fingers of one buffer: its units times the fingers of a unit."""
    return params.units * params.unit.fingers


def _buffer_of(drain, source, buffers):
    """Index j of the buffer whose OUTj and INj these are, or None."""
    for j in range(buffers):
        if (drain, source) == (f"OUT{j}", f"IN{j}"):
            return j
    return None


def assign(path, number, text, params):
    """The Finger of one MOS line, or error naming the line."""
    name, nets, model, parameters = _element(path, number, text)
    if model != NMOS:
        raise _fault(path, number, text, f"model {model} is no part of the "
                                         "buffers")
    if len(nets) != 4:
        raise _fault(path, number, text, f"a kit MOS has 4 nets, this line "
                                         f"{len(nets)}")
    drain, gate, source, bulk = nets
    width = _nanometres(path, number, text, "w", parameters)
    length = _nanometres(path, number, text, "l", parameters)
    if "ng" in parameters and parameters["ng"] != "1":
        raise _fault(path, number, text, "a finger must have ng=1")
    if set(nets) == {"VSS"}:
        return Finger(name, model, drain, gate, source, bulk, "dummy",
                      "VSS", number)

    # Magic writes either diffusion first, so both orders are tried
    unit = params.unit
    if (width, length) == (unit.w_nm // unit.fingers, unit.l_nm) \
            and gate == "VCG" and bulk == "VSS":
        for first, second in ((drain, source), (source, drain)):
            j = _buffer_of(first, second, params.buffers)
            if j is not None:
                return Finger(name, model, first, gate, second, bulk,
                              "buffer", f"CB{j}", number)
    raise _fault(path, number, text, "device fits no buffer")


def _capacitor(path, number, text):
    """Checks a wiring capacitor line, or error."""
    words = text.split()
    try:
        farads = spice_number(words[3]) if len(words) == 4 else None
    except ValueError:
        farads = None
    if farads is None or farads < 0:
        raise _fault(path, number, text, "cannot be parsed as a capacitor")


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read(path, params):
    """Every buffer finger of the cell's extraction, or error."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ExtractionError(f"{path}: cannot be read ({error.strerror})")
    except UnicodeDecodeError:
        raise ExtractionError(f"{path}: is not a text file")
    pins = tuple(params.cb_pins)
    fingers, dummies = [], []
    inside, done = False, False
    for number, line in _lines(path, text):
        words = line.split()
        keyword = words[0].lower()

        # subcircuit cards
        if keyword == ".subckt":
            if inside or done or len(words) < 2 or words[1] != params.name:
                raise _fault(path, number, line, f"only one subcircuit "
                                                 f"{params.name} may be "
                                                 "given")
            ports = tuple(word.upper() for word in words[2:])
            if ports != pins:
                raise _fault(path, number, line, f"ports differ from the "
                                                 f"cell's {' '.join(pins)}")
            inside = True
            continue
        if keyword == ".ends":
            if not inside:
                raise _fault(path, number, line, ".ends without .subckt")
            inside, done = False, True
            continue
        if not inside:
            raise _fault(path, number, line, f"line outside subcircuit "
                                             f"{params.name}")

        # elements
        kind = keyword[0]
        if kind == "c":
            _capacitor(path, number, line)
            continue
        if kind != "x":
            raise _fault(path, number, line, "element of an unknown kind")
        finger = assign(path, number, line, params)
        (dummies if finger.role == "dummy" else fingers).append(finger)
    if inside or not done:
        raise ExtractionError(f"{path}: holds no complete subcircuit "
                              f"{params.name}")

    # counts
    found = Counter(finger.group for finger in fingers)
    expected = expected_fingers(params)
    for j in range(params.buffers):
        if found[f"CB{j}"] != expected:
            raise ExtractionError(f"{path}: CB{j} has {found[f'CB{j}']} "
                                  f"fingers, expected {expected} "
                                  f"({params.units} units of "
                                  f"{params.unit.fingers})")
    return Extraction(str(path), tuple(fingers), tuple(dummies), text)
