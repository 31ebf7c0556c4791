#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cap_coupling.py  wiring capacitance of an extracted capacitor array
# ---------------------------------------------------------------------------
# Run as: python3 scripts/cap_coupling.py NETLIST [--shown N]
import argparse
import sys
from pathlib import Path

SUBSTRATE = {"0", "untied_substrate"}


class CouplingError(ValueError):
    """A netlist that cannot be read as Magic's capacitor-array extraction."""


def _farads(text, number):
    try:
        return float(text)
    except ValueError:
        raise CouplingError(f"line {number}: {text!r} is not a value")


def read(path):
    """(own, cross, substrate) wiring capacitance in fF.

    own holds the pairs of nets that a cap_cmim joins, cross every other
    pair, substrate each net's capacitance to the substrate.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CouplingError(f"{path}: cannot be read ({error.strerror})")
    joined, wires = set(), []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (
                ".subckt", ".ends", ".end"):
            continue
        head = words[0][0].upper()
        if head == "X" and len(words) > 3 and words[3] == "cap_cmim":
            joined.add(frozenset(words[1:3]))
        elif head == "C" and len(words) == 4:
            wires.append((words[1], words[2],
                          _farads(words[3], number) * 1e15))
        elif head == "R" and len(words) == 4 and words[1] in SUBSTRATE:
            continue
        else:
            raise CouplingError(f"{path}:{number}: unread line {line!r}")
    if not joined:
        raise CouplingError(f"{path}: no cap_cmim in the netlist")
    own, cross, substrate = {}, {}, {}
    for a, b, ff in wires:
        if b in SUBSTRATE or a in SUBSTRATE:
            net = a if b in SUBSTRATE else b
            substrate[net] = substrate.get(net, 0.0) + ff
            continue
        pair = tuple(sorted((a, b)))
        table = own if frozenset(pair) in joined else cross
        table[pair] = table.get(pair, 0.0) + ff
    return own, cross, substrate


def largest(table, count):
    """The count largest entries, greatest first, ties by name."""
    return sorted(table.items(), key=lambda kv: (-kv[1], kv[0]))[:count]


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Prints the wiring capacitance of an extracted "
                    "capacitor array: each net to the substrate, the pairs "
                    "that a capacitor joins, and the largest other pairs.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--shown", type=int, default=5)
    args = parser.parse_args(argv)
    try:
        own, cross, substrate = read(args.netlist)
    except CouplingError as error:
        print(f"cap_coupling.py: {error}", file=sys.stderr)
        return 1
    print("substrate fF: " + ", ".join(
        f"{net} {ff:.1f}" for net, ff in sorted(substrate.items())))
    print("joined pairs fF: " + ", ".join(
        f"{a}-{b} {ff:.1f}" for (a, b), ff in sorted(own.items())))
    print("largest other pairs fF: " + ", ".join(
        f"{a}-{b} {ff:.1f}" for (a, b), ff in largest(cross, args.shown)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
