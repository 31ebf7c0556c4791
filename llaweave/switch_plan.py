# ---------------------------------------------------------------------------
# switch_plan.py  pitches and outline of the weighted switch array
# ---------------------------------------------------------------------------
"""Plain Python, shared by the drawing and the parameter check."""

from dataclasses import dataclass

from .grid import ceil_grid, floor_grid

# ---------------------------------------------------------------------------
# Wiring geometry, nm
# ---------------------------------------------------------------------------

TRACK_PITCH   = 420          # Metal4 and Metal5 at minimum width and space
BUS_DX        = 750          # buffer bus right of the column centre
BUS_W         = 300
BUS_W_MAX     = 1020         # room for three Via2 cuts across
BUS_STUB_GAP  = 1250         # a widened bus to the next column's stub
BAR_GROWTH    = 700          # path bar widened downward, room allowing
STUB_DX       = -750         # Metal3 gate stub left of the column centre
STUB_W        = 200
VIA_HALF      = 95
VIA_ENC_M1    = 10
BAR_H         = 300          # Metal2 source and drain straps
BAR_L_MIN     = 480          # Metal2 strap long enough for M2.d
STRAP_GAP     = 520          # least distance between the two strap centres
GATE_PAD_L    = 520          # Metal2 pad of the gate stack
ROW_GAP       = 1500         # finger top to the next row's finger bottom
RING_GAP      = 800          # rows to the ring, below and above
SIDE_GAP      = 400          # columns to the ring, left and right
STRAP_MARGIN  = 400          # Metal5 strap block to the ring
STRAP_W       = 800          # Metal5 phase strap
SHIELD_W      = 200          # Metal5 grounded strap
VIA_SPACE     = 220
WIDE_SPACE    = 240          # Metal2 to Metal5 beside a wide line
POLY_BELOW    = 180          # PCell poly below the finger
POLY_BAR_TOP  = 485          # gate strap poly above the finger top
IMPLANT_OVER  = 30           # ring implant beyond the ring
ACTIV_SPACE   = 210
METAL1_SPACE  = 180
METAL_SPACE   = 210
DUMMY_FINGERS = 2

# the kit's nmos PCell: diffusion strips 300 nm wide at the ends, fingers
# L + 380 nm apart
PCELL_END     = 300
PCELL_SPACING = 380
STRIP_INSET   = 150


@dataclass(frozen=True)
class Column:
    """Extents of one column's shapes about its centre, per layer."""
    activ: tuple
    metal1: tuple
    metal2: tuple
    metal3: tuple


