# ---------------------------------------------------------------------------
# cap_plan.py  placement, tracks and outline of the MIM capacitor array
# ---------------------------------------------------------------------------
"""Plain Python, shared by the drawing, the parameter check and the views."""

from dataclasses import dataclass
from functools import lru_cache
import re

from .grid import ceil_grid, floor_grid
from .unit_plan import placement

# ---------------------------------------------------------------------------
# Geometry, nm
# ---------------------------------------------------------------------------

PLATE_OVER   = 600           # Metal5 bottom plate beyond the MIM (MIM.c)
TOP_OVER     = 100           # drawn TopMetal1 top plate beyond the MIM
TV1_W        = 420
TV2_W        = 900
TV2_ENC      = 500           # TopMetal1 and TopMetal2 around a TopVia2
TM1_SPACE    = 1640
PAD_W        = TV2_W + 2 * TV2_ENC
TAB_W        = 620           # Metal5 around a TopVia1, 100 nm each side
M5_SPACE     = 240           # beside Metal5 wider than 0.39 um (Mn.e)
TRACK_W      = 2000          # TopMetal2
TRACK_PITCH  = 4000
TRUNK_PITCH  = TAB_W + M5_SPACE
TRUNK_APART  = 4000          # trunks of nets that no capacitor joins
EDGE         = 0             # the outline is the drawn extent
PIN_H        = 1000

ROWS_MAX     = 15
ASPECT_MAX   = 2


class PlanError(ValueError):
    """A set that the placement cannot draw, with the field to blame."""

    def __init__(self, message, field=None):
        super().__init__(message)
        self.field = field


# ---------------------------------------------------------------------------
# Nets and units
# ---------------------------------------------------------------------------

def nets(p):
    """Every net in port order: capacitor nets, then the dummy net if used."""
    if p.placement == "rows":
        from .cap_rows import rows_nets
        return rows_nets(p)
    used = set(choose(p).trunks)
    return [net for net in nets_of_cells(p) if net in used]


def net_groups(p):
    """Nets joined by capacitors, each group in natural order."""
    groups = []
    for _, _, plus, minus in p.capacitors:
        joined = [g for g in groups if plus in g or minus in g]
        merged = {plus, minus}.union(*joined)
        groups = [g for g in groups if g not in joined] + [merged]
    groups = [sorted(g, key=_natural) for g in groups]
    groups.sort(key=lambda g: _natural(g[0]))
    return groups + [[p.dummy_net]]


