# ---------------------------------------------------------------------------
# cb_op.py  operating-point checks of the buffers and their bias
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass

from .cb_block import NMOS, bias_instances, cb_instances
from .gm_op import OperatingPointError, parse_values

LEAST_MARGIN_V   = 0.050
CURRENT_LIMIT    = 0.02
LOAD_OHM         = 1600.0
PROBE_FREQS_HZ   = (1e3, 20e6, 600e6)
PROBE_INPUT      = "IN0"
DEVICE_FIELDS    = ("ids", "vds", "vdss", "gm", "gmb", "gds")

__all__ = ["OperatingPointError", "parse_values"]


# ---------------------------------------------------------------------------
# Names in the bench
# ---------------------------------------------------------------------------

def block_of(instance):
    return "xblk" if instance.role == "buffer" else "xbias"


def vector(instance, field):
    """ngspice's name of one operating-point value of a kit MOS."""
    model = "nsg13_lv_nmos" if instance.model == NMOS else "nsg13_lv_pmos"
    return f"@n.{block_of(instance)}.{instance.element}.{model}[{field}]"


def node_names(params):
    names = [f"IN{j}" for j in range(params.buffers)]
    names += [f"OUT{j}" for j in range(params.buffers)]
    return names + ["VCG", "IBIAS", "IGM"]


def node(name):
    return f"v({name.lower()})"


def probe_name(frequency, part):
    return f"z{part}_{frequency:.0f}hz"


def all_instances(params, fingers=None, bias=None):
    """The buffer units and the bias, or the fingers of their extractions."""
    return (list(fingers or cb_instances(params))
            + list(bias or bias_instances(params)))


def print_lines(params, fingers=None, bias=None):
    """The .control lines that print every value the check reads."""
    lines = ["print " + " ".join(node(name) for name in node_names(params)),
             "print i(vdd) i(vigm)"]
    for instance in all_instances(params, fingers, bias):
        lines.append("print " + " ".join(vector(instance, field)
                                         for field in DEVICE_FIELDS))
    return "\n".join(lines)


def ac_lines():
    """A 1 A probe into one buffer input, read as its impedance."""
    lines = []
    for frequency in PROBE_FREQS_HZ:
        # measure finds no value at either end of a sweep, so each
        # frequency sits in the middle of its own three-point sweep
        lines.append(f"ac lin 3 {frequency * 0.99:g} {frequency * 1.01:g}")
        for part, function in (("mag", "vm"), ("re", "vr")):
            lines.append(f"meas ac {probe_name(frequency, part)} find "
                         f"{function}({PROBE_INPUT.lower()}) "
                         f"at={frequency:g}")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class DevicePoint:
    name: str
    role: str
    group: str
    ids: float
    vds: float
    vdss: float
    gm: float
    gmb: float
    gds: float

    @property
    def margin(self):
        return self.vds - self.vdss


@dataclass(frozen=True)
class BufferPoint:
    """One buffer with its sink."""
    index: int
    source_v: float
    output_v: float
    sink_a: float
    sink_gds: float
    buffer: DevicePoint

    @property
    def sink_ohm(self):
        return 1 / self.sink_gds

    @property
    def rds_ohm(self):
        return 1 / self.buffer.gds

    def input_ohm(self, load=LOAD_OHM):
        """Low-frequency input resistance from the operating point."""
        b = self.buffer
        looking_in = (1 + b.gds * load) / (b.gm + b.gmb + b.gds)
        return 1 / (1 / looking_in + self.sink_gds)

    def output_ohm(self):
        """Resistance into the drain with the sink alone at the source."""
        b = self.buffer
        return (1 + (b.gm + b.gmb + b.gds) * self.sink_ohm) / b.gds


@dataclass(frozen=True)
class OperatingPoint:
    label: str
    devices: tuple
    buffers: tuple
    nodes: dict
    supply_a: float
    igm_a: float
    impedance: dict     # (frequency, 'mag' or 're') to ohms


def _value(values, name, label):
    if name.lower() not in values:
        raise OperatingPointError(f"{label}: {name} is missing from the "
                                  "ngspice output")
    return values[name.lower()]


def combined(group, units):
    """The parallel units of one buffer as one device.

    Currents and conductances add; V_DS and V_dsat are those of the unit
    with the least margin.
    """
    least = min(units, key=lambda d: d.margin)
    return DevicePoint(group, "buffer", group,
                       sum(d.ids for d in units), least.vds, least.vdss,
                       sum(d.gm for d in units), sum(d.gmb for d in units),
                       sum(d.gds for d in units))


