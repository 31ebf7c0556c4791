# ---------------------------------------------------------------------------
# cb_plan.py  pairs, placement and VCG track of the buffer cell
# ---------------------------------------------------------------------------
"""Plain Python, shared by the drawing, the parameter check and the checks."""

from dataclasses import dataclass

from .cb_block import NMOS, cb_instances
from .params import CgPair, GuardRing
from .unit_plan import PAD_HALF_H, edge_over, grid, inner_box, trunk_nets, \
    trunk_x

# ---------------------------------------------------------------------------
# Geometry, nm
# ---------------------------------------------------------------------------

VCG_W      = 400             # Metal4 VCG track
STUB_W     = 200             # Metal3 trunk stubs above the pairs
TOP_MARGIN = 500             # VCG track to the top edge
PIN_L      = 400

GATE = "VCG"
RING = "VSS"

# ---------------------------------------------------------------------------
# Pairs
# ---------------------------------------------------------------------------
# Pair k holds buffers -k and N/2 - k (mod N), the two buffers of baseband
# output k: CB0 with CB4, CB7 with CB3, CB6 with CB2 and CB5 with CB1.


def buffer_pairs(cell):
    """(buffer of half A, buffer of half B) of every pair, in row order."""
    n = cell.sizes.buffers
    return [((-k) % n, (n // 2 - k) % n) for k in range(n // 2)]


def pair_nets(a, b):
    """Top-level net of every pin net of one pair."""
    return {"G": GATE, "A_D": f"OUT{a}", "A_S": f"IN{a}",
            "B_D": f"OUT{b}", "B_S": f"IN{b}"}


def pairs(cell):
    """The common-gate pair set of each pair, in row order."""
    sizes = cell.sizes
    unit = sizes.unit
    guard = GuardRing("ptap", cell.ring_width_nm, cell.contact_pitch_nm)
    return [CgPair(f"{cell.name}_pair{k}", NMOS, unit.w_nm // unit.fingers,
                   unit.l_nm, unit.fingers, sizes.units, cell.dummies, guard)
            for k in range(len(buffer_pairs(cell)))]


def ports(cell):
    """Inputs, outputs, VCG and VSS, the order of the buffer netlist."""
    return list(cell.sizes.cb_pins)


# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

@dataclass
class Block:
    params: object              # the common-gate pair set
    array: object               # its unit-array set
    nets: dict                  # pin net -> top-level net
    dx: int
    dy: int
    outer: tuple                # ring outer box, cell frame
    bbox: tuple                 # pair outline, cell frame
    trunks: list                # (top-level net, x), cell frame


@dataclass
class Plan:
    blocks: list
    vcg: tuple                  # (y, x1, x2) of the Metal4 track
    stubs: list                 # (net, x, y from, y to)
    outline: tuple

    def probes(self):
        """A point on the VCG track, Metal4."""
        y, x1, _ = self.vcg
        return {GATE: (x1 + PIN_L // 2, y)}


def _block(p, nets, x):
    from .cg_pair import array
    q = array(p)
    rows, columns, _ = grid(q)
    inner = inner_box(q, rows, columns)
    w = q.guard.width_nm
    over = edge_over(q.guard.kind)
    outer = (inner[0] - w, inner[1] - w, inner[2] + w, inner[3] + w)
    own = (outer[0] - over, outer[1] - over, outer[2] + over,
           outer[3] + over)
    dx, dy = x - own[0], -own[1]
    trunks = [(nets[net], trunk_x(q, inner[0], t) + dx)
              for t, net in enumerate(trunk_nets(q))]
    return Block(p, q, nets, dx, dy,
                 (outer[0] + dx, outer[1] + dy, outer[2] + dx,
                  outer[3] + dy),
                 (own[0] + dx, own[1] + dy, own[2] + dx, own[3] + dy),
                 trunks)


def plan(cell):
    """Pairs in one row, bottoms level, under the VCG track.

    The source and drain trunks of every pair run up past the track to pins
    at the top edge; the gate trunks end on the track.
    """
    blocks = []
    x = 0
    for p, (a, b) in zip(pairs(cell), buffer_pairs(cell)):
        block = _block(p, pair_nets(a, b), x)
        blocks.append(block)
        x = block.bbox[2] + cell.gap_nm
    right = max(block.bbox[2] for block in blocks)
    vcg_y = max(block.bbox[3] for block in blocks) + cell.gap_nm + VCG_W // 2
    top = vcg_y + VCG_W // 2 + TOP_MARGIN

    stubs = []
    for block in blocks:
        for net, trunk in block.trunks:
            end = vcg_y + PAD_HALF_H if net == GATE else top
            stubs.append((net, trunk, block.bbox[3], end))
    gates = [trunk for net, trunk, _, _ in stubs if net == GATE]
    return Plan(blocks, (vcg_y, 0, max(gates) + PAD_HALF_H), stubs,
                (0, 0, right, top))


def outline_nm(cell):
    left, bottom, right, top = plan(cell).outline
    return right - left, top - bottom


# ---------------------------------------------------------------------------
# What the own checks expect
# ---------------------------------------------------------------------------

def expected_groups(cell):
    """([(pair name, {(gate, pair): fingers}, (w, l), fingers per unit)],
    dummy key, dummy fingers) of every pair.

    The fingers of each buffer are counted from the buffer netlist that the
    operating-point bench simulates, so that the drawing is judged against
    it.
    """
    by_buffer = {}
    for device in cb_instances(cell.sizes):
        key = (device.gate, tuple(sorted((device.drain, device.source))))
        by_buffer.setdefault(device.group, {})
        table = by_buffer[device.group]
        table[key] = table.get(key, 0) + device.size.fingers
    entries = []
    dummies = 0
    for p, (a, b) in zip(pairs(cell), buffer_pairs(cell)):
        expected = {}
        for j in (a, b):
            expected.update(by_buffer.get(f"CB{j}", {}))
        entries.append((p.name, expected, (p.unit_w_nm, p.unit_l_nm),
                        p.fingers))
        from .cg_pair import array
        q = array(p)
        rows, _, slots = grid(q)
        fillers = sum(1 for group in slots.values() if group is None)
        dummies += (2 * rows * q.dummies + fillers) * q.fingers
    return entries, (RING, (RING, RING)), dummies
