# ---------------------------------------------------------------------------
# xschem.py  xschem symbols, schematics and subcircuit netlist reader
# ---------------------------------------------------------------------------
from dataclasses import dataclass, fields
from decimal import Decimal, InvalidOperation
from pathlib import Path
import re

from .netlist import Capacitor, Device, Resistor
from .params import DEVICES, ParamError

# ---------------------------------------------------------------------------
# Kit symbols
# ---------------------------------------------------------------------------

XSCHEM_HEADER = "xschem version=3.4.7 file_version=1.2"
GENERATOR     = "python3 scripts/views.py"
RULE          = "# " + "-" * 75

# model -> (symbol, pin offsets from the instance origin, unrotated)
KIT_SYMBOLS = {
    "sg13_lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym",
                     {"d": (20, -30), "g": (-20, 0), "s": (20, 30),
                      "b": (20, 0)}),
    "sg13_lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym",
                     {"d": (20, 30), "g": (-20, 0), "s": (20, -30),
                      "b": (20, 0)}),
    "rppd":         ("sg13g2_pr/rppd.sym",
                     {"plus": (0, -30), "minus": (0, 30)}),
    "cap_cmim":     ("sg13g2_pr/cap_cmim.sym",
                     {"plus": (0, -30), "minus": (0, 30)}),
}
RESISTORS  = {"rppd"}
CAPACITORS = {"cap_cmim"}

LABEL_SYMBOL = "devices/lab_pin.sym"
PORT_SYMBOL  = "devices/iopin.sym"

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")

# ---------------------------------------------------------------------------
# Schematic grid
# ---------------------------------------------------------------------------

PIN_PITCH      = 20
BOX_HALF       = 80
STUB           = 20
PORT_X         = -400
PORT_PITCH     = 40
DEVICE_X       = 0
DEVICE_PITCH   = (300, 200)
DEVICE_COLUMNS = 8


# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------

def micrometres(nm):
    """Integer nanometres as an exact SPICE value in micrometres."""
    if isinstance(nm, bool) or not isinstance(nm, int) or nm <= 0:
        raise ParamError("Device.size", f"must be a positive integer number "
                                        f"of nanometres, got {nm!r}")
    whole, part = divmod(nm, 1000)
    if not part:
        return f"{whole}u"
    return f"{whole}.{part:03d}".rstrip("0") + "u"


SCALE = {"t": "1e12", "g": "1e9", "meg": "1e6", "k": "1e3", "m": "1e-3",
         "u": "1e-6", "n": "1e-9", "p": "1e-12", "f": "1e-15"}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)"
                    r"(meg|[tgkmunpf])?\Z", re.IGNORECASE)


