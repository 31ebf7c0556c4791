#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# hrr_check.py  behavioural HRR model against an ideal-switch ngspice run
# ---------------------------------------------------------------------------
# Run as: python3 scripts/hrr_check.py --out DIR [--r-out-kohm 40]
#             [--c-pair-pf 4] [--c-unit-ff 0] [--c-node-ff 0] [--step-ps 1]
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from llaweave import design  # noqa: E402
from llaweave.analysis.hrr_model import (HARMONICS, REJECTED,  # noqa: E402
                                         CorePoint, HrrModelError,
                                         output_responses,
                                         worst_rejection_db)
from llaweave.ngspice import (NgspiceError, check_errors,  # noqa: E402
                              fill_template, run_batch)
from llaweave.slotmap import (OUTPUT_MAP_HRM8, OutputResponse,  # noqa: E402
                              signed_weights, wrap_deg)

TEMPLATE = ROOT / "tests" / "cases" / "hrr" / "hrr_check.sp"

SETTLE_NS       = 50            # one IF period, so phases refer to t = 0
WINDOW_NS       = 50
STEP_PS_MAX     = 5
RESPONSE_TOL_DB = 0.05
PHASE_TOL_DEG   = 0.2
HRR_TOL_DB      = 0.1


class CheckError(NgspiceError):
    """A run that failed or left no usable output."""


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def circuit_lines(point, f_rf_hz, array=None):
    """Path sources and elements, and one switch per path and buffer."""
    array = design.load()["switch_array"] if array is None else array
    signed = signed_weights(array)
    g_unit = point.transconductance(f_rf_hz)
    paths, switches = [], []
    for i, weight in enumerate(signed):
        if weight == 0:
            continue
        units = abs(weight)
        paths.append(f"ip{i}   vref path{i} sin(0 {weight * g_unit:.9g} "
                     f"{{frf}} 0 0 90)")
        if math.isfinite(point.r_unit_ohm):
            paths.append(f"rp{i}   path{i} vref "
                         f"{point.r_unit_ohm / units:.9g}")
        if point.c_unit_f > 0:
            paths.append(f"cu{i}   path{i} vref {point.c_unit_f * units:.9g}")
        for j in range(array.phases):
            switches.append(f"s{i}{j}   path{i} buf{j} p{array.slot(i, j)} 0 "
                            f"swideal")
    if point.c_node_f > 0:
        paths += [f"cn{j}   buf{j} vref {point.c_node_f:.9g}"
                  for j in range(array.phases)]
    return "\n".join(paths), "\n".join(switches)


def write_deck(point, harmonic, folder, step_ps=1):
    """The cross-check deck for an RF tone at harmonic f_LO + f_IF."""
    if harmonic not in HARMONICS:
        raise CheckError(f"harmonic: {harmonic} is not 1, 3 or 5")
    if not 1 <= step_ps <= STEP_PS_MAX:
        raise CheckError(f"step: {step_ps} ps is outside 1 to {STEP_PS_MAX}")
    f_rf = harmonic * point.f_lo_hz + point.f_if_hz
    paths, switches = circuit_lines(point, f_rf)
    fields = {
        "FLO":      f"{point.f_lo_hz:.9g}",
        "RBUF":     f"{point.r_cb_ohm:.9g}",
        "CPAIR":    f"{point.c_pair_f:.9g}",
        "FRF":      f"{f_rf:.9g}",
        "PATHS":    paths,
        "SWITCHES": switches,
        "STEP":     f"{step_ps}p",
        "START":    f"{step_ps / 2:g}p",
        "STOP":     f"{SETTLE_NS + WINDOW_NS}n",
    }
    text = fill_template(TEMPLATE, fields, CheckError)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "hrr_check.sp").write_text(text)


