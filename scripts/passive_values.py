#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# passive_values.py  load and capacitor values at the passive corners
# ---------------------------------------------------------------------------
# Run as: python3 scripts/passive_values.py --out DIR
#             [--netlists build/extracted] [--cells hrm8_rl,...] [--jobs 3]
#             [--samples 40]
# --samples runs the loads that many times more at tt with the kit's
# mismatch library, seeds 1 to N.
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from llaweave import corners, passives  # noqa: E402
from llaweave.ngspice import (NgspiceError, check_errors,  # noqa: E402
                              fill_template, run_batch)
from llaweave.passives import PassiveError  # noqa: E402

TEMPLATE    = ROOT / "benches" / "passive_values.sp"
JOBS_MAX    = 3
SAMPLES_MAX = 100

# corner of the specification -> its passive corner
PASSIVE_CORNERS = {"tt": "typ", "ss_hot": "wcs", "ff_cold": "bcs"}

# bounds at tt
HAND_R_TOLERANCE    = 0.02      # against the kit's symbol formula
# the extraction adds the wiring between a capacitor's two nets, up to
# 6% of a 0.4 pF capacitor, so the bound is wider than for the loads
HAND_C_TOLERANCE    = 0.10      # against area and perimeter figures
RECIPROCITY         = 0.005     # coupling seen from either plate
LOAD_OHM            = 1600.0
LOAD_TOLERANCE      = 0.02
CIN_LEAST_F         = 4.0e-12


class BenchError(NgspiceError):
    """A run that failed or left no usable output."""


@dataclass(frozen=True)
class Run:
    cell: str
    corner: str
    label: str          # R, or the capacitor and its driven plate
    driven: str = ""


# ---------------------------------------------------------------------------
# Corners and runs
# ---------------------------------------------------------------------------

def passive_corners(limits=corners.LIMITS_FILE):
    """The specification's corners that carry each passive corner."""
    try:
        table = corners.load(limits)
    except corners.CornerError as error:
        raise BenchError(f"corners: {error}")
    found = []
    for name, passive in PASSIVE_CORNERS.items():
        if name not in table:
            raise BenchError(f"corners: the specification has no {name}")
        corner = table[name]
        if corner.res != passive or corner.cap != passive:
            raise BenchError(f"corners: {name} has res {corner.res} and "
                             f"cap {corner.cap}, not {passive}")
        found.append(corner)
    return found


def write_deck(folder, netlist, cell, corner, sources, control, seed=None):
    folder.mkdir(parents=True, exist_ok=True)
    mismatch = "" if seed is None else "_mismatch"
    fields = {
        "RES":      f"res_{corner.res}{mismatch}",
        "CAP":      f"cap_{corner.cap}{mismatch}",
        "TEMP":     f"{corner.temp:g}",
        "OPTIONS":  "" if seed is None else f".option seed={seed}",
        "NETLIST":  str(Path(netlist).resolve()),
        "SOURCES":  "\n".join(sources),
        "INSTANCE": passives.instance_line(cell),
        "CONTROL":  "\n".join(control),
    }
    (folder / "passive_values.sp").write_text(
        fill_template(TEMPLATE, fields, BenchError))


def run_deck(folder):
    log, status, _, _ = run_batch(folder, "passive_values.sp", BenchError)
    check_errors(log, BenchError)
    if status != 0:
        raise BenchError(f"ngspice failed in {folder}, see ngspice.log")
    return passives.printed_currents(log)


def resistor_run(out, netlist, cell, corner, measurements, seed=None):
    folder = out / cell.name / (corner.name if seed is None
                                else f"mc{seed:02d}")
    write_deck(folder, netlist, cell, corner,
               passives.resistance_sources(cell, measurements),
               passives.resistance_control(measurements), seed)
    try:
        return passives.resistances(run_deck(folder), measurements)
    except PassiveError as error:
        raise BenchError(f"{folder}: {error}")


