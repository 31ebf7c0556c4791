# ---------------------------------------------------------------------------
# bias_extracted.py  fingers of the extracted bias cell by part
# ---------------------------------------------------------------------------
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from .cb_block import NMOS, PMOS, bias_instances
from .cb_extracted import _capacitor
from .gm_extracted import ExtractionError, _element, _fault, _lines, \
    _nanometres, _tie

__all__ = ["ExtractionError", "Finger", "Extraction", "read"]

CAP_MODEL   = "cap_cmim"
DUMMY_NETS  = {NMOS: "VSS", PMOS: "VDD"}


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Finger:
    """One device line of the extraction with the part its nets give it."""
    name: str           # as in the file, X0 ...
    model: str
    drain: str          # oriented to the part, so drain and source
    gate: str           # may be swapped against the file
    source: str
    bulk: str
    role: str           # reference, sink, replica, ... as in cb_block
    group: str          # CB0 ... CB7 for sinks, else REF, REP or GM
    line: int

    @property
    def element(self):
        return self.name.lower()


@dataclass(frozen=True)
class Extraction:
    path: str
    fingers: tuple      # every MOS finger that is not a dummy
    dummies: tuple
    capacitor: str      # name of the cap_cmim
    text: str


# ---------------------------------------------------------------------------
# Parts
# ---------------------------------------------------------------------------

def _finger_size(size):
    return (size.w_nm // size.fingers, size.l_nm)


def parts(params):
    """(role, group, model, finger size, drain, gate, source, bulk) each."""
    found = []
    for device in bias_instances(params):
        part = (device.role, device.group, device.model,
                _finger_size(device.size), device.drain, device.gate,
                device.source, device.bulk)
        if part not in found:
            found.append(part)
    return found


def expected_counts(params):
    """Fingers of every (role, group), from the transistor netlist."""
    counts = Counter()
    for device in bias_instances(params):
        counts[(device.role, device.group)] += device.size.fingers
    return counts


def assign(path, number, text, params, known=None):
    """The Finger of one MOS line, or error naming the line."""
    name, nets, model, parameters = _element(path, number, text)
    if model not in DUMMY_NETS:
        raise _fault(path, number, text, f"model {model} is no part of the "
                                         "bias cell")
    if len(nets) != 4:
        raise _fault(path, number, text, f"a kit MOS has 4 nets, this line "
                                         f"{len(nets)}")
    drain, gate, source, bulk = nets
    width = _nanometres(path, number, text, "w", parameters)
    length = _nanometres(path, number, text, "l", parameters)
    if "ng" in parameters and parameters["ng"] != "1":
        raise _fault(path, number, text, "a finger must have ng=1")
    if set(nets) == {DUMMY_NETS[model]}:
        return Finger(name, model, drain, gate, source, bulk, "dummy",
                      drain, number)

    # Magic writes either diffusion first, so both orders are tried
    for role, group, kind, size, *want in known or parts(params):
        if (kind, size) != (model, (width, length)):
            continue
        for first, second in ((drain, source), (source, drain)):
            if [first, gate, second, bulk] == want:
                return Finger(name, model, first, gate, second, bulk, role,
                              group, number)
    raise _fault(path, number, text, "device fits no part of the bias cell")


def _cmim(path, number, text, params):
    """Checks the decoupling capacitor line against the table, or error."""
    _, nets, _, parameters = _element(path, number, text)
    width = _nanometres(path, number, text, "w", parameters)
    length = _nanometres(path, number, text, "l", parameters)
    if sorted(nets) != ["VCG", "VSS"] \
            or (width, length) != tuple(params.decoupling):
        raise _fault(path, number, text, "capacitor is not the "
                                         f"{params.decoupling[0]} by "
                                         f"{params.decoupling[1]} nm cmim "
                                         "from VCG to VSS")


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read(path, params):
    """Every finger of the bias cell's extraction by part, or error."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ExtractionError(f"{path}: cannot be read ({error.strerror})")
    except UnicodeDecodeError:
        raise ExtractionError(f"{path}: is not a text file")
    name = params.bias_name
    pins = tuple(params.bias_pins)
    known = parts(params)
    fingers, dummies, capacitors = [], [], []
    inside, done = False, False
    for number, line in _lines(path, text):
        words = line.split()
        keyword = words[0].lower()

        # subcircuit cards
        if keyword == ".subckt":
            if inside or done or len(words) < 2 or words[1] != name:
                raise _fault(path, number, line, f"only one subcircuit "
                                                 f"{name} may be given")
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
                                             f"{name}")

        # elements
        kind = keyword[0]
        if kind == "c":
            _capacitor(path, number, line)
            continue
        if kind == "r":
            _tie(path, number, line)
            continue
        if kind != "x":
            raise _fault(path, number, line, "element of an unknown kind")
        if _element(path, number, line)[2] == CAP_MODEL:
            _cmim(path, number, line, params)
            capacitors.append(words[0])
            continue
        finger = assign(path, number, line, params, known)
        (dummies if finger.role == "dummy" else fingers).append(finger)
    if inside or not done:
        raise ExtractionError(f"{path}: holds no complete subcircuit "
                              f"{name}")

    # counts
    if len(capacitors) != 1:
        raise ExtractionError(f"{path}: holds {len(capacitors)} "
                              f"{CAP_MODEL}, expected 1")
    found = Counter((finger.role, finger.group) for finger in fingers)
    for key, count in expected_counts(params).items():
        if found[key] != count:
            role, group = key
            raise ExtractionError(f"{path}: {group} has {found[key]} "
                                  f"{role} fingers, expected {count}")
    return Extraction(str(path), tuple(fingers), tuple(dummies),
                      capacitors[0], text)
