#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# own_checks.py  ring, ratio, sine-law and space checks of cells
# ---------------------------------------------------------------------------
# Run as: python3 scripts/own_checks.py [--only ring,ratio,sine,space]
#             [--gds-dir build/gds] [--design FILE]
#             [--sweep FILE] [--unit-sweep FILE] [--cg-sweep FILE]
#             [--cm-sweep FILE] [--res-sweep FILE] [--cap-sweep FILE]
#             [--no-sweep]
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from llaweave import cascode_plan, cb_plan, cg_pair, checks  # noqa: E402
from llaweave import bias_plan, design, gm_plan, kit  # noqa: E402
from llaweave import resistor_plan  # noqa: E402
from llaweave.netlist import (buffer_net, path_net,  # noqa: E402
                              switch_array_groups, unit_array_groups)
from llaweave.params import (BiasCell, CascodeMirror, CbCell,  # noqa: E402
                             CgPair, GmCell, ParamError, ResistorArray,
                             UnitArray)
from llaweave import cap_checks, cap_plan, cap_rows  # noqa: E402
from llaweave.netlist import (buffer_net, path_net,  # noqa: E402
                              switch_array_groups, unit_array_groups)
from llaweave.params import (BiasCell, CapArray, CascodeMirror,  # noqa: E402
                             CbCell,
                             CgPair, GmCell, ParamError, UnitArray)
from llaweave.switch_plan import DUMMY_FINGERS  # noqa: E402

CHECKS     = ("ring", "ratio", "sine", "space")
SWEEPS     = ROOT / "tests" / "cases" / "sweep"
SWEEP      = SWEEPS / "switch_array.toml"
UNIT_SWEEP = SWEEPS / "unit_array.toml"
CG_SWEEP   = SWEEPS / "cg_pair.toml"
CM_SWEEP   = SWEEPS / "cascode_mirror.toml"
RES_SWEEP  = SWEEPS / "resistor_array.toml"
CAP_SWEEP  = SWEEPS / "cap_array.toml"


def cells(gds_dir, design_file, sweep_files):
    """(parameter set, GDS, judged by the sine law) of every drawn cell."""
    gds_dir = Path(gds_dir)
    found = []
    for p in design.load(design_file).values():
        found.append((p, gds_dir / f"{p.name}.gds", True))
    for sweep_file in sweep_files:
        gds = gds_dir / f"sweep_{Path(sweep_file).stem}.gds"
        found += [(p, gds, False) for p in design.load_sweep(sweep_file)]
    return found


def judge_units(p, gds, only):
    """Problems of one unit-array cell: ring, then ratio and centroid."""
    layout, top = checks.read_cell(gds, p.name)
    results = {}
    if "ring" in only:
        results["ring"] = checks.guard_ring_problems(layout, top,
                                                     p.guard.kind)
    if "ratio" in only:
        groups = checks.device_groups(layout, top, p.guard.kind)
        expected = unit_array_groups(p)
        matched = list(expected)[:len(p.groups)]
        results["ratio"] = (
            checks.ratio_problems(groups, expected,
                                  (p.unit_w_nm, p.unit_l_nm), p.fingers)
            + checks.centroid_problems(groups, matched))
    return results


def judge_gm(p, gds, only):
    """Problems of the transconductor cell: each block's ring, then the
    unit counts and centroids of every array, read at the top level."""
    layout_plan = gm_plan.plan(p)
    layout, top = checks.read_cell(gds, p.name)
    results = {}
    if "ring" in only:
        problems = []
        for block in layout_plan.blocks.values():
            sub = layout.cell(block.name)
            if sub is None:
                raise checks.CheckError(f"{gds}: no cell {block.name!r}")
            guarded = kit.POLYRES if block.role == "feed" else None
            problems += [f"{block.name}: {problem}" for problem in
                         checks.guard_ring_problems(layout, sub, block.kind,
                                                    guarded)]
        results["ring"] = problems
    if "ratio" in only:
        probes = {net: (4, x, y)
                  for net, (x, y) in layout_plan.probes().items()}
        problems = []
        for kind, (arrays, dummy_key, dummies) in \
                gm_plan.expected_groups(p).items():
            groups = checks.device_groups(layout, top, kind, probes)
            problems += checks.block_problems(groups, arrays, dummy_key,
                                              dummies)
        results["ratio"] = problems
    return results


