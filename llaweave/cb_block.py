# ---------------------------------------------------------------------------
# cb_block.py  common-gate buffers and bias cell netlists
# ---------------------------------------------------------------------------
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .gm_block import Device, _device, _integer

DESIGN_FILE = Path(__file__).resolve().parent.parent / "design" / "hrm8.toml"
TABLE       = "buffer"
NMOS        = "sg13_lv_nmos"
PMOS        = "sg13_lv_pmos"


class BlockError(ValueError):
    """A buffer parameter set that is missing, garbled or refused."""


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Buffers:
    name: str
    bias_name: str
    buffers: int
    ibias_ua: float
    sink_ua: float
    reference_units: int
    sink_units: int
    replica_fingers: int
    gm_units: int
    units: int          # separate devices that make one buffer
    device: Device
    sink: Device
    pmos: Device
    decoupling: tuple   # cap_cmim (w_nm, l_nm) from VCG to VSS

    @property
    def unit_ua(self):
        return self.ibias_ua / self.reference_units

    @property
    def unit(self):
        """One of the separate devices that make a buffer."""
        fingers = self.device.fingers // self.units
        return Device(self.device.w_nm // self.units, self.device.l_nm,
                      fingers)

    @property
    def replica(self):
        """The replica: whole fingers of one buffer at the same density."""
        finger = self.device.w_nm // self.device.fingers
        return Device(finger * self.replica_fingers, self.device.l_nm,
                      self.replica_fingers)

    @property
    def cb_pins(self):
        return ([f"IN{j}" for j in range(self.buffers)]
                + [f"OUT{j}" for j in range(self.buffers)] + ["VCG", "VSS"])

    @property
    def bias_pins(self):
        return (["IBIAS", "IGM"] + [f"SNK{j}" for j in range(self.buffers)]
                + ["VCG", "VDD", "VSS"])


