# ---------------------------------------------------------------------------
# unit_plan.py  placement, tracks and outline of the unit array
# ---------------------------------------------------------------------------
"""Plain Python, shared by the drawing and the parameter check."""

from functools import lru_cache
from itertools import combinations

from . import kit
from .grid import ceil_grid, floor_grid
from .switch_plan import centre_offset, pcell_strips

# ---------------------------------------------------------------------------
# Geometry, nm
# ---------------------------------------------------------------------------

TRACK_PITCH   = 410          # Metal2 and Metal3 at 200 nm width, 210 nm space
TRACK_W       = 200
PAD_HALF_H    = 145          # Metal1 pad under a Via1, 290 nm tall
PAD_HALF_W    = 105
GATE_TRACK_DY = 330          # first gate track over the gate bar centre
STUB_W        = 210          # Metal1 gate stub
TIE_W         = 300          # Metal1 tie from a dummy to the tap above
WIDE_SPACE    = 240          # Metal1 beside the 300 nm tap strip (M1.e)
TAP_H         = 300
TAP_CLEAR     = 330          # tap activ to the next finger (pSD.j, pSD.d1)
POLY_BAR_TOP  = 485          # gate strap poly above the finger top
POLY_ACTIV    = 70
ACTIV_SPACE   = 210
SIDE_GAP      = 300          # outer columns to the ring
TRUNK_MARGIN  = 400          # first and last trunk to the ring
TRACK_END     = 200          # Metal2 tracks short of the ring
PSD_SIDE      = 180          # row pSD beyond the pMOS activ (pSD.c)
PSD_BELOW     = 300          # row pSD below the finger (pSD.i)
PSD_ABOVE     = 515          # row pSD over the gate strap poly
GRID_X        = 20

# grids tried for the placement
ROWS_MAX      = 15
ASPECT_MAX    = 2


def edge_over(kind):
    """Cell edge beyond the ring's outer edge."""
    return kit.NWELL_ENC_TAP if kind == "ntap" else kit.PSD_ENC_ACTIV


# ---------------------------------------------------------------------------
# Nets
# ---------------------------------------------------------------------------

def ring_net(p):
    return "VDD" if p.guard.kind == "ntap" else "VSS"


def group_nets(p):
    """(name, units, gate, drain, source) of every group, in order.

    An entry is (name, units[, source[, gate[, drain]]]); nets it does not
    name are NAME_S, NAME_G and NAME_D.
    """
    nets = []
    for entry in p.groups:
        name, units = entry[0], entry[1]
        source = entry[2] if len(entry) > 2 else f"{name}_S"
        gate = entry[3] if len(entry) > 3 else f"{name}_G"
        drain = entry[4] if len(entry) > 4 else f"{name}_D"
        nets.append((name, units, gate, drain, source))
    return nets


def gate_nets(p):
    """Gate nets in gate-track order; groups may share one."""
    nets = []
    for _, _, gate, _, _ in group_nets(p):
        if gate not in nets:
            nets.append(gate)
    return nets


def track_nets(p):
    """Source and drain nets in track order over the finger."""
    nets = []
    for _, _, _, drain, source in group_nets(p):
        for net in (drain, source):
            if net not in nets:
                nets.append(net)
    return nets


def trunk_nets(p):
    """Nets brought to pins on Metal3 at the top edge."""
    nets = list(gate_nets(p))
    nets += [net for net in track_nets(p) if net != ring_net(p)]
    return nets


def finger_w_min(tracks):
    """Least finger that holds this many Metal2 tracks with their pads."""
    return 2 * PAD_HALF_H + (tracks - 1) * TRACK_PITCH


def track_y(p, net):
    """Metal2 track centre over the finger, from the finger bottom."""
    index = track_nets(p).index(net)
    return p.unit_w_nm - PAD_HALF_H - index * TRACK_PITCH


def gate_y(p, index):
    """Metal2 centre of gate track index, from the finger bottom."""
    return p.unit_w_nm + GATE_TRACK_DY + index * TRACK_PITCH


# ---------------------------------------------------------------------------
# Common-centroid placement
# ---------------------------------------------------------------------------
# Slots carry doubled offsets from the array centre, so that a grid of even
# size has integer offsets too. A group sits on the centre when its offsets
# sum to zero: pairs of slots mirrored through the centre do, and so does a
# triple p, q, -(p + q), whose mirror is a second such triple.

def _slots(rows, columns):
    return [(2 * c - (columns - 1), 2 * r - (rows - 1))
            for r in range(rows) for c in range(columns)]


def _triples(free):
    """Zero-sum triples of free slots, nearest the centre first."""
    found = set()
    for a, b in combinations(sorted(free), 2):
        c = (-a[0] - b[0], -a[1] - b[1])
        if c in free and c not in (a, b) and (0, 0) not in (a, b, c):
            found.add(tuple(sorted((a, b, c))))
    return sorted(found, key=lambda t: (sum(x * x + y * y for x, y in t), t))


def _take_hexad(free):
    """A triple and its mirror, both free, or None."""
    for triple in _triples(free):
        mirror = tuple((-x, -y) for x, y in triple)
        if all(s in free for s in mirror):
            for s in triple + mirror:
                free.discard(s)
            return triple, mirror
    return None


@lru_cache(maxsize=256)
def placement(counts, rows, columns):
    """Group index (or None for a filler) of every slot, or None.

    counts is the tuple of unit counts; the result maps (row, column) to a
    group index, and every group's doubled offsets sum to zero. The centre
    slot goes to a filler when that leaves the odd groups in pairs, else to
    an odd group, a single-unit group first.
    """
    odd = [k for k, n in enumerate(counts) if n % 2]
    choices = [None] + [k for k in odd if counts[k] == 1][:1] + odd[:1]
    if len(odd) % 2:
        choices = choices[1:] + [None]
    for centre in choices:
        slots = _place(counts, rows, columns, centre)
        if slots is not None:
            return slots
    return None


