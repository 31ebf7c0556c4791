# ---------------------------------------------------------------------------
# time_switch_core.py  run time of a switch core transient
# ---------------------------------------------------------------------------
# Run as: python3 scripts/time_switch_core.py NETLIST --out DIR [--ns 20]

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from llaweave import design                                  # noqa: E402
from llaweave.ngspice import check_errors as ngspice_errors  # noqa: E402
from llaweave import corners                                 # noqa: E402
from llaweave.ngspice import fill_template, run_batch          # noqa: E402
from llaweave.netlist import switch_array_devices, switch_array_ports  # noqa: E402

TEMPLATE = ROOT / "benches" / "switch_timing.sp"
DECK     = "switch_timing.sp"

# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------

UNIT_CURRENT_A = 10e-6
RBUF_OHM       = 100
LO_PERIOD_PS   = 5000
STEP_PS        = 1
STEP_PS_MAX    = 30
NS_MIN         = 5.0
SANITY_PATH    = 2
SANITY_BUFFER  = 0
BUILT_PATHS    = (1, 2, 3, 5, 6, 7)
PHASES         = 8

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

FIGURES = ("ibuf_ua", "tend_ns")

ANALYSIS_RE = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*(\S+)\s*$",
                         re.M)
POINTS_RE   = re.compile(r"^\s*No\. of Data Rows\s*:\s*(\S+)\s*$", re.M)


class TimingError(RuntimeError):
    """A timing run that cannot be made or read."""


# ---------------------------------------------------------------------------
# Netlist reading
# ---------------------------------------------------------------------------

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise TimingError("continuation line before any element")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.split(r"\s[$;]", line)[0].strip() for line in lines]


def _whole(value, where):
    number = _number(value, where)
    if number < 1 or number != int(number):
        raise TimingError(f"{where}: {value!r} is not a whole count")
    return int(number)


def count_devices(text):
    """Device lines and fingers of a netlist: M lines and kit MOS calls."""
    devices = fingers = 0
    for line in _logical_lines(text):
        tokens = line.split()
        kind = tokens[0][0].lower()
        if kind not in "xm":
            continue
        nodes = [t for t in tokens[1:] if "=" not in t]
        if kind == "x" and (not nodes or nodes[-1].lower() not in MOS_MODELS):
            continue
        keys = dict(t.lower().split("=", 1) for t in tokens[1:] if "=" in t)
        ng = _whole(keys.get("ng", keys.get("nf", "1")), f"{tokens[0]} ng")
        m = _whole(keys.get("m", "1"), f"{tokens[0]} m")
        devices += 1
        fingers += ng * m
    return devices, fingers


def subckt_ports(text, name):
    """Port names of subcircuit name, in its own order."""
    for line in _logical_lines(text):
        tokens = line.split()
        if (len(tokens) >= 2 and tokens[0].lower() == ".subckt"
                and tokens[1].lower() == name.lower()):
            return [t for t in tokens[2:] if "=" not in t]
    raise TimingError(f"no .subckt {name} in the netlist")


def check_ports(ports, expected):
    have = {p.upper() for p in ports}
    want = {p.upper() for p in expected}
    if len(have) != len(ports):
        raise TimingError(f"repeated port in {' '.join(ports)}")
    missing = sorted(want - have)
    extra = sorted(have - want)
    if missing or extra:
        raise TimingError(f"ports differ from the switch array: missing "
                          f"{missing or 'none'}, extra {extra or 'none'}")


# ---------------------------------------------------------------------------
# Reference netlists from the design file
# ---------------------------------------------------------------------------

def _um(nm):
    return f"{nm / 1000:g}u"


