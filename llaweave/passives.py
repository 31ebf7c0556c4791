# ---------------------------------------------------------------------------
# passives.py  values of drawn resistor and capacitor cells
# ---------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass
from pathlib import Path

# kit figures at tt for the hand values
SHEET_OHM       = 260.0         # rppd, ohm per square
HEAD_OHM_M      = 70e-6         # rppd, both heads together, ohm times metre
WIDTH_GAIN_M    = 12e-9         # rppd, subcircuit's 6 nm and card's xw
AREA_F_M2       = 1.5e-3        # cap_cmim, F per m2
PERIMETER_F_M   = 40e-12        # cap_cmim, F per m
MISMATCH_AREA   = 0.01          # cap_cmim, sigma of C times sqrt(um2)

RESISTOR        = "rppd"
CAPACITOR       = "cap_cmim"
PROBE_HZ        = 10e6

# ports driven in the resistance runs
HIGH_V          = 1.2
LOW_V           = 0.8


class PassiveError(ValueError):
    """A netlist, run output or value that cannot be read or is out of bounds."""


@dataclass(frozen=True)
class Element:
    name: str
    model: str
    plus: str
    minus: str
    w_m: float
    l_m: float

    @property
    def hand_ohm(self):
        """Heads and sheet for one straight rppd segment, as the kit models it.

        The xschem symbol's formula counts only the subcircuit's 6 nm of
        width and reads 0.5% high on a 1 um segment.
        """
        return (HEAD_OHM_M / self.w_m
                + SHEET_OHM * self.l_m / (self.w_m + WIDTH_GAIN_M))

    @property
    def sheet_ohm(self):
        """Squares times the sheet value, without heads."""
        return SHEET_OHM * self.l_m / self.w_m

    @property
    def hand_farad(self):
        return (AREA_F_M2 * self.w_m * self.l_m
                + PERIMETER_F_M * 2 * (self.w_m + self.l_m))

    @property
    def area_um2(self):
        return self.w_m * self.l_m * 1e12


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    elements: tuple     # kit resistors and capacitors only


@dataclass(frozen=True)
class Measurement:
    """One resistor (kind R) or capacitor (kind C) between two ports."""
    label: str
    kind: str
    plus: str
    minus: str


# the two loads of each baseband output
LOAD_PAIRS = (("RL0", "RL4"), ("RL7", "RL3"), ("RL6", "RL2"), ("RL5", "RL1"))

# the cells and what is measured on each
CELLS = {
    "hrm8_rl":  tuple(Measurement(f"RL{k}", "R", "VDD", f"OUT{k}")
                      for k in range(8)),
    "hrm8_cin": (Measurement("CIN0", "C", "IN0", "IN4"),
                 Measurement("CIN1", "C", "IN7", "IN3"),
                 Measurement("CIN2", "C", "IN6", "IN2"),
                 Measurement("CIN3", "C", "IN5", "IN1")),
    "hrm8_cbb": (Measurement("CBB0", "C", "OUT0", "OUT4"),
                 Measurement("CBB1", "C", "OUT7", "OUT3"),
                 Measurement("CBB2", "C", "OUT6", "OUT2"),
                 Measurement("CBB3", "C", "OUT5", "OUT1")),
    "hrm8_cc":  tuple(Measurement(f"CC{i}", "C", f"GM{i}", f"PATH{i}")
                      for i in (1, 2, 3, 5, 6, 7)),
}


# ---------------------------------------------------------------------------
# Netlist reading
# ---------------------------------------------------------------------------

NUMBER_RE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
                       r"(meg|[fpnumkgt])?$", re.I)
SCALES    = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6,
             "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def number(text, where):
    match = NUMBER_RE.match(text.strip())
    if not match:
        raise PassiveError(f"{where}: {text!r} is no number")
    scale = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALES[scale]


