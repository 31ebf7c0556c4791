# ---------------------------------------------------------------------------
# bias_plan.py  arrays, placement and channel of the bias cell
# ---------------------------------------------------------------------------
"""Plain Python, shared by the drawing, the parameter check and the checks."""

from .cb_block import NMOS, PMOS, bias_instances
from .gm_plan import Block, PlanError, _array, _array_block, channel_plan
from .grid import ceil_grid, floor_grid
from .unit_plan import grid

__all__ = ["PlanError", "plan", "arrays", "top_nets", "cap_plan"]

# ---------------------------------------------------------------------------
# Geometry of the capacitor block, nm, from the MIM's lower left corner
# ---------------------------------------------------------------------------
# The cmim PCell draws MIM from 0 to w and l, Metal5 600 nm beyond it and
# TopMetal1 400 nm inside it.

PLATE_OVER    = 600          # Metal5 bottom plate beyond the MIM
TOP_INSET     = 400          # TopMetal1 top plate inside the MIM
RIM_Y         = 300          # Via4 row on the plate rim, above the MIM
RIM_VIAS      = 5            # Via4 on the rim, 500 nm apart
RIM_PITCH     = 500
RIM_PAD_HALF  = (250, 1200)  # Metal4 pad over the rim vias, half h and w
ISLAND_Y      = (1000, 2400) # Metal5 island above the MIM for the top plate
ISLAND_HALF_W = 1000
TONGUE_START  = 1000         # TopMetal1 tongue start inside the MIM edge
TOPVIA_Y      = 1700         # TopVia1 centre above the MIM
TOPVIA_W      = 420
VIA4_DX       = 600          # Via4 on the island beside the TopVia1
PAD4_HALF     = 250          # Metal4 pad under a Via3 and Via4
VSS_TRUNK_X   = 2000         # bottom-plate trunk from the MIM's left edge
VCG_TRUNK_IN  = 3000         # top-plate island centre from the right edge
CAP_MARGIN    = 1000         # plate or island to the ring

# port tracks run to the left or the right cell edge
LEFT_PORTS  = ("IBIAS", "VCG", "IGM", "VDD", "VSS")

# blocks of each row, left to right; the top row is turned by 180 degrees
BOTTOM_ROW = ("n", "cap")
TOP_ROW    = ("p", "rep", "cas")


def right_ports(buffers):
    return tuple(f"SNK{j}" for j in range(buffers))


def track_order(buffers):
    """Channel tracks from the bottom row up."""
    return (("VSS", "IBIAS", "NR", "XG") + right_ports(buffers)
            + ("VCG", "PD", "IGM", "VDD"))


# ---------------------------------------------------------------------------
# Arrays
# ---------------------------------------------------------------------------

def arrays(cell):
    """The four unit-array sets of the cell, by role."""
    b = cell.sizes

    # reference, sinks and IGM units share the IBIAS gate track
    mirror = [("REF", b.reference_units, "VSS", "NB")]
    mirror += [(f"CB{j}", b.sink_units, "VSS", "NB")
               for j in range(b.buffers)]
    mirror += [("RS", b.reference_units, "VSS"),
               ("GM", b.gm_units, "VSS", "NB")]
    pmos = [("PD", b.gm_units, "VDD", "PG"),
            ("MG", b.gm_units, "VDD", "PG"),
            ("MR", b.reference_units, "VDD", "PG")]
    return {
        "n":   _array(cell, "n", NMOS, b.sink, mirror, "ptap"),
        "rep": _array(cell, "rep", NMOS, b.replica, [("REP", 1)], "ptap"),
        "cas": _array(cell, "cas", NMOS, b.replica, [("GC", 1)], "ptap"),
        "p":   _array(cell, "p", PMOS, b.pmos, pmos, "ntap"),
    }


def top_nets(cell):
    """Top-level net of every subcell pin net, by role."""
    n = {"NB": "IBIAS", "REF_D": "IBIAS", "RS_G": "NR", "RS_D": "NR",
         "GM_D": "XG"}
    for j in range(cell.sizes.buffers):
        n[f"CB{j}_D"] = f"SNK{j}"
    return {
        "n":   n,
        "rep": {"REP_G": "VCG", "REP_D": "VCG", "REP_S": "NR"},
        "cas": {"GC_G": "VCG", "GC_D": "PD", "GC_S": "XG"},
        "p":   {"PG": "PD", "PD_D": "PD", "MG_D": "IGM", "MR_D": "VCG"},
        "cap": {"VSS": "VSS", "VCG": "VCG"},
    }


