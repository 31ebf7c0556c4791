#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bb_pole.py  baseband pole of buffers, loads and capacitors
# ---------------------------------------------------------------------------
# Run as: python3 scripts/bb_pole.py --out DIR [--jobs 3]
#             [--netlist FILE] [--bias-netlist FILE]
#             [--passives build/extracted] [--without-cbb]
# The loads, buffer input capacitors and baseband capacitors are the cells
# hrm8_rl, hrm8_cin and hrm8_cbb, read as CELL.spice from --passives;
# --without-cbb leaves the baseband capacitors out.
import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import cb_op as buffer_bench  # noqa: E402
from llaweave import cb_block, passives  # noqa: E402
from llaweave.ngspice import (NgspiceError, check_errors,  # noqa: E402
                              fill_template, run_batch)

TEMPLATE     = ROOT / "benches" / "bb_pole.sp"
JOBS_MAX     = 3
POLE_LEAST   = 60e6         # the plan's baseband pole at tt
# the hand estimate leaves out the buffers' own input and drain
# capacitance, so it reads 15 to 20% high; a factor of 2 still shows
HAND_BOUND   = 0.25

# output pairs as the top wires them: BBk = plus - minus
PAIRS = ((0, 4), (7, 3), (6, 2), (5, 1))

PASSIVE_CELLS = ("hrm8_rl", "hrm8_cin", "hrm8_cbb")


class BenchError(NgspiceError):
    """A run that failed or left no usable output."""


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def bench_node(port):
    """The bench's node for a port name of a passive cell."""
    if port == "VSS":
        return "0"
    if port == "VDD":
        return "vdd"
    if re.fullmatch(r"(IN|OUT)[0-7]", port):
        return port.lower()
    raise BenchError(f"a passive cell has the port {port}, which the "
                     f"bench does not know")


def pins(cell):
    return " ".join([bench_node(p) for p in cell.ports] + [cell.name])


def inputs():
    lines = []
    for k, (plus, minus) in enumerate(PAIRS):
        lines.append(f"ip{plus}   0  in{plus}  dc 0 ac 1")
        lines.append(f"ip{minus}   0  in{minus}  dc 0 ac 1 180")
    return "\n".join(lines)


def measures():
    lines = []
    for k, (plus, minus) in enumerate(PAIRS):
        lines += [f"let g{k} = vm(out{plus},out{minus})",
                  f"let g{k}_low = g{k}[0]",
                  f"meas ac pole{k} when g{k}=g{k}_low*0.70710678 fall=1",
                  f"let zin{k} = real(v(in{plus})-v(in{minus}))",
                  f"let zin{k}_low = zin{k}[0]",
                  f"print g{k}_low zin{k}_low"]
    return "\n".join(lines)


def write_deck(case, params, folder, block, cells):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "hrm8_cb.spice"
    netlist.write_text(block.text)
    bias_pins, cb_pins = buffer_bench.block_pins(params)
    fields = {
        "MOS":       case.mos,
        "RES":       case.res,
        "CAP":       case.cap,
        "TEMP":      f"{case.temp:g}",
        "VDD":       f"{case.vdd:g}",
        "IBIAS":     f"{params.ibias_ua:g}u",
        "BLOCK":     str(netlist),
        "LOADS":     str(cells["hrm8_rl"][0]),
        "CIN":       str(cells["hrm8_cin"][0]),
        "CBB_INCLUDE":  (f".include {cells['hrm8_cbb'][0]}"
                         if "hrm8_cbb" in cells else "* no hrm8_cbb"),
        "CBB_INSTANCE": (f"xcbb   {pins(cells['hrm8_cbb'][1])}"
                         if "hrm8_cbb" in cells else ""),
        "GM_LOAD":   buffer_bench.gm_load(cb_block.DESIGN_FILE),
        "BIAS_PINS": bias_pins,
        "CB_PINS":   cb_pins,
        "RL_PINS":   pins(cells["hrm8_rl"][1]),
        "CIN_PINS":  pins(cells["hrm8_cin"][1]),
        "INPUTS":    inputs(),
        "MEASURES":  measures(),
    }
    (folder / "bb_pole.sp").write_text(
        fill_template(TEMPLATE, fields, BenchError))


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_run(text):
    """{pair: (pole Hz, low-frequency transimpedance, input ohms)}."""
    found = {}
    for k in range(len(PAIRS)):
        values = []
        for name in (f"pole{k}", f"g{k}_low", f"zin{k}_low"):
            match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
            if not match:
                raise BenchError(f"the run printed no {name} for pair {k}")
            try:
                value = float(match.group(1))
            except ValueError:
                raise BenchError(f"pair {k}: {match.group(1)!r} is no number")
            if not value > 0 or not math.isfinite(value):
                raise BenchError(f"pair {k}: {value!r} is not a positive "
                                 f"figure")
            values.append(value)
        found[k] = tuple(values)
    return found


def least_pole(points):
    """(case label, pair, Hz) of the lowest pole over every run."""
    if not points:
        raise BenchError("no runs to judge")
    return min(((label, k, values[0]) for label, run in points.items()
                for k, values in run.items()), key=lambda item: item[2])


