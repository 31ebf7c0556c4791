# ---------------------------------------------------------------------------
# gm_plan.py  arrays, placement and channel of the transconductor cell
# ---------------------------------------------------------------------------
"""Plain Python, shared by the drawing, the parameter check and the checks."""

from dataclasses import dataclass, field

from .gm_block import NMOS, PMOS, sides
from .grid import ceil_grid, floor_grid
from .params import GuardRing, UnitArray
from .unit_plan import (PAD_HALF_H, TRACK_PITCH, edge_over, grid, inner_box,
                        trunk_nets, trunk_x)

# ---------------------------------------------------------------------------
# Geometry, nm
# ---------------------------------------------------------------------------

STUB_W         = 200         # Metal3 stubs into the channel
TRACK_W        = 200         # Metal4 channel tracks
SUPPLY_W       = 600         # Metal4 VDD and VSS tracks
TRACK_SPACE    = 250
CHANNEL_MARGIN = 400         # channel edge to the nearest track
STUB_PITCH     = TRACK_PITCH
RING_TAPS      = 2           # Metal3 stubs from each ring to its supply
TAP_INSET      = 600         # ring tap short of the ring's corner
RING_PAD_W     = 480         # Metal2 pad over a ring tap (M2.d)
RING_PAD_H     = 300
PIN_L          = 400

# rppd PCell as drawn at w = 0.5 um, measured from its body
FEED_SIDE      = 200         # SalBlock beyond the body, left and right
FEED_END       = 610         # pSD and EXTBlock beyond the body ends
HEAD_Y         = 280         # contact head centre beyond the body end
HEAD_HALF_H    = 150
HEAD_INSET     = 20          # head Metal1 inside the body edge
FEED_GAP       = 1000        # SalBlock to SalBlock of the two feeds
FEED_MARGIN    = 600         # feed extent to the ring

# port tracks run to the left or the right cell edge
LEFT_PORTS  = ("RFP", "RFN", "IBIAS", "VDD", "VSS")
RIGHT_PORTS = ("T1P", "T1N", "T2P", "T2N", "T3P", "T3N")
SUPPLIES    = ("VDD", "VSS")

# channel tracks from the bottom row up
TRACK_ORDER = ("VSS", "IBIAS", "PB", "SP1", "SP2", "SP3", "SPR", "VDD",
               "REP", "RFP", "RFN", "T1P", "T1N", "T2P", "T2N", "T3P", "T3N")

# blocks of each row, left to right; the top row is turned by 180 degrees
BOTTOM_ROW = ("mirror", "source")
TOP_ROW    = ("n", "p", "feed")


class PlanError(ValueError):
    """A cell whose blocks or channel cannot be placed."""


# ---------------------------------------------------------------------------
# Arrays
# ---------------------------------------------------------------------------

def _unit(size):
    return size.w_nm // size.fingers, size.l_nm, size.fingers


def _array(cell, role, device, size, groups, kind):
    width, length, fingers = _unit(size)
    return UnitArray(f"{cell.name}_{role}", device, width, length, fingers,
                     tuple(groups), cell.dummies,
                     GuardRing(kind, cell.ring_width_nm,
                               cell.contact_pitch_nm))


def source_groups(t):
    """(source node, devices) of the pMOS source array, in side order."""
    counts = {}
    for _, _, node, count in sides(t):
        counts[node] = counts.get(node, 0) + count
    return list(counts.items())


def arrays(cell):
    """The four unit-array sets of the cell, by role."""
    t = cell.sizes
    table = sides(t)
    return {
        "n": _array(cell, "n", NMOS, t.nmos,
                    [(side, count, "VSS") for side, _, _, count in table],
                    "ptap"),
        "p": _array(cell, "p", PMOS, t.pmos,
                    [(side, count, node) for side, _, node, count in table],
                    "ntap"),
        "source": _array(cell, "source", PMOS, t.source,
                         [(node, count, "VDD")
                          for node, count in source_groups(t)]
                         + [("PB", 1, "VDD")], "ntap"),
        "mirror": _array(cell, "mirror", NMOS, t.mirror,
                         [("MI", t.mirror_units, "VSS"),
                          ("MO", t.mirror_units, "VSS")], "ptap"),
    }


