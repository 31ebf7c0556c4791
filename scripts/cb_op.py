# ---------------------------------------------------------------------------
# cb_op.py  buffer and bias operating point over corners
# ---------------------------------------------------------------------------
# Run as: python3 scripts/cb_op.py --out DIR [--jobs 3] [--netlist FILE]
#                                  [--bias-netlist FILE]
# --netlist takes the buffers from an extraction of hrm8_cb and
# --bias-netlist the bias cell from an extraction of hrm8_bias.
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from llaweave import bias_extracted, cb_block, cb_extracted, cb_op, \
    corners, gm_block  # noqa: E402
from llaweave.ngspice import (NgspiceError, check_errors,  # noqa: E402
                              fill_template, run_batch)

TEMPLATE  = ROOT / "benches" / "cb_op.sp"
JOBS_MAX  = 3


class BenchError(NgspiceError):
    """A run that failed or left no usable output."""


@dataclass(frozen=True)
class Case:
    label: str
    kind: str           # corner or crossing
    mos: str
    res: str
    cap: str
    temp: float
    vdd: float


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def cases(limits=corners.LIMITS_FILE):
    """The five corners and the four crossings of the transconductor bench."""
    try:
        table = corners.load(limits)
    except corners.CornerError as error:
        raise BenchError(f"corners: {error}")
    if "tt" not in table:
        raise BenchError("corners: the specification has no tt corner")
    found = [Case(c.name, "corner", c.mos_library, f"res_{c.res}",
                  f"cap_{c.cap}", c.temp, c.vdd) for c in table.values()]

    # crossings: slow cold, fast hot at low supply, passives against MOS
    found += [
        Case("ss_cold",     "crossing", "mos_ss", "res_wcs", "cap_wcs",
             -40, 1.2),
        Case("ff_hot_low",  "crossing", "mos_ff", "res_bcs", "cap_bcs",
             85, 1.14),
        Case("ss_hot_bcs",  "crossing", "mos_ss", "res_bcs", "cap_bcs",
             85, 1.2),
        Case("ff_cold_wcs", "crossing", "mos_ff", "res_wcs", "cap_wcs",
             -40, 1.2),
    ]
    return found


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Block:
    """The cells under test, with the fingers of either cell if extracted."""
    text: str
    fingers: tuple = ()
    dummies: int = 0
    bias: tuple = ()
    bias_dummies: int = 0


def transistor_block(params):
    return Block(cb_block.netlist(params))


def _ended(text):
    return text if text.endswith("\n") else text + "\n"


def extracted_block(path, params, bias_path=None):
    """The buffers and the bias cell, each extracted if a file is given."""
    cb_text = cb_block.cb_netlist(params)
    fingers, dummies = (), 0
    if path:
        try:
            extraction = cb_extracted.read(path, params)
        except cb_extracted.ExtractionError as error:
            raise BenchError(f"netlist: {error}")
        cb_text, fingers = extraction.text, extraction.fingers
        dummies = len(extraction.dummies)
    bias_text = cb_block.bias_netlist(params)
    bias, bias_dummies = (), 0
    if bias_path:
        try:
            extraction = bias_extracted.read(bias_path, params)
        except bias_extracted.ExtractionError as error:
            raise BenchError(f"bias netlist: {error}")
        bias_text, bias = extraction.text, extraction.fingers
        bias_dummies = len(extraction.dummies)
    return Block(_ended(cb_text) + _ended(bias_text), fingers, dummies, bias,
                 bias_dummies)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def gm_load(design):
    """The transconductor's IBIAS input, its own diode-connected units."""
    try:
        gm = gm_block.load(design)
    except gm_block.BlockError as error:
        raise BenchError(f"transconductor: {error}")
    return "\n".join(f"xgm{k + 1} igmx igmx 0 0 {gm_block.NMOS} "
                     f"{gm.mirror.spice()}"
                     for k in range(gm.mirror_units))


def loads(params):
    """Load resistors and a 0 A switch-path source on every input."""
    lines = []
    for j in range(params.buffers):
        lines.append(f"rl{j}   vdd   out{j}  {cb_op.LOAD_OHM:g}")
    for j in range(params.buffers):
        probe = " ac 1" if f"IN{j}" == cb_op.PROBE_INPUT else ""
        lines.append(f"ip{j}   0     in{j}   dc 0{probe}")
    return "\n".join(lines)


