# ---------------------------------------------------------------------------
# resistor_plan.py  columns, nets, channels and outline of a resistor array
# ---------------------------------------------------------------------------
"""Plain Python, shared by the drawing, the parameter check and the checks."""

from dataclasses import dataclass

from . import kit
from .gm_plan import FEED_END, FEED_SIDE, HEAD_HALF_H, HEAD_INSET, HEAD_Y
from .grid import ceil_grid, floor_grid
from .unit_plan import PAD_HALF_H

# ---------------------------------------------------------------------------
# Geometry, nm
# ---------------------------------------------------------------------------

SEGMENT_GAP   = 420          # SalBlock to SalBlock of neighbours (Sal.b)
MARGIN        = 600          # PCell extent to the ring
CHANNEL_GAP   = 300          # ring edge to the first channel track
TRACK_W       = 200          # Metal3 channel tracks
TRACK_PITCH   = 450
TRACK_SPACE   = 250          # track end to track end on one line
STUB_W        = 200          # Metal2 stubs from the heads
PIN_L         = 400

BOTTOM, TOP = "bottom", "top"


def pitch(p):
    return p.w_nm + 2 * FEED_SIDE + SEGMENT_GAP


def head_y(p, side):
    return -HEAD_Y if side == BOTTOM else p.l_nm + HEAD_Y


# ---------------------------------------------------------------------------
# Nets
# ---------------------------------------------------------------------------

def join_nets(p, k):
    """Inner nets of resistor k between its segments, named by its end."""
    minus = p.resistors[k][1]
    return [f"{minus}_J{j + 1}" for j in range(p.segments - 1)]


def chain(p, k):
    """Nets from the plus end to the minus end of resistor k."""
    plus, minus = p.resistors[k]
    return [plus] + join_nets(p, k) + [minus]


def ports(p):
    """Plus nets in order of first use, then minus nets, then the ring."""
    found = []
    for plus, _ in p.resistors:
        if plus not in found:
            found.append(plus)
    return found + [minus for _, minus in p.resistors] + [p.ring_net]


def segment_name(k, j):
    return f"R{k}_{j}"


# ---------------------------------------------------------------------------
# Columns
# ---------------------------------------------------------------------------
# A pair (a, b) is drawn as a b b a, repeated for every two segments, so both
# resistors share the block's centre. Pairs come first in the order given,
# then every unpaired resistor with its segments side by side, and the
# dummies stand at both ends of the row.

