# ---------------------------------------------------------------------------
# test_unit_array.py  unit-array parameters, placement, layout and views
# ---------------------------------------------------------------------------
import copy
import json
import os
import random
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from llaweave import checks, design, kit, params, unit_plan
from llaweave.netlist import (unit_array_devices, unit_array_groups,
                              unit_array_ports)
from llaweave.params import (GuardRing, ParamError, UnitArray,
                             unit_array_from)
from llaweave.xschem import read_subckt

from test_layout import klayout
from test_xschem import views

ROOT       = Path(__file__).resolve().parent.parent
SWEEP      = ROOT / "tests" / "cases" / "sweep"
SWEEP_FILE = SWEEP / "unit_array.toml"

BASE = {
    "name":      "ua",
    "device":    "sg13_lv_nmos",
    "unit_w_nm": 2500,
    "unit_l_nm": 130,
    "fingers":   1,
    "groups":    [["A", 3], ["B", 3, "SN"], ["C", 2]],
    "dummies":   1,
    "guard":     {"kind": "ptap", "width_nm": 300, "contact_pitch_nm": 500},
}


def table(**changes):
    values = copy.deepcopy(BASE)
    values.update(changes)
    return values


def refused(field, values):
    with pytest.raises(ParamError) as caught:
        unit_array_from(values)
    assert caught.value.field == field, str(caught.value)
    return caught.value


@pytest.fixture(scope="module")
def sets():
    return design.load_sweep(SWEEP_FILE)


# ---------------------------------------------------------------------------
# Parameter set
# ---------------------------------------------------------------------------

def test_base_set_accepted():
    p = unit_array_from(table())
    assert p.groups == (("A", 3), ("B", 3, "SN"), ("C", 2))
    assert p.units == 8


@pytest.mark.parametrize("device, kind", [("sg13_lv_nmos", "ptap"),
                                          ("sg13_lv_pmos", "ntap")])
def test_ring_kind_fits_device(device, kind):
    guard = dict(BASE["guard"], kind=kind)
    assert unit_array_from(table(device=device, guard=guard)).guard.kind \
        == kind


@pytest.mark.parametrize("device, kind", [("sg13_lv_nmos", "ntap"),
                                          ("sg13_lv_pmos", "ptap")])
def test_ring_kind_not_fitting_refused(device, kind):
    guard = dict(BASE["guard"], kind=kind)
    error = refused("UnitArray.guard", table(device=device, guard=guard))
    assert "does not fit" in str(error)


def test_least_finger_for_routing():
    # one group: a drain and a source track over the finger
    groups = [["A", 2]]
    least = unit_plan.finger_w_min(2)
    assert least == 700
    assert unit_array_from(table(unit_w_nm=least, groups=groups))
    error = refused("UnitArray.unit_w_nm",
                    table(unit_w_nm=least - 5, groups=groups))
    assert "2 source and drain tracks" in str(error)


def test_finger_for_routing_grows_with_tracks():
    # three groups, two of them on one source: five tracks
    groups = [["A", 3, "SN"], ["B", 3, "SN"], ["C", 2]]
    least = unit_plan.finger_w_min(5)
    assert least == 1930
    assert unit_array_from(table(unit_w_nm=least, groups=groups))
    refused("UnitArray.unit_w_nm", table(unit_w_nm=least - 5, groups=groups))