def run_deck(folder):
    """Runs the deck; returns the CPU seconds of ngspice."""
    log, status, _, cpu = run_batch(folder, "hrr_check.sp", CheckError)
    check_errors(log, CheckError)
    if status != 0:
        raise CheckError(f"ngspice failed in {folder}, see ngspice.log")
    match = re.search(r"^tend_ns\s*=\s*(\S+)", log, re.M)
    if not match or float(match.group(1)) < SETTLE_NS + WINDOW_NS - 1e-3:
        raise CheckError("the transient stopped before its end time")
    return cpu


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def read_buffers(path):
    """Time and the eight buffer voltages less the reference."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"{path}: cannot be read ({error.strerror})")
    if not lines:
        raise CheckError(f"{path}: empty")
    names = [name.lower() for name in lines[0].split()]
    expected = ["time"] + [f"v(buf{j})" for j in range(8)] + ["v(vref)"]
    if names != expected:
        raise CheckError(f"{path}: columns {names}, expected {expected}")
    try:
        table = np.array([[float(word) for word in line.split()]
                          for line in lines[1:]])
    except ValueError as error:
        raise CheckError(f"{path}: garbled number ({error})")
    if table.ndim != 2 or table.shape[1] != len(expected) or len(table) < 2:
        raise CheckError(f"{path}: garbled table")
    return table[:, 0], table[:, 1:9] - table[:, 9:10]


def phasors(times, voltages, point, output_map=OUTPUT_MAP_HRM8):
    """IF phasor of each output current over the window, referred to t = 0."""
    start = SETTLE_NS * 1e-9
    stop = (SETTLE_NS + WINDOW_NS) * 1e-9
    inside = (times >= start - 1e-15) & (times < stop - 1e-15)
    steps = np.diff(times[inside])
    if inside.sum() < 1000 or np.ptp(steps) > 1e-3 * steps.mean():
        raise CheckError("the window is short or not sampled evenly")
    basis = np.exp(-2j * np.pi * point.f_if_hz * times[inside])
    responses = []
    for k, (positive, negative) in enumerate(output_map):
        current = (voltages[inside, positive]
                   - voltages[inside, negative]) / point.r_cb_ohm
        responses.append(OutputResponse(f"BB{k}", positive, negative,
                                        complex(2 * np.mean(current * basis))))
    return responses


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def compare(model, simulated):
    """Lines of model against ngspice, and the differences out of bounds.

    Both arguments map each harmonic to its four output responses."""
    lines, misses = [], []
    for harmonic in HARMONICS:
        for ours, theirs in zip(model[harmonic], simulated[harmonic]):
            if ours.gain == 0 or theirs.gain == 0:
                misses.append(f"h{harmonic} {ours.name}: no response")
                continue
            gain = 20 * math.log10(ours.gain / theirs.gain)
            phase = wrap_deg(ours.phase_deg - theirs.phase_deg)
            lines.append(f"h{harmonic} {ours.name}: model "
                         f"{ours.gain * 1e6:.3f} uA/V {ours.phase_deg:+.2f} "
                         f"deg, ngspice {theirs.gain * 1e6:.3f} uA/V "
                         f"{theirs.phase_deg:+.2f} deg, {gain:+.3f} dB "
                         f"{phase:+.3f} deg")
            if abs(gain) > RESPONSE_TOL_DB:
                misses.append(f"h{harmonic} {ours.name}: {gain:+.3f} dB, "
                              f"limit {RESPONSE_TOL_DB} dB")
            if abs(phase) > PHASE_TOL_DEG:
                misses.append(f"h{harmonic} {ours.name}: {phase:+.3f} deg, "
                              f"limit {PHASE_TOL_DEG} deg")
    for harmonic in REJECTED:
        ours = worst_rejection_db(model[1], model[harmonic])
        theirs = worst_rejection_db(simulated[1], simulated[harmonic])
        lines.append(f"hrr{harmonic}: model {ours:.2f} dB, ngspice "
                     f"{theirs:.2f} dB, {ours - theirs:+.2f} dB")
        if abs(ours - theirs) > HRR_TOL_DB:
            misses.append(f"hrr{harmonic}: {ours - theirs:+.2f} dB, limit "
                          f"{HRR_TOL_DB} dB")
    return lines, misses


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--r-out-kohm", type=float, default=40.0,
                        help="output resistance per unit (inf for none)")
    parser.add_argument("--c-pair-pf", type=float, default=4.0)
    parser.add_argument("--c-unit-ff", type=float, default=0.0)
    parser.add_argument("--c-node-ff", type=float, default=0.0)
    parser.add_argument("--step-ps", type=int, default=1)
    arguments = parser.parse_args(argv)
    try:
        point = CorePoint(r_unit_ohm=arguments.r_out_kohm * 1e3,
                          c_pair_f=arguments.c_pair_pf * 1e-12,
                          c_unit_f=arguments.c_unit_ff * 1e-15,
                          c_node_f=arguments.c_node_ff * 1e-15)
        model, simulated, cpu = {}, {}, 0.0
        for harmonic in HARMONICS:
            folder = arguments.out / f"h{harmonic}"
            write_deck(point, harmonic, folder, arguments.step_ps)
            cpu += run_deck(folder)
            times, voltages = read_buffers(folder / "buffers.txt")
            simulated[harmonic] = phasors(times, voltages, point)
            model[harmonic] = output_responses(point, harmonic)
        lines, misses = compare(model, simulated)
    except (CheckError, HrrModelError) as error:
        print(f"hrr_check.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"cpu_s = {cpu:.1f}")
    for miss in misses:
        print(f"hrr_check.py: FAIL {miss}", file=sys.stderr)
    if misses:
        return 1
    print(f"hrr_check.py: PASS model within {RESPONSE_TOL_DB} dB and "
          f"{PHASE_TOL_DEG} deg of ngspice, HRR within {HRR_TOL_DB} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