# ---------------------------------------------------------------------------
# Decoupling capacitor
# ---------------------------------------------------------------------------

def cap_plan(cell):
    """Plate, vias, island, trunks and ring of the capacitor, own frame.

    The bottom plate (VSS) is tapped by Via4 on its upper rim, the top plate
    (VCG) by a TopMetal1 tongue to a Metal5 island above the plate. Both
    trunks rise on Metal3 to the block's upper edge.
    """
    w, l = cell.sizes.decoupling
    vss_x = VSS_TRUNK_X
    island_x = w - VCG_TRUNK_IN
    vcg_x = island_x + VIA4_DX
    rim_y = l + RIM_Y
    via_y = l + TOPVIA_Y
    inner = (floor_grid(-PLATE_OVER - CAP_MARGIN),
             floor_grid(-PLATE_OVER - CAP_MARGIN),
             ceil_grid(w + PLATE_OVER + CAP_MARGIN),
             ceil_grid(l + ISLAND_Y[1] + CAP_MARGIN))
    return {
        "size":    (w, l),
        "inner":   inner,
        "rim":     [(vss_x + (k - RIM_VIAS // 2) * RIM_PITCH, rim_y)
                    for k in range(RIM_VIAS)],
        "rim_pad": (vss_x - RIM_PAD_HALF[1], rim_y - RIM_PAD_HALF[0],
                    vss_x + RIM_PAD_HALF[1], rim_y + RIM_PAD_HALF[0]),
        "island":  (island_x - ISLAND_HALF_W, l + ISLAND_Y[0],
                    island_x + ISLAND_HALF_W, l + ISLAND_Y[1]),
        "tongue":  (island_x - ISLAND_HALF_W, l - TONGUE_START,
                    island_x + ISLAND_HALF_W, l + ISLAND_Y[1]),
        "topvia":  (island_x, via_y),
        "via4":    (vcg_x, via_y),
        "trunks":  [("VSS", vss_x, rim_y), ("VCG", vcg_x, via_y)],
    }


def _cap_block(cell, nets):
    cap = cap_plan(cell)
    inner = cap["inner"]
    w = cell.ring_width_nm
    outer = (inner[0] - w, inner[1] - w, inner[2] + w, inner[3] + w)
    trunks = [(nets[net], x) for net, x, _ in cap["trunks"]]
    return Block("cap", f"{cell.name}_cap", "ptap", "VSS", outer, w, trunks)


# ---------------------------------------------------------------------------
# Cell plan
# ---------------------------------------------------------------------------

def plan(cell):
    """Blocks, channel tracks, stubs and outline of the cell."""
    nets = top_nets(cell)
    sets = arrays(cell)
    for role, p in sets.items():
        if grid(p) is None:
            raise PlanError(f"{p.name}: no common-centroid grid")
    blocks = {role: _array_block(role, sets[role], nets[role])
              for role in sets}
    blocks["cap"] = _cap_block(cell, nets["cap"])
    return channel_plan(blocks, (BOTTOM_ROW, TOP_ROW), cell.gap_nm,
                        track_order(cell.sizes.buffers), LEFT_PORTS,
                        right_ports(cell.sizes.buffers))


# ---------------------------------------------------------------------------
# What the own checks expect
# ---------------------------------------------------------------------------

ARRAY_OF_ROLE = {"reference": "n", "sink": "n", "replica_sink": "n",
                 "gm_sink": "n", "replica": "rep", "cascode": "cas",
                 "diode_p": "p", "mirror_p": "p"}


def expected_groups(cell):
    """Expected arrays and dummies of each ring kind, as gm_plan gives them.

    Counted from the bias cell's transistor list, so that the drawn counts
    are judged against the netlist that the benches simulate.
    """
    sets = arrays(cell)
    expected = {role: {} for role in sets}
    for device in bias_instances(cell.sizes):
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