def spice_number(text):
    """A SPICE number with an optional scale suffix, as a Decimal."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    try:
        value = Decimal(match.group(1))
    except InvalidOperation:
        raise ValueError(f"{text!r} is not a SPICE number")
    suffix = match.group(2)
    if suffix:
        value *= Decimal(SCALE[suffix.lower()])
    return value


def nanometres(text):
    """A SPICE length in metres as whole nanometres."""
    value = spice_number(text) * Decimal("1e9")
    if value != value.to_integral_value() or value <= 0:
        raise ValueError(f"{text!r} is not a positive whole number of "
                         f"nanometres")
    return int(value)


# ---------------------------------------------------------------------------
# Checks of the writer inputs
# ---------------------------------------------------------------------------

def _check_cell(cell, ports):
    if not isinstance(cell, str) or not NAME.match(cell):
        raise ParamError("cell", f"must be a cell name, got {cell!r}")
    if not ports:
        raise ParamError("ports", "no ports")
    for port in ports:
        if not isinstance(port, str) or not NAME.match(port):
            raise ParamError("ports", f"{port!r} is not a net name")
    if len(set(ports)) != len(ports):
        raise ParamError("ports", "a port is listed twice")


def _terminals(device):
    if isinstance(device, Resistor):
        return ("plus", "minus", "body")
    if isinstance(device, Capacitor):
        return ("plus", "minus")
    return tuple("dgsb")


def _check_device(device):
    if not isinstance(device, (Device, Resistor, Capacitor)):
        raise ParamError("devices", f"{device!r} is not a Device")
    kind_fits = ((device.model in RESISTORS) == isinstance(device, Resistor)
                 and (device.model in CAPACITORS)
                 == isinstance(device, Capacitor))
    if device.model not in KIT_SYMBOLS or not kind_fits:
        raise ParamError("Device.model",
                         f"unknown {device.model!r} in {device.name}, "
                         f"expected one of {', '.join(sorted(KIT_SYMBOLS))}")
    if not NAME.match(device.name):
        raise ParamError("Device.name", f"{device.name!r} is not a name")
    for terminal in _terminals(device):
        net = getattr(device, terminal)
        if not isinstance(net, str) or not NAME.match(net):
            raise ParamError(f"Device.{terminal}",
                             f"{net!r} of {device.name} is not a net name")
    if isinstance(device, (Resistor, Capacitor)):
        micrometres(device.w_nm)
        micrometres(device.l_nm)
        return
    if isinstance(device.ng, bool) or not isinstance(device.ng, int) \
            or device.ng < 1:
        raise ParamError("Device.ng",
                         f"{device.ng!r} of {device.name} is not a count")
    micrometres(device.w_nm)
    micrometres(device.l_nm)


# ---------------------------------------------------------------------------
# File text
# ---------------------------------------------------------------------------

def _header(filename, description, generator):
    return [f"v {{{XSCHEM_HEADER}",
            RULE,
            f"# {filename}  {description} generated by {generator}",
            RULE,
            "}",
            "G {}"]


def _write(path, lines):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def _number(value):
    return f"{value:g}"


# ---------------------------------------------------------------------------
# Symbol
# ---------------------------------------------------------------------------

def _sides(ports, right=None):
    if right is None:
        right = [port for port in ports if port.startswith("BUF")]
    right = [port for port in ports if port in right]
    left  = [port for port in ports if port not in right]
    return left, right


def write_symbol(cell, ports, path, generator=GENERATOR, right=None):
    """A box symbol with one pin per port, netlisted as a subcircuit.

    The ports named in right go on the right side, the others on the left.
    """
    _check_cell(cell, ports)
    left, right = _sides(ports, right)
    rows = max(len(left), len(right))
    half = (rows + 1) * PIN_PITCH // 2
    top  = -half

    lines = _header(Path(path).name, "symbol", generator)
    lines += ["K {type=subcircuit",
              'format="@name @pinlist @symname"',
              'template="name=x1"',
              "}",
              "V {}", "S {}", "E {}"]
    corners = [(-BOX_HALF, top), (BOX_HALF, top), (BOX_HALF, half),
               (-BOX_HALF, half)]
    for (x1, y1), (x2, y2) in zip(corners, corners[1:] + corners[:1]):
        lines.append(f"L 4 {x1} {y1} {x2} {y2} {{}}")

    pin_at = {}
    for k, port in enumerate(left):
        pin_at[port] = (-BOX_HALF - STUB, top + (k + 1) * PIN_PITCH, -1)
    for k, port in enumerate(right):
        pin_at[port] = (BOX_HALF + STUB, top + (k + 1) * PIN_PITCH, 1)

    # xschem takes the pin order of the netlist from the order of the pins
    for port in ports:
        x, y, side = pin_at[port]
        edge = x - side * STUB
        lines.append(f"L 4 {x} {y} {edge} {y} {{}}")
        lines.append(f"B 5 {_number(x - 2.5)} {_number(y - 2.5)} "
                     f"{_number(x + 2.5)} {_number(y + 2.5)} "
                     f"{{name={port} dir=inout}}")
        if side < 0:
            lines.append(f"T {{{port}}} {edge + 5} {y - 6} 0 0 0.2 0.2 {{}}")
        else:
            lines.append(f"T {{{port}}} {edge - 5} {y - 6} 0 1 0.2 0.2 {{}}")

    lines.append(f"T {{@symname}} {-BOX_HALF + 40} {top - 30} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {-BOX_HALF + 40} {half + 5} 0 0 0.2 0.2 {{}}")
    return _write(path, lines)


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

def _attributes(pairs):
    return "{" + "\n".join(f"{key}={value}" for key, value in pairs) + "\n}"


def write_schematic(cell, ports, devices, path, generator=GENERATOR):
    """Kit devices wired by net labels, with one iopin per port."""
    _check_cell(cell, ports)
    devices = list(devices)
    if not devices:
        raise ParamError("devices", "no devices")
    for device in devices:
        _check_device(device)
    if len({device.name for device in devices}) != len(devices):
        raise ParamError("Device.name", "a device name is used twice")

    lines = _header(Path(path).name, "schematic", generator)
    lines += ["K {}", "V {}", "S {}", "E {}"]

    for k, port in enumerate(ports):
        y = k * PORT_PITCH
        lines.append(f"C {{{PORT_SYMBOL}}} {PORT_X} {y} 0 0 "
                     f"{{name=p{k + 1} lab={port}}}")

    for k, device in enumerate(devices):
        row, column = divmod(k, DEVICE_COLUMNS)
        x = DEVICE_X + column * DEVICE_PITCH[0]
        y = row * DEVICE_PITCH[1]
        symbol, pins = KIT_SYMBOLS[device.model]
        if isinstance(device, Resistor):
            attributes = [("name",        device.name),
                          ("w",           micrometres(device.w_nm)),
                          ("l",           micrometres(device.l_nm)),
                          ("model",       device.model),
                          ("body",        device.body),
                          ("spiceprefix", "X"),
                          ("b",           0),
                          ("m",           1)]
        elif isinstance(device, Capacitor):
            attributes = [("name",        device.name),
                          ("model",       device.model),
                          ("w",           micrometres(device.w_nm)),
                          ("l",           micrometres(device.l_nm)),
                          ("m",           1),
                          ("spiceprefix", "X")]
        else:
            attributes = [("name",        device.name),
                          ("l",           micrometres(device.l_nm)),
                          ("w",           micrometres(device.w_nm)),
                          ("ng",          device.ng),
                          ("m",           1),
                          ("model",       device.model),
                          ("spiceprefix", "X")]
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 "
                     + _attributes(attributes))

        # the body of a resistor is an attribute, not a pin
        for position, terminal in enumerate(t for t in _terminals(device)
                                            if t in pins):
            dx, dy = pins[terminal]
            label = 4 * k + position + 1
            flip = 1 if dx > 0 else 0
            lines.append(f"C {{{LABEL_SYMBOL}}} {x + dx} {y + dy} 0 {flip} "
                         f"{{name=l{label} lab={getattr(device, terminal)}}}")
    return _write(path, lines)


# ---------------------------------------------------------------------------
# Netlist reader
# ---------------------------------------------------------------------------

class NetlistError(ValueError):
    """A netlist file that is missing, garbled or lacks the subcircuit."""


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    devices: tuple


def _logical_lines(text):
    """Lines with continuations joined, each with its first line number."""
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: continuation of nothing")
            first, previous = joined[-1]
            joined[-1] = (first, previous + " " + line[1:].strip())
        else:
            joined.append((number, line))
    return joined


def _device(number, words):
    if len(words) < 6:
        raise NetlistError(f"line {number}: device line too short")
    name, d, g, s, b, model = words[:6]
    values = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        key = key.lower()
        if not equals or key not in ("w", "l", "ng", "m") or key in values:
            raise NetlistError(f"line {number}: unexpected {word!r}")
        values[key] = value
    for key in ("w", "l", "ng"):
        if key not in values:
            raise NetlistError(f"line {number}: {name} has no {key}=")
    try:
        w_nm = nanometres(values["w"])
        l_nm = nanometres(values["l"])
        ng = spice_number(values["ng"])
        m = spice_number(values.get("m", "1"))
    except ValueError as error:
        raise NetlistError(f"line {number}: {error}")
    if ng != ng.to_integral_value() or ng < 1:
        raise NetlistError(f"line {number}: ng={values['ng']} is not a count")
    # Device carries no multiplier, so a device must appear once per copy
    if m != 1:
        raise NetlistError(f"line {number}: m={values['m']} is not 1")
    return Device(name=name[1:], model=model, w_nm=w_nm, l_nm=l_nm,
                  ng=int(ng), d=d, g=g, s=s, b=b)


def _resistor(number, words):
    if len(words) < 5:
        raise NetlistError(f"line {number}: resistor line too short")
    name, plus, minus, body, model = words[:5]
    values = {}
    for word in words[5:]:
        key, equals, value = word.partition("=")
        key = key.lower()
        if not equals or key not in ("w", "l", "m", "b") or key in values:
            raise NetlistError(f"line {number}: unexpected {word!r}")
        values[key] = value
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"line {number}: {name} has no {key}=")
    try:
        w_nm = nanometres(values["w"])
        l_nm = nanometres(values["l"])
        m = spice_number(values.get("m", "1"))
        bends = spice_number(values.get("b", "0"))
    except ValueError as error:
        raise NetlistError(f"line {number}: {error}")
    if m != 1:
        raise NetlistError(f"line {number}: m={values['m']} is not 1")
    # a bent resistor is not drawn, so its length would not compare
    if bends != 0:
        raise NetlistError(f"line {number}: b={values['b']} is not 0")
    return Resistor(name=name[1:], model=model, w_nm=w_nm, l_nm=l_nm,
                    plus=plus, minus=minus, body=body)


def _capacitor(number, words):
    if len(words) < 4:
        raise NetlistError(f"line {number}: capacitor line too short")
    name, plus, minus, model = words[:4]
    values = {}
    for word in words[4:]:
        key, equals, value = word.partition("=")
        key = key.lower()
        if not equals or key not in ("w", "l", "m") or key in values:
            raise NetlistError(f"line {number}: unexpected {word!r}")
        values[key] = value
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"line {number}: {name} has no {key}=")
    try:
        w_nm = nanometres(values["w"])
        l_nm = nanometres(values["l"])
        m = spice_number(values.get("m", "1"))
    except ValueError as error:
        raise NetlistError(f"line {number}: {error}")
    if m != 1:
        raise NetlistError(f"line {number}: m={values['m']} is not 1")
    return Capacitor(name=name[1:], model=model, w_nm=w_nm, l_nm=l_nm,
                     plus=plus, minus=minus)


def read_subckt(path, cell=None):
    """Ports and kit devices of one subcircuit in a SPICE file."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot be read ({error})")

    found = []
    current = None
    for number, line in _logical_lines(text):
        words = line.split()
        lower = line.lower()
        if current is None:
            if lower.startswith(".subckt"):
                if len(words) < 2:
                    raise NetlistError(f"{path}:{number}: .subckt has no name")
                if any("=" in word for word in words[2:]):
                    raise NetlistError(f"{path}:{number}: subcircuit "
                                       f"parameters are not read")
                current = (words[1], tuple(words[2:]), [])
            elif lower.startswith(".ends"):
                raise NetlistError(f"{path}:{number}: .ends without .subckt")
            continue
        if not words or line.startswith("*"):
            continue
        if lower.startswith(".ends"):
            found.append(Subckt(current[0], current[1], tuple(current[2])))
            current = None
        elif words[0][0] in "XxMm" and len(words) > 5 and words[5] in DEVICES:
            try:
                current[2].append(_device(number, words))
            except NetlistError as error:
                raise NetlistError(f"{path}:{error}")
        elif words[0][0] in "Xx" and len(words) > 4 and \
                words[4] in RESISTORS:
            try:
                current[2].append(_resistor(number, words))
            except NetlistError as error:
                raise NetlistError(f"{path}:{error}")
        elif words[0][0] in "Xx" and len(words) > 3 and \
                words[3] in CAPACITORS:
            try:
                current[2].append(_capacitor(number, words))
            except NetlistError as error:
                raise NetlistError(f"{path}:{error}")
        else:
            raise NetlistError(f"{path}:{number}: unread line {line!r}")
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current[0]} has no .ends")

    if cell is None:
        if len(found) != 1:
            raise NetlistError(f"{path}: {len(found)} subcircuits, "
                               f"expected one")
        return found[0]
    chosen = [subckt for subckt in found if subckt.name == cell]
    if len(chosen) != 1:
        raise NetlistError(f"{path}: {len(chosen)} subcircuits named "
                           f"{cell}, expected one")
    return chosen[0]


