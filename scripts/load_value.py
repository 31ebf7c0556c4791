#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# load_value.py  value and mismatch of the hrm8_rl loads
# ---------------------------------------------------------------------------
# Run as: python3 scripts/load_value.py --out DIR [--netlist FILE]
#             [--seeds 40]
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from llaweave import design, load_bench  # noqa: E402
from llaweave.ngspice import NgspiceError, check_errors, run_batch  # noqa: E402

NETLIST = ROOT / "spice" / "hrm8_rl.spice"
SEEDS   = 40


def run(p, netlist, folder, seed=None):
    """Load values of one run in its own folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(load_bench.deck(p, netlist, seed))
    text, status, _, _ = run_batch(folder, "deck.sp", load_bench.LoadError)
    check_errors(text, load_bench.LoadError)
    if status:
        raise load_bench.LoadError(f"ngspice ended with code {status} in "
                                   f"{folder}")
    return load_bench.read_ohms(text, len(p.resistors))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="DC value at tt and mismatch spread of the loads.")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--netlist", default=NETLIST, type=Path)
    parser.add_argument("--seeds", default=SEEDS, type=int)
    args = parser.parse_args(argv)
    p = design.load()["load_array"]
    netlist = args.netlist.resolve()
    if not netlist.is_file():
        print(f"load_value.py: no netlist {netlist}", file=sys.stderr)
        return 1
    try:
        nominal = run(p, netlist, args.out / "tt")
        samples = [run(p, netlist, args.out / f"mc{seed:02d}", seed)
                   for seed in range(1, args.seeds + 1)]
        single, pairs, worst = load_bench.spread(samples, p.pairs)
    except NgspiceError as error:
        print(f"load_value.py: {error}", file=sys.stderr)
        return 1

    hand = load_bench.hand_ohm(p)
    print(f"load_value.py: {p.name}, {p.segments} x {p.w_nm / 1000:g}/"
          f"{p.l_nm / 1000:g} um rppd per load, tt 27 C")
    for (plus, minus), ohm in zip(p.resistors, nominal):
        print(f"  {plus}-{minus}: {ohm:8.1f} ohm  ({100 * (ohm / hand - 1):+.2f}% "
              f"from the hand value {hand:.1f} ohm)")
    print(f"  {args.seeds} seeds: one load sigma {single:.2f}%")
    for (a, b), sigma in pairs.items():
        print(f"  pair {p.resistors[a][1]}/{p.resistors[b][1]}: difference "
              f"sigma {sigma:.2f}%")
    if worst is not None:
        print(f"  greatest pair sigma {pairs[worst]:.2f}% "
              f"({p.resistors[worst[0]][1]}/{p.resistors[worst[1]][1]})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