def grow(side):
    """Drawn TopMetal1 beyond the MIM, so a TopVia2 fits on a small plate."""
    return max(TOP_OVER, ceil_grid(-(-(PAD_W - side) // 2), 5))


def gap_x(p):
    """MIM to MIM across a column gap that holds bottom-plate pads."""
    return ceil_grid(PAD_W + 2 * (grow(p.unit_w_nm) + TM1_SPACE))


def pitch_x(p):
    return p.unit_w_nm + gap_x(p)


def tracks_over(p):
    """Tracks that run over a row's top plates, and the first one's offset."""
    span = p.unit_l_nm + 2 * grow(p.unit_l_nm) - PAD_W
    count = span // TRACK_PITCH + 1
    slack = span - (count - 1) * TRACK_PITCH
    first = -grow(p.unit_l_nm) + PAD_W // 2 + floor_grid(slack // 2, 5)
    return count, first


def unit_grid(p, rows, columns):
    """(plus, minus, capacitor index or None) of every slot, dummies too."""
    counts = tuple(entry[1] for entry in p.capacitors)
    slots = placement(counts, rows, columns)
    if slots is None:
        return None
    d = p.dummies
    cells = {}
    for row in range(rows + 2 * d):
        for column in range(columns + 2 * d):
            index = slots.get((row - d, column - d))
            # without dummy rows a filler slot stays empty, so the cell
            # keeps no dummy net
            if index is None and not d:
                continue
            if index is None:
                cells[(row, column)] = (p.dummy_net, p.dummy_net, None)
            else:
                _, _, plus, minus = p.capacitors[index]
                cells[(row, column)] = (plus, minus, index)
    return cells


def dummy_units(p, chosen=None):
    if p.placement == "rows":
        return 0
    chosen = chosen or choose(p)
    return sum(1 for _, _, index in chosen.cells.values() if index is None)


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Plan:
    rows: int                # with the dummy rows
    columns: int
    cells: dict              # (row, column) -> (plus, minus, capacitor)
    tracks: dict             # row -> list of nets, one a track
    over: int                # tracks over a row's top plates
    first: int               # first track over the MIM bottom
    pitch_x: int
    pitch_y: int
    trunks: dict             # net -> trunk centre x
    outline: tuple           # left, bottom, right, top


def _row_tracks(cells, row, columns, over):
    units = [cells[(row, c)] for c in range(columns) if (row, c) in cells]
    tops = []
    for plus, _, _ in units:
        if plus not in tops:
            tops.append(plus)
    if len(tops) > over:
        return None
    order = list(tops)
    for _, minus, _ in units:
        if minus not in order:
            order.append(minus)
    return order


def _plan(p, rows, columns):
    cells = unit_grid(p, rows, columns)
    if cells is None:
        return None
    rows += 2 * p.dummies
    columns += 2 * p.dummies
    over, first = tracks_over(p)
    tracks = {}
    for row in range(rows):
        order = _row_tracks(cells, row, columns, over)
        if order is None:
            raise PlanError(f"a row holds more top-plate nets than the "
                            f"{over} tracks that fit over a "
                            f"{p.unit_l_nm} nm unit")
        tracks[row] = order
    extra = max(max(0, len(order) - over) for order in tracks.values())
    length = p.unit_l_nm
    top_grow = grow(length)
    pitch_y = ceil_grid(max(
        TRACK_PITCH * (over + extra),
        length + top_grow + TM1_SPACE + PAD_W // 2 - first
        + TRACK_PITCH * extra,
        length + 2 * top_grow + TM1_SPACE,
        length + 2 * PLATE_OVER + M5_SPACE))
    step = pitch_x(p)

    # trunks right of the last column gap
    # trunks right of the last column gap; the nets of one capacitor side
    # by side, and apart from the others to keep their coupling low
    used = {net for order in tracks.values() for net in order}
    last_gap = (columns - 1) * step + p.unit_w_nm + gap_x(p) // 2
    x = last_gap + PAD_W + TM1_SPACE
    trunks = {}
    for group in net_groups(p):
        group = [net for net in group if net in used]
        if not group:
            continue
        if trunks:
            x += TRUNK_APART
        for k, net in enumerate(group):
            trunks[net] = x + k * TRUNK_PITCH
        x = trunks[group[-1]]

    chosen = Plan(rows, columns, cells, tracks, over, first, step, pitch_y,
                  trunks, (0, 0, 0, 0))
    return Plan(**{**chosen.__dict__, "outline": _outline(p, chosen)})


def nets_of_cells(p):
    """Capacitor nets in natural order (IN2 before IN10), then the dummy net."""
    found = {net for _, _, plus, minus in p.capacitors
             for net in (plus, minus)}
    return sorted(found, key=_natural) + [p.dummy_net]


def _natural(name):
    return [(0, int(part), "") if part.isdigit() else (1, 0, part)
            for part in re.findall(r"\d+|\D+", name)]


def track_y(chosen, row, index):
    """Centre of track index of a row, nm."""
    base = row * chosen.pitch_y + chosen.first
    if index < chosen.over:
        return base + index * TRACK_PITCH
    return base - (index - chosen.over + 1) * TRACK_PITCH


def unit_x(chosen, column):
    return column * chosen.pitch_x


def gap_centre(p, chosen, column):
    return column * chosen.pitch_x + p.unit_w_nm + gap_x(p) // 2


def trunk_x(chosen, net):
    return chosen.trunks[net]


def _outline(p, chosen):
    ys = [track_y(chosen, row, k) for row in chosen.tracks
          for k in range(len(chosen.tracks[row]))]
    bottom = min(-PLATE_OVER, min(ys) - TRACK_W // 2)
    top = max((chosen.rows - 1) * chosen.pitch_y + p.unit_l_nm + PLATE_OVER,
              max(ys) + TRACK_W // 2)
    left = -max(PLATE_OVER, grow(p.unit_w_nm))
    right = max(chosen.trunks.values()) + PAD_W // 2
    return (floor_grid(left - EDGE, 5), floor_grid(bottom - EDGE, 5),
            ceil_grid(right + EDGE, 5), ceil_grid(top + EDGE, 5))


def choose(p):
    """The plan of least outline area, or PlanError.

    Every grid up to ROWS_MAX rows that places the capacitors on one
    centroid is tried, at the fewest columns for its rows. Outlines at most
    ASPECT_MAX times longer than wide come first, and ties go to fewer rows.
    """
    return _choose(p)


@lru_cache(maxsize=256)
def _choose(p):
    counts = tuple(entry[1] for entry in p.capacitors)
    total = sum(counts)
    best = None
    refusal = None
    for rows in range(1, min(ROWS_MAX, total) + 1):
        start = -(-total // rows)
        for columns in range(start, start + 4):
            try:
                chosen = _plan(p, rows, columns)
            except PlanError as error:
                refusal = error
                break
            if chosen is None:
                continue
            left, bottom, right, top = chosen.outline
            width, height = right - left, top - bottom
            long = max(width, height) > ASPECT_MAX * min(width, height)
            key = (long, width * height, rows)
            if best is None or key < best[0]:
                best = (key, chosen)
            break
    if best is None:
        if refusal is not None:
            raise refusal
        raise PlanError("no grid places every capacitor on one centroid "
                        "(at most one capacitor may have a single unit)")
    return best[1]


def outline_nm(p):
    if p.placement == "rows":
        from .cap_rows import choose_rows
        left, bottom, right, top = choose_rows(p).outline
        return right - left, top - bottom
    left, bottom, right, top = choose(p).outline
    return right - left, top - bottom


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def centroids(p):
    """Doubled offset sum of every capacitor's units from the array centre."""
    chosen = choose(p)
    sums = {}
    for (row, column), (_, _, index) in chosen.cells.items():
        if index is None:
            continue
        x, y = 2 * column - (chosen.columns - 1), 2 * row - (chosen.rows - 1)
        sx, sy = sums.get(index, (0, 0))
        sums[index] = (sx + x, sy + y)
    return {p.capacitors[k][0]: sums[k] for k in sums}


FF_PER_UM2 = 1.5
FF_PER_UM  = 0.04


def unit_ff(p):
    """Hand value of one unit at 1.5 fF/um2 and 0.04 fF/um of perimeter."""
    w, l = p.unit_w_nm / 1000, p.unit_l_nm / 1000
    return FF_PER_UM2 * w * l + FF_PER_UM * 2 * (w + l)


def mim_um2(p):
    if p.placement == "rows":
        return p.units * p.unit_w_nm * p.unit_l_nm / 1e6
    chosen = choose(p)
    return len(chosen.cells) * p.unit_w_nm * p.unit_l_nm / 1e6


def fill(p):
    """MIM area over the outline area."""
    width, height = outline_nm(p)
    return mim_um2(p) * 1e6 / (width * height)
