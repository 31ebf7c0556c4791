# ---------------------------------------------------------------------------
# cap_rows.py  rows placement of the MIM capacitor array
# ---------------------------------------------------------------------------
"""Plain Python: groups, bridges, pins and outline, all in nm."""

from dataclasses import dataclass
from functools import lru_cache

from .cap_plan import PlanError, grow, nets_of_cells
from .grid import ceil_grid, floor_grid

# ---------------------------------------------------------------------------
# Geometry, nm
# ---------------------------------------------------------------------------

UNIT_SPACE  = 600            # MIM to MIM inside a group (MIM.b)
PLATE_OVER  = 600            # Metal5 sheet beyond the MIM (MIM.c)
M5_SPACE    = 210
TM1_SPACE   = 1640
TM1_W       = 1640
TM2_W       = 2000
TM2_SPACE   = 2000
TV1_W       = 420
TV1_M5_ENC  = 100
TV1_TM1_ENC = 420
TV2_W       = 900
TAB_H       = 1000           # Metal5 tab under a bridge via
STUB        = 1000           # pin stubs beyond the Metal5 sheet
M5_STUB_W   = 1000
ROWS_MAX    = 2

# bridge: the left group's TopMetal1 reaches over a Metal5 tab of the right
# group, TopVia1 between them, and the mirror of that in the upper band
TAB_START   = PLATE_OVER + M5_SPACE                  # from the left MIM
VIA_START   = TAB_START + TV1_M5_ENC
REACH       = VIA_START + TV1_W + TV1_TM1_ENC        # TopMetal1 reach


def bridge_gap(p):
    """MIM to MIM across a bridge, set by TopMetal1 space to the far sheet."""
    return ceil_grid(REACH + TM1_SPACE + grow(p.unit_w_nm), 10)


def plain_gap(p, left_units=2, right_units=2):
    """MIM to MIM between groups that share no net."""
    return ceil_grid(max(TM1_SPACE + 2 * grow(p.unit_w_nm),
                         2 * PLATE_OVER + M5_SPACE,
                         TM2_SPACE - strap_inset(p, left_units)
                         - strap_inset(p, right_units)), 10)


