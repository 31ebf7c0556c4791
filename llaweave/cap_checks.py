# ---------------------------------------------------------------------------
# cap_checks.py  unit counts and centroids of a drawn capacitor array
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
    """Drawn MIMs grouped by (top-plate net, (bottom-plate net,)).

    Nets are traced from Metal5 up to TopMetal2 and named by the Metal5
    labels. The PCell's Vmim is left out, because it joins the top plate to
    the MIM, which the trace does not treat as a conductor.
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
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(lower, upper)
    for region in stack:
        extractor.connect(region)
    extractor.connect(stack[0], labels)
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
    return groups_from(collected)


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
    matched = [key for key in expected if key[0] != p.dummy_net]
    return centroid_problems(groups, matched)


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