def centre_offset(activ_width):
    """Column centre from the activ's left edge, on the 5 nm grid."""
    return floor_grid(activ_width // 2, 5)


def column(activ_width, strips, dummy):
    """Extents of a device whose strip centres are given from its left edge."""
    centre = centre_offset(activ_width)
    activ = (-centre, activ_width - centre)
    if dummy:
        return Column(activ, activ, None, None)
    bar = drain_bar([x - centre for x in strips[1::2]], 0)
    metal1 = (min(activ[0], STUB_DX - VIA_HALF - VIA_ENC_M1), activ[1])
    metal2 = (min(bar[0], STUB_DX - GATE_PAD_L // 2),
              max(bar[1], STUB_DX + GATE_PAD_L // 2))
    metal3 = (STUB_DX - STUB_W // 2, BUS_DX + BUS_W // 2)
    return Column(activ, metal1, metal2, metal3)


def drain_bar(drains, centre, cuts=(BUS_DX,)):
    """Ends of the Metal2 bar that joins the drains to the bus cuts."""
    left = min(drains[0], centre + cuts[0]) - BAR_H // 2
    right = max(drains[-1], centre + cuts[-1]) + BAR_H // 2
    return left, max(right, left + BAR_L_MIN)


def bus_edges(pitch_x):
    """Buffer bus edges about the column centre.

    The bus keeps its left edge and grows right into what the pitch leaves
    beside the next column's stub.
    """
    left = BUS_DX - BUS_W // 2
    room = pitch_x + STUB_DX - STUB_W // 2 - BUS_STUB_GAP
    right = max(BUS_DX + BUS_W // 2, min(left + BUS_W_MAX, room))
    return left, left + floor_grid(right - left, 10)


def bus_cuts(pitch_x):
    """Via2 centres across the bus, about the column centre."""
    left, right = bus_edges(pitch_x)
    pitch = 2 * VIA_HALF + VIA_SPACE
    count = max(1, (right - left - 10 + VIA_SPACE) // pitch)
    middle = (left + right) // 2
    return [middle + (2 * k - count + 1) * pitch // 2 for k in range(count)]


def pcell_strips(ng, l_nm):
    """The kit PCell's activ width and strip centres from its left edge."""
    pitch = l_nm + PCELL_SPACING
    width = ng * pitch + PCELL_END
    return width, [STRIP_INSET + k * pitch for k in range(ng + 1)]


def model_column(ng, l_nm, dummy=False):
    width, strips = pcell_strips(ng, l_nm)
    return column(width, strips, dummy)


# ---------------------------------------------------------------------------
# Pitches
# ---------------------------------------------------------------------------

def _pitch(left, right):
    """Least centre distance between a left and a right column."""
    need = max(left.activ[1] - right.activ[0] + ACTIV_SPACE,
               left.metal1[1] - right.metal1[0] + METAL1_SPACE)
    if left.metal2 and right.metal2:
        need = max(need, left.metal2[1] - right.metal2[0] + METAL_SPACE,
                   left.metal3[1] - right.metal3[0] + METAL_SPACE)
    return need


def column_pitch(rows, dummy, dummies):
    """One pitch for every column, on a 20 nm grid."""
    pitch = 0
    for kind in rows:
        pitch = max(pitch, _pitch(kind, kind))
        if dummies:
            pitch = max(pitch, _pitch(dummy, kind), _pitch(kind, dummy),
                        _pitch(dummy, dummy))
    return ceil_grid(pitch, 20)


def strap_offset(k):
    """Centre of Metal5 strap k from the first, grounded ones even."""
    return k * ((SHIELD_W + STRAP_W) // 2 + WIDE_SPACE)


def strap_vias():
    """Via4 offsets across a phase strap, on each of its tracks."""
    pitch = 2 * VIA_HALF + VIA_SPACE
    count = max(1, (STRAP_W - 2 * VIA_HALF) // pitch + 1)
    return [(2 * k - count + 1) * pitch // 2 for k in range(count)]


def row_order(p):
    """Paths from the bottom row up, partners mirrored, heaviest inside.

    Paths i and i + N/2 add in one slot of a differential output, so a
    delay or resistance that grows linearly up the array cancels in their
    sum when they sit on rows r and R - 1 - r. What does not cancel is
    largest on the middle rows, where the heaviest paths sit: their slots
    lie at the peak of the sine, whose edges step the least.
    """
    if p.phases % 2:
        return p.paths
    half = p.phases // 2
    lower = sorted((path for path in p.paths if path[0] < half),
                   key=lambda path: (path[1], path[0]))
    partners = dict(p.paths)
    upper = [(i + half, partners[i + half]) for i, _ in lower
             if i + half in partners]
    single = [path for path in p.paths
              if path[0] >= half and path not in upper]
    return lower + upper[::-1] + single


def row_pitch(p):
    """Room for a shield under, between and over the phase tracks."""
    pitch = 2 * TRACK_PITCH * p.phases
    while pitch < p.unit_w_nm + ROW_GAP:
        pitch += 2 * TRACK_PITCH
    return pitch


def strap_rows(height):
    """Source and drain strap heights on a finger of this height."""
    source = floor_grid(min(height // 4, height // 2 - STRAP_GAP // 2))
    return source, height - source


def phase_y(m):
    return TRACK_PITCH + 2 * TRACK_PITCH * m


def shields_y(p, pitch_y):
    rows = len(p.paths)
    return [k * 2 * TRACK_PITCH
            for k in range(rows * pitch_y // (2 * TRACK_PITCH) + 1)]


# ---------------------------------------------------------------------------
# Outline
# ---------------------------------------------------------------------------

def inner_box(p, rows, dummy, pitch_x, pitch_y):
    """The ring's inner box (left, bottom, right, top) on the 10 nm grid."""
    first = -p.dummies
    last = p.phases - 1 + p.dummies
    ends = [dummy] if p.dummies else rows
    left = first * pitch_x + min(_lowest(k) for k in ends)
    right = last * pitch_x + max(_highest(k) for k in ends)
    x_left = floor_grid(left - SIDE_GAP)
    straps_end = x_left + STRAP_MARGIN + strap_offset(2 * p.phases)
    x_right = ceil_grid(max(right + SIDE_GAP, straps_end + STRAP_MARGIN))
    rows_top = (len(rows) - 1) * pitch_y + p.unit_w_nm + POLY_BAR_TOP
    top = max(rows_top + RING_GAP, shields_y(p, pitch_y)[-1] + 400)
    return (x_left, floor_grid(-POLY_BELOW - RING_GAP), x_right,
            ceil_grid(top))


def _edges(kind):
    return [edge for edge in (kind.activ, kind.metal1, kind.metal2,
                              kind.metal3) if edge]


def _lowest(kind):
    return min(edge[0] for edge in _edges(kind))


def _highest(kind):
    return max(edge[1] for edge in _edges(kind))


def outline_nm(p):
    """Width and height of the drawn cell, from the PCell model."""
    rows = [model_column(weight * p.fingers, p.unit_l_nm)
            for _, weight in p.paths]
    dummy = model_column(DUMMY_FINGERS, p.unit_l_nm, True)
    pitch_x = column_pitch(rows, dummy, p.dummies)
    left, bottom, right, top = inner_box(p, rows, dummy, pitch_x,
                                         row_pitch(p))
    grow = 2 * (p.guard.width_nm + IMPLANT_OVER)
    return right - left + grow, top - bottom + grow
