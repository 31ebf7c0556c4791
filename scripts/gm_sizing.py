# ---------------------------------------------------------------------------
# gm_sizing.py  transconductor unit sizing study over corners
# ---------------------------------------------------------------------------
# Run as: python3 scripts/gm_sizing.py --out DIR [--candidate NAME ...]
import argparse
import copy
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from llaweave import corners, gm_block, gm_op, gm_sizing  # noqa: E402
from llaweave.ngspice import (NgspiceError, check_errors,  # noqa: E402
                              fill_template, run_batch)

TEMPLATE = ROOT / "benches" / "gm_unit.sp"
JOBS_MAX = 3

# ---------------------------------------------------------------------------
# Candidates
# ---------------------------------------------------------------------------
# Each changes the unit devices of design/hrm8.toml and keeps its bias.
CANDIDATES = {
    "review": {"nmos": {"w_nm": 5000, "l_nm": 500, "fingers": 1},
               "pmos": {"w_nm": 14000, "l_nm": 500, "fingers": 2}},
    "short":  {"nmos": {"w_nm": 8000, "l_nm": 500, "fingers": 2},
               "pmos": {"w_nm": 20000, "l_nm": 500, "fingers": 4}},
    "small":  {"nmos": {"w_nm": 6000, "l_nm": 600, "fingers": 2},
               "pmos": {"w_nm": 16000, "l_nm": 500, "fingers": 4}},
    "mid":    {"nmos": {"w_nm": 6000, "l_nm": 600, "fingers": 2},
               "pmos": {"w_nm": 20000, "l_nm": 500, "fingers": 4}},
    "design": {},
}


class BenchError(NgspiceError):
    """A run that failed or left no usable output."""


def candidate(name, design=gm_block.DESIGN_FILE):
    """Parameters of a named candidate, from the design file's table."""
    if name not in CANDIDATES:
        raise BenchError(f"candidate {name!r} is not one of "
                         f"{', '.join(CANDIDATES)}")
    try:
        table = tomllib.loads(Path(design).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{design}: {error}")
    table = copy.deepcopy(table.get(gm_block.TABLE))
    if not isinstance(table, dict):
        raise BenchError(f"{design}: no [{gm_block.TABLE}] table")
    table.update(CANDIDATES[name])
    try:
        return gm_block.from_table(table, f"candidate {name}")
    except gm_block.BlockError as error:
        raise BenchError(str(error))


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def write_deck(corner, params, folder):
    folder.mkdir(parents=True, exist_ok=True)
    block = folder / "hrm8_gm.spice"
    block.write_text(gm_block.netlist(params))
    fields = {
        "MOS":    corner.mos_library,
        "RES":    f"res_{corner.res}",
        "TEMP":   f"{corner.temp:g}",
        "VDD":    f"{corner.vdd:g}",
        "IBIAS":  f"{params.ibias_ua:g}u",
        "BLOCK":  str(block),
        "PRINTS": gm_op.print_lines(params),
        "FREQS":  " ".join(f"{f:g}" for f in
                           (gm_sizing.F_LOW_HZ,) + gm_sizing.F_RF_HZ),
        "FOUT":   f"{gm_sizing.F_LOW_HZ:g}",
        "FEEDW":  f"{params.feed.w_nm}n",
        "FEEDL":  f"{params.feed.l_nm}n",
    }
    (folder / "gm_unit.sp").write_text(
        fill_template(TEMPLATE, fields, BenchError))


def run_corner(corner, params, folder):
    write_deck(corner, params, folder)
    log, status, _, _ = run_batch(folder, "gm_unit.sp", BenchError)
    check_errors(log, BenchError)
    if status != 0:
        raise BenchError(f"ngspice failed in {folder}, see ngspice.log")
    try:
        return [gm_sizing.unit_figures(log, params, corner.name, pair)
                for pair in gm_sizing.PAIRS]
    except gm_sizing.SizingError as error:
        raise BenchError(f"{folder}: {error}")


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def lines_of(name, figure):
    key = f"{name}.{figure.label}.pair{figure.pair}"
    rf = " ".join(f"{g * 1e3:.4f}" for g in figure.gm_rf_s)
    return [
        f"{key}_unit_ua = {figure.unit_current_a * 1e6:.3f}",
        f"{key}_gm_1mhz_ms = {figure.gm_low_s * 1e3:.4f}",
        f"{key}_gm_per_id = {figure.gm_per_id:.2f}",
        f"{key}_r_unit_kohm = {figure.r_unit_ohm / 1e3:.2f}",
        f"{key}_c_unit_ff = {figure.c_unit_f * 1e15:.2f}",
        f"{key}_op_gm_ms = {figure.op_gm_s * 1e3:.4f}",
        f"{key}_op_r_unit_kohm = {figure.op_r_unit_ohm / 1e3:.2f}",
        f"{key}_gm_220_620_1020_ms = {rf}",
        f"{key}_tilt_pct = {figure.tilt * 100:+.2f}",
        f"{key}_cin_rf_pf = {figure.cin_f * 1e12:.3f}",
        f"{key}_hand_gm_ms = {figure.hand_gm_s * 1e3:.4f}",
        f"{key}_feed_kohm = {figure.feed_ohm / 1e3:.2f}",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("--candidate", action="append",
                        help="one of " + ", ".join(CANDIDATES)
                             + " (default: all)")
    parser.add_argument("--jobs", type=int, default=JOBS_MAX)
    arguments = parser.parse_args(argv)
    names = arguments.candidate or list(CANDIDATES)
    out = Path(arguments.out).resolve()
    if not 1 <= arguments.jobs <= JOBS_MAX:
        print(f"gm_sizing.py: jobs {arguments.jobs} is outside 1 to "
              f"{JOBS_MAX}", file=sys.stderr)
        return 1
    try:
        table = corners.load()
        jobs = []
        for name in names:
            params = candidate(name)
            for corner in table.values():
                jobs.append((name, corner, params))
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = [pool.submit(run_corner, corner, params,
                                   out / name / corner.name)
                       for name, corner, params in jobs]
            results = [future.result() for future in futures]
    except (BenchError, corners.CornerError) as error:
        print(f"gm_sizing.py: {error}", file=sys.stderr)
        return 1
    lines, misses = [], {}
    for (name, _, _), figures in zip(jobs, results):
        for figure in figures:
            lines += lines_of(name, figure)
        misses.setdefault(name, [])
        misses[name] += gm_sizing.budget_failures(
            [f for f in figures if f.pair == 2])
    print("\n".join(lines))
    status = 0
    for name in names:
        for miss in misses[name]:
            print(f"gm_sizing.py: MISS {name} {miss}", file=sys.stderr)
        if name == "design" and misses[name]:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
