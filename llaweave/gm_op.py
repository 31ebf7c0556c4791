# ---------------------------------------------------------------------------
# gm_op.py  operating-point checks of the transconductor block
# ---------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass

from .gm_block import NMOS, PMOS, instances, sides

LEAST_MARGIN_V   = 0.050
CURRENT_LIMIT    = 0.05
DEVICE_FIELDS    = ("ids", "vds", "vdss", "gm", "gds")
VALUE_RE         = re.compile(r"^\s*(\S+)\s+=\s+(\S+)\s*$")


class OperatingPointError(ValueError):
    """An ngspice output that is missing, garbled or incomplete."""


# ---------------------------------------------------------------------------
# Names in the bench
# ---------------------------------------------------------------------------

def vector(instance, field, block="xblk"):
    """ngspice's name of one operating-point value of a kit MOS."""
    model = "nsg13_lv_nmos" if instance.model == NMOS else "nsg13_lv_pmos"
    return f"@n.{block}.{instance.element}.{model}[{field}]"


def node(name, block="xblk"):
    """ngspice's name of a block node; pins are bench nodes of that name."""
    internal = ("SP1", "SP2", "SP3", "SPR", "REP", "PB")
    if name in internal:
        return f"v({block}.{name.lower()})"
    return f"v({name.lower()})"


def node_names(params):
    names = ["RFP", "RFN", "IBIAS", "PB"]
    for side, _, source, _ in sides(params):
        names += [side, source]
    return list(dict.fromkeys(names))


def print_lines(params, devices=None):
    """The .control lines that print every value the check reads."""
    lines = ["print " + " ".join(node(name) for name in node_names(params))]
    for instance in devices or instances(params):
        lines.append("print " + " ".join(vector(instance, field)
                                         for field in DEVICE_FIELDS))
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def parse_values(text):
    """Every 'name = number' line of ngspice's output, names lowercased."""
    values = {}
    for line in text.splitlines():
        match = VALUE_RE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            number = float(word)
        except ValueError:
            raise OperatingPointError(f"garbled value {word!r} of {name}")
        if not math.isfinite(number):
            raise OperatingPointError(f"value {word!r} of {name} is not "
                                      "finite")
        values[name.lower()] = number
    return values


@dataclass(frozen=True)
class DevicePoint:
    name: str
    role: str
    side: str
    ids: float
    vds: float
    vdss: float
    gm: float
    gds: float

    @property
    def margin(self):
        return self.vds - self.vdss


@dataclass(frozen=True)
class SidePoint:
    """One side output with the edges where its units stay saturated."""
    side: str
    units: int
    output_v: float
    source_v: float
    current_a: float
    low_v: float
    high_v: float

    @property
    def unit_current_a(self):
        return self.current_a / self.units

    @property
    def window_margin_v(self):
        return min(self.output_v - self.low_v, self.high_v - self.output_v)


@dataclass(frozen=True)
class OperatingPoint:
    label: str
    devices: tuple
    sides: tuple
    nodes: dict
    part: str = "unit"  # what one unit device is: a unit or a finger

    def side(self, name):
        for side in self.sides:
            if side.side == name:
                return side
        raise KeyError(name)


def _value(values, name, label):
    if name.lower() not in values:
        raise OperatingPointError(f"{label}: {name} is missing from the "
                                  "ngspice output")
    return values[name.lower()]


def operating_point(values, params, label, fingers=None):
    """The block's operating point from parsed values, or error."""
    nodes = {name: _value(values, node(name), label)
             for name in node_names(params)}
    devices = []
    for instance in fingers or instances(params):
        fields = {field: _value(values, vector(instance, field), label)
                  for field in DEVICE_FIELDS}
        name = instance.name
        if fingers:
            name = f"{instance.name}/{instance.side}"
        devices.append(DevicePoint(name, instance.role, instance.side,
                                   **fields))
    # an extraction's fingers are judged one by one, while a side's
    # current is still divided by its units
    per_n, per_p = ((params.nmos.fingers, params.pmos.fingers) if fingers
                    else (1, 1))
    points = []
    for side, _, source, count in sides(params):
        units_n = [d for d in devices
                   if d.side == side and d.role == "unit_n"]
        units_p = [d for d in devices
                   if d.side == side and d.role == "unit_p"]
        if len(units_n) != count * per_n or len(units_p) != count * per_p:
            raise OperatingPointError(f"{label}: side {side} has "
                                      f"{len(units_n)} nMOS and "
                                      f"{len(units_p)} pMOS devices, "
                                      f"expected {count * per_n} and "
                                      f"{count * per_p}")
        low = max(d.vdss for d in units_n) + LEAST_MARGIN_V
        high = (nodes[source] - max(d.vdss for d in units_p)
                - LEAST_MARGIN_V)
        points.append(SidePoint(side, count, nodes[side], nodes[source],
                                sum(d.ids for d in units_n), low, high))
    part = "finger" if fingers else "unit"
    return OperatingPoint(label, tuple(devices), tuple(points), nodes, part)


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