def strap_inset(p, units):
    """TopMetal2 strap inside the group's MIM span, negative when beyond."""
    span = units * p.unit_w_nm + (units - 1) * UNIT_SPACE
    return min(100, floor_grid((span - TM2_W) // 2, 5))


def row_gap(p):
    return ceil_grid(max(TM1_SPACE + 2 * grow(p.unit_l_nm),
                         2 * PLATE_OVER + M5_SPACE), 10)


def bridge_fits(p):
    """Two TopMetal1 bands 1.64 um apart fit over the unit's height."""
    return p.unit_l_nm + 2 * grow(p.unit_l_nm) >= 3 * TM1_W


# ---------------------------------------------------------------------------
# Groups and pairs
# ---------------------------------------------------------------------------

def _opposite(first, second):
    return first[2] == second[3] and first[3] == second[2]


def pairs(p):
    """Indices (k, k + 1) of neighbouring entries that are opposite halves."""
    found = []
    k = 0
    while k + 1 < len(p.capacitors):
        if _opposite(p.capacitors[k], p.capacitors[k + 1]):
            found.append((k, k + 1))
            k += 2
        else:
            k += 1
    return found


def _check_nets(p, joined):
    """Every net on one group, or on the two halves of one pair."""
    partner = {}
    for left, right in joined:
        partner[left], partner[right] = right, left
    holders = {}
    for k, (_, _, plus, minus) in enumerate(p.capacitors):
        for net in (plus, minus):
            holders.setdefault(net, set()).add(k)
    for net, groups in sorted(holders.items()):
        if len(groups) == 1:
            continue
        first = min(groups)
        if groups != {first, partner.get(first)}:
            raise PlanError(f"net {net} is on capacitors that are not "
                            f"neighbouring halves of opposite orientation, "
                            f"which the rows placement cannot join",
                            "CapArray.capacitors")


def group_width(p, units):
    return units * p.unit_w_nm + (units - 1) * UNIT_SPACE


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class RowsPlan:
    rows: tuple              # tuple of rows, each a tuple of entry indices
    x: dict                  # entry -> MIM left of its first unit
    y: tuple                 # MIM bottom of every row
    joined: tuple            # (left, right) entries bridged
    pins: dict               # net -> (entry, "top" or "bottom")
    outline: tuple           # left, bottom, right, top


def _row_positions(p, row, joined):
    x = {}
    at = 0
    for position, k in enumerate(row):
        if position:
            before = row[position - 1]
            at += bridge_gap(p) if (before, k) in joined else plain_gap(
                p, p.capacitors[before][1], p.capacitors[k][1])
        x[k] = at
        at += group_width(p, p.capacitors[k][1])
    return x, at


def _splits(p, joined, count):
    """Contiguous splits of the entries into count rows, pairs kept whole."""
    n = len(p.capacitors)
    inside = {left + 1 for left, _ in joined}
    if count == 1:
        return [[tuple(range(n))]]
    return [[tuple(range(k)), tuple(range(k, n))]
            for k in range(1, n) if k not in inside]


def choose_rows(p):
    return _choose_rows(p)


@lru_cache(maxsize=256)
def _choose_rows(p):
    joined = tuple(pairs(p))
    _check_nets(p, joined)
    if joined and not bridge_fits(p):
        raise PlanError(f"a {p.unit_l_nm} nm unit is too short for the two "
                        f"TopMetal1 bands that join opposite halves",
                        "CapArray.unit_l_nm")
    splits = _splits(p, joined, p.rows)
    if not splits:
        raise PlanError(f"{len(p.capacitors)} capacitor entries do not "
                        f"fill {p.rows} rows with the halves kept together",
                        "CapArray.rows")
    best = None
    for rows in splits:
        widths = [_row_positions(p, row, set(joined))[1] for row in rows]
        key = (max(widths), -widths[0])
        if best is None or key < best[0]:
            best = (key, rows)
    rows = tuple(best[1])

    x = {}
    for row in rows:
        x.update(_row_positions(p, row, set(joined))[0])
    y = tuple(r * (p.unit_l_nm + row_gap(p)) for r in range(len(rows)))

    pins = {}
    for k, (_, _, plus, minus) in enumerate(p.capacitors):
        pins.setdefault(plus, (k, "top"))
        pins.setdefault(minus, (k, "bottom"))

    width = max(_row_positions(p, row, set(joined))[1] for row in rows)
    bottom = -PLATE_OVER - STUB
    top = y[-1] + p.unit_l_nm + PLATE_OVER + (STUB if len(rows) > 1 else 0)
    outline = (-PLATE_OVER, bottom, width + PLATE_OVER, top)
    return RowsPlan(rows, x, y, joined, pins, outline)


def row_of(chosen, k):
    for r, row in enumerate(chosen.rows):
        if k in row:
            return r
    raise KeyError(k)


def strap_span(p, chosen, k):
    units = p.capacitors[k][1]
    inset = strap_inset(p, units)
    left = chosen.x[k]
    return left + inset, left + group_width(p, units) - inset


def unit_centres(p, chosen, k):
    """(x, y) of every unit of entry k."""
    r = row_of(chosen, k)
    y = chosen.y[r] + middle(p)
    return [(chosen.x[k] + u * (p.unit_w_nm + UNIT_SPACE)
             + floor_grid(p.unit_w_nm // 2, 5), y)
            for u in range(p.capacitors[k][1])]


def middle(p):
    """Strap centre above the MIM bottom, on the 5 nm grid."""
    return floor_grid(p.unit_l_nm // 2, 5)


def rows_nets(p):
    """Capacitor nets in natural order; the rows placement has no dummies."""
    return [net for net in nets_of_cells(p) if net != p.dummy_net]