def judge_bias(p, gds, only):
    """Problems of the bias cell: each block's ring, the unit counts and
    centroids of every array, and each sink's ratio to the reference."""
    layout_plan = bias_plan.plan(p)
    layout, top = checks.read_cell(gds, p.name)
    results = {}
    if "ring" in only:
        problems = []
        for block in layout_plan.blocks.values():
            sub = layout.cell(block.name)
            if sub is None:
                raise checks.CheckError(f"{gds}: no cell {block.name!r}")
            guarded = kit.MIM if block.role == "cap" else None
            problems += [f"{block.name}: {problem}" for problem in
                         checks.guard_ring_problems(layout, sub, block.kind,
                                                    guarded)]
        results["ring"] = problems
    if "ratio" in only:
        probes = {net: (4, x, y)
                  for net, (x, y) in layout_plan.probes().items()}
        problems = []
        for kind, (arrays, dummy_key, dummies) in \
                bias_plan.expected_groups(p).items():
            groups = checks.device_groups(layout, top, kind, probes)
            problems += checks.block_problems(groups, arrays, dummy_key,
                                              dummies)
            if kind == "ptap":
                b = p.sizes
                sinks = [("IBIAS", ("SNK" + str(j), "VSS"))
                         for j in range(b.buffers)]
                problems += checks.mirror_ratio_problems(
                    groups, ("IBIAS", ("IBIAS", "VSS")), sinks,
                    b.sink_units / b.reference_units)
        results["ratio"] = problems
    return results


def judge_mirror(p, gds, only):
    """Problems of a cascoded mirror: each array's ring, then the unit
    counts and centroids of both arrays, read at the top level."""
    layout_plan = cascode_plan.plan(p)
    layout, top = checks.read_cell(gds, p.name)
    results = {}
    if "ring" in only:
        problems = []
        for block in layout_plan.blocks.values():
            sub = layout.cell(block.params.name)
            if sub is None:
                raise checks.CheckError(f"{gds}: no cell "
                                        f"{block.params.name!r}")
            problems += [f"{block.params.name}: {problem}" for problem in
                         checks.guard_ring_problems(layout, sub,
                                                    p.guard.kind)]
        results["ring"] = problems
    if "ratio" in only:
        probes = {net: (4, x, y)
                  for net, (x, y) in layout_plan.probes().items()}
        groups = checks.device_groups(layout, top, p.guard.kind, probes)
        arrays, dummy_key, dummies = cascode_plan.expected_groups(p)
        results["ratio"] = checks.block_problems(groups, arrays, dummy_key,
                                                 dummies)
    return results


def judge_cb(p, gds, only):
    """Problems of the buffer cell: each pair's ring, then the unit counts
    and centroids of every pair, read at the top level."""
    layout_plan = cb_plan.plan(p)
    layout, top = checks.read_cell(gds, p.name)
    results = {}
    if "ring" in only:
        problems = []
        for block in layout_plan.blocks:
            sub = layout.cell(block.params.name)
            if sub is None:
                raise checks.CheckError(f"{gds}: no cell "
                                        f"{block.params.name!r}")
            problems += [f"{block.params.name}: {problem}" for problem in
                         checks.guard_ring_problems(layout, sub, "ptap")]
        results["ring"] = problems
    if "ratio" in only:
        probes = {net: (4, x, y)
                  for net, (x, y) in layout_plan.probes().items()}
        groups = checks.device_groups(layout, top, "ptap", probes)
        arrays, dummy_key, dummies = cb_plan.expected_groups(p)
        results["ratio"] = checks.block_problems(groups, arrays, dummy_key,
                                                 dummies)
    return results


def judge_resistors(p, gds, only):
    """Problems of a resistor array: every body inside the closed ring,
    then the number and size of the bodies."""
    layout, top = checks.read_cell(gds, p.name)
    results = {}
    if "ring" in only:
        results["ring"] = checks.guard_ring_problems(layout, top, "ptap",
                                                     kit.POLYRES)
    if "ratio" in only:
        count = len(resistor_plan.columns(p))
        results["ratio"] = checks.resistor_body_problems(
            layout, top, p.w_nm, p.l_nm, count)
    return results


