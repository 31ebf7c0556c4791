# ---------------------------------------------------------------------------
# gm_block.py  transconductor block netlist at transistor level
# ---------------------------------------------------------------------------
import tomllib
from dataclasses import dataclass
from pathlib import Path

DESIGN_FILE = Path(__file__).resolve().parent.parent / "design" / "hrm8.toml"
TABLE       = "transconductor"
SUBCKT      = "hrm8_gm"
NMOS        = "sg13_lv_nmos"
PMOS        = "sg13_lv_pmos"
PINS        = ("RFP", "RFN", "IBIAS", "VDD", "VSS",
               "T1P", "T1N", "T2P", "T2N", "T3P", "T3N")


class BlockError(ValueError):
    """A transconductor parameter set that is missing, garbled or refused."""


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    """Kit MOS size in integer nanometres."""
    w_nm: int
    l_nm: int
    fingers: int

    @property
    def area_um2(self):
        return self.w_nm * self.l_nm * 1e-6

    def spice(self):
        return (f"w={self.w_nm}n l={self.l_nm}n ng={self.fingers}")


@dataclass(frozen=True)
class Feed:
    """rppd resistor from the replica to one RF pin."""
    w_nm: int
    l_nm: int


@dataclass(frozen=True)
class Transconductor:
    units: tuple
    replica_units: int
    ibias_ua: float
    nmos: Device
    pmos: Device
    source: Device
    mirror: Device
    mirror_units: int
    feed: Feed
    well: str = "vdd"       # unit pMOS bulk: vdd, or its shared source


def _integer(where, value, least):
    if isinstance(value, bool) or not isinstance(value, int):
        raise BlockError(f"{where}: {value!r} is no integer")
    if value < least:
        raise BlockError(f"{where}: {value} is under {least}")
    return value


def _device(where, table, least_area_um2=0.0):
    if not isinstance(table, dict):
        raise BlockError(f"{where}: missing")
    for key in ("w_nm", "l_nm", "fingers"):
        if key not in table:
            raise BlockError(f"{where}.{key}: missing")
    device = Device(_integer(f"{where}.w_nm", table["w_nm"], 150),
                    _integer(f"{where}.l_nm", table["l_nm"], 130),
                    _integer(f"{where}.fingers", table["fingers"], 1))
    if device.w_nm % (5 * device.fingers):
        raise BlockError(f"{where}.fingers: {device.w_nm} nm does not split "
                         f"into {device.fingers} fingers on the 5 nm grid")
    if device.area_um2 < least_area_um2:
        raise BlockError(f"{where}: gate area {device.area_um2:g} um2 is "
                         f"under {least_area_um2:g} um2")
    return device


def from_table(table, where=TABLE):
    """The block's parameter set from its design-file table."""
    if not isinstance(table, dict):
        raise BlockError(f"{where}: missing")
    for key in ("units", "replica_units", "ibias_ua", "mirror_units"):
        if key not in table:
            raise BlockError(f"{where}.{key}: missing")
    units = table["units"]
    if not isinstance(units, list) or len(units) != 3:
        raise BlockError(f"{where}.units: {units!r} is not three counts")
    units = tuple(_integer(f"{where}.units", count, 1) for count in units)
    ibias = table["ibias_ua"]
    if isinstance(ibias, bool) or not isinstance(ibias, (int, float)) \
            or not 1 <= ibias <= 100:
        raise BlockError(f"{where}.ibias_ua: {ibias!r} is not 1 to 100")
    well = table.get("well", "vdd")
    if well not in ("vdd", "source"):
        raise BlockError(f"{where}.well: {well!r} is not vdd or source")
    feed = table.get("feed")
    if not isinstance(feed, dict) or "w_nm" not in feed or "l_nm" not in feed:
        raise BlockError(f"{where}.feed: missing w_nm or l_nm")
    return Transconductor(
        units=units,
        replica_units=_integer(f"{where}.replica_units",
                               table["replica_units"], 1),
        ibias_ua=float(ibias),
        nmos=_device(f"{where}.nmos", table.get("nmos"), 2.0),
        pmos=_device(f"{where}.pmos", table.get("pmos"), 2.0),
        source=_device(f"{where}.source", table.get("source")),
        mirror=_device(f"{where}.mirror", table.get("mirror")),
        mirror_units=_integer(f"{where}.mirror_units",
                              table["mirror_units"], 1),
        feed=Feed(_integer(f"{where}.feed.w_nm", feed["w_nm"], 500),
                  _integer(f"{where}.feed.l_nm", feed["l_nm"], 500)),
        well=well)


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
    """One kit device of the block and the part it belongs to."""
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    size: Device
    role: str           # unit_n, unit_p, source, diode_p, mirror_n
    side: str           # T1P ... T3N, REP, or BIAS

    @property
    def element(self):
        return f"x{self.name}"

    def spice(self):
        return (f"x{self.name} {self.drain} {self.gate} {self.source} "
                f"{self.bulk} {self.model} {self.size.spice()}")


def sides(params):
    """Side names with their gate, shared source node and unit count."""
    table = []
    for index, count in enumerate(params.units, start=1):
        table.append((f"T{index}P", "RFP", f"SP{index}", count))
        table.append((f"T{index}N", "RFN", f"SP{index}", count))
    table.append(("REP", "REP", "SPR", params.replica_units))
    return table


def instances(params):
    """Every kit MOS of the block, units as separate instances."""
    found = []

    # bias input and mirror
    for k in range(params.mirror_units):
        found.append(Instance(f"mni{k + 1}", NMOS, "IBIAS", "IBIAS", "VSS",
                              "VSS", params.mirror, "mirror_n", "BIAS"))
        found.append(Instance(f"mno{k + 1}", NMOS, "PB", "IBIAS", "VSS",
                              "VSS", params.mirror, "mirror_n", "BIAS"))
    found.append(Instance("mpd", PMOS, "PB", "PB", "VDD", "VDD",
                          params.source, "diode_p", "BIAS"))

    # sources, one per unit
    for side, _, node, count in sides(params):
        for k in range(count):
            found.append(Instance(f"ms{side.lower()}{k + 1}", PMOS, node,
                                  "PB", "VDD", "VDD", params.source,
                                  "source", side))

    # units
    for side, gate, node, count in sides(params):
        bulk = node if params.well == "source" else "VDD"
        for k in range(count):
            stem = f"{side.lower()}u{k + 1}"
            found.append(Instance(f"{stem}n", NMOS, side, gate, "VSS",
                                  "VSS", params.nmos, "unit_n", side))
            found.append(Instance(f"{stem}p", PMOS, side, gate, node,
                                  bulk, params.pmos, "unit_p", side))
    return found


def feeds(params):
    """(name, plus, minus, body) of the two rppd feeds from the replica."""
    return [("rfp", "REP", "RFP", "VSS"), ("rfn", "REP", "RFN", "VSS")]


def netlist(params):
    """The block subcircuit: units, sources, replica, bias and feed."""
    lines = [f"* {SUBCKT}: generated by llaweave/gm_block.py from the "
             f"[{TABLE}] table of design/hrm8.toml",
             f".subckt {SUBCKT} {' '.join(PINS)}"]
    lines += [device.spice() for device in instances(params)]
    feed = params.feed
    for name, plus, minus, body in feeds(params):
        lines.append(f"x{name} {plus} {minus} {body} rppd w={feed.w_nm}n "
                     f"l={feed.l_nm}n")
    lines.append(f".ends {SUBCKT}")
    return "\n".join(lines) + "\n"
