# ---------------------------------------------------------------------------
# netlist.py  device lists and ports of each cell
# ---------------------------------------------------------------------------
"""Device lists written from the parameter sets, apart from the layout."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w_nm: int
    l_nm: int
    ng: int
    d: str
    g: str
    s: str
    b: str


@dataclass(frozen=True)
class Resistor:
    name: str
    model: str
    w_nm: int
    l_nm: int
    plus: str
    minus: str
    body: str


@dataclass(frozen=True)
class Capacitor:
    name: str
    model: str
    w_nm: int
    l_nm: int
    plus: str           # the MIM's top plate
    minus: str


# ---------------------------------------------------------------------------
# Weighted switch array
# ---------------------------------------------------------------------------

def path_net(i):
    return f"PATH{i}"


def buffer_net(j):
    return f"BUF{j}"


def phase_net(m):
    return f"P{m}"


def switch_array_ports(p):
    """Port order of the switch array: paths, buffers, phases, ground."""
    ports = [path_net(i) for i, _ in p.paths]
    ports += [buffer_net(j) for j in range(p.phases)]
    ports += [phase_net(m) for m in range(p.phases)]
    return ports + ["VSS"]


def switch_array_devices(p):
    """One multi-finger device for each switch S(i,j)."""
    devices = []
    for i, weight in p.paths:
        for j in range(p.phases):
            ng = weight * p.fingers
            devices.append(Device(
                name=f"S{i}_{j}", model=p.device,
                w_nm=ng * p.unit_w_nm, l_nm=p.unit_l_nm, ng=ng,
                d=buffer_net(j), g=phase_net(p.slot(i, j)), s=path_net(i),
                b="VSS"))
    return devices


def switch_array_groups(p, dummy_fingers):
    """Fingers expected for each (gate net, pair of other nets) of the array."""
    groups = {}
    for device in switch_array_devices(p):
        pair = tuple(sorted((device.d, device.s)))
        groups[(device.g, pair)] = device.ng
    dummies = len(p.paths) * 2 * p.dummies * dummy_fingers
    if dummies:
        groups[("VSS", ("VSS", "VSS"))] = dummies
    return groups


# ---------------------------------------------------------------------------
# Common-centroid unit array
# ---------------------------------------------------------------------------

def unit_array_ports(p):
    """Port order of the unit array: gates, drains, sources, ring net."""
    from .unit_plan import gate_nets, group_nets, ring_net
    nets = group_nets(p)
    ports = list(gate_nets(p))
    for _, _, _, drain, _ in nets:
        if drain not in ports:
            ports.append(drain)
    for _, _, _, _, source in nets:
        if source not in ports and source != ring_net(p):
            ports.append(source)
    return ports + [ring_net(p)]


def unit_array_devices(p):
    """One kit device for each unit, never merged."""
    from .unit_plan import group_nets, ring_net
    devices = []
    for name, units, gate, drain, source in group_nets(p):
        for k in range(units):
            devices.append(Device(
                name=f"{name}_{k}", model=p.device,
                w_nm=p.fingers * p.unit_w_nm, l_nm=p.unit_l_nm,
                ng=p.fingers, d=drain, g=gate, s=source, b=ring_net(p)))
    return devices


def unit_array_groups(p):
    """Fingers expected for each (gate net, pair of other nets), dummies too.

    The matched groups come first; the dummies' key is the last.
    """
    from .unit_plan import grid, ring_net
    groups = {}
    for device in unit_array_devices(p):
        key = (device.g, tuple(sorted((device.d, device.s))))
        groups[key] = groups.get(key, 0) + device.ng
    rows, columns, slots = grid(p)
    fillers = sum(1 for group in slots.values() if group is None)
    dummies = 2 * rows * p.dummies + fillers
    if dummies:
        ring = ring_net(p)
        groups[(ring, (ring, ring))] = dummies * p.fingers
    return groups


# ---------------------------------------------------------------------------
# Transconductor cell
# ---------------------------------------------------------------------------

def gm_cell_ports(cell):
    from .gm_block import PINS
    return list(PINS)


def gm_cell_devices(cell):
    """Every kit device of the transconductor block, units apart."""
    from .gm_block import feeds, instances
    devices = [Device(name=i.name, model=i.model, w_nm=i.size.w_nm,
                      l_nm=i.size.l_nm, ng=i.size.fingers, d=i.drain,
                      g=i.gate, s=i.source, b=i.bulk)
               for i in instances(cell.sizes)]
    feed = cell.sizes.feed
    devices += [Resistor(name=name, model="rppd", w_nm=feed.w_nm,
                         l_nm=feed.l_nm, plus=plus, minus=minus, body=body)
                for name, plus, minus, body in feeds(cell.sizes)]
    return devices


# ---------------------------------------------------------------------------
# Common-gate buffer cell
# ---------------------------------------------------------------------------

def cb_cell_ports(cell):
    from .cb_plan import ports
    return ports(cell)


def cb_cell_devices(cell):
    """The buffer units of the operating-point bench's netlist."""
    from .cb_block import cb_instances
    return [Device(name=i.name, model=i.model, w_nm=i.size.w_nm,
                   l_nm=i.size.l_nm, ng=i.size.fingers, d=i.drain, g=i.gate,
                   s=i.source, b=i.bulk)
            for i in cb_instances(cell.sizes)]
