# ---------------------------------------------------------------------------
# phase_load.py  LO phase wiring load of the extracted switch core
# ---------------------------------------------------------------------------
# Run as: python3 scripts/phase_load.py NETLIST [--max-spread-pct 2]
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from llaweave import design  # noqa: E402
from llaweave.extracted import (ExtractedError, spread,  # noqa: E402
                                wiring_capacitance)
from llaweave.netlist import phase_net  # noqa: E402

MAX_SPREAD_PCT = 2.0


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("--max-spread-pct", type=float,
                        default=MAX_SPREAD_PCT)
    arguments = parser.parse_args(argv)
    array = design.load()["switch_array"]
    phases = [phase_net(m) for m in range(array.phases)]
    try:
        totals = wiring_capacitance(arguments.netlist, array.name)
        low, high, spread_pct = spread(totals, phases)
    except ExtractedError as error:
        print(f"phase_load.py: {error}", file=sys.stderr)
        return 1
    for net in phases:
        print(f"{array.name}.wiring_fF.{net} = {totals[net]:.2f}")
    print(f"{array.name}.phase_load_min_fF = {low:.2f}")
    print(f"{array.name}.phase_load_max_fF = {high:.2f}")
    print(f"{array.name}.phase_load_spread_pct = {spread_pct:.3f}")
    if spread_pct > arguments.max_spread_pct:
        print(f"phase_load.py: FAIL spread {spread_pct:.3f} % is over "
              f"{arguments.max_spread_pct} %", file=sys.stderr)
        return 1
    print(f"phase_load.py: PASS spread {spread_pct:.3f} % is within "
          f"{arguments.max_spread_pct} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