def _lines(text):
    """Logical lines, continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise PassiveError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _element(words, where):
    name = words[0]
    params = {}
    nodes = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            nodes.append(word)
    if len(nodes) < 3:
        raise PassiveError(f"{where}: {name} has too few nodes")
    model = nodes[-1]
    if model not in (RESISTOR, CAPACITOR):
        return None
    wanted = 3 if model == RESISTOR else 2
    if len(nodes) - 1 != wanted:
        raise PassiveError(f"{where}: {name} ({model}) has "
                           f"{len(nodes) - 1} nodes, not {wanted}")
    for key in ("w", "l"):
        if key not in params:
            raise PassiveError(f"{where}: {name} has no {key}")
    if params.get("m", "1") not in ("1", "1.0"):
        raise PassiveError(f"{where}: {name} has m={params['m']}, which "
                           f"the hand values do not count")
    if model == RESISTOR and params.get("b", "0") not in ("0", "0.0"):
        raise PassiveError(f"{where}: {name} is bent (b={params['b']})")
    return Element(name, model, nodes[0], nodes[1],
                   number(params["w"], f"{where}: {name} w"),
                   number(params["l"], f"{where}: {name} l"))


def read_subckt(path, name):
    """The kit resistors and capacitors of one subcircuit of a netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PassiveError(f"{path}: cannot be read ({error.strerror})")
    where = f"{path.name}"
    ports, elements, inside, ended = None, [], False, False
    for line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise PassiveError(f"{where}: .subckt without a name")
            if words[1] == name:
                if ports is not None:
                    raise PassiveError(f"{where}: {name} is defined twice")
                ports = tuple(w for w in words[2:] if "=" not in w)
                inside = True
            continue
        if head == ".ends":
            if inside:
                ended = True
            inside = False
            continue
        if inside and head[0] == "x":
            element = _element(words, where)
            if element is not None:
                elements.append(element)
    if ports is None:
        raise PassiveError(f"{where}: no subcircuit {name}")
    if not ended:
        raise PassiveError(f"{where}: {name} has no .ends")
    if not elements:
        raise PassiveError(f"{where}: {name} holds no {RESISTOR} or "
                           f"{CAPACITOR}")
    return Subckt(name, ports, tuple(elements))


# ---------------------------------------------------------------------------
# Hand values
# ---------------------------------------------------------------------------

def series_path(cell, a, b):
    """The rppd segments in series between ports a and b.

    The walk starts at whichever port joins one segment alone (a supply
    port may join many resistors), and every node on the way must join
    exactly two segments and be no port.
    """
    at = {}
    for element in cell.elements:
        if element.model == RESISTOR:
            for node in (element.plus, element.minus):
                at.setdefault(node, []).append(element)
    if len(at.get(b, [])) == 1:
        start, end = b, a
    elif len(at.get(a, [])) == 1:
        start, end = a, b
    else:
        raise PassiveError(f"{cell.name}: neither {a} nor {b} joins exactly "
                           f"one {RESISTOR} segment")
    chain, node = [], start
    while True:
        following = [e for e in at[node] if e not in chain]
        if len(following) != 1:
            raise PassiveError(f"{cell.name}: {len(following)} segments "
                               f"leave {node} on the way from {start} to "
                               f"{end}")
        element = following[0]
        chain.append(element)
        node = element.minus if element.plus == node else element.plus
        if node == end:
            return tuple(chain)
        if node in cell.ports:
            raise PassiveError(f"{cell.name}: the path from {start} "
                               f"reaches port {node}, not {end}")
        if len(at[node]) != 2:
            raise PassiveError(f"{cell.name}: node {node} between {start} "
                               f"and {end} joins {len(at[node])} segments")


def hand_resistance(cell, start, end):
    """(kit formula, sheet only) ohms of the series path."""
    chain = series_path(cell, start, end)
    return (sum(e.hand_ohm for e in chain), sum(e.sheet_ohm for e in chain))


def capacitors_between(cell, a, b):
    found = [e for e in cell.elements if e.model == CAPACITOR
             and {e.plus, e.minus} == {a, b}]
    if not found:
        raise PassiveError(f"{cell.name}: no {CAPACITOR} between {a} and "
                           f"{b}")
    return tuple(found)


def hand_capacitance(cell, a, b):
    return sum(e.hand_farad for e in capacitors_between(cell, a, b))


def random_sigma(cell, a, b):
    """Relative sigma of one capacitor from the kit's mismatch model.

    Each unit scales by 1 + N(0, 0.01)/sqrt(area in um2), so n equal units
    of area A give 0.01/sqrt(n A).
    """
    units = capacitors_between(cell, a, b)
    total = sum(e.hand_farad for e in units)
    variance = sum((e.hand_farad * MISMATCH_AREA / math.sqrt(e.area_um2))
                   ** 2 for e in units)
    return math.sqrt(variance) / total


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def source_name(port):
    return f"v{port.lower()}"


def resistance_sources(cell, measurements):
    """Every resistor's plus end high, minus end low, other ports at 0 V."""
    high = {m.plus for m in measurements}
    low = {m.minus for m in measurements}
    if high & low:
        raise PassiveError(f"{cell.name}: ports {sorted(high & low)} are "
                           f"both ends of resistors")
    lines = []
    for port in cell.ports:
        volts = HIGH_V if port in high else LOW_V if port in low else 0.0
        lines.append(f"{source_name(port)} p_{port.lower()} 0 dc {volts:g}")
    return lines


def resistance_control(measurements):
    prints = " ".join(f"i({source_name(m.minus)})" for m in measurements)
    return ["op", f"print {prints}"]


def capacitance_sources(cell, driven):
    lines = []
    for port in cell.ports:
        drive = " ac 1" if port == driven else " ac 0"
        lines.append(f"{source_name(port)} p_{port.lower()} 0 dc 0{drive}")
    return lines


