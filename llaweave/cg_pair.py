# ---------------------------------------------------------------------------
# cg_pair.py  matched common-gate pair on the unit array
# ---------------------------------------------------------------------------
"""Plain Python but for draw, which runs inside `klayout -zz -r`."""

from .params import UnitArray

HALVES    = ("A", "B")
GATE      = "G"


def array(p):
    """The unit-array set that draws the pair: two groups, one gate net."""
    groups = tuple((half, p.units, f"{half}_S", GATE, f"{half}_D")
                   for half in HALVES)
    return UnitArray(p.name, p.device, p.unit_w_nm, p.unit_l_nm, p.fingers,
                     groups, p.dummies, p.guard)


def outline_nm(p):
    from .unit_plan import outline_nm as unit_outline
    return unit_outline(array(p))


def ports(p):
    """G, A_D, B_D, A_S, B_S and the ring net."""
    from .netlist import unit_array_ports
    return unit_array_ports(array(p))


def devices(p):
    from .netlist import unit_array_devices
    return unit_array_devices(array(p))


def groups(p):
    from .netlist import unit_array_groups
    return unit_array_groups(array(p))


def draw(layout, p):
    from . import unit_array
    return unit_array.draw(layout, array(p))
