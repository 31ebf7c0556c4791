# ---------------------------------------------------------------------------
# gm_op.py  transconductor block operating point over corners and samples
# ---------------------------------------------------------------------------
# Run as: python3 scripts/gm_op.py --out DIR [--samples 40] [--jobs 3]
#             [--netlist FILE]
# --samples 0 runs the corners and crossings alone. --netlist runs an
# extraction of hrm8_gm instead of the transistor netlist.
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from llaweave import corners, gm_block, gm_extracted, gm_op  # noqa: E402
from llaweave.ngspice import (NgspiceError, check_errors,  # noqa: E402
                              fill_template, run_batch)

TEMPLATE  = ROOT / "benches" / "gm_op.sp"
JOBS_MAX  = 3
SAMPLES   = 40


class BenchError(NgspiceError):
    """A run that failed or left no usable output."""


@dataclass(frozen=True)
class Case:
    label: str
    kind: str           # corner, crossing or sample
    mos: str
    res: str
    temp: float
    vdd: float
    seed: int = 0


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def cases(samples=SAMPLES, limits=corners.LIMITS_FILE):
    """The five corners, four crossings and the mismatch samples at tt."""
    try:
        table = corners.load(limits)
    except corners.CornerError as error:
        raise BenchError(f"corners: {error}")
    found = [Case(c.name, "corner", c.mos_library, f"res_{c.res}", c.temp,
                  c.vdd) for c in table.values()]

    # crossings: slow cold, fast hot at low supply, passives against MOS
    found += [
        Case("ss_cold",     "crossing", "mos_ss", "res_wcs", -40, 1.2),
        Case("ff_hot_low",  "crossing", "mos_ff", "res_bcs",  85, 1.14),
        Case("ss_hot_bcs",  "crossing", "mos_ss", "res_bcs",  85, 1.2),
        Case("ff_cold_wcs", "crossing", "mos_ff", "res_wcs", -40, 1.2),
    ]
    typical = table.get("tt")
    if typical is None:
        raise BenchError("corners: the specification has no tt corner")
    found += [Case(f"mc{seed:02d}", "sample", "mos_tt_mismatch", "res_typ",
                   typical.temp, typical.vdd, seed)
              for seed in range(1, samples + 1)]
    return found


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Block:
    """The netlist under test, with its fingers if it is an extraction."""
    text: str
    fingers: tuple = ()
    dummies: int = 0


def transistor_block(params):
    return Block(gm_block.netlist(params))


def extracted_block(path, params):
    try:
        extraction = gm_extracted.read(path, params)
    except gm_extracted.ExtractionError as error:
        raise BenchError(f"netlist: {error}")
    return Block(extraction.text, extraction.fingers,
                 len(extraction.dummies))


def write_deck(case, params, folder, block=None):
    block = block or transistor_block(params)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "hrm8_gm.spice"
    netlist.write_text(block.text)
    options = f".option seed={case.seed}" if case.seed else ""
    fields = {
        "MOS":     case.mos,
        "RES":     case.res,
        "TEMP":    f"{case.temp:g}",
        "VDD":     f"{case.vdd:g}",
        "IBIAS":   f"{params.ibias_ua:g}u",
        "OPTIONS": options,
        "BLOCK":   str(netlist),
        "PRINTS":  gm_op.print_lines(params, block.fingers),
    }
    text = fill_template(TEMPLATE, fields, BenchError)
    (folder / "gm_op.sp").write_text(text)


def run_case(case, params, out, block=None):
    """One operating point, read and checked for completeness."""
    block = block or transistor_block(params)
    folder = out / case.label
    write_deck(case, params, folder, block)
    log, status, _, _ = run_batch(folder, "gm_op.sp", BenchError)
    check_errors(log, BenchError)
    if status != 0:
        raise BenchError(f"ngspice failed in {folder}, see ngspice.log")
    try:
        values = gm_op.parse_values(log)
        return gm_op.operating_point(values, params, case.label,
                                     block.fingers)
    except gm_op.OperatingPointError as error:
        raise BenchError(f"{folder}: {error}")