def _place(counts, rows, columns, centre):
    fillers = rows * columns - sum(counts)
    if fillers < 0:
        return None
    free = set(_slots(rows, columns))
    owner = {}
    need = list(counts)
    odd = [k for k, n in enumerate(counts) if n % 2]
    singles = [k for k in odd if counts[k] == 1]
    if len(singles) > 1 or (singles and centre != singles[0]):
        return None

    # the centre slot, if the grid has one
    if (0, 0) in free:
        free.discard((0, 0))
        owner[(0, 0)] = centre
        if centre is None:
            if not fillers:
                return None
            fillers -= 1
        else:
            odd.remove(centre)
            need[centre] -= 1
    elif odd:
        return None

    # odd groups in pairs on mirrored triples; the last one mirrors fillers
    while odd:
        first = odd.pop(0)
        second = odd.pop(0) if odd else None
        if second is None and fillers < 3:
            return None
        hexad = _take_hexad(free)
        if hexad is None:
            return None
        for s in hexad[0]:
            owner[s] = first
        for s in hexad[1]:
            owner[s] = second
        need[first] -= 3
        if second is None:
            fillers -= 3
        else:
            need[second] -= 3
    if fillers % 2 or any(n < 0 or n % 2 for n in need):
        return None

    # mirrored pairs: fillers on the outermost, groups dealt from the centre
    pairs = sorted({tuple(sorted((s, (-s[0], -s[1])))) for s in free},
                   key=lambda pair: (pair[1][0] ** 2 * rows ** 2
                                     + pair[1][1] ** 2 * columns ** 2, pair))
    for pair in pairs[len(pairs) - fillers // 2:]:
        for s in pair:
            owner[s] = None
    pairs = pairs[:len(pairs) - fillers // 2]
    wanted = [n // 2 for n in need]
    given = [0] * len(counts)
    for pair in pairs:
        open_groups = [k for k in range(len(counts)) if given[k] < wanted[k]]
        if not open_groups:
            return None
        k = min(open_groups, key=lambda k: (given[k] / wanted[k], k))
        given[k] += 1
        for s in pair:
            owner[s] = k
    if given != wanted:
        return None

    slots = {}
    for (x, y), k in owner.items():
        slots[((y + rows - 1) // 2, (x + columns - 1) // 2)] = k
    return slots


# ---------------------------------------------------------------------------
# Pitches and outline
# ---------------------------------------------------------------------------

def activ_width(p):
    width, _ = pcell_strips(p.fingers, p.unit_l_nm)
    return width


def column_pitch(p):
    """Activ to activ at Act.b; pads and bars stay inside the activ."""
    return ceil_grid(activ_width(p) + ACTIV_SPACE, GRID_X)


def tap_dy(p):
    """Tap strip centre above the finger top."""
    top_pad = gate_y(p, len(gate_nets(p)) - 1) - p.unit_w_nm + PAD_HALF_H
    above = max(top_pad + WIDE_SPACE, POLY_BAR_TOP + POLY_ACTIV)
    return ceil_grid(above + TAP_H // 2)


def row_pitch(p):
    return p.unit_w_nm + tap_dy(p) + TAP_H // 2 + TAP_CLEAR


def trunk_x(p, inner_left, k):
    return inner_left + TRUNK_MARGIN + k * TRACK_PITCH


def inner_box(p, rows, columns):
    """The ring's inner box (left, bottom, right, top) on the 10 nm grid."""
    pitch = column_pitch(p)
    width = activ_width(p)
    offset = centre_offset(width)
    first = -p.dummies
    last = columns - 1 + p.dummies
    left = floor_grid(first * pitch - offset - SIDE_GAP)
    right = last * pitch - offset + width + SIDE_GAP
    trunks = trunk_x(p, left, len(trunk_nets(p)) - 1) + TRUNK_MARGIN
    right = ceil_grid(max(right, trunks))
    top = (rows - 1) * row_pitch(p) + p.unit_w_nm + tap_dy(p) - TAP_H // 2
    return left, -TAP_CLEAR, right, ceil_grid(top)


def outline_for(p, rows, columns):
    left, bottom, right, top = inner_box(p, rows, columns)
    grow = 2 * (p.guard.width_nm + edge_over(p.guard.kind))
    return right - left + grow, top - bottom + grow


def grid(p):
    """(rows, columns, slots) of the least outline area, or None.

    Every grid up to ROWS_MAX rows that places the groups on one centroid
    with the fewest fillers for its rows is tried. Grids whose outline is
    at most ASPECT_MAX times longer than wide come first, and ties go to
    fewer rows.
    """
    counts = tuple(entry[1] for entry in p.groups)
    total = sum(counts)
    best = None
    for rows in range(1, min(ROWS_MAX, total) + 1):
        start = -(-total // rows)
        for columns in range(start, start + 4):
            slots = placement(counts, rows, columns)
            if slots is None:
                continue
            width, height = outline_for(p, rows, columns)
            long = max(width, height) > ASPECT_MAX * min(width, height)
            key = (long, width * height, rows)
            if best is None or key < best[0]:
                best = (key, rows, columns, slots)
            break
    if best is None:
        return None
    return best[1], best[2], best[3]


def outline_nm(p):
    """Width and height of the drawn cell, or None when nothing places."""
    chosen = grid(p)
    if chosen is None:
        return None
    return outline_for(p, chosen[0], chosen[1])