def operating_point(values, params, label, fingers=None, bias=None):
    """The cells' operating point from parsed values, or error."""
    nodes = {name: _value(values, node(name), label)
             for name in node_names(params)}
    devices = []
    for instance in all_instances(params, fingers, bias):
        fields = {field: _value(values, vector(instance, field), label)
                  for field in DEVICE_FIELDS}
        name = instance.name
        if instance.role == "buffer" and fingers:
            name = f"{instance.name}/{instance.group}"

        # both extractions number their fingers from X0
        if instance.role != "buffer" and bias:
            name = f"{block_of(instance)}.{instance.name}/{instance.group}"
        devices.append(DevicePoint(name, instance.role, instance.group,
                                   **fields))

    # an extraction's buffer is its fingers, judged one by one
    per_buffer = params.units
    if fingers:
        per_buffer = params.units * params.unit.fingers
    per_sink = params.sink_units
    if bias:
        per_sink = params.sink_units * params.sink.fingers
    buffers = []
    for j in range(params.buffers):
        group = f"CB{j}"
        sinks = [d for d in devices if d.group == group and d.role == "sink"]
        found = [d for d in devices
                 if d.group == group and d.role == "buffer"]
        if len(sinks) != per_sink or len(found) != per_buffer:
            raise OperatingPointError(f"{label}: {group} has {len(found)} "
                                      f"buffer devices and {len(sinks)} "
                                      f"sink devices, expected {per_buffer} "
                                      f"and {per_sink}")
        buffers.append(BufferPoint(j, nodes[f"IN{j}"], nodes[f"OUT{j}"],
                                   sum(d.ids for d in sinks),
                                   sum(d.gds for d in sinks),
                                   combined(group, found)))
    impedance = {}
    for frequency in PROBE_FREQS_HZ:
        for part in ("mag", "re"):
            impedance[(frequency, part)] = _value(
                values, probe_name(frequency, part), label)
    return OperatingPoint(label, tuple(devices), tuple(buffers), nodes,
                          -_value(values, "i(vdd)", label),
                          _value(values, "i(vigm)", label), impedance)


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

def device_failures(point, least=LEAST_MARGIN_V):
    """Devices whose V_DS is under V_dsat plus the least margin."""
    return [f"{point.label}: {d.name} V_DS {d.vds * 1e3:.1f} mV is "
            f"{d.margin * 1e3:.1f} mV over V_dsat, under "
            f"{least * 1e3:.0f} mV"
            for d in point.devices if d.margin < least]


def sink_error(buffer, target_a):
    if target_a <= 0:
        raise OperatingPointError(f"sink target {target_a!r} A is not "
                                  "positive")
    return buffer.sink_a / target_a - 1


def current_failures(point, target_a, limit=CURRENT_LIMIT):
    """Sinks whose current is further than the limit from the target."""
    failures = []
    for buffer in point.buffers:
        error = sink_error(buffer, target_a)
        if abs(error) > limit:
            failures.append(f"{point.label}: sink {buffer.index} carries "
                            f"{buffer.sink_a * 1e6:.2f} uA, "
                            f"{error * 100:+.2f}% from "
                            f"{target_a * 1e6:.0f} uA, over "
                            f"{limit * 100:.0f}%")
    return failures


def failures(point, target_a):
    return device_failures(point) + current_failures(point, target_a)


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


def worst_sink(points, target_a):
    """(run, buffer, error) with the sink current furthest from target."""
    best = None
    for point in points:
        for buffer in point.buffers:
            error = sink_error(buffer, target_a)
            if best is None or abs(error) > abs(best[2]):
                best = (point.label, buffer, error)
    if best is None:
        raise OperatingPointError("no sink to pick a worst current from")
    return best


def _extreme(points, key, largest):
    best = None
    for point in points:
        for buffer in point.buffers:
            value = key(buffer)
            if not math.isfinite(value):
                raise OperatingPointError(f"{point.label}: buffer "
                                          f"{buffer.index} value {value!r} "
                                          "is not finite")
            if best is None or (value > best[2] if largest
                                else value < best[2]):
                best = (point.label, buffer, value)
    if best is None:
        raise OperatingPointError("no buffer to pick from")
    return best


def source_range(points):
    """((run, buffer, lowest V), (run, buffer, highest V)) of the sources."""
    return (_extreme(points, lambda b: b.source_v, False),
            _extreme(points, lambda b: b.source_v, True))


def least_sink_resistance(points):
    """(run, buffer, ohms) of the sink with the least output resistance."""
    return _extreme(points, lambda b: b.sink_ohm, False)


def worst_input(points, frequency):
    """(run, ohms) of the largest input impedance magnitude at a frequency."""
    best = None
    for point in points:
        value = point.impedance[(frequency, "mag")]
        if best is None or value > best[1]:
            best = (point.label, value)
    if best is None:
        raise OperatingPointError("no run to pick an input impedance from")
    return best