def hand_pole(input_ohm_pair, cin_farad, load_ohm, cbb_farad):
    """Two real poles: input pair against its capacitor, load against C_bb.

    The drain's own capacitance is left out, so the output pole reads high.
    """
    inner = 1 / (2 * math.pi * input_ohm_pair * cin_farad)
    if cbb_farad == 0:
        return inner
    outer = 1 / (2 * math.pi * 2 * load_ohm * cbb_farad)
    return 1 / math.sqrt(1 / inner ** 2 + 1 / outer ** 2)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run_case(case, params, out, block, cells):
    folder = out / case.label
    write_deck(case, params, folder, block, cells)
    log, status, _, _ = run_batch(folder, "bb_pole.sp", BenchError)
    check_errors(log, BenchError)
    if status != 0:
        raise BenchError(f"ngspice failed in {folder}, see ngspice.log")
    try:
        return read_run(log)
    except BenchError as error:
        raise BenchError(f"{folder}: {error}")


def read_cells(folder, names=PASSIVE_CELLS):
    cells = {}
    for name in names:
        path = Path(folder) / f"{name}.spice"
        try:
            cells[name] = (path.resolve(), passives.read_subckt(path, name))
        except passives.PassiveError as error:
            raise BenchError(str(error))
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=JOBS_MAX)
    parser.add_argument("--netlist")
    parser.add_argument("--bias-netlist")
    parser.add_argument("--passives", default=str(ROOT / "build" /
                                                  "extracted"))
    parser.add_argument("--without-cbb", action="store_true")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out).resolve()
    try:
        if not 1 <= arguments.jobs <= JOBS_MAX:
            raise BenchError(f"jobs: {arguments.jobs} is outside 1 to "
                             f"{JOBS_MAX}")
        params = cb_block.load()
        block = buffer_bench.transistor_block(params)
        if arguments.netlist or arguments.bias_netlist:
            block = buffer_bench.extracted_block(
                arguments.netlist, params, arguments.bias_netlist)
        names = PASSIVE_CELLS
        if arguments.without_cbb:
            names = tuple(n for n in names if n != "hrm8_cbb")
        cells = read_cells(arguments.passives, names)
        selected = buffer_bench.cases()
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {c.label: pool.submit(run_case, c, params, out, block,
                                            cells) for c in selected}
            points = {label: f.result() for label, f in futures.items()}
    except (BenchError, cb_block.BlockError,
            buffer_bench.BenchError) as error:
        print(f"bb_pole.py: {error}", file=sys.stderr)
        return 1

    lines, found = [], []
    for label, run in points.items():
        for k, (pole, gain, zin) in run.items():
            lines.append(f"{label}.bb{k}_pole_mhz = {pole / 1e6:.2f} "
                         f"(transimpedance {gain:.1f} ohm, input pair "
                         f"{zin:.1f} ohm at 1 MHz)")
    for kind in ("corner", "crossing"):
        group = {c.label: points[c.label] for c in selected
                 if c.kind == kind}
        label, k, pole = least_pole(group)
        lines.append(f"{kind}.least_pole_mhz = {pole / 1e6:.2f} "
                     f"(BB{k} in {label})")
    for k, (pole, _, _) in points["tt"].items():
        if pole < POLE_LEAST:
            found.append(f"tt BB{k}: pole {pole / 1e6:.2f} MHz is under "
                         f"{POLE_LEAST / 1e6:.0f} MHz")

    # hand estimate of pair 0 at tt from its own drawn values
    plus, minus = PAIRS[0]
    pole, _, zin = points["tt"][0]
    cin = passives.hand_capacitance(cells["hrm8_cin"][1], f"IN{plus}",
                                    f"IN{minus}")
    cbb = 0.0
    if "hrm8_cbb" in cells:
        cbb = passives.hand_capacitance(cells["hrm8_cbb"][1], f"OUT{plus}",
                                        f"OUT{minus}")
    load, _ = passives.hand_resistance(cells["hrm8_rl"][1], "VDD",
                                       f"OUT{plus}")
    hand = hand_pole(zin, cin, load, cbb)
    error = pole / hand - 1
    lines.append(f"hand.tt.bb0_pole_mhz = {hand / 1e6:.2f} (input pair "
                 f"{zin:.1f} ohm with {cin * 1e12:.3f} pF, loads "
                 f"{load:.1f} ohm with {cbb * 1e12:.3f} pF) against "
                 f"{pole / 1e6:.2f} ({error * 100:+.1f}%)")
    if abs(error) > HAND_BOUND:
        found.append(f"tt BB0: pole {pole / 1e6:.2f} MHz is more than "
                     f"{HAND_BOUND * 100:.0f}% from the hand estimate "
                     f"{hand / 1e6:.2f} MHz")
    print("\n".join(lines))
    for failure in found:
        print(f"bb_pole.py: FAIL {failure}", file=sys.stderr)
    if found:
        return 1
    print(f"bb_pole.py: PASS {len(points)} runs, every pole at tt at least "
          f"{POLE_LEAST / 1e6:.0f} MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