def capacitance_control(cell):
    """One AC point, the current of every port's source printed."""
    currents = " ".join(f"i({source_name(p)})" for p in cell.ports)
    return [f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
            f"print {currents}"]


def instance_line(cell):
    return "xcell " + " ".join(f"p_{p.lower()}" for p in cell.ports) + \
        f" {cell.name}"


# ---------------------------------------------------------------------------
# Reading runs
# ---------------------------------------------------------------------------

VALUE_RE = re.compile(r"^\s*(i\([^)]+\))\s*=\s*(\S+?)(?:,\s*(\S+))?\s*$",
                      re.I)


def printed_currents(text):
    """i(source) = value, or value,imaginary for an AC print."""
    values = {}
    for line in text.splitlines():
        match = VALUE_RE.match(line)
        if not match:
            continue
        key = match.group(1).lower()
        if key in values:
            raise PassiveError(f"{key} is printed twice")
        real = number(match.group(2), key)
        imaginary = number(match.group(3), key) if match.group(3) else None
        values[key] = (real, imaginary)
    return values


def _current(values, port):
    key = f"i({source_name(port)})"
    if key not in values:
        raise PassiveError(f"the run printed no {key}")
    return values[key]


def resistances(values, measurements):
    """Ohms of each resistor from the current into its low end."""
    found = {}
    for m in measurements:
        current, _ = _current(values, m.minus)
        # the low end's source sinks the resistor's current
        if not current > 0:
            raise PassiveError(f"{m.label}: {current:g} A into {m.minus}, "
                               f"not a positive current")
        found[m.label] = (HIGH_V - LOW_V) / current
    return found


def capacitance(values, measurement, cell):
    """(coupling, plus plate total) farads for a run driving plus."""
    omega = 2 * math.pi * PROBE_HZ
    _, coupled = _current(values, measurement.minus)
    _, driven = _current(values, measurement.plus)
    if coupled is None or driven is None:
        raise PassiveError(f"{measurement.label}: the run printed no "
                           f"imaginary part")
    coupling = coupled / omega
    total = -driven / omega
    if not coupling > 0:
        raise PassiveError(f"{measurement.label}: coupling {coupling:g} F "
                           f"between {measurement.plus} and "
                           f"{measurement.minus} is not positive")
    return coupling, total


# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

def compare(label, measured, hand, tolerance):
    """Relative error of measured against hand, or error past tolerance."""
    if not hand > 0:
        raise PassiveError(f"{label}: hand value {hand:g} is not positive")
    error = measured / hand - 1
    if abs(error) > tolerance:
        raise PassiveError(f"{label}: {measured:.6g} against {hand:.6g} by "
                           f"hand ({error * 100:+.2f}%, bound "
                           f"{tolerance * 100:.1f}%)")
    return error


def spread(values):
    """(least label, greatest label, (greatest - least)/mean)."""
    if len(values) < 2:
        raise PassiveError("a spread needs at least two values")
    least = min(values, key=values.get)
    greatest = max(values, key=values.get)
    mean = sum(values.values()) / len(values)
    return least, greatest, (values[greatest] - values[least]) / mean


def _sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values)
                     / (len(values) - 1))


def sample_sigmas(samples, pairs):
    """Relative sigma of one value and of each pair's difference.

    samples holds one {label: value} per seed. Each value's deviation is
    taken from its own mean over the seeds, so a systematic offset between
    the values does not count as mismatch. Returns (single, {pair: sigma},
    the pair of the greatest sigma).
    """
    if len(samples) < 2:
        raise PassiveError(f"{len(samples)} samples, a sigma needs two or "
                           f"more")
    labels = set(samples[0])
    if any(set(sample) != labels for sample in samples):
        raise PassiveError("samples do not hold the same values")
    means = {k: sum(s[k] for s in samples) / len(samples) for k in labels}
    single = _sigma([s[k] / means[k] - 1 for s in samples
                     for k in sorted(labels)])
    pair_sigmas = {}
    for a, b in pairs:
        if a not in labels or b not in labels:
            raise PassiveError(f"pair {a}/{b} is not in the samples")
        scale = (means[a] + means[b]) / 2
        pair_sigmas[(a, b)] = _sigma([(s[a] - s[b]) / scale
                                      for s in samples])
    worst = max(pair_sigmas, key=pair_sigmas.get) if pair_sigmas else None
    return single, pair_sigmas, worst


def at_least(label, value, bound):
    if value < bound:
        raise PassiveError(f"{label}: {value:.6g} is under {bound:.6g}")
    return value


def within(label, value, target, tolerance):
    if abs(value / target - 1) > tolerance:
        raise PassiveError(f"{label}: {value:.6g} is more than "
                           f"{tolerance * 100:.1f}% from {target:.6g}")
    return value