def run_all(selected, params, out, jobs, block=None):
    if not 1 <= jobs <= JOBS_MAX:
        raise BenchError(f"jobs: {jobs} is outside 1 to {JOBS_MAX}")
    block = block or transistor_block(params)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_case, case, params, out, block)
                   for case in selected]
        return [future.result() for future in futures]


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def case_lines(point, typical):
    lines = []
    label = point.label
    for side in point.sides:
        move = gm_op.current_deviation(side, typical)
        key = f"{label}.{side.side.lower()}"
        lines.append(f"{key}_out_v = {side.output_v:.4f}")
        lines.append(f"{key}_window_v = {side.low_v:.4f} {side.high_v:.4f}")
        lines.append(f"{key}_source_v = {side.source_v:.4f}")
        lines.append(f"{key}_unit_ua = {side.unit_current_a * 1e6:.3f}")
        lines.append(f"{key}_unit_move_pct = {move * 100:+.2f}")
    for role in ("unit_n", "unit_p", "source", "diode_p", "mirror_n"):
        _, device = gm_op.worst_margin([point], roles=(role,))
        lines.append(f"{label}.least_margin_{role}_mv = "
                     f"{device.margin * 1e3:.1f} ({device.name})")
    lines.append(f"{label}.rf_v = {point.nodes['RFP']:.4f} "
                 f"{point.nodes['RFN']:.4f}")
    lines.append(f"{label}.replica_v = {point.nodes['REP']:.4f}")
    return lines


def summary_lines(points, typical, title):
    label, device = gm_op.worst_margin(points)
    lines = [f"{title}.worst_margin_mv = {device.margin * 1e3:.1f} "
             f"({device.name} in {label})"]
    label, side = gm_op.worst_window(points)
    lines.append(f"{title}.worst_window_mv = {side.window_margin_v * 1e3:.1f}"
                 f" ({side.side} in {label})")
    label, side, move = gm_op.worst_current(points, typical)
    lines.append(f"{title}.worst_unit_move_pct = {move * 100:+.2f} "
                 f"({side.side} in {label})")
    label, device, move = gm_op.worst_unit_spread(points, typical)
    lines.append(f"{title}.largest_single_unit_move_pct = {move * 100:+.2f} "
                 f"({device.name} in {label})")
    for role in ("unit_n", "unit_p"):
        moves = gm_op.unit_moves(points, typical, role)
        rms = math.sqrt(sum(move * move for move in moves) / len(moves))
        over = sum(abs(move) > gm_op.CURRENT_LIMIT for move in moves)
        lines.append(f"{title}.{role}_move_rms_pct = {rms * 100:.2f} "
                     f"({over} of {len(moves)} over "
                     f"{gm_op.CURRENT_LIMIT * 100:.0f}%)")
    outputs = [s.output_v for p in points for s in p.sides]
    lines.append(f"{title}.output_range_v = {min(outputs):.4f} "
                 f"{max(outputs):.4f}")
    pairs = pair_differences(points)
    rms = math.sqrt(sum(d * d for _, _, d in pairs) / len(pairs))
    label, pair, largest = max(pairs, key=lambda entry: abs(entry[2]))
    lines.append(f"{title}.pair_difference_rms_mv = {rms * 1e3:.1f}")
    lines.append(f"{title}.pair_difference_largest_mv = {largest * 1e3:+.1f}"
                 f" (TCA{pair} in {label})")
    return lines


def pair_differences(points):
    """(run, pair, V_P - V_N) of every transconductor in every run."""
    found = []
    for point in points:
        for pair in (1, 2, 3):
            difference = (point.side(f"T{pair}P").output_v
                          - point.side(f"T{pair}N").output_v)
            found.append((point.label, pair, difference))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--jobs", type=int, default=JOBS_MAX)
    parser.add_argument("--design", default=str(gm_block.DESIGN_FILE))
    parser.add_argument("--netlist")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out).resolve()
    try:
        params = gm_block.load(arguments.design)
        block = transistor_block(params)
        if arguments.netlist:
            block = extracted_block(arguments.netlist, params)
        selected = cases(arguments.samples)
        points = run_all(selected, params, out, arguments.jobs, block)
    except (BenchError, gm_block.BlockError) as error:
        print(f"gm_op.py: {error}", file=sys.stderr)
        return 1
    typical = points[0]
    if typical.label != "tt":
        print("gm_op.py: the first case is not tt", file=sys.stderr)
        return 1
    lines, found = [], []
    if block.fingers:
        lines.append(f"netlist.fingers = {len(block.fingers)} "
                     f"({block.dummies} dummies left out)")
    for point in points:
        lines += case_lines(point, typical)
        found += gm_op.failures(point, typical)
    for kind in ("corner", "crossing", "sample"):
        group = [p for p, c in zip(points, selected) if c.kind == kind]
        if group:
            lines += summary_lines(group, typical, kind)
    print("\n".join(lines))
    for failure in found:
        print(f"gm_op.py: FAIL {failure}", file=sys.stderr)
    if found:
        return 1
    print(f"gm_op.py: PASS {len(points)} runs, every device at least "
          f"{gm_op.LEAST_MARGIN_V * 1e3:.0f} mV over V_dsat, every side "
          f"output inside its window, every {typical.part}'s current and "
          f"every "
          f"side's current per unit within "
          f"{gm_op.CURRENT_LIMIT * 100:.0f}% of tt")
    return 0


if __name__ == "__main__":
    sys.exit(main())