EIGHT = [[f"G{k}", 1 + k % 2 + 2 * (k // 2)] for k in range(8)]
TWELVE = [[f"G{k}", 2, "SN"] for k in range(12)]

REFUSED = [
    ("name",      "ua-x",                       "UnitArray.name"),
    ("name",      5,                            "UnitArray.name"),
    ("device",    "nokit",                      "UnitArray.device"),
    ("device",    "",                           "UnitArray.device"),
    ("device",    5,                            "UnitArray.device"),
    ("unit_w_nm", 20005,                        "UnitArray.unit_w_nm"),
    ("unit_w_nm", 2003,                         "UnitArray.unit_w_nm"),
    ("unit_w_nm", "2u",                         "UnitArray.unit_w_nm"),
    ("unit_w_nm", 145,                          "UnitArray.unit_w_nm"),
    ("unit_w_nm", True,                         "UnitArray.unit_w_nm"),
    ("unit_l_nm", 125,                          "UnitArray.unit_l_nm"),
    ("unit_l_nm", 10005,                        "UnitArray.unit_l_nm"),
    ("unit_l_nm", 131,                          "UnitArray.unit_l_nm"),
    ("fingers",   0,                            "UnitArray.fingers"),
    ("fingers",   9,                            "UnitArray.fingers"),
    ("fingers",   "1",                          "UnitArray.fingers"),
    ("groups",    [],                           "UnitArray.groups"),
    ("groups",    TWELVE + [["M", 2]],          "UnitArray.groups"),
    ("groups",    [["A", 0]],                   "UnitArray.groups[0].units"),
    ("groups",    [["A", 26]],                  "UnitArray.groups[0].units"),
    ("groups",    [["A", "5"]],                 "UnitArray.groups[0].units"),
    ("groups",    [["A", 2], ["1B", 2]],        "UnitArray.groups[1]"),
    ("groups",    [["A"]],                      "UnitArray.groups[0]"),
    ("groups",    [["A", 2, "S", "G", "D", "X"]], "UnitArray.groups[0]"),
    ("groups",    [["A", 2, "S-1"]],            "UnitArray.groups[0]"),
    ("groups",    "A",                          "UnitArray.groups"),
    ("groups",    [["A", 2], ["A", 2]],         "UnitArray.groups"),
    ("groups",    [["A", 2], ["B", 2, "A_G"]],  "UnitArray.groups"),
    ("groups",    [["A", 2], ["B", 2, "A_D"]],  "UnitArray.groups"),
    # two single units cannot both sit on the centre
    ("groups",    [["A", 1], ["B", 1]],         "UnitArray.groups"),
    ("dummies",   -1,                           "UnitArray.dummies"),
    ("dummies",   5,                            "UnitArray.dummies"),
    ("guard",     "ptap",                       "UnitArray.guard"),
]


@pytest.mark.parametrize("name, value, field", REFUSED)
def test_value_refused(name, value, field):
    refused(field, table(**{name: value}))


def test_most_groups_accepted():
    p = unit_array_from(table(groups=EIGHT, unit_w_nm=7000))
    assert len(p.groups) == 8


def test_twelve_groups_of_25_units_accepted():
    groups = [["A", 25, "SN"]] + TWELVE[1:]
    p = unit_array_from(table(groups=groups, unit_w_nm=5300))
    assert len(p.groups) == params.ARRAY_GROUPS_MAX
    assert p.groups[0][1] == params.ARRAY_UNITS_MAX


def test_groups_as_list_refused_in_python():
    values = unit_array_from(table()).__dict__.copy()
    values["groups"] = [("A", 2)]
    with pytest.raises(ParamError) as caught:
        UnitArray(**values)
    assert caught.value.field == "UnitArray.groups"


def test_area_over_limit_refused():
    full = [[f"G{k}", params.UNITS_MAX] for k in range(8)]
    error = refused(params.UNIT_AREA_FIELDS,
                    table(groups=full, unit_w_nm=6440, unit_l_nm=10000,
                          fingers=8))
    assert "um2" in str(error)


@pytest.mark.parametrize("field", list(BASE))
def test_missing_field_refused(field):
    values = table()
    del values[field]
    error = refused(f"UnitArray.{field}", values)
    assert "missing" in str(error)


def test_unknown_field_refused():
    refused("UnitArray.weights", table(weights=[1]))


def test_garbled_sweep_file_refused(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text('primitive = "unit_array"\n[[set]\nname = ')
    with pytest.raises(ParamError, match="not TOML"):
        design.load_sweep(path)


def test_unknown_primitive_refused(tmp_path):
    path = tmp_path / "other.toml"
    path.write_text('primitive = "nokit"\n[[set]]\nname = "a"\n')
    with pytest.raises(ParamError) as caught:
        design.load_sweep(path)
    assert caught.value.field == "other.toml.primitive"


def test_ntap_ring_accepted_and_pmos_switches_refused():
    assert GuardRing("ntap").kind == "ntap"
    switch = dict(name="sw", device="sg13_lv_pmos", unit_w_nm=2000,
                  unit_l_nm=130, fingers=1, phases=4, phi0_deg=0,
                  weights=(0, 1, 0, 1), dummies=0, guard=GuardRing("ntap"))
    with pytest.raises(ParamError) as caught:
        params.SwitchArray(**switch)
    assert caught.value.field == "SwitchArray.device"


# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

def _offset_sums(counts, rows, columns, slots):
    sums = {}
    for (row, column), group in slots.items():
        x, y = 2 * column - (columns - 1), 2 * row - (rows - 1)
        total = sums.setdefault(group, [0, 0, 0])
        total[0] += x
        total[1] += y
        total[2] += 1
    return sums


def _assert_common_centroid(counts, rows, columns, slots):
    assert len(slots) == rows * columns
    sums = _offset_sums(counts, rows, columns, slots)
    for k, n in enumerate(counts):
        assert sums[k] == [0, 0, n], (counts, k)


@pytest.mark.parametrize("counts", [(5, 7), (7, 5), (5, 5, 7, 7, 5, 5, 7),
                                    (2, 4), (1, 6, 5, 9), (3, 3), (16,) * 8])
def test_every_group_on_the_centre(counts):
    p = unit_array_from(table(groups=[[f"G{k}", n]
                                      for k, n in enumerate(counts)],
                              unit_w_nm=7000))
    rows, columns, slots = unit_plan.grid(p)
    _assert_common_centroid(counts, rows, columns, slots)


def test_random_counts_place_or_have_two_singles():
    draw = random.Random(11)
    for _ in range(200):
        counts = tuple(draw.randint(1, params.ARRAY_UNITS_MAX)
                       for _ in range(draw.randint(1,
                                                   params.ARRAY_GROUPS_MAX)))
        found = None
        for rows in range(1, unit_plan.ROWS_MAX + 1):
            start = -(-sum(counts) // rows)
            for columns in range(start, start + 4):
                found = unit_plan.placement(counts, rows, columns)
                if found:
                    _assert_common_centroid(counts, rows, columns, found)
                    break
            if found:
                break
        assert found or counts.count(1) > 1, counts


def test_fillers_on_the_outermost_slots():
    slots = unit_plan.placement((5, 5, 7, 7, 5, 5, 7), 3, 15)
    fillers = sorted(s for s, group in slots.items() if group is None)
    assert fillers == [(0, 0), (0, 14), (2, 0), (2, 14)]


def test_hrm8_like_sets_in_sweep(sets):
    by_name = {p.name: p for p in sets}
    for name in ("ua_hrm8_n", "ua_hrm8_p"):
        p = by_name[name]
        assert [(g[0], g[1]) for g in p.groups] == [
            ("TCA1P", 5), ("TCA1N", 5), ("TCA2P", 7), ("TCA2N", 7),
            ("TCA3P", 5), ("TCA3N", 5), ("REP", 7)]
    assert {g[2] for g in by_name["ua_hrm8_n"].groups} == {"VSS"}


# ---------------------------------------------------------------------------
# Sweep list
# ---------------------------------------------------------------------------

def test_sweep_file_is_generated():
    result = subprocess.run([sys.executable,
                             str(SWEEP / "make_unit_array.py")],
                            capture_output=True, text=True, check=True)
    assert result.stdout == SWEEP_FILE.read_text()


def test_signoff_lists_every_set(sets):
    with open(ROOT / "signoff" / "hrm8.toml", "rb") as handle:
        cells = {cell["name"]: cell for cell in tomllib.load(handle)["cell"]}
    for p in sets:
        assert cells[p.name]["layout"] == "build/gds/sweep_unit_array.gds"
        assert cells[p.name]["schematic"] == \
            f"build/unit_sweep/spice/{p.name}.spice"
        # the library's merged netlist is not inherited
        assert cells[p.name]["extracted"] == ""


@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
@pytest.mark.parametrize("read, least, greatest", [
    (lambda p: p.unit_w_nm, 700, params.FINGER_W_MAX_NM),
    (lambda p: p.unit_l_nm, 130, params.LENGTH_MAX_NM),
    (lambda p: p.fingers, 1, 8),
    (lambda p: len(p.groups), 1, params.ARRAY_GROUPS_MAX),
    (lambda p: min(g[1] for g in p.groups), 1, params.ARRAY_UNITS_MAX),
    (lambda p: max(g[1] for g in p.groups), 1, params.ARRAY_UNITS_MAX),
    (lambda p: p.dummies, 0, params.DUMMIES_MAX),
    (lambda p: p.guard.width_nm, params.RING_W_MIN_NM,
     params.RING_W_MAX_NM),
    (lambda p: p.guard.contact_pitch_nm, params.PITCH_MIN_NM,
     params.PITCH_MAX_NM),
])
def test_sweep_spans_each_field(sets, device, read, least, greatest):
    values = {read(p) for p in sets if p.device == device}
    assert least in values and greatest in values
    assert any(least < v < greatest for v in values)


# ---------------------------------------------------------------------------
# Drawn sweep
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("unit_gds")
    result = klayout("scripts/draw.py", "-rd", f"out={out}",
                     "-rd", f"sweep={SWEEP_FILE}")
    assert result.returncode == 0, result.stderr
    return out / "sweep_unit_array.gds"


def test_drawn_outline_is_planned(drawn, sets):
    report = klayout(str(SWEEP / "read_outlines.py"), "-rd", f"gds={drawn}")
    assert report.returncode == 0, report.stderr
    outlines = json.loads(report.stdout.splitlines()[-1])
    assert set(outlines) == {p.name for p in sets}
    for p in sets:
        assert tuple(outlines[p.name][:2]) == unit_plan.outline_nm(p), p.name
        assert outlines[p.name][2] == 0, f"{p.name}: shapes off the grid"


def test_pins_labelled_on_metal_in_top(drawn, sets):
    layout = db.Layout()
    layout.read(str(drawn))
    for p in sets:
        top = layout.cell(p.name)
        labels = {}
        for number in (kit.METAL1[0], kit.METAL3[0]):
            index = layout.layer(number, kit.TEXT_DATATYPE)
            for shape in top.shapes(index).each():
                labels[shape.text.string] = number
        ports = unit_array_ports(p)
        assert sorted(labels) == sorted(ports), p.name
        ring = "VDD" if p.guard.kind == "ntap" else "VSS"
        metal = {net: kit.METAL1[0] if net == ring else kit.METAL3[0]
                 for net in ports}
        assert labels == metal, p.name


def test_own_checks_pass_on_sweep(drawn, sets):
    sys.path.insert(0, str(ROOT / "scripts"))
    import own_checks
    for p in sets:
        results = own_checks.judge(p, drawn, False, {"ring", "ratio"})
        assert results == {"ring": [], "ratio": []}, (p.name, results)


def test_pmos_read_as_pmos_only(drawn, sets):
    p = {p.name: p for p in sets}["ua_p_mid"]
    layout, top = checks.read_cell(drawn, p.name)
    groups = checks.device_groups(layout, top, "ntap")
    assert {key: g.fingers for key, g in groups.items()} == \
        unit_array_groups(p)
    # read as nMOS under a p-tap ring, no group matches
    wrong = checks.device_groups(layout, top, "ptap")
    assert checks.ratio_problems(wrong, unit_array_groups(p),
                                 (p.unit_w_nm, p.unit_l_nm), p.fingers)


def test_ntap_ring_gap_found(drawn, tmp_path):
    layout = db.Layout()
    layout.read(str(drawn))
    top = layout.cell("ua_p_mid")
    assert checks.guard_ring_problems(layout, top, "ntap") == []
    box = top.bbox()
    cut = db.Box(box.left, box.center().y, box.right, box.center().y + 400)
    index = layout.layer(*kit.ACTIV)
    shapes = db.Region(top.shapes(index)) - db.Region(cut)
    top.shapes(index).clear()
    top.shapes(index).insert(shapes)
    problems = checks.guard_ring_problems(layout, top, "ntap")
    assert problems and "n-tap ring is open" in problems[0]


def test_unknown_ring_kind_raises(drawn):
    layout, top = checks.read_cell(drawn, "ua_p_mid")
    with pytest.raises(checks.CheckError):
        checks.guard_ring_problems(layout, top, "nokit")
    with pytest.raises(checks.CheckError):
        checks.device_groups(layout, top, "nokit")


def test_centroid_off_found(sets):
    # the same groups with one unit of A moved by one column pitch
    p = {p.name: p for p in sets}["ua_n_mid"]
    pitch = unit_plan.column_pitch(p)
    base = {("A", ("A_D", "SN")): [(0, 0)] * 2,
            ("B", ("B_D", "SN")): [(0, 0)] * 2}
    groups = checks.groups_from({
        key: [(100, 100, x, 0) for x, _ in places]
        for key, places in base.items()})
    assert checks.centroid_problems(groups, list(groups)) == []
    moved = checks.groups_from({
        ("A", ("A_D", "SN")): [(100, 100, 0, 0), (100, 100, pitch, 0)],
        ("B", ("B_D", "SN")): [(100, 100, 0, 0), (100, 100, 0, 0)]})
    assert checks.centroid_problems(moved, list(moved))


# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def written(tmp_path_factory, sets):
    assert shutil.which("xschem"), "xschem is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    out = tmp_path_factory.mktemp("unit_views")
    assert views.main(["--out", str(out), "--sweep", str(SWEEP_FILE)]) == 0
    return out


@pytest.mark.parametrize("name", ["ua_hrm8_n", "ua_hrm8_p", "ua_n_f8",
                                  "ua_p_single"])
def test_schematic_lists_one_device_per_unit(written, sets, name):
    p = {p.name: p for p in sets}[name]
    subckt = read_subckt(written / "spice" / f"{name}.spice", name)
    assert len(subckt.devices) == p.units
    assert {d.ng for d in subckt.devices} == {p.fingers}
    assert {d.w_nm for d in subckt.devices} == {p.fingers * p.unit_w_nm}
    assert {d.model for d in subckt.devices} == {p.device}
    assert sorted(d.name for d in subckt.devices) == \
        sorted(d.name for d in unit_array_devices(p))
    assert list(subckt.ports) == unit_array_ports(p)
    text = (written / "spice" / f"{name}.spice").read_text()
    assert " m=1" in text and not any(f" m={k}" in text
                                      for k in range(2, 10))


def test_shared_source_is_one_port(sets):
    p = {p.name: p for p in sets}["ua_hrm8_p"]
    ports = unit_array_ports(p)
    assert ports.count("TCA1S") == 1 and "TCA1P_S" not in ports
    assert ports[-1] == "VDD"