def capacitor_run(out, netlist, cell, corner, measurement, driven):
    folder = out / cell.name / corner.name / f"{measurement.label}_{driven}"
    write_deck(folder, netlist, cell, corner,
               passives.capacitance_sources(cell, driven),
               passives.capacitance_control(cell))
    values = run_deck(folder)
    flipped = passives.Measurement(measurement.label, "C", driven,
                                   measurement.minus if driven ==
                                   measurement.plus else measurement.plus)
    try:
        return passives.capacitance(values, flipped, cell)
    except PassiveError as error:
        raise BenchError(f"{folder}: {error}")


# ---------------------------------------------------------------------------
# One cell
# ---------------------------------------------------------------------------

def measure_cell(name, netlist, out, selected, pool, samples=0):
    """{corner: {label: value}}, {corner: {label: (total+, total-)}} and
    the mismatch samples of a resistor cell."""
    try:
        cell = passives.read_subckt(netlist, name)
    except PassiveError as error:
        raise BenchError(str(error))
    measurements = passives.CELLS[name]
    for m in measurements:
        for port in (m.plus, m.minus):
            if port not in cell.ports:
                raise BenchError(f"{name}: no port {port} in {netlist}")
    values, plates = {}, {}
    if measurements[0].kind == "R":
        futures = {c.name: pool.submit(resistor_run, out, netlist, cell, c,
                                       measurements) for c in selected}
        tt = [c for c in selected if c.name == "tt"][0]
        seeds = [pool.submit(resistor_run, out, netlist, cell, tt,
                             measurements, seed)
                 for seed in range(1, samples + 1)]
        for corner, future in futures.items():
            values[corner] = future.result()
        return cell, values, [future.result() for future in seeds]
    futures = {(c.name, m.label, side): pool.submit(
                   capacitor_run, out, netlist, cell, c, m,
                   m.plus if side == "plus" else m.minus)
               for c in selected for m in measurements
               for side in ("plus", "minus")}
    for c in selected:
        values[c.name], plates[c.name] = {}, {}
        for m in measurements:
            seen_plus, total_plus = futures[(c.name, m.label, "plus")].result()
            seen_minus, total_minus = \
                futures[(c.name, m.label, "minus")].result()
            if abs(seen_plus / seen_minus - 1) > RECIPROCITY:
                raise BenchError(f"{name} {c.name} {m.label}: coupling "
                                 f"{seen_plus:.6g} F from {m.plus} but "
                                 f"{seen_minus:.6g} F from {m.minus}")
            values[c.name][m.label] = (seen_plus + seen_minus) / 2
            plates[c.name][m.label] = (total_plus - seen_plus,
                                       total_minus - seen_minus)
    return cell, values, plates


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def mismatch_lines(cell, samples):
    single, pairs, worst = passives.sample_sigmas(samples,
                                                  passives.LOAD_PAIRS)
    lines = [f"mc.{cell.name}.sigma_pct = {single * 100:.3f} "
             f"({len(samples)} seeds at tt, one load)"]
    for (a, b), sigma in pairs.items():
        lines.append(f"mc.{cell.name}.{a}_{b}_sigma_pct = {sigma * 100:.3f}")
    lines.append(f"mc.{cell.name}.greatest_pair_sigma_pct = "
                 f"{pairs[worst] * 100:.3f} ({worst[0]}/{worst[1]})")
    return lines


def resistor_lines(cell, values, found):
    lines = []
    for corner, table in values.items():
        for label, ohms in table.items():
            lines.append(f"{corner}.{cell.name}.{label}_ohm = {ohms:.2f}")
    tt = values["tt"]
    for m in passives.CELLS[cell.name]:
        formula, sheet = passives.hand_resistance(cell, m.plus, m.minus)
        try:
            error = passives.compare(f"{cell.name} {m.label}", tt[m.label],
                                     formula, HAND_R_TOLERANCE)
            passives.within(f"{cell.name} {m.label}", tt[m.label], LOAD_OHM,
                            LOAD_TOLERANCE)
        except PassiveError as failure:
            found.append(str(failure))
            error = tt[m.label] / formula - 1
        lines.append(f"hand.{cell.name}.{m.label}_ohm = {formula:.2f} "
                     f"(heads and {passives.SHEET_OHM:g} ohm/sq over the width "
                     f"plus 12 nm; "
                     f"{sheet:.2f} from squares alone) against "
                     f"{tt[m.label]:.2f} at tt ({error * 100:+.2f}%)")
    for corner, table in values.items():
        least, greatest, part = passives.spread(table)
        lines.append(f"{corner}.{cell.name}.spread_pct = {part * 100:.3f} "
                     f"({least} to {greatest})")
    return lines


