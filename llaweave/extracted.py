# ---------------------------------------------------------------------------
# extracted.py  wiring capacitance per net of an extracted netlist
# ---------------------------------------------------------------------------
"""Reads the Cw elements that signoff's extraction writes between nets."""

import re

NUMBER = re.compile(r"^([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ExtractedError(ValueError):
    """An extracted netlist that cannot be read."""


def value(text):
    """A SPICE number with an optional scale letter, in SI units."""
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ExtractedError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def wiring_capacitance(path, cell):
    """Total wiring capacitance on each net of one subcircuit, in fF.

    With wire resistance, signoff names a net's nodes NET__piece; each
    piece's capacitance counts to NET."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise ExtractedError(f"{path}: cannot be read ({error.strerror})")
    totals = {}
    inside = False
    ended = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == cell
            for net in words[2:] if inside else ():
                totals.setdefault(net, 0.0)
            continue
        if keyword == ".ends":
            ended = ended or inside
            inside = False
            continue
        if not inside or keyword[0] != "c":
            continue
        if len(words) != 4:
            raise ExtractedError(f"{path}:{number}: capacitor line has "
                                 f"{len(words)} fields: {line!r}")
        farads = value(words[3])
        if farads < 0:
            raise ExtractedError(f"{path}:{number}: negative capacitance")
        for node in words[1:3]:
            # a piece of a net extracted with resistance counts to the net
            net = node.split("__", 1)[0]
            totals[net] = totals.get(net, 0.0) + farads * 1e15
    if not ended:
        raise ExtractedError(f"{path}: no complete subcircuit {cell}")
    return totals


def spread(totals, nets):
    """Least, greatest and (greatest - least) / mean in percent."""
    missing = [net for net in nets if net not in totals]
    if missing or not nets:
        raise ExtractedError(f"nets missing from the netlist: {missing}")
    loads = [totals[net] for net in nets]
    low, high = min(loads), max(loads)
    mean = sum(loads) / len(loads)
    if mean <= 0:
        raise ExtractedError("every load is zero")
    return low, high, 100.0 * (high - low) / mean
