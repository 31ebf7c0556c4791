# ---------------------------------------------------------------------------
# cb_scan.py  single-device scans of sink units and buffers
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass

from .cb_block import NMOS
from .gm_block import Device
from .gm_op import OperatingPointError, parse_values

SINK_UNITS = (Device(2000, 500, 1), Device(3000, 500, 1),
              Device(3000, 1000, 1), Device(5000, 800, 1),
              Device(6000, 1000, 1), Device(6000, 2000, 1))
BUFFERS    = (Device(80000, 200, 16), Device(125000, 500, 25),
              Device(160000, 1000, 32), Device(200000, 1000, 40),
              Device(240000, 1000, 48))

SINK_UA          = 10.0
SINK_VDS_V       = 0.30
BUFFER_UA        = 250.0
BUFFER_SOURCE_V  = 0.33
VDD_V            = 1.2
LOAD_OHM         = 1600.0
SERVO_GAIN       = 1e4
GATE_MAX_V       = 1.2
LOW_HZ           = 1e3
BIAS_CURRENT_LIM = 1e-3
BIAS_VOLTAGE_LIM = 1e-3
AGREEMENT_LIMIT  = 0.05
MODEL            = "nsg13_lv_nmos"
SINK_FIELDS      = ("ids", "vgs", "vds", "vdss", "gds")
BUFFER_FIELDS    = ("ids", "vgs", "vds", "vdss", "gm", "gmb", "gds")


class ScanError(ValueError):
    """A scan output that is missing, garbled or off its bias."""


def size_name(device):
    """W/L in micrometres, as the datasheet writes it."""
    return f"{device.w_nm / 1000:g}/{device.l_nm / 1000:g}"


# ---------------------------------------------------------------------------
# Deck lines
# ---------------------------------------------------------------------------

def _vector(element, field):
    return f"@n.{element}.{MODEL}[{field}]"


def _servo(name, output, error):
    """Gate drive of high gain, held between 0 V and GATE_MAX_V.

    The bounds keep the operating point away from a false solution in
    which gate tunnelling at kilovolts carries the feed current.
    """
    half = GATE_MAX_V / 2
    return (f"{name}  {output} 0 v = {half:g} + {half:g} * "
            f"tanh({SERVO_GAIN:g} * ({error}) / {half:g})")


def sink_lines(units=SINK_UNITS):
    """Each unit with its 10 uA feed, drain probe and gate loop."""
    lines = []
    for k, unit in enumerate(units):
        lines += [
            f"* unit {size_name(unit)} um",
            f"if{k}  0 d{k} dc {SINK_UA:g}u ac 1",
            _servo(f"bs{k}", f"u{k}", f"v(d{k}) - v(target)"),
            f"rs{k}  u{k} g{k} 1g",
            f"cs{k}  g{k} 0 1",
            f"xs{k}  d{k} g{k} 0 0 {NMOS} {unit.spice()}",
        ]
    return "\n".join(lines)


def buffer_lines(buffers=BUFFERS, load=LOAD_OHM):
    """Each buffer with its load, 250 uA sink, source probe and gate loop."""
    lines = []
    for k, buffer in enumerate(buffers):
        lines += [
            f"* buffer {size_name(buffer)} um",
            f"rl{k}  vdd o{k} {load:g}",
            f"is{k}  s{k} 0 dc {BUFFER_UA:g}u",
            f"ip{k}  0 s{k} dc 0 ac 1",
            _servo(f"bb{k}", f"u{k}", f"v(target) - v(s{k})"),
            f"rb{k}  u{k} g{k} 1g",
            f"cb{k}  g{k} 0 1",
            f"xb{k}  o{k} g{k} s{k} 0 {NMOS} {buffer.spice()}",
        ]
    return "\n".join(lines)


def _probe(node, part, frequency):
    return f"z{part}_{node}_{frequency:.0f}hz"


def print_lines(kind, count):
    """The .control lines that print every value the scan reads."""
    prefix, fields = ("xs", SINK_FIELDS) if kind == "sink" \
        else ("xb", BUFFER_FIELDS)
    lines = []
    for k in range(count):
        lines.append("print " + " ".join(_vector(f"{prefix}{k}", field)
                                         for field in fields))
    nodes = " ".join(f"v(d{k})" if kind == "sink" else f"v(s{k}) v(o{k})"
                     for k in range(count))
    lines.append(f"print {nodes}")
    return "\n".join(lines)


def ac_lines(kind, count):
    """The probed node of every device, real and imaginary, measured."""
    node = "d" if kind == "sink" else "s"

    # measure finds no value at either end of a sweep
    lines = [f"ac lin 3 {LOW_HZ * 0.99:g} {LOW_HZ * 1.01:g}"]
    for k in range(count):
        for part, function in (("r", "vr"), ("i", "vi")):
            lines.append(f"meas ac {_probe(f'{node}{k}', part, LOW_HZ)} "
                         f"find {function}({node}{k}) at={LOW_HZ:g}")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def parse(text):
    """Every printed value of a run, or error on a garbled one."""
    try:
        return parse_values(text)
    except OperatingPointError as error:
        raise ScanError(str(error))


