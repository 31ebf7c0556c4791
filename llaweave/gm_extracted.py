# ---------------------------------------------------------------------------
# gm_extracted.py  fingers of the extracted transconductor block by role
# ---------------------------------------------------------------------------
import re
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from .gm_block import NMOS, PINS, PMOS, SUBCKT, sides
from .xschem import spice_number

FEED_MODEL  = "rppd"
TIE_LEAST   = 1e12          # ohms; the extraction's ties of floating nets
EQUALS      = re.compile(r"\s*=\s*")
SOURCES     = ("SP1", "SP2", "SP3", "SPR")


class ExtractionError(ValueError):
    """An extracted netlist that is missing, garbled or does not fit."""


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Finger:
    """One device line of the extraction with the role its nets give it."""
    name: str           # as in the file, X0 ...
    model: str
    drain: str          # oriented to the role, so drain and source
    gate: str           # may be swapped against the file
    source: str
    bulk: str
    role: str           # unit_n, unit_p, source, diode_p, mirror_n, dummy
    side: str           # T1P ... REP for units, SP1 ... for sources
    line: int

    @property
    def element(self):
        return self.name.lower()


@dataclass(frozen=True)
class Extraction:
    path: str
    fingers: tuple      # every MOS finger that is not a dummy
    dummies: tuple
    feeds: tuple
    text: str


# ---------------------------------------------------------------------------
# Lines
# ---------------------------------------------------------------------------

def _fault(path, number, text, message):
    return ExtractionError(f"{path}:{number}: {message}: {text}")


def _lines(path, text):
    """(number, text) of every line that is not a comment, joined."""
    found = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not found:
                raise _fault(path, number, stripped, "continuation with no "
                                                     "line before it")
            first, joined = found[-1]
            found[-1] = (first, f"{joined} {stripped[1:].strip()}")
            continue
        found.append((number, stripped))
    return found


def _nanometres(path, number, text, name, parameters):
    if name not in parameters:
        raise _fault(path, number, text, f"device has no {name}")
    try:
        value = spice_number(parameters[name]) * 1000000000
    except ValueError:
        raise _fault(path, number, text, f"{name}={parameters[name]} is not "
                                         "a SPICE number")
    if value <= 0 or value != value.to_integral_value():
        raise _fault(path, number, text, f"{name}={parameters[name]} is not "
                                         "a whole number of nanometres")
    return int(value)


def _element(path, number, text):
    """(name, nets, model, parameters) of an X line."""
    words = EQUALS.sub("=", text).split()
    positional = [word for word in words if "=" not in word]
    if positional != words[:len(positional)] or len(positional) < 4:
        raise _fault(path, number, text, "cannot be parsed as name, nets, "
                                         "model and parameters")
    parameters = {}
    for word in words[len(positional):]:
        key, _, value = word.partition("=")
        parameters[key.lower()] = value
    return (positional[0], [net.upper() for net in positional[1:-1]],
            positional[-1].lower(), parameters)


# ---------------------------------------------------------------------------
# Roles
# ---------------------------------------------------------------------------

def _rules(params):
    """(role, model, size, drain, gate, source, bulk, group) of each part."""
    rules = []
    for side, gate, node, _ in sides(params):
        well = node if params.well == "source" else "VDD"
        rules.append(("unit_n", NMOS, params.nmos, side, gate, "VSS", "VSS",
                      side))
        rules.append(("unit_p", PMOS, params.pmos, side, gate, node, well,
                      side))
    for node in SOURCES:
        rules.append(("source", PMOS, params.source, node, "PB", "VDD",
                      "VDD", node))
    rules.append(("diode_p", PMOS, params.source, "PB", "PB", "VDD", "VDD",
                  "PB"))
    for drain in ("IBIAS", "PB"):
        rules.append(("mirror_n", NMOS, params.mirror, drain, "IBIAS", "VSS",
                      "VSS", drain))
    return rules


def expected_counts(params):
    """Fingers of every (role, group): units or devices times fingers."""
    counts = Counter()
    for side, _, node, units in sides(params):
        counts[("unit_n", side)] += units * params.nmos.fingers
        counts[("unit_p", side)] += units * params.pmos.fingers
        counts[("source", node)] += units * params.source.fingers
    counts[("diode_p", "PB")] = params.source.fingers
    for drain in ("IBIAS", "PB"):
        counts[("mirror_n", drain)] = (params.mirror_units
                                       * params.mirror.fingers)
    return counts


def _fits(rule, model, width, length, drain, gate, source, bulk):
    role, kind, size, want_drain, want_gate, want_source, want_bulk, _ = rule
    return (model == kind and width == size.w_nm // size.fingers
            and length == size.l_nm and drain == want_drain
            and gate == want_gate and source == want_source
            and bulk == want_bulk)


