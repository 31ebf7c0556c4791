# ---------------------------------------------------------------------------
# switch_phase.py  signed output phases of the switch core
# ---------------------------------------------------------------------------
# Run as: python3 scripts/switch_phase.py NETLIST --out DIR
#             [--harmonic 1] [--corner tt] [--step-ps 10] [--reltol 1e-3]
# The corner is signoff's when it runs the script, else one of the
# specification's [[corner]] entries.
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from llaweave import corners  # noqa: E402
from llaweave.ngspice import (NgspiceError, check_errors,  # noqa: E402
                              fill_template, run_batch)
from llaweave.slotmap import (OUTPUT_MAP_HRM8, OutputResponse,  # noqa: E402
                              lags_deg, phase_failures, rotation)

TEMPLATE = ROOT / "benches" / "switch_phase.sp"

F_LO_HZ     = 200e6
IF_HZ       = 20e6
SETTLE_NS   = 15
WINDOW_NS   = 50            # one IF period, ten LO periods
RBUF_OHM    = 200
PHASE_STEP  = 45.0
STEP_PS_MAX = 20


class BenchError(NgspiceError):
    """A run that failed or left no usable output."""


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def write_deck(netlist, folder, harmonic, corner, step_ps,
               limits=corners.LIMITS_FILE, reltol=None):
    """The bench deck at a corner named in the limits file, or signoff's."""
    if harmonic not in (1, 3, 5):
        raise BenchError(f"harmonic: {harmonic} is not 1, 3 or 5")
    try:
        corner = corners.select(corner, path=limits)
    except corners.CornerError as error:
        raise BenchError(f"corner: {error}")
    if reltol is not None and not 1e-6 <= reltol <= 1e-2:
        raise BenchError(f"reltol: {reltol:g} is outside 1e-6 to 1e-2")
    if not 1 <= step_ps <= STEP_PS_MAX:
        raise BenchError(f"step: {step_ps} ps is outside 1 to {STEP_PS_MAX}")
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise BenchError(f"{netlist}: no such netlist")
    fields = {
        "NETLIST": str(netlist),
        "CORNER":  corner.mos_library,
        "TEMP":    f"{corner.temp:g}",
        "VDD":     f"{corner.vdd:g}",
        "OPTIONS": "" if reltol is None else f".options reltol={reltol:g}",
        "FRF":     f"{harmonic * F_LO_HZ + IF_HZ:.6g}",
        "STEP":    f"{step_ps}p",
        "STOP":    f"{SETTLE_NS + WINDOW_NS}n",
    }
    text = fill_template(TEMPLATE, fields, BenchError)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "switch_phase.sp").write_text(text)


def run_deck(folder):
    """Runs the deck; returns the CPU seconds of ngspice."""
    log, status, _, cpu = run_batch(folder, "switch_phase.sp", BenchError)
    check_errors(log, BenchError)
    if status != 0:
        raise BenchError(f"ngspice failed in {folder}, see ngspice.log")
    match = re.search(r"^tend_ns\s*=\s*(\S+)", log, re.M)
    if not match or float(match.group(1)) < SETTLE_NS + WINDOW_NS - 1e-3:
        raise BenchError("the transient stopped before its end time")
    return cpu


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def read_buffers(path):
    """Time and the eight buffer voltages less the reference."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: cannot be read ({error.strerror})")
    if not lines:
        raise BenchError(f"{path}: empty")
    names = lines[0].split()
    expected = ["time"] + [f"v(buf{j})" for j in range(8)] + ["v(vref)"]
    if [name.lower() for name in names] != expected:
        raise BenchError(f"{path}: columns {names}, expected {expected}")
    try:
        table = np.array([[float(word) for word in line.split()]
                          for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: garbled number ({error})")
    if table.ndim != 2 or table.shape[1] != len(expected) or len(table) < 2:
        raise BenchError(f"{path}: garbled table")
    return table[:, 0], table[:, 1:9] - table[:, 9:10]


def phasors(times, voltages, resistance=RBUF_OHM, output_map=OUTPUT_MAP_HRM8):
    """Complex IF current of each output over the last IF period."""
    start = SETTLE_NS * 1e-9
    stop = (SETTLE_NS + WINDOW_NS) * 1e-9
    inside = (times >= start - 1e-15) & (times < stop - 1e-15)
    samples = int(inside.sum())
    steps = np.diff(times[inside])
    if samples < 64 or np.ptp(steps) > 1e-3 * steps.mean():
        raise BenchError("the window is short or not sampled evenly")
    basis = np.exp(-2j * np.pi * IF_HZ * (times[inside] - start))
    responses = []
    for k, (positive, negative) in enumerate(output_map):
        current = (voltages[inside, positive]
                   - voltages[inside, negative]) / resistance
        responses.append(OutputResponse(f"BB{k}", positive, negative,
                                        2 * np.mean(current * basis)))
    return responses


def report(responses):
    """Printed figures and the failures of the output phase rule."""
    lines = []
    for response, lag in zip(responses, lags_deg(responses)):
        lines.append(f"{response.name.lower()}_ua = {response.gain * 1e6:.4f}")
        lines.append(f"{response.name.lower()}_lag_deg = {lag:.3f}")
    sense, image_db = rotation(responses)
    lines.append(f"rotation = {sense}")
    lines.append(f"image_db = {image_db:.2f}")
    failures = phase_failures(responses, PHASE_STEP)
    if sense != 1:
        failures.append("BB0 + j*BB2 does not rotate at +IF")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("--out", required=True)
    parser.add_argument("--harmonic", type=int, default=1)
    parser.add_argument("--corner", default=None,
                        help="a [[corner]] name of the specification "
                             "(default tt, or signoff's corner)")
    parser.add_argument("--step-ps", type=int, default=10)
    parser.add_argument("--reltol", type=float, default=None,
                        help="ngspice's reltol (default: its own, 1e-3)")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.out)
    try:
        write_deck(arguments.netlist, folder, arguments.harmonic,
                   arguments.corner, arguments.step_ps,
                   reltol=arguments.reltol)
        cpu = run_deck(folder)
        times, voltages = read_buffers(folder / "buffers.txt")
        responses = phasors(times, voltages)
        lines, failures = report(responses)
        lines.append(f"cpu_s = {cpu:.2f}")
    except BenchError as error:
        print(f"switch_phase.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if arguments.harmonic != 1:
        return 0
    for failure in failures:
        print(f"switch_phase.py: FAIL {failure}", file=sys.stderr)
    if failures:
        return 1
    print("switch_phase.py: PASS every BBk lags BB0 by k*45 deg at equal "
          "gain, and I + jQ rotates at +IF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