def capacitor_lines(cell, values, plates, found):
    lines = []
    for corner, table in values.items():
        for label, farads in table.items():
            plus, minus = plates[corner][label]
            lines.append(f"{corner}.{cell.name}.{label}_pf = "
                         f"{farads * 1e12:.4f} (other capacitance "
                         f"{plus * 1e15:.2f} fF on the plus port, "
                         f"{minus * 1e15:.2f} fF on the minus port)")
    tt = values["tt"]
    for m in passives.CELLS[cell.name]:
        hand = passives.hand_capacitance(cell, m.plus, m.minus)
        try:
            error = passives.compare(f"{cell.name} {m.label}", tt[m.label],
                                     hand, HAND_C_TOLERANCE)
        except PassiveError as failure:
            found.append(str(failure))
            error = tt[m.label] / hand - 1
        sigma = passives.random_sigma(cell, m.plus, m.minus)
        lines.append(f"hand.{cell.name}.{m.label}_pf = {hand * 1e12:.4f} "
                     f"({passives.AREA_F_M2 * 1e3:g} fF/um2 and "
                     f"{passives.PERIMETER_F_M * 1e9:g} fF/um) against "
                     f"{tt[m.label] * 1e12:.4f} at tt ({error * 100:+.2f}%), "
                     f"random sigma {sigma * 100:.4f}%")
        if cell.name == "hrm8_cin":
            try:
                passives.at_least(f"{cell.name} {m.label}", tt[m.label],
                                  CIN_LEAST_F)
            except PassiveError as failure:
                found.append(str(failure))
    # capacitors of unequal unit counts are compared per unit
    units = {m.label: len(passives.capacitors_between(cell, m.plus, m.minus))
             for m in passives.CELLS[cell.name]}
    for corner, table in values.items():
        least, greatest, part = passives.spread(
            {label: farads / units[label] for label, farads in table.items()})
        lines.append(f"{corner}.{cell.name}.unit_spread_pct = "
                     f"{part * 100:.3f} ({least} to {greatest}, per unit)")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("--netlists", default=str(ROOT / "build" /
                                                  "extracted"))
    parser.add_argument("--cells", default=",".join(passives.CELLS))
    parser.add_argument("--jobs", type=int, default=JOBS_MAX)
    parser.add_argument("--samples", type=int, default=0)
    arguments = parser.parse_args(argv)
    out = Path(arguments.out).resolve()
    names = [n for n in arguments.cells.split(",") if n]
    lines, found = [], []
    try:
        if not 1 <= arguments.jobs <= JOBS_MAX:
            raise BenchError(f"jobs: {arguments.jobs} is outside 1 to "
                             f"{JOBS_MAX}")
        if not 0 <= arguments.samples <= SAMPLES_MAX:
            raise BenchError(f"samples: {arguments.samples} is outside 0 to "
                             f"{SAMPLES_MAX}")
        for name in names:
            if name not in passives.CELLS:
                raise BenchError(f"cells: unknown {name!r}, expected one of "
                                 f"{', '.join(passives.CELLS)}")
        selected = passive_corners()
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            for name in names:
                netlist = Path(arguments.netlists) / f"{name}.spice"
                cell, values, extra = measure_cell(name, netlist, out,
                                                   selected, pool,
                                                   arguments.samples)
                if isinstance(extra, dict):
                    lines += capacitor_lines(cell, values, extra, found)
                else:
                    lines += resistor_lines(cell, values, found)
                    if extra:
                        lines += mismatch_lines(cell, extra)
    except (BenchError, PassiveError) as error:
        print(f"passive_values.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for failure in found:
        print(f"passive_values.py: FAIL {failure}", file=sys.stderr)
    if found:
        return 1
    print(f"passive_values.py: PASS {len(names)} cells at "
          f"{', '.join(c.name for c in selected)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