def block_pins(params):
    """Instance lines of the bias cell and the buffers, without the x name."""
    inputs = [f"in{j}" for j in range(params.buffers)]
    outputs = [f"out{j}" for j in range(params.buffers)]
    bias = ["ibias", "igm"] + inputs + ["vcg", "vdd", "0", params.bias_name]
    buffers = inputs + outputs + ["vcg", "0", params.name]
    return " ".join(bias), " ".join(buffers)


def write_deck(case, params, folder, design=cb_block.DESIGN_FILE,
               block=None):
    block = block or transistor_block(params)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "hrm8_cb.spice"
    netlist.write_text(block.text)
    bias_pins, cb_pins = block_pins(params)
    fields = {
        "MOS":       case.mos,
        "RES":       case.res,
        "TEMP":      f"{case.temp:g}",
        "VDD":       f"{case.vdd:g}",
        "IBIAS":     f"{params.ibias_ua:g}u",
        "OPTIONS":   f".lib cornerCAP.lib {case.cap}",
        "BLOCK":     str(netlist),
        "GM_LOAD":   gm_load(design),
        "BIAS_PINS": bias_pins,
        "CB_PINS":   cb_pins,
        "LOADS":     loads(params),
        "PRINTS":    cb_op.print_lines(params, block.fingers, block.bias),
        "AC":        cb_op.ac_lines(),
    }
    text = fill_template(TEMPLATE, fields, BenchError)
    (folder / "cb_op.sp").write_text(text)


def run_case(case, params, out, design=cb_block.DESIGN_FILE, block=None):
    """One operating point, read and checked for completeness."""
    block = block or transistor_block(params)
    folder = out / case.label
    write_deck(case, params, folder, design, block)
    log, status, _, _ = run_batch(folder, "cb_op.sp", BenchError)
    check_errors(log, BenchError)
    if status != 0:
        raise BenchError(f"ngspice failed in {folder}, see ngspice.log")
    try:
        values = cb_op.parse_values(log)
        return cb_op.operating_point(values, params, case.label,
                                     block.fingers, block.bias)
    except cb_op.OperatingPointError as error:
        raise BenchError(f"{folder}: {error}")


def run_all(selected, params, out, jobs, design=cb_block.DESIGN_FILE,
            block=None):
    if not 1 <= jobs <= JOBS_MAX:
        raise BenchError(f"jobs: {jobs} is outside 1 to {JOBS_MAX}")
    block = block or transistor_block(params)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_case, case, params, out, design, block)
                   for case in selected]
        return [future.result() for future in futures]


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def case_lines(point, params):
    label = point.label
    target = params.sink_ua * 1e-6
    lines = []
    for buffer in point.buffers:
        key = f"{label}.cb{buffer.index}"
        lines.append(f"{key}_source_v = {buffer.source_v:.4f}")
        lines.append(f"{key}_sink_ua = {buffer.sink_a * 1e6:.2f} "
                     f"({cb_op.sink_error(buffer, target) * 100:+.2f}%)")
        lines.append(f"{key}_sink_kohm = {buffer.sink_ohm / 1e3:.2f}")
    first = point.buffers[0]
    lines.append(f"{label}.cb0_rds_kohm = {first.rds_ohm / 1e3:.2f}")
    lines.append(f"{label}.cb0_gm_ms = {first.buffer.gm * 1e3:.3f} "
                 f"(gm/Id {first.buffer.gm / first.buffer.ids:.1f})")
    lines.append(f"{label}.cb0_output_kohm = "
                 f"{first.output_ohm() / 1e3:.1f}")
    lines.append(f"{label}.cb0_input_ohm_hand = {first.input_ohm():.1f}")
    for frequency in cb_op.PROBE_FREQS_HZ:
        magnitude = point.impedance[(frequency, "mag")]
        real = point.impedance[(frequency, "re")]
        lines.append(f"{label}.cb0_input_ohm_{frequency:.0f}hz = "
                     f"{magnitude:.1f} (real {real:.1f})")
    for role in ("buffer", "sink", "reference", "replica", "replica_sink",
                 "gm_sink", "cascode", "diode_p", "mirror_p"):
        _, device = cb_op.worst_margin([point], roles=(role,))
        lines.append(f"{label}.least_margin_{role}_mv = "
                     f"{device.margin * 1e3:.1f} ({device.name})")
    lines.append(f"{label}.vcg_v = {point.nodes['VCG']:.4f}")
    lines.append(f"{label}.igm_ua = {point.igm_a * 1e6:.3f}")
    lines.append(f"{label}.supply_ma = {point.supply_a * 1e3:.4f}")
    return lines


