#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# hrr_sweep.py  HRR over unit output resistance and pair capacitance
# ---------------------------------------------------------------------------
# Run as: python3 scripts/hrr_sweep.py [--r-out-kohm 10,20,40,80]
#             [--c-pair-pf 1,2,4,8] [--point 40,4] [--c-unit-ff 0]
#             [--c-node-ff 0] [--gm-ms 0.529,0.543,0.558]
# Exits 1 when HRR3 at the chosen point is under 42 dB.
import argparse
import math
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from llaweave.analysis.hrr_model import (HARMONICS, CorePoint,  # noqa: E402
                                         HrrModelError, model_error,
                                         plan_error, rejections)

HRR3_MIN_DB = 42.0


class OptionError(ValueError):
    """A command-line value that is missing or garbled."""


# ---------------------------------------------------------------------------
# Options
# ---------------------------------------------------------------------------

def numbers(text, name, count=None, infinite=False):
    """Comma-separated positive numbers, in the order given."""
    words = [word.strip() for word in text.split(",")]
    values = []
    for word in words:
        try:
            value = float(word)
        except ValueError:
            raise OptionError(f"{name}: {word!r} is not a number")
        if math.isnan(value) or value <= 0 or (math.isinf(value)
                                               and not infinite):
            raise OptionError(f"{name}: {word!r} must be positive"
                              + (" or inf" if infinite else " and finite"))
        values.append(value)
    if count is not None and len(values) != count:
        raise OptionError(f"{name}: {len(values)} values, expected {count}")
    return values


def not_negative(text, name):
    try:
        value = float(text)
    except ValueError:
        raise OptionError(f"{name}: {text!r} is not a number")
    if not 0 <= value < math.inf:
        raise OptionError(f"{name}: {text!r} must be 0 or more and finite")
    return value


def points(arguments):
    """Sweep grid and chosen point as CorePoint values."""
    resistances = numbers(arguments.r_out_kohm, "--r-out-kohm",
                          infinite=True)
    capacitances = numbers(arguments.c_pair_pf, "--c-pair-pf")
    chosen = numbers(arguments.point, "--point", count=2, infinite=True)
    if math.isinf(chosen[1]):
        raise OptionError("--point: the capacitance must be finite")
    c_unit = not_negative(arguments.c_unit_ff, "--c-unit-ff")
    c_node = not_negative(arguments.c_node_ff, "--c-node-ff")
    gm = numbers(arguments.gm_ms, "--gm-ms", count=len(HARMONICS))

    base = CorePoint()
    table = tuple((h * base.f_lo_hz + base.f_if_hz, g * 1e-3)
                  for h, g in zip(HARMONICS, gm))
    base = replace(base, c_unit_f=c_unit * 1e-15, c_node_f=c_node * 1e-15,
                   g_unit_s=table)
    grid = [[replace(base, r_unit_ohm=r * 1e3, c_pair_f=c * 1e-12)
             for c in capacitances] for r in resistances]
    point = replace(base, r_unit_ohm=chosen[0] * 1e3,
                    c_pair_f=chosen[1] * 1e-12)
    return resistances, capacitances, grid, point


# ---------------------------------------------------------------------------
# Table and verdict
# ---------------------------------------------------------------------------

def sweep_lines(resistances, capacitances, grid):
    """HRR3 / HRR5 in dB, one row for each output resistance."""
    head = "R_out/unit   " + "  ".join(f"{f'{c:g} pF':>13}"
                                      for c in capacitances)
    lines = ["HRR3 / HRR5 in dB, worst of BB0 and BB2", head]
    for r, row in zip(resistances, grid):
        cells = []
        for point in row:
            _, hrr = rejections(point)
            cells.append(f"{hrr[3]:6.2f} / {hrr[5]:5.2f}")
        lines.append(f"{r:>6g} kohm  " + "  ".join(cells))
    return lines


def verdict(hrr3_db):
    """Failure text when HRR3 is under the bound, else None."""
    if math.isnan(hrr3_db):
        return "HRR3 is not a number"
    if hrr3_db < HRR3_MIN_DB:
        return f"HRR3 {hrr3_db:.3f} dB is under {HRR3_MIN_DB:g} dB"
    return None


def point_lines(point):
    """Figures of the chosen point, and its HRR3."""
    responses, hrr = rejections(point)
    lines = [f"r_out_kohm = {point.r_unit_ohm / 1e3:g}",
             f"c_pair_pf = {point.c_pair_f / 1e-12:g}",
             f"c_unit_ff = {point.c_unit_f / 1e-15:g}",
             f"c_node_ff = {point.c_node_f / 1e-15:g}"]
    for h in HARMONICS:
        lines.append(f"bb0_h{h}_ua_per_v = "
                     f"{responses[h][0].gain * 1e6:.3f}")
    lines.append(f"hrr3_db = {hrr[3]:.2f}")
    lines.append(f"hrr5_db = {hrr[5]:.2f}")
    lines.append(f"plan_error_pct = {100 * plan_error(point):.3f}")
    lines.append(f"model_error_pct = {100 * model_error(point):.3f}")
    return lines, hrr[3]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--r-out-kohm", default="10,20,40,80",
                        help="output resistance per unit, list (inf allowed)")
    parser.add_argument("--c-pair-pf", default="1,2,4,8",
                        help="capacitance across each buffer input pair, "
                             "list")
    parser.add_argument("--point", default="40,4",
                        help="chosen point as kohm,pF; HRR3 there must "
                             f"reach {HRR3_MIN_DB:g} dB")
    parser.add_argument("--c-unit-ff", default="0",
                        help="output capacitance per unit")
    parser.add_argument("--c-node-ff", default="0",
                        help="capacitance of each buffer input to ground")
    parser.add_argument("--gm-ms", default="0.529,0.543,0.558",
                        help="unit transconductance at 220, 620 and "
                             "1,020 MHz")
    arguments = parser.parse_args(argv)
    try:
        resistances, capacitances, grid, point = points(arguments)
        lines = sweep_lines(resistances, capacitances, grid)
        chosen, hrr3 = point_lines(point)
    except (OptionError, HrrModelError) as error:
        print(f"hrr_sweep.py: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines + [""] + chosen))
    failure = verdict(hrr3)
    if failure:
        print(f"hrr_sweep.py: FAIL {failure} at the chosen point",
              file=sys.stderr)
        return 1
    print(f"hrr_sweep.py: PASS HRR3 at the chosen point reaches "
          f"{HRR3_MIN_DB:g} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
