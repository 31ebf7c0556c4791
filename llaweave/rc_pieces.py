# ---------------------------------------------------------------------------
# rc_pieces.py  capacitance pieces of an RC netlist placed again
# ---------------------------------------------------------------------------
"""Places again the capacitance that signoff lumps on device terminals.

With wire resistance, signoff names each node of a net NET__piece and puts
the net's capacitance on at most four of its nodes, chosen by name. Where
one of them is a device terminal, a quarter of the net's wiring sits on one
gate or diffusion behind that terminal's resistance. For a study of that
placement, two copies are written:

- moved: every such piece goes to the net's own node (NET), which signoff
  keeps as one piece of every net;
- spread: every such piece is split evenly over the wire nodes of its net
  (its nodes that are no device terminal, the net's own node among them);
  where both ends of a capacitor are such pieces, it is split into as many
  parts as the larger net has wire nodes, and the nodes of the two nets are
  taken in turn.

Resistors, devices and all other capacitors stay as they are. A copy holds
the same capacitance on every net as the netlist it came from.
"""

from collections import defaultdict
from decimal import Decimal
from pathlib import Path
import re

from .xschem import spice_number

PIECE   = "__"
TERMINAL = re.compile(r".+__.*t\d+\Z")    # signoff's device-terminal pieces


class PiecesError(ValueError):
    """A netlist whose pieces cannot be placed again."""


def _net(node):
    return node.split(PIECE, 1)[0]


def _read(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PiecesError(f"{path}: cannot be read ({error.strerror})")
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise PiecesError(f"{path}: holds no .subckt")
    return lines


def _nodes(path, lines):
    """Device terminals, and every node of each net."""
    terminals, nodes = set(), defaultdict(set)
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0][0] in "*.+":
            if words and words[0] == "+":
                raise PiecesError(f"{path}:{number}: continuation lines are "
                                  f"not read: {line}")
            continue
        kind = words[0][0].upper()
        if kind == "X":
            positional = [w for w in words[1:] if "=" not in w]
            if len(positional) != 5:
                raise PiecesError(f"{path}:{number}: cannot be parsed: {line}")
            terminals.update(positional[:4])
            members = positional[:4]
        elif kind in "RC":
            if len(words) != 4:
                raise PiecesError(f"{path}:{number}: cannot be parsed: {line}")
            members = words[1:3]
        else:
            raise PiecesError(f"{path}:{number}: unknown element kind "
                              f"{kind}: {line}")
        for node in members:
            nodes[_net(node)].add(node)
    return terminals, nodes


def _wire_nodes(members, terminals):
    """The nodes of a net that are no device terminal, its own among them."""
    return sorted(node for node in members if node not in terminals)


def _lumped(node, terminals):
    return node in terminals and TERMINAL.fullmatch(node) is not None


def placed(path, how):
    """The netlist's lines with the terminal pieces moved or spread, and
    the count of capacitors that were placed again."""
    if how not in ("moved", "spread"):
        raise PiecesError(f"placement {how!r} is neither moved nor spread")
    lines = _read(path)
    terminals, nodes = _nodes(path, lines)
    out, count = [], 0
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0][0].upper() != "C":
            out.append(line)
            continue
        try:
            farads = spice_number(words[3])
        except ValueError:
            raise PiecesError(f"{path}:{number}: {words[3]} is not a SPICE "
                              f"number: {line}")
        ends = [k for k in (1, 2) if _lumped(words[k], terminals)]
        if not ends:
            out.append(line)
            continue
        count += 1
        for k in ends:
            if _net(words[k]) not in nodes[_net(words[k])]:
                raise PiecesError(f"{path}:{number}: net {_net(words[k])} "
                                  f"has no node of its own name: {line}")
        if how == "moved":
            for k in ends:
                words[k] = _net(words[k])
            out.append(" ".join(words))
            continue
        # spread: a piece on a terminal end goes over its net's wire nodes;
        # with two such ends, the nodes of the two nets are paired in turn
        choices = [_wire_nodes(nodes[_net(words[k])], terminals)
                   if k in ends else [words[k]] for k in (1, 2)]
        count_pairs = max(map(len, choices))
        share = farads / count_pairs
        pairs = [(choices[0][index % len(choices[0])],
                  choices[1][index % len(choices[1])])
                 for index in range(count_pairs)]
        for index, (a, b) in enumerate(pairs):
            out.append(f"{words[0]}s{index} {a} {b} {_text(share)}")
    return out, count


def _text(farads):
    return format(Decimal(farads).normalize(), "g") if farads else "0"


def net_capacitance(lines):
    """Total capacitance on each net, for the check that none changed."""
    totals = defaultdict(Decimal)
    for line in lines:
        words = line.split()
        if words and words[0][0].upper() == "C":
            for node in words[1:3]:
                totals[_net(node)] += spice_number(words[3])
    return dict(totals)


def write_placed(source, target, how):
    """Writes the moved or spread copy; returns the count placed again."""
    lines, count = placed(source, how)
    before = net_capacitance(_read(source))
    after = net_capacitance(lines)
    for net in sorted(set(before) | set(after)):
        if abs(before.get(net, 0) - after.get(net, 0)) > \
                Decimal("1e-9") * max(before.get(net, 0), Decimal("1e-18")):
            raise PiecesError(f"{source}: net {net} would change from "
                              f"{before.get(net, 0)} to {after.get(net, 0)} F")
    header = [f"* {Path(target).name}  written by scripts/rc_study.py from "
              f"{Path(source).name}: capacitance pieces on device terminals "
              f"{how}"]
    Path(target).write_text("\n".join(header + lines) + "\n")
    return count
