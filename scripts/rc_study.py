#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rc_study.py  switch core with and without wire resistance
# ---------------------------------------------------------------------------
# Run as: python3 scripts/rc_study.py --c NETLIST --rc NETLIST --out DIR
#             [--jobs 4] [--step-ps 10]
# Runs scripts/switch_phase.py at harmonics 1, 3 and 5 on the
# capacitance-only netlist, on the RC netlist, and on two copies of the RC
# netlist whose capacitance pieces on device terminals are moved to the
# net's own node or spread over the net (llaweave/rc_pieces.py). Each run
# has a folder of its own and one thread.
import argparse
import importlib.util
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from llaweave.rc_pieces import PiecesError, write_placed  # noqa: E402

SPEC = importlib.util.spec_from_file_location(
    "switch_core_study", ROOT / "scripts" / "switch_core_study.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

AGREEMENT_DB = 0.3          # capacitance-only sign-off (finding W1)
NAMES        = ("c", "rc", "moved", "spread")


def rows(runs, names, step):
    """One line per netlist: current, HRR3, HRR5, image, CPU, and the
    differences from the first netlist, with the verdict on each."""
    base = {h: study.rejection_db(runs, (names[0], step), h) for h in (3, 5)}
    lines, verdicts = [], {}
    for name in names:
        hrr = {h: study.rejection_db(runs, (name, step), h) for h in (3, 5)}
        first = runs[(name, step, 1)]
        cpu = sum(runs[(name, step, h)]["cpu_s"] for h in study.HARMONICS)
        change = {h: hrr[h] - base[h] for h in (3, 5)}
        within = all(abs(change[h]) <= AGREEMENT_DB for h in (3, 5))
        verdicts[name] = within
        lines.append(f"{name}: bb0 {first['bb0_ua']:.3f} uA, hrr3 "
                     f"{hrr[3]:.2f} dB ({change[3]:+.2f}), hrr5 {hrr[5]:.2f} "
                     f"dB ({change[5]:+.2f}), image {first['image_db']:.2f} "
                     f"dB, cpu_s {cpu:.1f}"
                     + ("" if name == names[0] else
                        f": {'within' if within else 'OUTSIDE'} "
                        f"{AGREEMENT_DB} dB"))
    return lines, verdicts


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--c", required=True, type=Path)
    parser.add_argument("--rc", required=True, type=Path)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--step-ps", type=int, default=10)
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= 8 or arguments.step_ps < 1:
        print("rc_study.py: jobs 1 to 8, a step of 1 ps or more",
              file=sys.stderr)
        return 2
    arguments.out.mkdir(parents=True, exist_ok=True)
    netlists = {"c": arguments.c, "rc": arguments.rc}
    try:
        for how in ("moved", "spread"):
            netlists[how] = arguments.out / f"rc_{how}.spice"
            count = write_placed(arguments.rc, netlists[how], how)
            print(f"rc_study.py: {count} capacitors on device terminals "
                  f"{how} in {netlists[how]}")
    except PiecesError as error:
        print(f"rc_study.py: {error}", file=sys.stderr)
        return 1
    step = arguments.step_ps
    plan = [(name, step, h) for name in NAMES for h in study.HARMONICS]

    def one(key):
        name, _, harmonic = key
        folder = arguments.out / f"{name}_h{harmonic}"
        return key, study.run(netlists[name], folder, harmonic, step)

    try:
        with ThreadPoolExecutor(arguments.jobs) as pool:
            runs = dict(pool.map(one, plan))
        lines, _ = rows(runs, NAMES, step)
    except (study.StudyError, KeyError, ZeroDivisionError,
            ValueError) as error:
        print(f"rc_study.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
