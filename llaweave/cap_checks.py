# ---------------------------------------------------------------------------
# cap_checks.py  unit counts, centroids and rows of a drawn MIM array
# ---------------------------------------------------------------------------
"""Own checks on a drawn MIM array, with KLayout's database module."""

from collections import defaultdict
import math

import klayout.db as db

from . import kit
from .checks import CENTROID_TOLERANCE_NM, CheckError, groups_from

TOPVIA2 = (133, 0)


def _key(key):
    return f"{key[0]}-{key[1][0]}"


def mim_groups(layout, top):
    """Drawn MIMs grouped by (top-plate net, (bottom-plate net,))."""
    return groups_from(mim_traced(layout, top))


def mim_corners(layout, top):
    """Lower left corners of the MIMs of every (top net, (bottom net,))."""
    return {key: [(x - w // 2, y - h // 2) for w, h, x, y in found]
            for key, found in mim_traced(layout, top).items()}


def mim_traced(layout, top):
    """Size and centre of every drawn MIM by (top net, (bottom net,)).

    Nets are traced from Metal5 up to TopMetal2 and named by the Metal5
    and TopMetal2 labels. The PCell's Vmim is left out, because it joins
    the top plate to the MIM, which the trace does not treat as a
    conductor.
    """
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    stack = [extractor.make_layer(layout.layer(*number), name)
             for name, number in (("metal5", kit.METAL5),
                                  ("topvia1", kit.TOPVIA1),
                                  ("topmetal1", kit.TOPMETAL1),
                                  ("topvia2", TOPVIA2),
                                  ("topmetal2", kit.TOPMETAL2))]
    labels = extractor.make_text_layer(
        layout.layer(kit.METAL5[0], kit.TEXT_DATATYPE), "labels")
    top_labels = extractor.make_text_layer(
        layout.layer(kit.TOPMETAL2[0], kit.TEXT_DATATYPE), "top_labels")
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(lower, upper)
    for region in stack:
        extractor.connect(region)
    extractor.connect(stack[0], labels)
    extractor.connect(stack[-1], top_labels)
    extractor.extract_netlist()

    mims = db.Region(top.begin_shapes_rec(layout.layer(*kit.MIM))).merged()
    if mims.is_empty():
        raise CheckError(f"{top.name}: no MIM drawn")
    collected = defaultdict(list)
    for polygon in mims.each():
        box = polygon.bbox()
        centre = box.center()
        nets = []
        for layer, plate in ((stack[2], "top"), (stack[0], "bottom")):
            net = extractor.probe_net(layer, centre)
            if net is None:
                raise CheckError(f"{top.name}: the MIM at "
                                 f"{centre.x / 1000:.3f}, "
                                 f"{centre.y / 1000:.3f} um has no {plate} "
                                 f"plate")
            nets.append(net.name or f"(net {net.cluster_id})")
        collected[(nets[0], (nets[1],))].append(
            (box.width(), box.height(), centre.x, centre.y))
    return dict(collected)


def expected_units(p, dummies):
    """Units expected for each (plus, (minus,)), dummies last."""
    expected = {}
    for _, units, plus, minus in p.capacitors:
        key = (plus, (minus,))
        expected[key] = expected.get(key, 0) + units
    if dummies:
        expected[(p.dummy_net, (p.dummy_net,))] = dummies
    return expected


def array_problems(groups, p, dummies):
    """Unit counts, unit sizes and centroids that differ from the set's."""
    expected = expected_units(p, dummies)
    problems = []
    for key in sorted(set(groups) | set(expected)):
        drawn = groups[key].fingers if key in groups else 0
        if drawn != expected.get(key, 0):
            problems.append(f"{_key(key)}: {drawn} units drawn, "
                            f"{expected.get(key, 0)} expected")
        elif key in groups and \
                groups[key].sizes != {(p.unit_w_nm, p.unit_l_nm)}:
            problems.append(f"{_key(key)}: units of "
                            f"{sorted(groups[key].sizes)} nm, expected "
                            f"{p.unit_w_nm} x {p.unit_l_nm} nm")
    if problems:
        return problems
    if p.placement == "rows":
        return []
    matched = [key for key in expected if key[0] != p.dummy_net]
    return centroid_problems(groups, matched)


def row_problems(corners, p, pitch_nm):
    """Capacitors whose units are not one unbroken group in one row.

    corners maps each capacitor's (plus, (minus,)) to the lower left
    corners of its MIMs, nm. A group is unbroken when its units share one
    bottom edge and stand pitch_nm apart with no gap.
    """
    problems = []
    for key, found in sorted(corners.items()):
        bottoms = {y for _, y in found}
        if len(bottoms) != 1:
            problems.append(f"{_key(key)}: units on {len(bottoms)} rows, "
                            f"expected one")
            continue
        xs = sorted(x for x, _ in found)
        steps = {b - a for a, b in zip(xs, xs[1:])}
        if steps and steps != {pitch_nm}:
            problems.append(f"{_key(key)}: units {sorted(steps)} nm apart, "
                            f"expected {pitch_nm} nm in one group")
    return problems


def centroid_problems(groups, matched, tolerance_nm=CENTROID_TOLERANCE_NM):
    """Capacitors whose MIM-area centroid is off that of them all."""
    total = sum(groups[key].area_nm2 for key in matched)
    x = sum(groups[k].area_nm2 * groups[k].centroid[0] for k in matched)
    y = sum(groups[k].area_nm2 * groups[k].centroid[1] for k in matched)
    problems = []
    for key in matched:
        gx, gy = groups[key].centroid
        off = math.hypot(gx - x / total, gy - y / total)
        if off > tolerance_nm:
            problems.append(f"{_key(key)}: centroid {off:.1f} nm from the "
                            f"array's, limit {tolerance_nm} nm")
    return problems
