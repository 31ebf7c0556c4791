#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# switch_core_study.py  merged against Magic netlist, and the largest step
# ---------------------------------------------------------------------------
# Run as: python3 scripts/switch_core_study.py --magic NETLIST
#             --merged NETLIST --out DIR [--jobs 3] [--steps 1,2,5,10]
# Each run is scripts/switch_phase.py in a folder of its own, on one thread.
import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
BENCH = ROOT / "scripts" / "switch_phase.py"

HARMONICS       = (1, 3, 5)
OUTPUTS         = ("bb0", "bb1", "bb2", "bb3")
RESPONSE_TOL_DB = 0.2
PHASE_TOL_DEG   = 0.5
STEP_TOL_DB     = 0.3
FIGURE          = re.compile(r"^(\w+) = (\S+)$", re.M)


class StudyError(RuntimeError):
    """A run that failed or printed no figures."""


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run(netlist, folder, harmonic, step_ps):
    """Figures of one switch_phase.py run, by name."""
    command = [sys.executable, str(BENCH), str(netlist), "--out",
               str(folder), "--harmonic", str(harmonic), "--step-ps",
               str(step_ps)]
    done = subprocess.run(command, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    figures = {name: float(value) for name, value
               in FIGURE.findall(done.stdout)}
    # the phase check fails only at the fundamental; a run that prints its
    # figures and fails that check still has figures to compare
    if done.returncode and not (harmonic == 1 and "cpu_s" in figures):
        raise StudyError(f"{' '.join(command)} ended with "
                         f"{done.returncode}: {done.stderr.strip()}")
    missing = [f"{o}_ua" for o in OUTPUTS if f"{o}_ua" not in figures]
    if missing or "cpu_s" not in figures:
        raise StudyError(f"{folder}: no {', '.join(missing or ['cpu_s'])}")
    return figures


def rejection_db(runs, key, harmonic):
    """Worst of BB0 and BB2 of fundamental over harmonic current."""
    fundamental, other = runs[key + (1,)], runs[key + (harmonic,)]
    return min(20 * math.log10(fundamental[f"{o}_ua"] / other[f"{o}_ua"])
               for o in ("bb0", "bb2"))


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def comparison(runs, step_ps):
    """Magic against merged at one step: responses in dB, lags in deg."""
    lines, worst_db, worst_deg = [], 0.0, 0.0
    for harmonic in HARMONICS:
        magic = runs[("magic", step_ps, harmonic)]
        merged = runs[("merged", step_ps, harmonic)]
        for output in OUTPUTS:
            difference = 20 * math.log10(merged[f"{output}_ua"]
                                         / magic[f"{output}_ua"])
            worst_db = max(worst_db, abs(difference))
            lag = ""
            if harmonic == 1 and output != "bb0":
                shift = (merged[f"{output}_lag_deg"]
                         - magic[f"{output}_lag_deg"])
                worst_deg = max(worst_deg, abs(shift))
                lag = f" lag {shift:+.3f} deg"
            lines.append(f"h{harmonic} {output}: magic "
                         f"{magic[f'{output}_ua']:.4f} uA, merged "
                         f"{merged[f'{output}_ua']:.4f} uA, "
                         f"{difference:+.3f} dB{lag}")
    for name in ("magic", "merged"):
        cpu = sum(runs[(name, step_ps, h)]["cpu_s"] for h in HARMONICS)
        lines.append(f"{name} cpu_s (three harmonics) = {cpu:.1f}")
    verdict = (worst_db <= RESPONSE_TOL_DB and worst_deg <= PHASE_TOL_DEG)
    lines.append(f"worst response {worst_db:.3f} dB (limit "
                 f"{RESPONSE_TOL_DB}), worst lag {worst_deg:.3f} deg (limit "
                 f"{PHASE_TOL_DEG}): {'within' if verdict else 'OUTSIDE'}")
    return lines, verdict


def step_table(runs, steps):
    """HRR3 and HRR5 of the merged netlist at each step, against the first.

    The largest step is the last one before the first that leaves the
    tolerance, so a step that happens to land close again does not count.
    """
    base = {h: rejection_db(runs, ("merged", steps[0]), h) for h in (3, 5)}
    lines, largest, broken = [], steps[0], False
    for step in steps:
        hrr = {h: rejection_db(runs, ("merged", step), h) for h in (3, 5)}
        cpu = runs[("merged", step, 1)]["cpu_s"]
        broken = broken or any(abs(hrr[h] - base[h]) > STEP_TOL_DB
                               for h in (3, 5))
        if not broken:
            largest = step
        lines.append(f"step {step} ps: hrr3 {hrr[3]:.2f} dB "
                     f"({hrr[3] - base[3]:+.2f}), hrr5 {hrr[5]:.2f} dB "
                     f"({hrr[5] - base[5]:+.2f}), cpu_s (h1) {cpu:.1f}")
    lines.append(f"largest step within {STEP_TOL_DB} dB of {steps[0]} ps: "
                 f"{largest} ps")
    return lines, largest


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--magic", required=True, type=Path)
    parser.add_argument("--merged", required=True, type=Path)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--steps", default="1,2,5,10")
    arguments = parser.parse_args(argv)
    steps = sorted(int(s) for s in arguments.steps.split(","))
    if not 1 <= arguments.jobs <= 8 or not steps or steps[0] < 1:
        print("switch_core_study.py: jobs 1 to 8, steps of 1 ps or more",
              file=sys.stderr)
        return 2

    plan = [("magic", steps[0], h) for h in HARMONICS]
    plan += [("merged", s, h) for s in steps for h in HARMONICS]
    netlists = {"magic": arguments.magic, "merged": arguments.merged}

    def one(key):
        name, step, harmonic = key
        folder = arguments.out / f"{name}_{step}ps_h{harmonic}"
        return key, run(netlists[name], folder, harmonic, step)

    try:
        with ThreadPoolExecutor(arguments.jobs) as pool:
            runs = dict(pool.map(one, plan))
    except StudyError as error:
        print(f"switch_core_study.py: {error}", file=sys.stderr)
        return 1
    lines, matched = comparison(runs, steps[0])
    table, largest = step_table(runs, steps)
    print("\n".join(lines + table))
    return 0 if matched else 1


if __name__ == "__main__":
    sys.exit(main())
