# ---------------------------------------------------------------------------
# merged.py  parallel fingers of an extracted netlist merged
# ---------------------------------------------------------------------------
"""Merges the per-finger devices of a flat extracted netlist into kit devices.

Fingers merge when model, l, finger width, bulk, gate and the unordered pair
of the other two nets agree. Before that, the wire resistance inside a net
named to be shorted is taken out: its resistors are dropped and its pieces
(NET__something, as signoff names the nodes of a resistance extraction)
become the net itself, so that fingers tied to that net through separate
pieces merge too. The merged device takes its name, its drain and
source order and its place from the first finger met. Diffusion is summed per
net: a finger's ad and pd belong to its drain net, its as and ps to its
source net, so a mirrored finger adds its ad to the merged source. When drain
and source are one net, the whole sum is written as ad and pd, and as and ps
are 0. Sums are written exactly, areas in p (square micrometres) and
lengths in u (micrometres).
"""

from dataclasses import dataclass, replace
from decimal import Decimal
import os
from pathlib import Path
import re

from .params import DEVICES
from .xschem import spice_number

GENERATOR = "scripts/merge_extracted.py"
RULE      = "* " + "-" * 75

DIFFUSION = ("ad", "pd", "as", "ps")
SIZES     = ("w", "l") + DIFFUSION
CONSUMED  = set(SIZES) | {"ng"}

KEPT_KINDS = {"c": "capacitor", "r": "resistor"}

PIECE     = "__"             # signoff's net-piece separator

PARAMETER = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=([^=\s]+)\Z")
EQUALS    = re.compile(r"\s*=\s*")


class MergeError(ValueError):
    """A netlist that cannot be merged."""


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Line:
    number: int
    text: str
    physical: tuple


@dataclass(frozen=True)
class Finger:
    line: Line
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    sizes: dict
    fingers: int
    others: dict


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: Decimal
    length: Decimal
    fingers: int
    drain_area: Decimal
    drain_perimeter: Decimal
    source_area: Decimal
    source_perimeter: Decimal
    others: dict
    lines: list


@dataclass(frozen=True)
class Netlist:
    path: str
    cell: str
    start: Line
    end: Line
    fingers: tuple
    kept: tuple


@dataclass(frozen=True)
class Summary:
    cell: str
    devices_in: int
    devices_out: int
    capacitors: int
    resistors: int
    shorted: int = 0
    shorted_nets: tuple = ()

    def text(self):
        text = (f"{self.cell}: {self.devices_in} devices in, "
                f"{self.devices_out} devices out, {self.capacitors} "
                f"capacitors and {self.resistors} resistors kept")
        if self.shorted_nets:
            text += (f", {self.shorted} elements inside "
                     f"{' '.join(self.shorted_nets)} dropped")
        return text


# ---------------------------------------------------------------------------
# Numbers
# ---------------------------------------------------------------------------

EXPONENT = {"p": 12, "u": 6}


def number_text(value, suffix):
    """An exact Decimal written in the unit of one scale suffix."""
    scaled = value.scaleb(EXPONENT[suffix]).normalize()
    if not scaled:
        return "0"
    return format(scaled, "f") + suffix


def _number(path, line, name, text):
    try:
        return spice_number(text)
    except ValueError:
        raise _fault(path, line, f"{name}={text} is not a SPICE number")


def _same_value(first, second):
    try:
        return spice_number(first) == spice_number(second)
    except ValueError:
        return first == second


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def _fault(path, line, message):
    return MergeError(f"{path}:{line.number}: {message}: {line.text}")