def summary_lines(points, params, title):
    target = params.sink_ua * 1e-6
    label, device = cb_op.worst_margin(points)
    lines = [f"{title}.worst_margin_mv = {device.margin * 1e3:.1f} "
             f"({device.name} in {label})"]
    label, buffer, error = cb_op.worst_sink(points, target)
    lines.append(f"{title}.worst_sink_pct = {error * 100:+.2f} "
                 f"(sink {buffer.index} in {label})")
    low, high = cb_op.source_range(points)
    lines.append(f"{title}.source_range_v = {low[2]:.4f} ({low[0]}) "
                 f"{high[2]:.4f} ({high[0]})")
    label, buffer, ohms = cb_op.least_sink_resistance(points)
    lines.append(f"{title}.least_sink_kohm = {ohms / 1e3:.2f} "
                 f"(sink {buffer.index} in {label})")
    for frequency in cb_op.PROBE_FREQS_HZ:
        label, ohms = cb_op.worst_input(points, frequency)
        lines.append(f"{title}.largest_input_ohm_{frequency:.0f}hz = "
                     f"{ohms:.1f} ({label})")
    return lines


def hand_lines(point, params):
    """Mirror ratio and 1/g_m of one buffer from its bias, at one run."""
    ratio = params.sink_units / params.reference_units
    first = point.buffers[0]
    b = first.buffer
    gm_over_id = b.gm / b.ids
    hand_gm = gm_over_id * params.sink_ua * 1e-6
    return [
        f"hand.{point.label}.sink_ua = {params.ibias_ua * ratio:.2f} "
        f"({params.sink_units}:{params.reference_units} of "
        f"{params.ibias_ua:g} uA) against {first.sink_a * 1e6:.2f}",
        f"hand.{point.label}.inverse_gm_ohm = {1 / hand_gm:.1f} "
        f"(gm/Id {gm_over_id:.2f} at {params.sink_ua:g} uA) against "
        f"{1 / b.gm:.1f} from the operating point",
        f"hand.{point.label}.input_ohm = {first.input_ohm():.1f} "
        f"((1 + g_ds R_L)/(g_m + g_mb + g_ds) with the sink) against "
        f"{point.impedance[(cb_op.PROBE_FREQS_HZ[0], 're')]:.1f} at "
        f"{cb_op.PROBE_FREQS_HZ[0]:.0f} Hz",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=JOBS_MAX)
    parser.add_argument("--design", default=str(cb_block.DESIGN_FILE))
    parser.add_argument("--netlist")
    parser.add_argument("--bias-netlist")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out).resolve()
    try:
        params = cb_block.load(arguments.design)
        block = transistor_block(params)
        if arguments.netlist or arguments.bias_netlist:
            block = extracted_block(arguments.netlist, params,
                                    arguments.bias_netlist)
        selected = cases()
        points = run_all(selected, params, out, arguments.jobs,
                         arguments.design, block)
    except (BenchError, cb_block.BlockError) as error:
        print(f"cb_op.py: {error}", file=sys.stderr)
        return 1
    target = params.sink_ua * 1e-6
    lines, found = [], []
    if block.fingers:
        lines.append(f"netlist.fingers = {len(block.fingers)} "
                     f"({block.dummies} dummies left out)")
    if block.bias:
        lines.append(f"bias_netlist.fingers = {len(block.bias)} "
                     f"({block.bias_dummies} dummies left out)")
    for point in points:
        lines += case_lines(point, params)
        found += cb_op.failures(point, target)
    for kind in ("corner", "crossing"):
        group = [p for p, c in zip(points, selected) if c.kind == kind]
        lines += summary_lines(group, params, kind)
    lines += hand_lines(points[0], params)
    print("\n".join(lines))
    for failure in found:
        print(f"cb_op.py: FAIL {failure}", file=sys.stderr)
    if found:
        return 1
    print(f"cb_op.py: PASS {len(points)} runs, every device at least "
          f"{cb_op.LEAST_MARGIN_V * 1e3:.0f} mV over V_dsat, every sink "
          f"within {cb_op.CURRENT_LIMIT * 100:.0f}% of "
          f"{params.sink_ua:g} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