def reference_netlist(p, unit, file_name):
    """Switch array subcircuit, merged or one device per finger."""
    rule = "* " + "-" * 75
    lines = [rule,
             f"* {file_name}  generated switch array for timing runs",
             rule,
             f"* Generated from design/hrm8.toml by scripts/time_switch_core.py"
             f" --reference {'unit' if unit else 'merged'}.",
             f".subckt {p.name} {' '.join(switch_array_ports(p))}"]
    for dev in switch_array_devices(p):
        w_nm = dev.w_nm // dev.ng
        if unit:
            for k in range(dev.ng):
                lines.append(f"X{dev.name}_{k} {dev.d} {dev.g} {dev.s} {dev.b}"
                             f" {dev.model} w={_um(w_nm)} l={_um(dev.l_nm)}"
                             f" ng=1 m=1")
        else:
            lines.append(f"X{dev.name} {dev.d} {dev.g} {dev.s} {dev.b}"
                         f" {dev.model} w={_um(dev.w_nm)} l={_um(dev.l_nm)}"
                         f" ng={dev.ng} m=1")
    lines.append(f".ends {p.name}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def check_design(p):
    if p.phases != PHASES or tuple(i for i, _ in p.paths) != BUILT_PATHS:
        raise TimingError(f"the deck drives {PHASES} phases and paths "
                          f"{BUILT_PATHS}, the design has {p.phases} phases "
                          f"and paths {tuple(i for i, _ in p.paths)}")


def sanity_window_ps(ns, p):
    """Middle half of the slot joining the sanity path to its buffer."""
    periods = math.floor(ns * 1000 / LO_PERIOD_PS + 1e-9)
    slot_ps = LO_PERIOD_PS / PHASES
    start = ((periods - 1) * LO_PERIOD_PS
             + p.slot(SANITY_PATH, SANITY_BUFFER) * slot_ps)
    return start + slot_ps / 4, start + 3 * slot_ps / 4


def check_ns(ns):
    if not isinstance(ns, (int, float)) or not math.isfinite(ns):
        raise TimingError(f"--ns {ns!r} is not a number")
    if ns < NS_MIN:
        raise TimingError(f"--ns {ns:g} is under one LO period "
                          f"({NS_MIN:g} ns)")
    return float(ns)


def check_step(step_ps):
    if isinstance(step_ps, bool) or not isinstance(step_ps, int):
        raise TimingError(f"--step-ps {step_ps!r} is not a whole number")
    if not 1 <= step_ps <= STEP_PS_MAX:
        raise TimingError(f"--step-ps {step_ps} is outside 1 to "
                          f"{STEP_PS_MAX}")
    return step_ps


def deck_text(netlist, ports, subckt, ns, p, step_ps=STEP_PS):
    """The timing deck for a netlist file, from the template."""
    check_ns(ns)
    check_step(step_ps)
    check_design(p)
    t_from, t_to = sanity_window_ps(ns, p)
    weights = " ".join(f"w{i}={w}" for i, w in p.paths)
    try:
        typical = corners.select("tt", environ={})
    except corners.CornerError as error:
        raise TimingError(f"corner: {error}")
    fields = {
        "NETLIST": str(Path(netlist).resolve()),
        "CORNER":  typical.mos_library,
        "TEMP":    f"{typical.temp:g}",
        "VDD":     f"{typical.vdd:g}",
        "PORTS":   " ".join(port.lower() for port in ports),
        "SUBCKT":  subckt,
        "IUNIT":   f"{UNIT_CURRENT_A * 1e6:g}u",
        "RBUF":    f"{RBUF_OHM:g}",
        "WEIGHTS": weights,
        "STEP":    f"{step_ps}p",
        "STOP":    f"{ns:g}n",
        "T_FROM":  f"{t_from:g}p",
        "T_TO":    f"{t_to:g}p",
    }
    return fill_template(TEMPLATE, fields, TimingError)


# ---------------------------------------------------------------------------
# Reading ngspice output
# ---------------------------------------------------------------------------

def _number(value, what):
    try:
        number = float(value)
    except ValueError:
        raise TimingError(f"{what}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise TimingError(f"{what}: {value!r} is not finite")
    return number


def _one(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise TimingError(f"{what}: found {len(found)} times in the ngspice "
                          f"output, expected once")
    return found[0]


def parse_figures(text, names):
    """Figures printed as "name = number", each exactly once."""
    values = {}
    for name in names:
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.M)
        values[name] = _number(_one(pattern, text, name), name)
    return values


def check_errors(text):
    ngspice_errors(text, TimingError)


def read_run(text, ns):
    """Figures of a finished run; refuses errors and short runs."""
    check_errors(text)
    values = parse_figures(text, FIGURES)
    if abs(values["tend_ns"] - ns) > 1e-6 * ns:
        raise TimingError(f"transient ended at {values['tend_ns']:g} ns, "
                          f"not {ns:g} ns")
    values["analysis_s"] = _number(_one(ANALYSIS_RE, text, "analysis time"),
                                   "analysis time")
    values["points"] = _whole(_one(POINTS_RE, text, "data rows"),
                              "data rows")
    return values


# ---------------------------------------------------------------------------
# Running ngspice
# ---------------------------------------------------------------------------

def run_ngspice(folder, deck):
    """Runs ngspice on one thread in folder; output, wall and CPU seconds."""
    text, status, wall, cpu = run_batch(folder, deck, TimingError)
    if status:
        check_errors(text)
        raise TimingError(f"ngspice exited with status {status}")
    return text, wall, cpu


def time_core(netlist, out, ns, subckt=None, p=None, step_ps=STEP_PS):
    """Writes, runs and reads one timing deck; the figures by name."""
    p = p or design.load()["switch_array"]
    subckt = subckt or p.name
    netlist = Path(netlist)
    try:
        text = netlist.read_text()
    except OSError as error:
        raise TimingError(f"{netlist}: cannot be read ({error.strerror})") \
            from None
    ports = subckt_ports(text, subckt)
    check_ports(ports, switch_array_ports(p))
    devices, fingers = count_devices(text)
    if devices == 0:
        raise TimingError(f"{netlist}: no MOS devices")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / DECK).write_text(deck_text(netlist, ports, subckt, ns, p,
                                      step_ps))
    output, wall, cpu = run_ngspice(out, DECK)
    values = read_run(output, ns)
    return {
        "devices":      devices,
        "fingers":      fingers,
        "sim_ns":       ns,
        "step_ps":      step_ps,
        "points":       values["points"],
        "wall_s":       wall,
        "cpu_s":        cpu,
        "analysis_s":   values["analysis_s"],
        "cpu_s_per_ns": cpu / ns,
        "ibuf_ua":      values["ibuf_ua"],
    }


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run time of a switch core transient.")
    parser.add_argument("netlist", help="netlist holding the switch array")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--ns", type=float, default=20.0,
                        help="simulated time in ns (default 20)")
    parser.add_argument("--step-ps", type=int, default=STEP_PS,
                        help="transient step in ps (default 1)")
    parser.add_argument("--subckt", help="subcircuit name (default from "
                                         "the design file)")
    parser.add_argument("--reference", choices=("merged", "unit"),
                        help="first write NETLIST from the design file")
    args = parser.parse_args(argv)
    try:
        p = design.load()["switch_array"]
        if args.reference:
            path = Path(args.netlist)
            path.write_text(reference_netlist(p, args.reference == "unit",
                                              path.name))
        figures = time_core(args.netlist, args.out, args.ns, args.subckt, p,
                            args.step_ps)
    except (TimingError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name:<12} = {value:.4g}" if isinstance(value, float)
              else f"{name:<12} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