def _logical_lines(path, text):
    """Non-comment lines with their continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise _fault(path, Line(number, stripped, (raw,)),
                             "continuation with no line before it")
            last = lines[-1]
            joined = f"{last.text} {stripped[1:].strip()}"
            lines[-1] = Line(last.number, joined, last.physical + (raw,))
            continue
        lines.append(Line(number, stripped, (raw,)))
    return lines


def _split_parameters(path, line, words):
    """Leading positional words and the trailing name=value pairs."""
    positional = []
    parameters = {}
    for word in words:
        if "=" not in word:
            if parameters:
                raise _fault(path, line, f"cannot be parsed: {word!r} "
                                         f"after the parameters")
            positional.append(word)
            continue
        match = PARAMETER.match(word)
        if not match:
            raise _fault(path, line, f"cannot be parsed: {word!r}")
        name, value = match.group(1), match.group(2)
        if name.lower() in parameters:
            raise _fault(path, line, f"parameter {name} given twice")
        parameters[name.lower()] = (name, value)
    return positional, parameters


def _finger(path, line):
    words = EQUALS.sub("=", line.text).split()
    positional, parameters = _split_parameters(path, line, words)
    if len(positional) < 3:
        raise _fault(path, line, "cannot be parsed: an X line needs a name, "
                                 "nets and a model")
    model = positional[-1]
    if model.lower() not in DEVICES:
        raise _fault(path, line, f"model {model} is not a kit MOS model "
                                 f"({', '.join(sorted(DEVICES))})")
    nets = positional[1:-1]
    if len(nets) != 4:
        raise _fault(path, line, f"cannot be parsed: a kit MOS has 4 nets, "
                                 f"this line {len(nets)}")
    sizes = {}
    for name in SIZES:
        if name not in parameters:
            raise _fault(path, line, f"device has no {name}")
        value = _number(path, line, name, parameters[name][1])
        if value < 0 or (name in ("w", "l") and value == 0):
            raise _fault(path, line, f"{name} must not be "
                                     f"{'negative' if value < 0 else 'zero'}")
        sizes[name] = value
    fingers = 1
    if "ng" in parameters:
        count = _number(path, line, "ng", parameters["ng"][1])
        if count != count.to_integral_value() or count < 1:
            raise _fault(path, line, "ng must be a positive whole number")
        fingers = int(count)
    others = {key: pair for key, pair in parameters.items()
              if key not in CONSUMED}
    return Finger(line, positional[0], *nets, model, sizes, fingers, others)


def _kept_element(path, line, kind):
    words = EQUALS.sub("=", line.text).split()
    positional, _ = _split_parameters(path, line, words)
    if len(positional) != 4:
        raise _fault(path, line, f"cannot be parsed: a {kind} line needs a "
                                 f"name, two nets and a value")
    _number(path, line, "value", positional[3])


def read_netlist(path, cell=None):
    """The fingers and kept lines of one subcircuit of a flat netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MergeError(f"{path}: cannot be read ({error.strerror})")
    except UnicodeDecodeError:
        raise MergeError(f"{path}: is not a text file")
    if not text.strip():
        raise MergeError(f"{path}: is empty")
    found = {}
    start = None
    fingers, kept = [], []
    for line in _logical_lines(path, text):
        words = line.text.split()
        keyword = words[0].lower()
        # subcircuit cards
        if keyword == ".subckt":
            if start:
                raise _fault(path, line, f".subckt inside subcircuit "
                                         f"{start.text.split()[1]} of line "
                                         f"{start.number}")
            if len(words) < 2:
                raise _fault(path, line, "cannot be parsed: .subckt without "
                                         "a name")
            start, fingers, kept = line, [], []
            continue
        if keyword == ".ends":
            if not start:
                raise _fault(path, line, ".ends without .subckt")
            name = start.text.split()[1]
            if len(words) > 1 and words[1] != name:
                raise _fault(path, line, f".ends of another subcircuit than "
                                         f"{name} of line {start.number}")
            if name in found:
                raise _fault(path, start, f"subcircuit {name} given twice")
            found[name] = Netlist(str(path), name, start, line,
                                  tuple(fingers), tuple(kept))
            start = None
            continue
        if keyword.startswith("."):
            raise _fault(path, line, f"unknown control line {words[0]}")
        # element lines
        if not start:
            raise _fault(path, line, "element outside a subcircuit")
        kind = keyword[0]
        if kind == "x":
            fingers.append(_finger(path, line))
        elif kind in KEPT_KINDS:
            _kept_element(path, line, KEPT_KINDS[kind])
            kept.append(line)
        else:
            raise _fault(path, line, f"unknown element kind "
                                     f"{words[0][0].upper()}")
    if start:
        raise _fault(path, start, "subcircuit has no .ends")
    if not found:
        raise MergeError(f"{path}: holds no .subckt")
    if cell is None:
        if len(found) > 1:
            raise MergeError(f"{path}: holds subcircuits "
                             f"{', '.join(found)}; name one with --cell")
        cell = next(iter(found))
    if cell not in found:
        raise MergeError(f"{path}: holds no subcircuit {cell}")
    return found[cell]


# ---------------------------------------------------------------------------
# Merging
# ---------------------------------------------------------------------------

def _key(finger):
    finger_width = finger.sizes["w"] / finger.fingers
    return (finger.model.lower(), finger.sizes["l"], finger_width,
            finger.bulk, finger.gate,
            frozenset((finger.drain, finger.source)))


def _shown(pair):
    return "absent" if pair is None else pair[1]


def _check_others(path, device, finger):
    first = device.lines[0]
    for key in sorted(set(device.others) | set(finger.others)):
        mine = finger.others.get(key)
        theirs = device.others.get(key)
        if mine is not None and theirs is not None \
                and _same_value(mine[1], theirs[1]):
            continue
        name = (mine or theirs)[0]
        raise MergeError(
            f"{path}:{finger.line.number}: parameter {name} differs between "
            f"parallel fingers ({_shown(theirs)} on line {first.number}, "
            f"{_shown(mine)} on line {finger.line.number})\n"
            f"  line {first.number}: {first.text}\n"
            f"  line {finger.line.number}: {finger.line.text}")