def judge_caps(p, gds, only):
    """Problems of a capacitor array: unit counts, sizes, then centroids
    (centroid placement) or unbroken groups in one row (rows placement)."""
    if "ratio" not in only:
        return {}
    layout, top = checks.read_cell(gds, p.name)
    groups = cap_checks.mim_groups(layout, top)
    dummies = cap_plan.dummy_units(p)
    problems = cap_checks.array_problems(groups, p, dummies)
    if p.placement == "rows" and not problems:
        problems = cap_checks.row_problems(
            cap_checks.mim_corners(layout, top), p,
            p.unit_w_nm + cap_rows.UNIT_SPACE)
    return {"ratio": problems}


def judge(p, gds, sine, only):
    """Problems of one cell, by check."""
    results = judge_kind(p, gds, sine, only)
    if "space" in only:
        layout, top = checks.read_cell(gds, p.name)
        results["space"] = checks.wide_space_problems(layout, top)
    return results


def judge_kind(p, gds, sine, only):
    """Problems of one cell in the checks that depend on its primitive."""
    if isinstance(p, ResistorArray):
        return judge_resistors(p, gds, only)
    if isinstance(p, CapArray):
        return judge_caps(p, gds, only)
    if isinstance(p, CgPair):
        return judge_units(cg_pair.array(p), gds, only)
    if isinstance(p, CascodeMirror):
        return judge_mirror(p, gds, only)
    if isinstance(p, UnitArray):
        return judge_units(p, gds, only)
    if isinstance(p, GmCell):
        return judge_gm(p, gds, only)
    if isinstance(p, CbCell):
        return judge_cb(p, gds, only)
    if isinstance(p, BiasCell):
        return judge_bias(p, gds, only)
    layout, top = checks.read_cell(gds, p.name)
    results = {}
    if "ring" in only:
        results["ring"] = checks.guard_ring_problems(layout, top)
    if "ratio" in only or ("sine" in only and sine):
        groups = checks.device_groups(layout, top)
    if "ratio" in only:
        # a switch's mismatch only moves its edge, so the array asks for no
        # shared centroid and its groups are judged by their counts
        results["ratio"] = checks.ratio_problems(
            groups, switch_array_groups(p, DUMMY_FINGERS),
            (p.unit_w_nm, p.unit_l_nm), p.fingers)
    if "sine" in only and sine:
        try:
            weights = checks.path_weights(groups, p.phases, p.fingers,
                                          path_net, buffer_net)
            results["sine"] = checks.sine_law_problems(weights, p.phases,
                                                       p.phi0_deg)
        except checks.CheckError as error:
            results["sine"] = [str(error)]
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Own geometric checks on every drawn cell.")
    parser.add_argument("--only", default=",".join(CHECKS))
    parser.add_argument("--gds-dir", default=ROOT / "build" / "gds")
    parser.add_argument("--design", default=design.DESIGN_FILE)
    parser.add_argument("--sweep", default=SWEEP)
    parser.add_argument("--unit-sweep", default=UNIT_SWEEP)
    parser.add_argument("--cg-sweep", default=CG_SWEEP)
    parser.add_argument("--cm-sweep", default=CM_SWEEP)
    parser.add_argument("--res-sweep", default=RES_SWEEP)
    parser.add_argument("--cap-sweep", default=CAP_SWEEP)
    parser.add_argument("--no-sweep", action="store_true",
                        help="judge the design's cells only")
    arguments = parser.parse_args(argv)
    sweeps = [arguments.sweep, arguments.unit_sweep, arguments.cg_sweep,
              arguments.cm_sweep, arguments.res_sweep, arguments.cap_sweep]
    if arguments.no_sweep:
        sweeps = []
    only = set(arguments.only.split(","))
    if not only or only - set(CHECKS):
        print(f"own_checks.py: --only takes {', '.join(CHECKS)}",
              file=sys.stderr)
        return 2

    failed = 0
    try:
        found = cells(arguments.gds_dir, arguments.design, sweeps)
    except ParamError as error:
        print(f"own_checks.py: {error}", file=sys.stderr)
        return 1
    for p, gds, sine in found:
        try:
            results = judge(p, gds, sine, only)
        except checks.CheckError as error:
            print(f"own_checks.py: FAIL {p.name}: {error}")
            failed += 1
            continue
        for check in CHECKS:
            if check not in results:
                continue
            problems = results[check]
            verdict = "FAIL" if problems else "PASS"
            print(f"own_checks.py: {verdict} {p.name} {check}")
            for problem in problems:
                print(f"    {problem}")
            failed += bool(problems)
    if failed:
        print(f"own_checks.py: {failed} failed")
        return 1
    print(f"own_checks.py: every check passed on {len(found)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
