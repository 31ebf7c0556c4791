# ---------------------------------------------------------------------------
# checks.py  guard-ring, ratio, centroid, sine-law and space checks
# ---------------------------------------------------------------------------
"""Own geometric checks on a drawn GDS, with KLayout's database module."""

from collections import defaultdict
from dataclasses import dataclass
import math
from pathlib import Path

import klayout.db as db

from . import kit

CENTROID_TOLERANCE_NM = 5
SINE_TOLERANCE_UNITS  = 0.5


class CheckError(ValueError):
    """An input that cannot be read or judged."""


@dataclass(frozen=True)
class Group:
    """Devices of one gate net and one unordered pair of other nets."""
    gate: str
    pair: tuple
    fingers: int
    area_nm2: int
    centroid: tuple
    sizes: frozenset


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_cell(gds, cell):
    """The layout of a GDS file and its named cell, or CheckError."""
    path = Path(gds)
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot be read ({error})")
    top = layout.cell(cell)
    if top is None:
        raise CheckError(f"{path}: no cell {cell!r}")
    return layout, top


def _region(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


# ---------------------------------------------------------------------------
# Guard ring
# ---------------------------------------------------------------------------

RING_KINDS = ("ptap", "ntap")


def _taps_and_diffusion(layout, top, kind):
    """Tap Activ of a ring kind, and the device diffusion it guards."""
    if kind not in RING_KINDS:
        raise CheckError(f"unknown ring kind {kind!r}, expected one of "
                         f"{', '.join(RING_KINDS)}")
    activ = _region(layout, top, kit.ACTIV)
    implant = _region(layout, top, kit.PSD)
    if kind == "ptap":
        return (activ & implant).merged(), activ - implant
    well = _region(layout, top, kit.NWELL)
    return ((activ & well) - implant).merged(), activ & implant


def guard_ring_problems(layout, top, kind="ptap", guarded=None):
    """Why the tap ring is open, missing or leaves a gate outside.

    guarded is a layer whose shapes the ring must hold instead of the gates,
    such as the resistor body of a ring around resistors.
    """
    taps, diffusion = _taps_and_diffusion(layout, top, kind)
    poly = _region(layout, top, kit.GATPOLY)
    gates = poly & diffusion
    what = "gate"
    if guarded is not None:
        gates = _region(layout, top, guarded)
        what = f"{guarded[0]}/{guarded[1]}"
    name = {"ptap": "p-tap", "ntap": "n-tap"}[kind]

    rings = [p for p in taps.each() if p.holes() > 0]
    if not rings:
        if taps.is_empty():
            return [f"no {name} ring: the cell has no {name}"]
        return [f"the {name} ring is open: no {name} encloses a hole"]
    if len(rings) > 1:
        return [f"{len(rings)} {name} shapes enclose holes, one ring is "
                f"expected"]
    ring = rings[0]
    if ring.holes() != 1:
        return [f"the {name} ring has {ring.holes()} holes, one is expected"]
    if gates.is_empty():
        return [f"no {what} lies inside the ring: the cell has no {what}"]
    hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    outside = gates - hole
    if not outside.is_empty():
        box = outside.bbox()
        return [f"{outside.count()} {what} shapes lie outside the ring, the "
                f"first near ({box.center().x / 1000:.3f}, "
                f"{box.center().y / 1000:.3f}) um"]
    return []


def resistor_body_problems(layout, top, w_nm, l_nm, count):
    """Why the rppd bodies of a cell are not count bodies of w by l.

    The kit's LVS leaves resistor bodies out of its comparison, so their
    number and size are judged here, on the PolyRes layer.
    """
    bodies = list(_region(layout, top, kit.POLYRES).each())
    if not bodies:
        return ["no resistor body: the cell has no PolyRes"]
    problems = []
    if len(bodies) != count:
        problems.append(f"{len(bodies)} resistor bodies drawn, {count} "
                        f"planned")
    wanted = {(w_nm, l_nm)}
    for body in bodies:
        box = body.bbox()
        if not body.is_box() or {(box.width(), box.height())} != wanted:
            problems.append(f"body at ({box.left / 1000:.3f}, "
                            f"{box.bottom / 1000:.3f}) um is "
                            f"{box.width()} x {box.height()} nm, not "
                            f"{w_nm} x {l_nm} nm")
    return problems


# ---------------------------------------------------------------------------
# Device groups
# ---------------------------------------------------------------------------

METALS = ((1, kit.METAL1), (2, kit.METAL2), (3, kit.METAL3), (4, kit.METAL4),
          (5, kit.METAL5))
VIAS   = ((1, kit.VIA1), (2, kit.VIA2), (3, kit.VIA3), (4, kit.VIA4))


def device_groups(layout, top, kind="ptap", probes=None):
    """Gates of the cell grouped by gate net and other two nets.

    kind is the ring's: nMOS gates are read inside a p-tap ring, pMOS gates
    inside an n-tap ring. probes names unlabelled nets: {name: (metal
    number, x_nm, y_nm)} of a point on one of the net's top-level wires.
    """
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    made = {}

    def layer(name, number):
        made[name] = extractor.make_layer(layout.layer(*number), name)
        return made[name]

    activ = layer("activ", kit.ACTIV)
    poly = layer("poly", kit.GATPOLY)
    contact = layer("cont", kit.CONT)
    implant = layer("psd", kit.PSD)
    metals = {k: layer(f"metal{k}", number) for k, number in METALS}
    vias = {k: layer(f"via{k}", number) for k, number in VIAS}
    texts = {k: extractor.make_text_layer(
                 layout.layer(number[0], kit.TEXT_DATATYPE), f"text{k}")
             for k, number in METALS}
    if kind not in RING_KINDS:
        raise CheckError(f"unknown ring kind {kind!r}, expected one of "
                         f"{', '.join(RING_KINDS)}")
    if kind == "ptap":
        diffusion, tap = activ - implant, activ & implant
    else:
        diffusion, tap = activ & implant, activ - implant
    # a device of the other kind is read as tap, so its channel is cut out
    # to keep its source and drain apart
    tap = tap - poly
    gate = poly & diffusion
    source_drain = diffusion - poly
    for region, name in ((gate, "gate"), (source_drain, "sd"), (tap, "tap")):
        extractor.register(region, name)

    model = "NMOS" if kind == "ptap" else "PMOS"
    extractor.extract_devices(db.DeviceExtractorMOS3Transistor(model),
                              {"SD": source_drain, "G": gate, "P": poly})
    stack = [poly, contact, metals[1], vias[1], metals[2], vias[2],
             metals[3], vias[3], metals[4], vias[4], metals[5]]
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(lower, upper)
    for region in (source_drain, tap):
        extractor.connect(region, contact)
    for region in (source_drain, tap, *stack):
        extractor.connect(region)
    for k in metals:
        extractor.connect(metals[k], texts[k])
    extractor.extract_netlist()
    for name, (level, x, y) in sorted((probes or {}).items()):
        _name_net(extractor, metals, name, level, x, y)

    netlist = extractor.netlist()
    netlist.flatten()
    circuit = netlist.circuit_by_name(top.name)
    if circuit is None:
        raise CheckError(f"{top.name}: nothing was extracted")
    return _groups(circuit, layout.dbu)


def _name_net(extractor, metals, name, level, x, y):
    """Gives the net under a probe point its name, or CheckError."""
    where = f"({x / 1000:.3f}, {y / 1000:.3f}) um on Metal{level}"
    if level not in metals:
        raise CheckError(f"{name}: no Metal{level} to probe")
    net = extractor.probe_net(metals[level], db.Point(x, y))
    if net is None:
        raise CheckError(f"no wire of {name} at {where}")
    if net.name and net.name != name:
        raise CheckError(f"the {name} wire at {where} is on net {net.name}")
    net.name = name


def _net_name(net):
    if net is None:
        return "(floating)"
    return net.name or f"(net {net.cluster_id})"


def _groups(circuit, dbu):
    collected = defaultdict(list)
    for device in circuit.each_device():
        gate = _net_name(device.net_for_terminal(1))
        pair = tuple(sorted((_net_name(device.net_for_terminal(0)),
                             _net_name(device.net_for_terminal(2)))))
        width = round(device.parameter("W") * 1000)
        length = round(device.parameter("L") * 1000)
        place = device.trans.disp
        collected[(gate, pair)].append((width, length, place.x / dbu,
                                        place.y / dbu))
    return groups_from(collected)


def groups_from(collected):
    """Groups from {(gate, pair): [(w_nm, l_nm, x_nm, y_nm), ...]}."""
    groups = {}
    for (gate, pair), devices in collected.items():
        areas = [w * l for w, l, _, _ in devices]
        total = sum(areas)
        x = sum(a * d[2] for a, d in zip(areas, devices)) / total
        y = sum(a * d[3] for a, d in zip(areas, devices)) / total
        groups[(gate, pair)] = Group(gate, pair, len(devices), total, (x, y),
                                     frozenset((w, l) for w, l, _, _
                                               in devices))
    return groups


# ---------------------------------------------------------------------------
# Ratio and centroid
# ---------------------------------------------------------------------------

def ratio_problems(groups, expected, finger, fingers_per_unit):
    """Groups whose unit count or finger size differs from the expected.

    expected maps (gate, pair) to a finger count; finger is (w_nm, l_nm).
    """
    problems = []
    for key in sorted(set(groups) | set(expected)):
        want = expected.get(key, 0) / fingers_per_unit
        group = groups.get(key)
        if group is None:
            problems.append(f"{_key(key)}: not drawn, {want:g} units "
                            f"expected")
            continue
        if group.sizes != {finger}:
            sizes = ", ".join(f"{w} x {l} nm" for w, l in sorted(group.sizes))
            problems.append(f"{_key(key)}: fingers of {sizes}, "
                            f"{finger[0]} x {finger[1]} nm expected")
            continue
        units = group.fingers / fingers_per_unit
        if units != want:
            problems.append(f"{_key(key)}: {units:g} units drawn, {want:g} "
                            f"expected")
    return problems


def path_weights(groups, phases, fingers_per_unit, path_net, buffer_net):
    """Units of each path's switches, read from the groups, or CheckError."""
    paths = {path_net(i): i for i in range(phases)}
    buffers = {buffer_net(j) for j in range(phases)}
    found = defaultdict(set)
    for (gate, pair), group in groups.items():
        ends = set(pair)
        path = ends & set(paths)
        if len(path) == 1 and len(ends & buffers) == 1:
            found[paths[path.pop()]].add(group.fingers / fingers_per_unit)
    weights = []
    for i in range(phases):
        units = found.get(i, {0})
        if len(units) != 1:
            raise CheckError(f"{path_net(i)}: switches of "
                             f"{sorted(units)} units on one path")
        weights.append(units.pop())
    return weights


def centroid_problems(groups, matched, tolerance_nm=CENTROID_TOLERANCE_NM):
    """Matched groups whose gate-area centroid is off the array's."""
    if not matched:
        return []
    missing = [key for key in matched if key not in groups]
    if missing:
        return [f"{_key(key)}: not drawn" for key in missing]
    total = sum(groups[key].area_nm2 for key in matched)
    x = sum(groups[k].area_nm2 * groups[k].centroid[0] for k in matched)
    y = sum(groups[k].area_nm2 * groups[k].centroid[1] for k in matched)
    centre = (x / total, y / total)
    problems = []
    for key in matched:
        gx, gy = groups[key].centroid
        off = math.hypot(gx - centre[0], gy - centre[1])
        if off > tolerance_nm:
            problems.append(f"{_key(key)}: centroid {off:.1f} nm from the "
                            f"array's, limit {tolerance_nm} nm")
    return problems


def block_problems(groups, arrays, dummy_key, dummy_fingers):
    """Counts and centroids of several arrays read from one extraction.

    arrays holds (name, expected, finger, fingers per unit) for each array,
    expected mapping (gate, pair) to fingers. The dummies of every array
    share dummy_key and are judged by their total.
    """
    problems = []
    known = {dummy_key}
    for name, expected, finger, per_unit in arrays:
        known |= set(expected)
        drawn = {key: groups[key] for key in expected if key in groups}
        found = ratio_problems(drawn, expected, finger, per_unit)
        if not found:
            found = centroid_problems(groups, list(expected))
        problems += [f"{name}: {problem}" for problem in found]
    for key in sorted(set(groups) - known):
        problems.append(f"{_key(key)}: {groups[key].fingers} fingers drawn "
                        f"that no array holds")
    dummy = groups.get(dummy_key)
    drawn = dummy.fingers if dummy else 0
    if drawn != dummy_fingers:
        problems.append(f"{_key(dummy_key)}: {drawn} dummy fingers drawn, "
                        f"{dummy_fingers} expected")
    return problems


def mirror_ratio_problems(groups, reference, outputs, ratio,
                          tolerance=1e-6):
    """Outputs whose gate area over the reference's is not the ratio.

    reference and outputs are (gate, pair) keys; the ratio is read from the
    drawn gate areas, so a unit of the wrong size counts as well as a
    missing one.
    """
    if reference not in groups:
        return [f"{_key(reference)}: reference not drawn"]
    base = groups[reference].area_nm2
    problems = []
    for key in outputs:
        if key not in groups:
            problems.append(f"{_key(key)}: output not drawn")
            continue
        drawn = groups[key].area_nm2 / base
        if abs(drawn - ratio) > tolerance * ratio:
            problems.append(f"{_key(key)}: {drawn:.4f} times the "
                            f"reference's gate area, {ratio:g} expected")
    return problems


def _key(key):
    gate, pair = key
    return f"gate {gate}, {pair[0]}/{pair[1]}"


# ---------------------------------------------------------------------------
# Sine law
# ---------------------------------------------------------------------------

def sine_law_problems(weights, phases, phi0_deg,
                      tolerance=SINE_TOLERANCE_UNITS):
    """Weights that no single scale puts within tolerance of the law."""
    if len(weights) != phases:
        raise CheckError(f"{len(weights)} weights for {phases} phases")
    law = [abs(math.sin(2 * math.pi * i / phases + math.radians(phi0_deg)))
           for i in range(phases)]
    low, high = 0.0, math.inf
    for i, (weight, value) in enumerate(zip(weights, law)):
        if value < 1e-12:
            if abs(weight) > tolerance:
                return [f"weight[{i}] = {weight} where the law is zero"]
            continue
        low = max(low, (weight - tolerance) / value)
        high = min(high, (weight + tolerance) / value)
    if low <= high + 1e-12:
        return []
    scale = _best_scale(weights, law)
    worst = max(range(phases), key=lambda i: abs(weights[i] - scale * law[i]))
    return [f"no single scale fits: at the best scale {scale:.3f}, "
            f"weight[{worst}] = {weights[worst]} is "
            f"{abs(weights[worst] - scale * law[worst]):.2f} units off "
            f"{scale * law[worst]:.2f}, limit {tolerance}"]


def _best_scale(weights, law):
    """The scale that makes the largest deviation least."""
    candidates = set()
    for i, (wi, li) in enumerate(zip(weights, law)):
        if li > 0:
            candidates.add(wi / li)
        for wj, lj in zip(weights[i + 1:], law[i + 1:]):
            if li + lj > 0:
                candidates.add((wi + wj) / (li + lj))
            if abs(li - lj) > 1e-12:
                candidates.add((wi - wj) / (li - lj))
    candidates = [c for c in candidates if c > 0] or [0.0]
    return min(candidates, key=lambda a: max(abs(w - a * v)
                                             for w, v in zip(weights, law)))


# ---------------------------------------------------------------------------
# Space beside wide lines
# ---------------------------------------------------------------------------

def wide_space_problems(layout, top, rules=kit.WIDE_SPACE_RULES):
    """Spaces under a wide-line rule, one line a rule that is broken.

    The wide part of a layer is what survives an opening by half the rule's
    width. Every edge of the layer is measured against it without
    shielding, because a shielded check of a layer against its own wide part
    finds no pair of separate lines.
    """
    dbu = layout.dbu
    problems = []
    for name, layer, space, width, run in rules:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        metal = db.Region(top.begin_shapes_rec(index)).merged()
        if metal.is_empty():
            continue
        half = width // 2
        wide = metal.sized(-half).sized(half)
        pairs = metal.separation_check(wide, space, False,
                                       db.Metrics.Projection, None, run + 1,
                                       None, False)
        found = {}
        for pair in pairs.each():
            centre = pair.bbox().center()
            key = (centre.x, centre.y)
            found[key] = min(found.get(key, space), pair.distance())
        if not found:
            continue
        places = sorted(found)
        shown = ", ".join(f"({x * dbu:.3f}, {y * dbu:.3f})"
                          for x, y in places[:3])
        more = f" and {len(places) - 3} more" if len(places) > 3 else ""
        noun = "space" if len(places) == 1 else "spaces"
        problems.append(
            f"{name}: {len(places)} {noun} under {space / 1000:g} um beside "
            f"a line wider than {width / 1000:g} um over a run of more than "
            f"{run / 1000:g} um, least {min(found.values()) / 1000:g} um, "
            f"at {shown}{more}")
    return problems