# Bias cell of the buffers
# ---------------------------------------------------------------------------

def bias_cell_ports(cell):
    return list(cell.sizes.bias_pins)


def bias_cell_devices(cell):
    """Every kit device of the bias cell, units apart, then the capacitor."""
    from .cb_block import bias_instances
    devices = [Device(name=i.name, model=i.model, w_nm=i.size.w_nm,
                      l_nm=i.size.l_nm, ng=i.size.fingers, d=i.drain,
                      g=i.gate, s=i.source, b=i.bulk)
               for i in bias_instances(cell.sizes)]
    width, length = cell.sizes.decoupling
    devices.append(Capacitor(name="cvcg", model="cap_cmim", w_nm=width,
                             l_nm=length, plus="VCG", minus="VSS"))
    return devices


# ---------------------------------------------------------------------------
# Matched common-gate pair and cascoded mirror
# ---------------------------------------------------------------------------

def cg_pair_ports(p):
    from .cg_pair import ports
    return ports(p)


def cg_pair_devices(p):
    from .cg_pair import devices
    return devices(p)


def cascode_mirror_ports(p):
    from .cascode_plan import ports
    return ports(p)


def cascode_mirror_devices(p):
    """Mirror units, then cascode units; one kit device each."""
    from .cascode_plan import arrays
    devices = []
    for q in arrays(p).values():
        devices += unit_array_devices(q)
    return devices


# ---------------------------------------------------------------------------
# Resistor array
# ---------------------------------------------------------------------------

def resistor_array_ports(p):
    from .resistor_plan import ports
    return ports(p)


def resistor_array_devices(p):
    from .resistor_plan import devices
    return devices(p)


# ---------------------------------------------------------------------------
# MIM capacitor array
# ---------------------------------------------------------------------------

def cap_array_ports(p):
    from .cap_plan import nets
    return nets(p)


def cap_array_devices(p):
    """One kit cmim for each unit, top plate first, then the dummies."""
    from .cap_plan import dummy_units
    devices = []
    for name, units, plus, minus in p.capacitors:
        devices += [Capacitor(name=f"{name}_{k}", model=p.device,
                              w_nm=p.unit_w_nm, l_nm=p.unit_l_nm, plus=plus,
                              minus=minus) for k in range(units)]
    devices += [Capacitor(name=f"DUM_{k}", model=p.device, w_nm=p.unit_w_nm,
                          l_nm=p.unit_l_nm, plus=p.dummy_net,
                          minus=p.dummy_net) for k in range(dummy_units(p))]
    return devices