def device_failures(point, least=LEAST_MARGIN_V):
    """Devices whose V_DS is under V_dsat plus the least margin."""
    return [f"{point.label}: {d.name} V_DS {d.vds * 1e3:.1f} mV is "
            f"{d.margin * 1e3:.1f} mV over V_dsat, under "
            f"{least * 1e3:.0f} mV"
            for d in point.devices if d.margin < least]


def window_failures(point):
    """Side outputs outside the window of their units."""
    return [f"{point.label}: {s.side} at {s.output_v:.4f} V is outside "
            f"{s.low_v:.4f} to {s.high_v:.4f} V"
            for s in point.sides
            if not s.low_v <= s.output_v <= s.high_v]


def current_deviation(side, typical):
    """Relative move of a side's unit current from the typical run."""
    base = typical.side(side.side).unit_current_a
    if base <= 0:
        raise OperatingPointError(f"{typical.label}: {side.side} carries "
                                  "no current")
    return side.unit_current_a / base - 1


def current_failures(point, typical, limit=CURRENT_LIMIT):
    """Sides whose unit current moved more than the limit."""
    failures = []
    for side in point.sides:
        move = current_deviation(side, typical)
        if abs(move) > limit:
            failures.append(f"{point.label}: {side.side} unit current "
                            f"{side.unit_current_a * 1e6:.3f} uA moved "
                            f"{move * 100:+.2f}% from typical, over "
                            f"{limit * 100:.0f}%")
    return failures


def unit_failures(point, typical, limit=CURRENT_LIMIT):
    """Unit devices whose own current moved more than the limit."""
    reference = {d.name: d.ids for d in typical.devices}
    failures = []
    for device in point.devices:
        if device.role not in ("unit_n", "unit_p"):
            continue
        if reference.get(device.name, 0) <= 0:
            raise OperatingPointError(f"{typical.label}: {device.name} "
                                      "carries no current")
        move = device.ids / reference[device.name] - 1
        if abs(move) > limit:
            failures.append(f"{point.label}: {point.part} {device.name} "
                            f"current {device.ids * 1e6:.3f} uA moved "
                            f"{move * 100:+.2f}% from typical, over "
                            f"{limit * 100:.0f}%")
    return failures


def failures(point, typical):
    return (device_failures(point) + window_failures(point)
            + current_failures(point, typical)
            + unit_failures(point, typical))


# ---------------------------------------------------------------------------
# Worst cases over runs
# ---------------------------------------------------------------------------

def worst_margin(points, roles=None):
    """(run, device) with the least V_DS margin, first met on a tie."""
    best = None
    for point in points:
        for device in point.devices:
            if roles is not None and device.role not in roles:
                continue
            if best is None or device.margin < best[1].margin:
                best = (point.label, device)
    if best is None:
        raise OperatingPointError("no device to pick a worst margin from")
    return best


def worst_window(points):
    """(run, side) whose output lies nearest an edge of its window."""
    best = None
    for point in points:
        for side in point.sides:
            if best is None or side.window_margin_v < best[1].window_margin_v:
                best = (point.label, side)
    if best is None:
        raise OperatingPointError("no side to pick a worst window from")
    return best


def worst_current(points, typical):
    """(run, side, move) with the largest unit-current move."""
    best = None
    for point in points:
        for side in point.sides:
            move = current_deviation(side, typical)
            if best is None or abs(move) > abs(best[2]):
                best = (point.label, side, move)
    if best is None:
        raise OperatingPointError("no side to pick a worst current from")
    return best


def unit_moves(points, typical, role):
    """Relative current moves from typical of every unit device of a role."""
    reference = {d.name: d.ids for d in typical.devices}
    moves = [device.ids / reference[device.name] - 1
             for point in points for device in point.devices
             if device.role == role]
    if not moves:
        raise OperatingPointError(f"no {role} device to take moves from")
    return moves


def worst_unit_spread(points, typical):
    """(run, device, move) of the unit device furthest from typical."""
    reference = {d.name: d.ids for d in typical.devices}
    best = None
    for point in points:
        for device in point.devices:
            if device.role not in ("unit_n", "unit_p"):
                continue
            move = device.ids / reference[device.name] - 1
            if best is None or abs(move) > abs(best[2]):
                best = (point.label, device, move)
    if best is None:
        raise OperatingPointError("no unit to pick a worst spread from")
    return best
