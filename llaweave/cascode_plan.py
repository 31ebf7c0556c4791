# ---------------------------------------------------------------------------
# cascode_plan.py  arrays, placement and channel of the cascoded mirror
# ---------------------------------------------------------------------------
"""Plain Python, shared by the drawing, the parameter check and the checks."""

from dataclasses import dataclass

from .params import UnitArray
from .unit_plan import (PAD_HALF_H, edge_over, grid, inner_box, trunk_nets,
                        trunk_x)

# ---------------------------------------------------------------------------
# Geometry, nm
# ---------------------------------------------------------------------------

GAP         = 1000           # block to block, and blocks to the channel
TRACK_W     = 200            # Metal4 channel tracks
TRACK_SPACE = 250
STUB_W      = 200            # Metal3 trunk stubs up to the channel
PIN_L       = 400

# ---------------------------------------------------------------------------
# Nets
# ---------------------------------------------------------------------------

REF  = "REF"
VCAS = "VCAS"


def ring_net(p):
    return "VDD" if p.guard.kind == "ntap" else "VSS"


def output_net(k):
    return f"OUT{k + 1}"


def branches(p):
    """(mirror group, cascode group, units, top drain, cascode source)."""
    found = [("R", "CR", p.reference, REF, "SR")]
    for k, units in enumerate(p.outputs):
        found.append((f"O{k + 1}", f"C{k + 1}", units, output_net(k),
                      f"S{k + 1}"))
    return found


def ports(p):
    """REF, VCAS, every output and the ring net."""
    return [REF, VCAS] + [output_net(k) for k in range(len(p.outputs))] \
        + [ring_net(p)]


def inner_nets(p):
    """Mirror drains, each the source of its branch's cascode."""
    return [source for _, _, _, _, source in branches(p)]


# ---------------------------------------------------------------------------
# Arrays
# ---------------------------------------------------------------------------
# Every mirror unit has its gate on REF and its drain on its branch's inner
# node. The cascode of a branch is as many cascode units as the branch has
# mirror units, so that each branch runs its cascode at the reference's
# current density and every mirror drain sits at the same voltage.

def mirror_array(p):
    ring = ring_net(p)
    groups = tuple((mirror, units, ring, REF, source)
                   for mirror, _, units, _, source in branches(p))
    return UnitArray(f"{p.name}_mirror", p.device, p.unit_w_nm, p.unit_l_nm,
                     p.fingers, groups, p.dummies, p.guard)


def cascode_array(p):
    groups = tuple((cascode, units, source, VCAS, drain)
                   for _, cascode, units, drain, source in branches(p))
    return UnitArray(f"{p.name}_cascode", p.device, p.cascode_w_nm,
                     p.cascode_l_nm, p.cascode_fingers, groups, p.dummies,
                     p.guard)


def arrays(p):
    return {"mirror": mirror_array(p), "cascode": cascode_array(p)}


# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

@dataclass
class Block:
    role: str
    params: object
    dx: int                     # translation of the array cell
    dy: int
    outer: tuple                # ring outer box, cell frame
    bbox: tuple                 # array outline, cell frame
    trunks: list                # (net, x), cell frame


@dataclass
class Plan:
    blocks: dict
    tracks: dict                # net -> (y, x1, x2)
    stubs: list                 # (net, x, y from, y to)
    outline: tuple

    def probes(self):
        """A point on the Metal4 track of every inner net."""
        return {net: (x1 + PAD_HALF_H, y)
                for net, (y, x1, _) in self.tracks.items()
                if net[0] == "S"}


def _block(role, q, x):
    rows, columns, _ = grid(q)
    inner = inner_box(q, rows, columns)
    w = q.guard.width_nm
    over = edge_over(q.guard.kind)
    outer = (inner[0] - w, inner[1] - w, inner[2] + w, inner[3] + w)
    own = (outer[0] - over, outer[1] - over, outer[2] + over,
           outer[3] + over)
    dx, dy = x - own[0], -own[1]
    trunks = [(net, trunk_x(q, inner[0], t) + dx)
              for t, net in enumerate(trunk_nets(q))]
    return Block(role, q, dx, dy,
                 (outer[0] + dx, outer[1] + dy, outer[2] + dx,
                  outer[3] + dy),
                 (own[0] + dx, own[1] + dy, own[2] + dx, own[3] + dy),
                 trunks)


def plan(p):
    """Blocks, channel tracks, stubs and outline of the cell.

    The mirror array stands at the left and the cascode array at its right,
    bottoms level, and a Metal4 channel above both joins their trunks.
    """
    blocks = {}
    x = 0
    for role, q in arrays(p).items():
        blocks[role] = _block(role, q, x)
        x = blocks[role].bbox[2] + GAP
    right = max(block.bbox[2] for block in blocks.values())

    # one track for every net, ports first
    order = ports(p)[:-1] + inner_nets(p)
    y = max(block.bbox[3] for block in blocks.values()) + GAP
    track_y = {}
    for net in order:
        track_y[net] = y + TRACK_W // 2
        y += TRACK_W + TRACK_SPACE
    # every track has a stub whose via pad reaches over it
    top = track_y[order[-1]] + PAD_HALF_H

    stubs = []
    for block in blocks.values():
        for net, trunk in block.trunks:
            stubs.append((net, trunk, block.bbox[3],
                          track_y[net] + PAD_HALF_H))
    tracks = {}
    outputs = {output_net(k) for k in range(len(p.outputs))}
    for net in order:
        xs = [trunk for name, trunk, _, _ in stubs if name == net]
        x1, x2 = min(xs) - PAD_HALF_H, max(xs) + PAD_HALF_H
        if net in (REF, VCAS):
            x1 = 0
        if net in outputs:
            x2 = right
        tracks[net] = (track_y[net], x1, x2)
    return Plan(blocks, tracks, stubs, (0, 0, right, top))


def outline_nm(p):
    left, bottom, right, top = plan(p).outline
    return right - left, top - bottom


# ---------------------------------------------------------------------------
# What the own checks expect
# ---------------------------------------------------------------------------

def expected_groups(p):
    """([(array name, {(gate, pair): fingers}, (w, l), fingers per unit)],
    dummy key, dummy fingers) of both arrays, counted from the device list
    that the schematic is written from."""
    from .netlist import unit_array_devices
    ring = ring_net(p)
    dummy_key = (ring, (ring, ring))
    entries = []
    dummies = 0
    for q in arrays(p).values():
        expected = {}
        for device in unit_array_devices(q):
            key = (device.g, tuple(sorted((device.d, device.s))))
            expected[key] = expected.get(key, 0) + device.ng
        entries.append((q.name, expected, (q.unit_w_nm, q.unit_l_nm),
                        q.fingers))
        rows, _, slots = grid(q)
        fillers = sum(1 for group in slots.values() if group is None)
        dummies += (2 * rows * q.dummies + fillers) * q.fingers
    return entries, dummy_key, dummies