def merge_fingers(fingers, path="netlist"):
    """Parallel fingers merged into devices, in first-finger order."""
    devices = {}
    diffusion = {}
    for finger in fingers:
        key = _key(finger)
        device = devices.get(key)
        if device is None:
            device = Device(finger.name, finger.drain, finger.gate,
                            finger.source, finger.bulk, finger.model,
                            Decimal(0), finger.sizes["l"], 0, Decimal(0),
                            Decimal(0), Decimal(0), Decimal(0),
                            dict(finger.others), [])
            devices[key] = device
            diffusion[key] = {}
        else:
            _check_others(path, device, finger)
        device.width += finger.sizes["w"]
        device.fingers += finger.fingers
        device.lines.append(finger.line)
        # per net, not per keyword
        totals = diffusion[key]
        for net, area, perimeter in ((finger.drain, "ad", "pd"),
                                     (finger.source, "as", "ps")):
            before = totals.get(net, (Decimal(0), Decimal(0)))
            totals[net] = (before[0] + finger.sizes[area],
                           before[1] + finger.sizes[perimeter])
    for key, device in devices.items():
        totals = diffusion[key]
        device.drain_area, device.drain_perimeter = totals[device.drain]
        if device.source != device.drain:
            (device.source_area,
             device.source_perimeter) = totals[device.source]
    return list(devices.values())


# ---------------------------------------------------------------------------
# Shorting the wire resistance inside a net
# ---------------------------------------------------------------------------

def _owner(node, nets):
    """The shorted net that a node belongs to, or None."""
    base = node.split(PIECE, 1)[0] if PIECE in node else node
    return base if base in nets else None


def _renamed_words(text, nets):
    words = text.split()
    return [(_owner(word, nets) or word) if "=" not in word else word
            for word in words]


def short_nets(netlist, nets):
    """The netlist with every resistor and capacitor inside a named net
    dropped and that net's pieces renamed to it; and the count dropped."""
    nets = set(nets)
    known = set(netlist.start.text.split()[2:])
    for finger in netlist.fingers:
        known.update((finger.drain, finger.gate, finger.source, finger.bulk))
    for line in netlist.kept:
        known.update(line.text.split()[1:3])
    known = {node.split(PIECE, 1)[0] for node in known}
    for net in sorted(nets - known):
        raise MergeError(f"{netlist.path}: net {net} to be shorted is not "
                         f"in subcircuit {netlist.cell}")
    fingers = [replace(finger, **{role: _owner(getattr(finger, role), nets)
                                  or getattr(finger, role)
                                  for role in ("drain", "gate", "source",
                                               "bulk")})
               for finger in netlist.fingers]
    kept, dropped = [], 0
    for line in netlist.kept:
        words = _renamed_words(line.text, nets)
        if words[1] == words[2] and _owner(words[1], nets):
            dropped += 1
            continue
        if words == line.text.split():
            kept.append(line)
            continue
        text = " ".join(words)
        kept.append(Line(line.number, text, (text,)))
    return replace(netlist, fingers=tuple(fingers), kept=tuple(kept)), dropped


# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------

def device_line(device):
    """One merged device as a kit instance line."""
    sizes = (f"ad={number_text(device.drain_area, 'p')} "
             f"pd={number_text(device.drain_perimeter, 'u')} "
             f"as={number_text(device.source_area, 'p')} "
             f"ps={number_text(device.source_perimeter, 'u')} "
             f"w={number_text(device.width, 'u')} "
             f"l={number_text(device.length, 'u')} ng={device.fingers}")
    others = "".join(f" {name}={value}"
                     for name, value in device.others.values())
    return (f"{device.name} {device.drain} {device.gate} {device.source} "
            f"{device.bulk} {device.model} {sizes}{others}")


def netlist_text(netlist, devices, source_name, target_name):
    """The merged subcircuit with its ruled header."""
    lines = [RULE,
             f"* {target_name}  written by {GENERATOR} from {source_name}",
             RULE]
    lines += netlist.start.physical
    lines += [device_line(device) for device in devices]
    for line in netlist.kept:
        lines += line.physical
    lines += netlist.end.physical
    return "\n".join(lines) + "\n"


def _write_atomically(target, text):
    # a partial file must never look like a finished netlist
    temporary = target.with_name(f".{target.name}.{os.getpid()}.tmp")
    try:
        handle = open(temporary, "x")
    except OSError as error:
        raise MergeError(f"{target}: cannot be written ({error.strerror})")
    try:
        with handle:
            handle.write(text)
        os.replace(temporary, target)
    except OSError as error:
        temporary.unlink(missing_ok=True)
        raise MergeError(f"{target}: cannot be written ({error.strerror})")


def merge_file(source, target, cell=None, short=()):
    """Merges one extracted netlist into another file; returns a Summary.

    short names the nets whose inner wire resistance is shorted first."""
    netlist = read_netlist(source, cell)
    dropped = 0
    if short:
        netlist, dropped = short_nets(netlist, short)
    devices = merge_fingers(netlist.fingers, netlist.path)
    target = Path(target)
    _write_atomically(target, netlist_text(netlist, devices,
                                           Path(source).name, target.name))
    capacitors = sum(line.text[0].lower() == "c" for line in netlist.kept)
    return Summary(netlist.cell, len(netlist.fingers), len(devices),
                   capacitors, len(netlist.kept) - capacitors, dropped,
                   tuple(short))