def subckt_problems(subckt, cell, ports, devices):
    """Differences of a read subcircuit from its cell, ports and devices."""
    problems = []
    if subckt.name != cell:
        problems.append(f"subcircuit is {subckt.name}, expected {cell}")
    if list(subckt.ports) != list(ports):
        problems.append(f"port order {' '.join(subckt.ports)} differs from "
                        f"{' '.join(ports)}")
    read = {device.name: device for device in subckt.devices}
    if len(read) != len(subckt.devices):
        problems.append("a device name is used twice")
    wanted = {device.name: device for device in devices}
    for name in sorted(set(wanted) - set(read)):
        problems.append(f"device {name} is missing")
    for name in sorted(set(read) - set(wanted)):
        problems.append(f"device {name} is not in the device list")
    for name in sorted(set(read) & set(wanted)):
        got, expected = read[name], wanted[name]
        if type(got) is not type(expected):
            problems.append(f"device {name} is a {type(got).__name__}, "
                            f"expected a {type(expected).__name__}")
            continue
        compared = [item.name for item in fields(expected)
                    if item.name != "name"]
        differences = [f"{field}={getattr(got, field)} instead of "
                       f"{getattr(expected, field)}"
                       for field in compared
                       if getattr(got, field) != getattr(expected, field)]
        if differences:
            problems.append(f"device {name} has {', '.join(differences)}")
    return problems