def top_nets(cell):
    """Top-level net of every subcell pin net, by role."""
    table = sides(cell.sizes)
    n = {}
    for side, gate, _, _ in table:
        n[f"{side}_G"] = gate
        n[f"{side}_D"] = side
    p = dict(n)
    for _, _, node, _ in table:
        p[node] = node
    source = {"PB_G": "PB", "PB_D": "PB"}
    for node, _ in source_groups(cell.sizes):
        source[f"{node}_G"] = "PB"
        source[f"{node}_D"] = node
    mirror = {"MI_G": "IBIAS", "MI_D": "IBIAS", "MO_G": "IBIAS",
              "MO_D": "PB"}
    feed = {"RFP": "RFP", "REP": "REP", "RFN": "RFN"}
    return {"n": n, "p": p, "source": source, "mirror": mirror, "feed": feed}


# ---------------------------------------------------------------------------
# Feed resistors
# ---------------------------------------------------------------------------

def feed_plan(cell):
    """Bodies, heads, ring and trunks of the two rppd feeds, own frame.

    The feed to RFP is on the left, the one to RFN on the right, and the
    REP trunk runs between them. Bodies stand from y = 0 to the length.
    """
    w, l = cell.sizes.feed.w_nm, cell.sizes.feed.l_nm
    right = w + 2 * FEED_SIDE + FEED_GAP
    bodies = [0, right]
    inner = (floor_grid(-FEED_SIDE - FEED_MARGIN),
             floor_grid(-FEED_END - FEED_MARGIN),
             ceil_grid(right + w + FEED_SIDE + FEED_MARGIN),
             ceil_grid(l + FEED_END + FEED_MARGIN))
    middle = floor_grid((w + right) // 2, 5)
    centre = floor_grid(w // 2, 5)
    trunks = [("RFP", centre), ("REP", middle), ("RFN", right + centre)]
    return {"bodies": bodies, "inner": inner, "trunks": trunks,
            "head_low": -HEAD_Y, "head_high": l + HEAD_Y}


# ---------------------------------------------------------------------------
# Blocks
# ---------------------------------------------------------------------------

@dataclass
class Block:
    role: str
    name: str
    kind: str                   # ring kind, ptap or ntap
    ring: str                   # ring net
    outer: tuple                # ring outer box, own frame
    ring_w: int
    trunks: list                # (top net, own x)
    turned: bool = False        # turned by 180 degrees
    dx: int = 0
    dy: int = 0
    params: object = None
    taps: list = field(default_factory=list)

    @property
    def bbox(self):
        over = edge_over(self.kind)
        left, bottom, right, top = self.outer
        return (left - over, bottom - over, right + over, top + over)

    def to_top(self, x, y):
        if self.turned:
            return -x + self.dx, -y + self.dy
        return x + self.dx, y + self.dy

    def top_box(self, box):
        x1, y1 = self.to_top(box[0], box[1])
        x2, y2 = self.to_top(box[2], box[3])
        return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    @property
    def placed(self):
        return self.top_box(self.bbox)

    @property
    def tap_y(self):
        """Centre line of the ring side that faces the channel, own frame."""
        return self.outer[3] - floor_grid(self.ring_w // 2, 5)


def _array_block(role, p, nets):
    rows, columns, _ = grid(p)
    inner = inner_box(p, rows, columns)
    w = p.guard.width_nm
    outer = (inner[0] - w, inner[1] - w, inner[2] + w, inner[3] + w)
    trunks = [(nets[net], trunk_x(p, inner[0], t))
              for t, net in enumerate(trunk_nets(p))]
    ring = "VDD" if p.guard.kind == "ntap" else "VSS"
    return Block(role, p.name, p.guard.kind, ring, outer, w, trunks,
                 params=p)


def _feed_block(cell, nets):
    feed = feed_plan(cell)
    inner = feed["inner"]
    w = cell.ring_width_nm
    outer = (inner[0] - w, inner[1] - w, inner[2] + w, inner[3] + w)
    trunks = [(nets[net], x) for net, x in feed["trunks"]]
    return Block("feed", f"{cell.name}_feed", "ptap", "VSS", outer, w,
                 trunks)


# ---------------------------------------------------------------------------
# Cell plan
# ---------------------------------------------------------------------------

@dataclass
class Plan:
    blocks: dict
    channel: tuple              # bottom and top y of the channel
    tracks: dict                # net -> (y, width, x1, x2)
    stubs: list                 # (net, x, y from, y to, role)
    outline: tuple
    left_ports: tuple = LEFT_PORTS
    right_ports: tuple = RIGHT_PORTS

    def probes(self):
        """A point on the channel track of every top net, Metal4."""
        return {net: (x1 + PIN_L // 2, y)
                for net, (y, _, x1, _) in self.tracks.items()}


def _tracks(channel_bottom, order):
    tracks = {}
    y = channel_bottom + CHANNEL_MARGIN
    for net in order:
        width = SUPPLY_W if net in SUPPLIES else TRACK_W
        tracks[net] = (y + width // 2, width)
        y += width + TRACK_SPACE
    return tracks, y - TRACK_SPACE + CHANNEL_MARGIN


def _choose_taps(block, taken):
    """Ring taps on the channel side, clear of every other stub."""
    left, _, right, _ = block.outer
    x = right - block.ring_w - TAP_INSET
    chosen = []
    while x >= left + block.ring_w + TAP_INSET and len(chosen) < RING_TAPS:
        top_x, _ = block.to_top(x, 0)
        if all(abs(top_x - other) >= STUB_PITCH for other in taken):
            chosen.append(x)
            taken.append(top_x)
            x -= STUB_PITCH
        else:
            x -= 10
    if len(chosen) < RING_TAPS:
        raise PlanError(f"the ring of {block.name} has no room for "
                        f"{RING_TAPS} taps clear of the channel stubs")
    return chosen


def plan(cell):
    """Blocks, channel tracks, stubs and outline of the cell."""
    nets = top_nets(cell)
    sets = arrays(cell)
    blocks = {role: _array_block(role, sets[role], nets[role])
              for role in sets}
    blocks["feed"] = _feed_block(cell, nets["feed"])
    return channel_plan(blocks, (BOTTOM_ROW, TOP_ROW), cell.gap_nm,
                        TRACK_ORDER, LEFT_PORTS, RIGHT_PORTS)


def channel_plan(blocks, rows, gap, order, left_ports, right_ports):
    """Two rows of blocks about one Metal4 channel, wired track by track.

    rows holds the roles of the bottom and the top row, left to right; the
    top row is turned by 180 degrees so that every block faces the channel.
    """
    bottom_row, top_row = rows

    # bottom row hangs from the channel, the top row stands on it
    low = max(b.bbox[3] - b.bbox[1] for b in
              (blocks[r] for r in bottom_row))
    channel_bottom = low + gap
    raw, channel_top = _tracks(channel_bottom, order)
    channel_top += gap
    x = 0
    for role in bottom_row:
        block = blocks[role]
        block.dx = x - block.bbox[0]
        block.dy = channel_bottom - gap - block.bbox[3]
        x = block.placed[2] + gap
    x = 0
    for role in top_row:
        block = blocks[role]
        block.turned = True
        block.dx = x + block.bbox[2]
        block.dy = channel_top + block.bbox[3]
        x = block.placed[2] + gap
    right = max(b.placed[2] for b in blocks.values())
    top = max(b.placed[3] for b in blocks.values())
    outline = (0, 0, right, top)

    # trunk stubs, then ring taps clear of them
    stubs = []
    for block in blocks.values():
        for net, own_x in block.trunks:
            top_x, edge = block.to_top(own_x, block.bbox[3])
            stubs.append((net, top_x, edge, block.role))
    taken = [x for _, x, _, _ in stubs]
    for role in bottom_row + top_row:
        block = blocks[role]
        block.taps = _choose_taps(block, taken)
        for own_x in block.taps:
            top_x, ring_y = block.to_top(own_x, block.tap_y)
            stubs.append((block.ring, top_x, ring_y, role))

    # each stub runs to its net's track
    found = {net for net, _, _, _ in stubs}
    missing = [net for net in order if net not in found]
    if missing:
        raise PlanError(f"no block reaches the nets {', '.join(missing)}")
    tracks = {}
    placed_stubs = []
    for net, (y, width) in raw.items():
        xs = [x for name, x, _, _ in stubs if name == net]
        x1, x2 = min(xs) - PAD_HALF_H, max(xs) + PAD_HALF_H
        if net in left_ports:
            x1 = outline[0]
        if net in right_ports:
            x2 = outline[2]
        tracks[net] = (y, width, x1, x2)
    for net, x, start, role in stubs:
        y = tracks[net][0]
        end = y + PAD_HALF_H if start < y else y - PAD_HALF_H
        placed_stubs.append((net, x, start, end, role))
    _check_stubs(placed_stubs)
    return Plan(blocks, (channel_bottom, channel_top - gap), tracks,
                placed_stubs, outline, tuple(left_ports), tuple(right_ports))


def _check_stubs(stubs):
    """Stubs of different nets closer than the pitch where they overlap."""
    for k, (net, x, a, b, _) in enumerate(stubs):
        for other, ox, oa, ob, _ in stubs[k + 1:]:
            if other == net or abs(x - ox) >= STUB_PITCH:
                continue
            if min(a, b) <= max(oa, ob) and min(oa, ob) <= max(a, b):
                raise PlanError(f"the {net} and {other} stubs at x = "
                                f"{x / 1000:.3f} and {ox / 1000:.3f} um "
                                f"overlap")


# ---------------------------------------------------------------------------
# What the own checks expect
# ---------------------------------------------------------------------------

ARRAY_OF_ROLE = {"unit_n": "n", "unit_p": "p", "source": "source",
                 "diode_p": "source", "mirror_n": "mirror"}


def expected_groups(cell):
    """Expected arrays and dummies of each ring kind.

    Returns {kind: ([(array name, {(gate, pair): fingers}, (finger w, l),
    fingers per unit)], dummy key, dummy fingers)}, counted from the
    block's transistor list, so that the drawn counts are judged against
    the netlist that the benches simulate.
    """
    from .gm_block import instances
    sets = arrays(cell)
    expected = {role: {} for role in sets}
    for device in instances(cell.sizes):
        role = ARRAY_OF_ROLE[device.role]
        key = (device.gate, tuple(sorted((device.drain, device.source))))
        table = expected[role]
        table[key] = table.get(key, 0) + device.size.fingers
    found = {}
    for kind, ring in (("ptap", "VSS"), ("ntap", "VDD")):
        chosen = [role for role, p in sets.items() if p.guard.kind == kind]
        entries = [(sets[role].name, expected[role],
                    (sets[role].unit_w_nm, sets[role].unit_l_nm),
                    sets[role].fingers) for role in chosen]
        dummies = 0
        for role in chosen:
            p = sets[role]
            rows, _, slots = grid(p)
            fillers = sum(1 for group in slots.values() if group is None)
            dummies += (2 * rows * p.dummies + fillers) * p.fingers
        found[kind] = (entries, (ring, (ring, ring)), dummies)
    return found


def outline_nm(cell):
    """Width and height of the drawn cell."""
    left, bottom, right, top = plan(cell).outline
    return right - left, top - bottom