def order(p):
    """Resistor index of every column from the left, None for a dummy."""
    paired = {index for pair in p.pairs for index in pair}
    found = []
    for a, b in p.pairs:
        found += [a, b, b, a] * (p.segments // 2)
    for k in range(len(p.resistors)):
        if k not in paired:
            found += [k] * p.segments
    return [None] * p.dummies + found + [None] * p.dummies


@dataclass(frozen=True)
class Column:
    x: int                      # left edge of the body
    resistor: object            # index, or None for a dummy
    segment: int                # place in the resistor's chain
    bottom: str                 # net of the bottom head
    top: str                    # net of the top head


def columns(p):
    """Every segment of the row, with the nets of both heads.

    Segment j of a chain runs upward when j is even and downward when j is
    odd, so its joins alternate between the top and the bottom heads.
    """
    found = []
    counts = {}
    for c, k in enumerate(order(p)):
        x = c * pitch(p)
        if k is None:
            found.append(Column(x, None, 0, p.ring_net, p.ring_net))
            continue
        j = counts.get(k, 0)
        counts[k] = j + 1
        nets = chain(p, k)
        low, high = nets[j], nets[j + 1]
        if j % 2:
            low, high = high, low
        found.append(Column(x, k, j, low, high))
    return found


def stub_x(p, column):
    return column.x + floor_grid(p.w_nm // 2, 5)


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

@dataclass
class Plan:
    columns: list
    inner: tuple                # ring inner box
    outer: tuple                # ring outer box
    stubs: list                 # (net, side, x, head y, end y)
    tracks: dict                # net -> (side, y, x1, x2)
    edge_pins: list             # (net, side, x, end y) of one-head ports
    track_pins: list            # nets whose track reaches the left edge
    outline: tuple


def _pack(intervals):
    """Track index of every (net, x1, x2), packed from the left."""
    ends = []
    placed = {}
    for net, x1, x2 in sorted(intervals, key=lambda entry: entry[1:]):
        for t, end in enumerate(ends):
            if end + TRACK_SPACE <= x1:
                ends[t] = x2
                placed[net] = t
                break
        else:
            placed[net] = len(ends)
            ends.append(x2)
    return placed, len(ends)


def plan(p):
    """Columns, ring, channel tracks, stubs and outline, own frame.

    Bodies stand from y = 0 to the length. A net with several heads on one
    side gets a Metal3 track in the channel beyond the ring on that side;
    a port with one head runs on its Metal2 stub to the cell edge.
    """
    found = columns(p)
    w, l = p.w_nm, p.l_nm
    last = found[-1].x
    inner = (floor_grid(-FEED_SIDE - MARGIN), floor_grid(-FEED_END - MARGIN),
             ceil_grid(last + w + FEED_SIDE + MARGIN),
             ceil_grid(l + FEED_END + MARGIN))
    ring = p.guard.width_nm
    outer = (inner[0] - ring, inner[1] - ring, inner[2] + ring,
             inner[3] + ring)
    over = kit.PSD_ENC_ACTIV
    left, right = outer[0] - over, outer[2] + over
    port_nets = set(ports(p))

    heads = {BOTTOM: {}, TOP: {}}
    for column in found:
        if column.resistor is None:
            continue
        x = stub_x(p, column)
        heads[BOTTOM].setdefault(column.bottom, []).append(x)
        heads[TOP].setdefault(column.top, []).append(x)

    tracks, stubs, edge_pins, track_pins = {}, [], [], []
    edges = {}
    for side, sign in ((BOTTOM, -1), (TOP, 1)):
        shared = {net: xs for net, xs in heads[side].items() if len(xs) > 1}
        intervals = []
        for net, xs in shared.items():
            x1 = left if net in port_nets else min(xs) - PAD_HALF_H
            intervals.append((net, x1, max(xs) + PAD_HALF_H))
        placed, count = _pack(intervals)
        ring_edge = outer[1] - over if side == BOTTOM else outer[3] + over
        first = ring_edge + sign * (CHANNEL_GAP + TRACK_W // 2)
        for net, x1, x2 in intervals:
            y = first + sign * placed[net] * TRACK_PITCH
            tracks[net] = (side, y, x1, x2)
            if x1 == left:
                track_pins.append(net)
        edge = ring_edge
        if count:
            edge = first + sign * ((count - 1) * TRACK_PITCH + PAD_HALF_H)
        edges[side] = edge
        for net, xs in heads[side].items():
            for x in xs:
                if net in tracks:
                    end = tracks[net][1] + sign * PAD_HALF_H
                else:
                    end = edge
                    edge_pins.append((net, side, x, end))
                stubs.append((net, side, x, head_y(p, side), end))
    outline = (left, edges[BOTTOM], right, edges[TOP])
    return Plan(found, inner, outer, stubs, tracks, edge_pins, track_pins,
                outline)


def outline_nm(p):
    left, bottom, right, top = plan(p).outline
    return right - left, top - bottom


def dummy_bars(p, layout_plan):
    """Metal1 bars from the ring to the dummy heads at each end, own frame."""
    dummies = [c for c in layout_plan.columns if c.resistor is None]
    if not dummies:
        return []
    inner = layout_plan.inner
    left_end = dummies[p.dummies - 1].x + p.w_nm - HEAD_INSET
    right_start = dummies[p.dummies].x + HEAD_INSET
    bars = []
    for side in (BOTTOM, TOP):
        y = head_y(p, side)
        bars.append((inner[0], y - HEAD_HALF_H, left_end, y + HEAD_HALF_H))
        bars.append((right_start, y - HEAD_HALF_H, inner[2],
                     y + HEAD_HALF_H))
    return bars


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

def devices(p):
    """One rppd for every segment, from its plus side to its minus side.

    The dummies are left out, because both their heads are on the ring net
    and LVS drops a shorted device.
    """
    from .netlist import Resistor
    found = []
    for k in range(len(p.resistors)):
        nets = chain(p, k)
        for j in range(p.segments):
            found.append(Resistor(name=segment_name(k, j), model=p.device,
                                  w_nm=p.w_nm, l_nm=p.l_nm, plus=nets[j],
                                  minus=nets[j + 1], body=p.ring_net))
    return found


def centroids(p):
    """Mean body centre x of each resistor's segments, own frame, nm."""
    found = {}
    for column in columns(p):
        if column.resistor is not None:
            found.setdefault(column.resistor, []).append(column.x
                                                         + p.w_nm / 2)
    return {k: sum(xs) / len(xs) for k, xs in found.items()}