def assign(path, number, text, params, rules=None):
    """The Finger of one MOS line, or error naming the line."""
    name, nets, model, parameters = _element(path, number, text)
    if len(nets) != 4:
        raise _fault(path, number, text, f"a kit MOS has 4 nets, this line "
                                         f"{len(nets)}")
    drain, gate, source, bulk = nets
    if drain == gate == source == bulk:
        return Finger(name, model, drain, gate, source, bulk, "dummy",
                      drain, number)
    width = _nanometres(path, number, text, "w", parameters)
    length = _nanometres(path, number, text, "l", parameters)
    if "ng" in parameters and parameters["ng"] != "1":
        raise _fault(path, number, text, "a finger must have ng=1")

    # Magic writes either diffusion first, so both orders are tried. The
    # kit's PSP model reports vds, vdss and ids in its own orientation, so a
    # finger written source-first reads the same as one written drain-first.
    for rule in rules or _rules(params):
        for first, second in ((drain, source), (source, drain)):
            if _fits(rule, model, width, length, first, gate, second, bulk):
                return Finger(name, model, first, gate, second, bulk,
                              rule[0], rule[7], number)
    raise _fault(path, number, text, "device fits no role of the block")


def _feed(path, number, text, params):
    name, nets, _, parameters = _element(path, number, text)
    width = _nanometres(path, number, text, "w", parameters)
    length = _nanometres(path, number, text, "l", parameters)
    if (len(nets) != 3 or nets[2] != "VSS"
            or set(nets[:2]) not in ({"REP", "RFP"}, {"REP", "RFN"})
            or (width, length) != (params.feed.w_nm, params.feed.l_nm)):
        raise _fault(path, number, text, "resistor fits no feed of the "
                                         "block")
    return ({"RFP", "RFN"} & set(nets)).pop()


def _tie(path, number, text):
    """Checks a resistor line as a tie of a floating net, or error."""
    words = text.split()
    try:
        ohms = spice_number(words[3]) if len(words) == 4 else None
    except ValueError:
        ohms = None
    if ohms is None:
        raise _fault(path, number, text, "cannot be parsed as a resistor")
    if ohms < TIE_LEAST:
        raise _fault(path, number, text, f"wiring resistor under "
                                         f"{TIE_LEAST:g} ohm, which the "
                                         "bench does not expect")


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read(path, params):
    """Every finger of the block's extraction by role, or error."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ExtractionError(f"{path}: cannot be read ({error.strerror})")
    except UnicodeDecodeError:
        raise ExtractionError(f"{path}: is not a text file")
    rules = _rules(params)
    fingers, dummies, feeds = [], [], []
    inside, done = False, False
    for number, line in _lines(path, text):
        words = line.split()
        keyword = words[0].lower()

        # subcircuit cards
        if keyword == ".subckt":
            if inside or done or len(words) < 2 or words[1] != SUBCKT:
                raise _fault(path, number, line, f"only one subcircuit "
                                                 f"{SUBCKT} may be given")
            ports = tuple(word.upper() for word in words[2:])
            if ports != PINS:
                raise _fault(path, number, line, f"ports differ from the "
                                                 f"block's {' '.join(PINS)}")
            inside = True
            continue
        if keyword == ".ends":
            if not inside:
                raise _fault(path, number, line, ".ends without .subckt")
            inside, done = False, True
            continue
        if not inside:
            raise _fault(path, number, line, f"line outside subcircuit "
                                             f"{SUBCKT}")

        # elements
        kind = keyword[0]
        if kind == "c":
            continue
        if kind == "r":
            _tie(path, number, line)
            continue
        if kind != "x":
            raise _fault(path, number, line, "element of an unknown kind")
        model = _element(path, number, line)[2]
        if model == FEED_MODEL:
            feeds.append(_feed(path, number, line, params))
            continue
        if model not in (NMOS, PMOS):
            raise _fault(path, number, line, f"model {model} is no part of "
                                             "the block")
        finger = assign(path, number, line, params, rules)
        (dummies if finger.role == "dummy" else fingers).append(finger)
    if inside or not done:
        raise ExtractionError(f"{path}: holds no complete subcircuit "
                              f"{SUBCKT}")

    # counts
    found = Counter((finger.role, finger.side) for finger in fingers)
    for key, count in expected_counts(params).items():
        if found[key] != count:
            role, group = key
            raise ExtractionError(f"{path}: {group} has {found[key]} "
                                  f"{role} fingers, expected {count}")
    if sorted(feeds) != ["RFN", "RFP"]:
        raise ExtractionError(f"{path}: feeds to {' '.join(sorted(feeds))}, "
                              "expected one to RFN and one to RFP")
    return Extraction(str(path), tuple(fingers), tuple(dummies),
                      tuple(feeds), text)