def _number(where, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not low <= value <= high:
        raise BlockError(f"{where}: {value!r} is not {low:g} to {high:g}")
    return float(value)


def _capacitor(where, table):
    if not isinstance(table, dict) or "w_nm" not in table \
            or "l_nm" not in table:
        raise BlockError(f"{where}: missing w_nm or l_nm")
    return (_integer(f"{where}.w_nm", table["w_nm"], 1140),
            _integer(f"{where}.l_nm", table["l_nm"], 1140))


def from_table(table, where=TABLE):
    """The buffers' parameter set from its design-file table."""
    if not isinstance(table, dict):
        raise BlockError(f"{where}: missing")
    keys = ("name", "bias_name", "buffers", "ibias_ua", "sink_ua",
            "reference_units", "sink_units", "replica_fingers", "gm_units",
            "units")
    for key in keys:
        if key not in table:
            raise BlockError(f"{where}.{key}: missing")
    try:
        params = Buffers(
            name=str(table["name"]),
            bias_name=str(table["bias_name"]),
            buffers=_integer(f"{where}.buffers", table["buffers"], 1),
            ibias_ua=_number(f"{where}.ibias_ua", table["ibias_ua"], 1, 100),
            sink_ua=_number(f"{where}.sink_ua", table["sink_ua"], 1, 2000),
            reference_units=_integer(f"{where}.reference_units",
                                     table["reference_units"], 1),
            sink_units=_integer(f"{where}.sink_units",
                                table["sink_units"], 1),
            replica_fingers=_integer(f"{where}.replica_fingers",
                                     table["replica_fingers"], 1),
            gm_units=_integer(f"{where}.gm_units", table["gm_units"], 1),
            units=_integer(f"{where}.units", table["units"], 1),
            device=_device(f"{where}.device", table.get("device")),
            sink=_device(f"{where}.sink", table.get("sink")),
            pmos=_device(f"{where}.pmos", table.get("pmos")),
            decoupling=_capacitor(f"{where}.decoupling",
                                  table.get("decoupling")))
    except ValueError as error:
        if isinstance(error, BlockError):
            raise
        raise BlockError(str(error))

    # the ratios must give the sink current exactly
    ratio = params.sink_units / params.reference_units
    if abs(params.unit_ua * params.sink_units - params.sink_ua) > 1e-9:
        raise BlockError(f"{where}: {params.reference_units}:"
                         f"{params.sink_units} of {params.ibias_ua:g} uA "
                         f"gives {params.ibias_ua * ratio:g} uA, not "
                         f"{params.sink_ua:g} uA")
    if params.device.fingers != params.sink_units:
        raise BlockError(f"{where}.device.fingers: {params.device.fingers} "
                         f"is not the {params.sink_units} sink units, so the "
                         "replica's density differs")
    if params.device.fingers % params.units:
        raise BlockError(f"{where}.units: {params.units} devices do not "
                         f"share the {params.device.fingers} fingers of a "
                         "buffer equally")
    if params.replica_fingers != params.reference_units:
        raise BlockError(f"{where}.replica_fingers: "
                         f"{params.replica_fingers} is not the "
                         f"{params.reference_units} reference units")
    return params


def load(path=DESIGN_FILE):
    path = Path(path)
    try:
        tables = tomllib.loads(path.read_text())
    except OSError as error:
        raise BlockError(f"{path}: cannot be read ({error.strerror})")
    except tomllib.TOMLDecodeError as error:
        raise BlockError(f"{path}: is not TOML ({error})")
    return from_table(tables.get(TABLE), f"{path.name}.{TABLE}")


# ---------------------------------------------------------------------------
# Instances
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Instance:
    """One kit device of a cell and the part it belongs to."""
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    size: Device
    role: str           # buffer, sink, reference, replica, replica_sink,
                        # gm_sink, cascode, diode_p, mirror_p
    group: str          # CB0 ... CB7, or the bias branch

    @property
    def element(self):
        return f"x{self.name}"

    def spice(self):
        return (f"x{self.name} {self.drain} {self.gate} {self.source} "
                f"{self.bulk} {self.model} {self.size.spice()}")


def cb_instances(params):
    """The buffers, each as its separate unit devices."""
    return [Instance(f"mcb{j}_{k + 1}", NMOS, f"OUT{j}", "VCG", f"IN{j}",
                     "VSS", params.unit, "buffer", f"CB{j}")
            for j in range(params.buffers) for k in range(params.units)]


def bias_instances(params):
    """Every kit MOS of the bias cell, units as separate instances."""
    found = []
    unit, pmos = params.sink, params.pmos

    # reference and sinks
    for k in range(params.reference_units):
        found.append(Instance(f"mref{k + 1}", NMOS, "IBIAS", "IBIAS", "VSS",
                              "VSS", unit, "reference", "REF"))
    for j in range(params.buffers):
        for k in range(params.sink_units):
            found.append(Instance(f"msk{j}_{k + 1}", NMOS, f"SNK{j}",
                                  "IBIAS", "VSS", "VSS", unit, "sink",
                                  f"CB{j}"))

    # replica making VCG
    found.append(Instance("mrep", NMOS, "VCG", "VCG", "NR", "VSS",
                          params.replica, "replica", "REP"))
    for k in range(params.reference_units):
        found.append(Instance(f"mrs{k + 1}", NMOS, "NR", "NR", "VSS", "VSS",
                              unit, "replica_sink", "REP"))

    # current for the transconductor, cascoded by a second replica
    for k in range(params.gm_units):
        found.append(Instance(f"mgs{k + 1}", NMOS, "XG", "IBIAS", "VSS",
                              "VSS", unit, "gm_sink", "GM"))
    found.append(Instance("mgc", NMOS, "PD", "VCG", "XG", "VSS",
                          params.replica, "cascode", "GM"))
    for k in range(params.gm_units):
        found.append(Instance(f"mpd{k + 1}", PMOS, "PD", "PD", "VDD", "VDD",
                              pmos, "diode_p", "GM"))
    for k in range(params.gm_units):
        found.append(Instance(f"mpg{k + 1}", PMOS, "IGM", "PD", "VDD", "VDD",
                              pmos, "mirror_p", "GM"))
    for k in range(params.reference_units):
        found.append(Instance(f"mpr{k + 1}", PMOS, "VCG", "PD", "VDD", "VDD",
                              pmos, "mirror_p", "REP"))
    return found


def _subckt(name, pins, devices, extra=(), table=TABLE):
    lines = [f"* {name}: generated by llaweave/cb_block.py from the "
             f"[{table}] table of design/hrm8.toml",
             f".subckt {name} {' '.join(pins)}"]
    lines += [device.spice() for device in devices]
    lines += list(extra)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def cb_netlist(params):
    return _subckt(params.name, params.cb_pins, cb_instances(params))


def bias_netlist(params):
    width, length = params.decoupling
    capacitor = f"xcvcg VCG VSS cap_cmim w={width}n l={length}n"
    return _subckt(params.bias_name, params.bias_pins,
                   bias_instances(params), [capacitor])


def netlist(params):
    """Both subcircuits, buffers first."""
    return cb_netlist(params) + bias_netlist(params)