def _value(values, name, label):
    if name.lower() not in values:
        raise ScanError(f"{label}: {name} is missing from the ngspice "
                        "output")
    return values[name.lower()]


def _impedance(values, node, frequency, label):
    return complex(_value(values, _probe(node, "r", frequency), label),
                   _value(values, _probe(node, "i", frequency), label))


@dataclass(frozen=True)
class SinkFigure:
    label: str
    size: Device
    ids: float
    vgs: float
    vds: float
    vdss: float
    gds: float
    z_low: complex

    @property
    def name(self):
        return size_name(self.size)

    @property
    def rds_ohm(self):
        return 1 / self.gds

    @property
    def rout_ac_ohm(self):
        return self.z_low.real


@dataclass(frozen=True)
class BufferFigure:
    label: str
    size: Device
    ids: float
    vgs: float
    vds: float
    vdss: float
    gm: float
    gmb: float
    gds: float
    source_v: float
    z_low: complex

    @property
    def name(self):
        return size_name(self.size)

    @property
    def gm_per_id(self):
        return self.gm / self.ids

    @property
    def rds_ohm(self):
        return 1 / self.gds

    def input_ohm(self, load=LOAD_OHM):
        """Low-frequency input resistance from the operating point."""
        return (1 + self.gds * load) / (self.gm + self.gmb + self.gds)

    @property
    def input_ac_ohm(self):
        return self.z_low.real

    @property
    def area_um2(self):
        return self.size.area_um2


def sink_figures(values, label, units=SINK_UNITS):
    found = []
    for k, unit in enumerate(units):
        fields = {field: _value(values, _vector(f"xs{k}", field), label)
                  for field in SINK_FIELDS}
        found.append(SinkFigure(label, unit, z_low=_impedance(
            values, f"d{k}", LOW_HZ, label), **fields))
    return found


def buffer_figures(values, label, buffers=BUFFERS):
    found = []
    for k, buffer in enumerate(buffers):
        fields = {field: _value(values, _vector(f"xb{k}", field), label)
                  for field in BUFFER_FIELDS}
        found.append(BufferFigure(
            label, buffer, source_v=_value(values, f"v(s{k})", label),
            z_low=_impedance(values, f"s{k}", LOW_HZ, label), **fields))
    return found


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

def _off(value, target, limit):
    return abs(value - target) > limit


def bias_failures(figures):
    """Devices whose loop missed its current or voltage."""
    failures = []
    for f in figures:
        if isinstance(f, SinkFigure):
            current, voltage, what = SINK_UA * 1e-6, SINK_VDS_V, "V_DS"
            measured = f.vds
        else:
            current, voltage, what = BUFFER_UA * 1e-6, BUFFER_SOURCE_V, \
                "source"
            measured = f.source_v
        if _off(f.ids, current, current * BIAS_CURRENT_LIM):
            failures.append(f"{f.label}: {f.name} carries "
                            f"{f.ids * 1e6:.4f} uA, not {current * 1e6:g}")
        if _off(measured, voltage, BIAS_VOLTAGE_LIM):
            failures.append(f"{f.label}: {f.name} {what} is "
                            f"{measured:.4f} V, not {voltage:g}")
    return failures


def agreement(first, second):
    """Relative difference of two figures of one quantity."""
    if not (math.isfinite(first) and math.isfinite(second)) or second == 0:
        raise ScanError(f"cannot compare {first!r} with {second!r}")
    return first / second - 1


def agreement_failures(figures, limit=AGREEMENT_LIMIT):
    """Operating-point figures that differ from the AC probe's."""
    failures = []
    for f in figures:
        if isinstance(f, SinkFigure):
            pairs = [("r_ds", f.rds_ohm, f.rout_ac_ohm)]
        else:
            pairs = [("input resistance", f.input_ohm(), f.input_ac_ohm)]
        for what, op, ac in pairs:
            error = agreement(op, ac)
            if abs(error) > limit:
                failures.append(f"{f.label}: {f.name} {what} {op:.4g} from "
                                f"the operating point is {error * 100:+.1f}"
                                f"% from {ac:.4g} of the AC probe")
    return failures


# ---------------------------------------------------------------------------
# Least and greatest
# ---------------------------------------------------------------------------

def _pick(figures, key, greatest):
    best = None
    for figure in figures:
        value = key(figure)
        if not math.isfinite(value):
            raise ScanError(f"{figure.label}: {figure.name} value {value!r} "
                            "is not finite")
        if best is None or (value > best[1] if greatest
                            else value < best[1]):
            best = (figure, value)
    if best is None:
        raise ScanError("no figure to pick from")
    return best


def least(figures, key):
    """(figure, value) with the least value, first met on a tie."""
    return _pick(figures, key, False)


def greatest(figures, key):
    """(figure, value) with the greatest value, first met on a tie."""
    return _pick(figures, key, True)


def by_size(figures, device):
    """The one figure of a size, or error."""
    found = [f for f in figures if f.size == device]
    if len(found) != 1:
        raise ScanError(f"{len(found)} figures of {size_name(device)}, "
                        "expected 1")
    return found[0]
