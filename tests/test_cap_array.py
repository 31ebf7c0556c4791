# ---------------------------------------------------------------------------
# test_cap_array.py  capacitor array parameters, plan, layout and views
# ---------------------------------------------------------------------------
import copy
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from llaweave import (cap_checks, cap_plan, cap_rows, checks, design,
                      ngspice, params)
from llaweave.checks import Group
from llaweave.netlist import cap_array_devices, cap_array_ports
from llaweave.params import CapArray, ParamError, cap_array_from
from llaweave.xschem import read_subckt

from test_layout import klayout
from test_xschem import views

ROOT       = Path(__file__).resolve().parent.parent
SWEEP      = ROOT / "tests" / "cases" / "sweep"
SWEEP_FILE = SWEEP / "cap_array.toml"
AREA       = "CapArray.unit_w_nm, unit_l_nm"

BASE = {
    "name":       "caps",
    "device":     "cap_cmim",
    "unit_w_nm":  5000,
    "unit_l_nm":  10000,
    "capacitors": [["A", 2, "A_P", "A_M"], ["B", 2, "B_P", "B_M"]],
    "dummies":    0,
    "dummy_net":  "VSS",
}


def table(**changes):
    values = copy.deepcopy(BASE)
    values.update(changes)
    return values


def refused(field, values):
    with pytest.raises(ParamError) as caught:
        cap_array_from(values)
    assert caught.value.field == field, str(caught.value)
    return caught.value


def caps(count, units):
    return [[f"C{k}", units, f"P{k}", f"M{k}"] for k in range(count)]


def centroid_sets(sets, cells):
    return [p for p in list(sets) + list(cells.values())
            if p.placement == "centroid"]


def rows_sets(sets, cells):
    return [p for p in list(sets) + list(cells.values())
            if p.placement == "rows"]


@pytest.fixture(scope="module")
def sets():
    return design.load_sweep(SWEEP_FILE)


@pytest.fixture(scope="module")
def cells():
    return {p.name: p for p in design.load().values()
            if isinstance(p, CapArray)}


# ---------------------------------------------------------------------------
# Parameter set
# ---------------------------------------------------------------------------

def test_base_set_accepted():
    p = cap_array_from(table())
    assert isinstance(p, CapArray)
    assert cap_array_ports(p) == ["A_M", "A_P", "B_M", "B_P"]


@pytest.mark.parametrize("w, l", [(1140, 1145), (1145, 1140),
                                  (56250, 100000), (100000, 56250)])
def test_least_and_greatest_unit_accepted(w, l):
    assert cap_array_from(table(unit_w_nm=w, unit_l_nm=l,
                                capacitors=[["A", 1, "P", "M"]]))


@pytest.mark.parametrize("w, l, rule", [(1140, 1140, "MIM.f"),
                                        (56255, 100000, "MIM.g"),
                                        (100000, 56255, "MIM.g")])
def test_unit_area_past_the_kit_refused(w, l, rule):
    error = refused(AREA, table(unit_w_nm=w, unit_l_nm=l,
                                capacitors=[["A", 1, "P", "M"]]))
    assert rule in str(error)


REFUSED = [
    ("name",       "caps-x",            "CapArray.name"),
    ("device",     "nokit",             "CapArray.device"),
    ("device",     "sg13_lv_nmos",      "CapArray.device"),
    ("device",     5,                   "CapArray.device"),
    ("unit_w_nm",  1135,                "CapArray.unit_w_nm"),
    ("unit_w_nm",  100005,              "CapArray.unit_w_nm"),
    ("unit_w_nm",  5002,                "CapArray.unit_w_nm"),
    ("unit_w_nm",  "5u",                "CapArray.unit_w_nm"),
    ("unit_w_nm",  5000.0,              "CapArray.unit_w_nm"),
    ("unit_l_nm",  1135,                "CapArray.unit_l_nm"),
    ("unit_l_nm",  100005,              "CapArray.unit_l_nm"),
    ("unit_l_nm",  True,                "CapArray.unit_l_nm"),
    ("capacitors", [],                  "CapArray.capacitors"),
    ("capacitors", "A",                 "CapArray.capacitors"),
    ("capacitors", caps(9, 2),          "CapArray.capacitors"),
    ("capacitors", [["A", 2, "P"]],     "CapArray.capacitors[0]"),
    ("capacitors", [["A", 0, "P", "M"]], "CapArray.capacitors[0].units"),
    ("capacitors", [["A", 33, "P", "M"]], "CapArray.capacitors[0].units"),
    ("capacitors", [["A", "2", "P", "M"]], "CapArray.capacitors[0].units"),
    ("capacitors", [["A", 2, "P", "P"]], "CapArray.capacitors[0]"),
    ("capacitors", [["A", 2, "P", "1M"]], "CapArray.capacitors[0]"),
    ("capacitors", [["A", 2, "P", "M"], ["A", 2, "Q", "N"]],
     "CapArray.capacitors"),
    ("capacitors", caps(3, 22),         "CapArray.capacitors"),
    ("dummies",    -1,                  "CapArray.dummies"),
    ("dummies",    3,                   "CapArray.dummies"),
    ("dummies",    "1",                 "CapArray.dummies"),
    ("dummy_net",  "A_P",               "CapArray.dummy_net"),
    ("dummy_net",  "1V",                "CapArray.dummy_net"),
    ("dummy_net",  5,                   "CapArray.dummy_net"),
]


@pytest.mark.parametrize("name, value, field", REFUSED)
def test_value_refused(name, value, field):
    refused(field, table(**{name: value}))


def test_limits_just_inside_accepted():
    assert cap_array_from(table(capacitors=caps(8, 2), unit_l_nm=20000))
    assert cap_array_from(table(capacitors=[["A", 32, "P", "M"]]))
    assert cap_array_from(table(capacitors=caps(2, 32)))
    assert cap_array_from(table(dummies=2))


def test_two_single_units_find_no_centroid():
    error = refused(params.CAP_AREA_FIELDS,
                    table(capacitors=[["A", 1, "P", "M"],
                                      ["B", 1, "Q", "N"]]))
    assert "centroid" in str(error)


def test_more_top_plates_than_tracks_refused():
    # a 5 um unit holds one track over its top plates, and dummy columns
    # put a second top-plate net in every row
    error = refused(params.CAP_AREA_FIELDS,
                    table(unit_l_nm=5000, dummies=1))
    assert "top-plate nets" in str(error)


def test_area_over_limit_refused():
    error = refused(params.CAP_AREA_FIELDS,
                    table(unit_w_nm=56250, unit_l_nm=100000,
                          capacitors=[["A", 8, "P", "M"]]))
    assert "um2" in str(error)


@pytest.mark.parametrize("field", list(BASE))
def test_missing_field_refused(field):
    values = table()
    del values[field]
    assert "missing" in str(refused(f"CapArray.{field}", values))


def test_unknown_field_refused():
    refused("CapArray.guard", table(guard={"kind": "ptap"}))


def test_garbled_sweep_file_refused(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text('primitive = "cap_array"\n[[set]\nname = ')
    with pytest.raises(ParamError, match="not TOML"):
        design.load_sweep(path)


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

def test_every_capacitor_on_the_centre(sets, cells):
    for p in centroid_sets(sets, cells):
        sums = cap_plan.centroids(p)
        assert set(sums) == {entry[0] for entry in p.capacitors}, p.name
        assert set(sums.values()) == {(0, 0)}, (p.name, sums)


def test_plan_holds_every_unit(sets, cells):
    for p in centroid_sets(sets, cells):
        chosen = cap_plan.choose(p)
        counted = {}
        for _, _, index in chosen.cells.values():
            counted[index] = counted.get(index, 0) + 1
        assert {k: counted[k] for k in counted if k is not None} == \
            {k: entry[1] for k, entry in enumerate(p.capacitors)}, p.name
        assert counted.get(None, 0) == cap_plan.dummy_units(p)


def test_rows_keep_top_plates_on_tracks_over_them(sets, cells):
    for p in centroid_sets(sets, cells):
        chosen = cap_plan.choose(p)
        for (row, _), (plus, _, _) in chosen.cells.items():
            assert chosen.tracks[row].index(plus) < chosen.over, p.name


def test_a_dummy_ring_surrounds_the_units(sets):
    p = {p.name: p for p in sets}["cap_d2"]
    chosen = cap_plan.choose(p)
    for (row, column), (_, _, index) in chosen.cells.items():
        edge = min(row, column, chosen.rows - 1 - row,
                   chosen.columns - 1 - column)
        if edge < p.dummies:
            assert index is None


def test_unit_value_by_hand():
    p = cap_array_from(table(unit_w_nm=33195, unit_l_nm=20000))
    assert cap_plan.unit_ff(p) == pytest.approx(
        1.5 * 33.195 * 20 + 0.04 * 2 * 53.195, rel=1e-12)


def test_cells_hold_their_values(cells):
    cin, cbb, cc = cells["hrm8_cin"], cells["hrm8_cbb"], cells["hrm8_cc"]
    for p, per in ((cin, 2), (cbb, 2)):
        pairs = {}
        for name, units, plus, minus in p.capacitors:
            pairs.setdefault(frozenset((plus, minus)), []).append(
                (units, plus))
        assert len(pairs) == 4
        for halves in pairs.values():
            # two halves of equal units and opposite orientation
            assert len(halves) == 2 and halves[0][0] == halves[1][0]
            assert halves[0][1] != halves[1][1]
            assert sum(u for u, _ in halves) == per
    assert 2 * cap_plan.unit_ff(cin) >= 4000
    assert 2 * cap_plan.unit_ff(cbb) == pytest.approx(100, abs=0.1)
    assert [u for _, u, _, _ in cc.capacitors] == [5, 7, 5, 5, 7, 5]
    assert cap_plan.unit_ff(cc) == pytest.approx(300, abs=0.5)
    assert {minus for _, _, _, minus in cc.capacitors} == \
        {f"PATH{i}" for i in (1, 2, 3, 5, 6, 7)}


def test_cell_ports(cells):
    assert cap_array_ports(cells["hrm8_cin"]) == [f"IN{j}" for j in range(8)]
    assert cap_array_ports(cells["hrm8_cbb"]) == \
        [f"OUT{j}" for j in range(8)]
    paths = (1, 2, 3, 5, 6, 7)
    assert cap_array_ports(cells["hrm8_cc"]) == \
        [f"GM{i}" for i in paths] + [f"PATH{i}" for i in paths]


# ---------------------------------------------------------------------------
# Sweep list
# ---------------------------------------------------------------------------

def test_sweep_file_is_generated():
    result = subprocess.run([sys.executable,
                             str(SWEEP / "make_cap_array.py")],
                            capture_output=True, text=True, check=True)
    assert result.stdout == SWEEP_FILE.read_text()


def test_signoff_lists_every_set(sets):
    with open(ROOT / "signoff" / "hrm8.toml", "rb") as handle:
        listed = {cell["name"]: cell for cell in tomllib.load(handle)["cell"]}
    for p in sets:
        assert listed[p.name] == {
            "name":      p.name,
            "layout":    "build/gds/sweep_cap_array.gds",
            "schematic": f"build/cap_sweep/spice/{p.name}.spice",
            "extracted": "",
            "lef":       f"build/cap_sweep/lef/{p.name}.lef"}


@pytest.mark.parametrize("read, least, greatest", [
    (lambda p: p.unit_w_nm * p.unit_l_nm, 1140 * 1145,
     params.CAP_AREA_MAX_NM2),
    (lambda p: p.unit_w_nm, params.CAP_SIDE_MIN_NM, 56250),
    (lambda p: p.unit_l_nm, 1145, params.CAP_SIDE_MAX_NM),
    (lambda p: max(entry[1] for entry in p.capacitors), 1,
     params.CAP_UNITS_MAX),
    (lambda p: len(p.capacitors), 1, params.CAPS_MAX),
    (lambda p: p.dummies, 0, params.CAP_DUMMIES_MAX),
])
def test_sweep_spans_each_field(sets, read, least, greatest):
    values = {read(p) for p in sets}
    assert least in values and greatest in values
    assert any(least < v < greatest for v in values)


# ---------------------------------------------------------------------------
# Drawn sweep
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("cap_gds")
    result = klayout("scripts/draw.py", "-rd", f"out={out}",
                     "-rd", f"sweep={SWEEP_FILE}")
    assert result.returncode == 0, result.stderr
    return out / "sweep_cap_array.gds"


def test_drawn_outline_is_planned(drawn, sets):
    report = klayout(str(SWEEP / "read_outlines.py"), "-rd", f"gds={drawn}")
    assert report.returncode == 0, report.stderr
    outlines = json.loads(report.stdout.splitlines()[-1])
    assert {name for name in outlines if name != "cmim" and
            not name.startswith("cmim$")} == {p.name for p in sets}
    for p in sets:
        assert tuple(outlines[p.name][:2]) == cap_plan.outline_nm(p), p.name
        assert outlines[p.name][2] == 0, f"{p.name}: shapes off the grid"


def test_nothing_drawn_under_metal5(drawn, sets):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(drawn))
    allowed = {(67, 0), (67, 2), (67, 25), (125, 0), (126, 0), (133, 0),
               (134, 0), (134, 2), (134, 25), (36, 0), (129, 0)}
    for p in sets:
        top = layout.cell(p.name)
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if top.begin_shapes_rec(index).at_end():
                continue
            assert (info.layer, info.datatype) in allowed, (p.name, info)


def test_own_checks_pass_on_sweep(drawn, sets):
    sys.path.insert(0, str(ROOT / "scripts"))
    import own_checks
    for p in sets:
        results = own_checks.judge(p, drawn, False, {"ring", "ratio"})
        assert results == {"ratio": []}, (p.name, results)


def test_a_unit_left_out_is_found(drawn, sets):
    p = {p.name: p for p in sets}["cap_mid"]
    layout, top = checks.read_cell(drawn, p.name)
    first = next(top.each_inst())
    first.delete()
    groups = cap_checks.mim_groups(layout, top)
    problems = cap_checks.array_problems(groups, p, cap_plan.dummy_units(p))
    assert len(problems) == 1 and "expected" in problems[0], problems


def test_drawn_plates_carry_the_planned_nets(drawn, sets):
    p = {p.name: p for p in sets}["cap_mid"]
    layout, top = checks.read_cell(drawn, p.name)
    groups = cap_checks.mim_groups(layout, top)
    assert {key: g.fingers for key, g in groups.items()} == \
        cap_checks.expected_units(p, cap_plan.dummy_units(p))


# ---------------------------------------------------------------------------
# Checks on hand-made groups
# ---------------------------------------------------------------------------

def _group(top, bottom, units, x, size=(5000, 10000)):
    area = units * size[0] * size[1]
    return Group(top, (bottom,), units, area, (x, 0.0), frozenset([size]))


def _hand_set():
    return cap_array_from(table())


@pytest.mark.parametrize("more, less", [("A", "B"), ("B", "A")])
def test_unequal_counts_found_in_both_orders(more, less):
    p = _hand_set()
    groups = {(f"{more}_P", (f"{more}_M",)): _group(f"{more}_P", f"{more}_M",
                                                    3, 0.0),
              (f"{less}_P", (f"{less}_M",)): _group(f"{less}_P", f"{less}_M",
                                                    1, 0.0)}
    problems = cap_checks.array_problems(groups, p, 0)
    assert len(problems) == 2, problems


def test_off_centre_capacitor_found():
    p = _hand_set()
    groups = {("A_P", ("A_M",)): _group("A_P", "A_M", 2, 100.0),
              ("B_P", ("B_M",)): _group("B_P", "B_M", 2, -100.0)}
    problems = cap_checks.array_problems(groups, p, 0)
    assert len(problems) == 2 and "centroid" in problems[0], problems


def test_wrong_unit_size_found():
    p = _hand_set()
    groups = {("A_P", ("A_M",)): _group("A_P", "A_M", 2, 0.0, (5000, 9000)),
              ("B_P", ("B_M",)): _group("B_P", "B_M", 2, 0.0)}
    problems = cap_checks.array_problems(groups, p, 0)
    assert len(problems) == 1 and "units of" in problems[0], problems


def test_swapped_plates_found():
    p = _hand_set()
    groups = {("A_M", ("A_P",)): _group("A_M", "A_P", 2, 0.0),
              ("B_P", ("B_M",)): _group("B_P", "B_M", 2, 0.0)}
    problems = cap_checks.array_problems(groups, p, 0)
    assert len(problems) == 2, problems


def test_missing_gds_fails(tmp_path):
    with pytest.raises(checks.CheckError):
        checks.read_cell(tmp_path / "none.gds", "caps")


# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    assert shutil.which("xschem"), "xschem is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    out = tmp_path_factory.mktemp("cap_views")
    assert views.main(["--out", str(out), "--sweep", str(SWEEP_FILE)]) == 0
    return out


@pytest.mark.parametrize("name", ["cap_least", "cap_d2", "cap_mid"])
def test_schematic_devices_are_the_plans(written, sets, name):
    p = {p.name: p for p in sets}[name]
    subckt = read_subckt(written / "spice" / f"{name}.spice", name)
    assert list(subckt.ports) == cap_array_ports(p)
    assert sorted(subckt.devices, key=lambda d: d.name) == \
        sorted(cap_array_devices(p), key=lambda d: d.name)
    text = (written / "spice" / f"{name}.spice").read_text()
    assert not any(f" m={k}" in text for k in range(2, 10))


@pytest.mark.parametrize("cell", ["hrm8_cin", "hrm8_cbb", "hrm8_cc"])
def test_committed_schematic_devices_are_the_plans(cells, cell):
    p = cells[cell]
    subckt = read_subckt(ROOT / "spice" / f"{cell}.spice", cell)
    assert list(subckt.ports) == cap_array_ports(p)
    assert sorted(subckt.devices, key=lambda d: d.name) == \
        sorted(cap_array_devices(p), key=lambda d: d.name)


# ---------------------------------------------------------------------------
# Value against the kit model
# ---------------------------------------------------------------------------

DECK = """* one input capacitor of hrm8_cin at tt
.lib cornerCAP.lib cap_typ
.include {spice}
X1 IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 hrm8_cin
V0 IN0 0 DC 0 AC 1
{grounds}
.control
ac lin 1 {freq} {freq}
let c = imag(-i(V0)) / (2 * pi * {freq})
print c
.endc
.end
"""


def test_input_capacitor_against_the_kit_model(tmp_path, cells):
    p = cells["hrm8_cin"]
    grounds = "\n".join(f"V{j} IN{j} 0 DC 0" for j in range(1, 8))
    freq = 1e6
    (tmp_path / "cin.sp").write_text(DECK.format(
        spice=ROOT / "spice" / "hrm8_cin.spice", grounds=grounds, freq=freq))
    text, status, _, _ = ngspice.run_batch(tmp_path, "cin.sp")
    assert status == 0, text
    found = re.search(r"^c\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    assert found, text
    farads = float(found.group(1))
    # CIN0 is two units across IN0 and IN4, and nothing else touches IN0
    hand = 2 * cap_plan.unit_ff(p) * 1e-15
    assert farads == pytest.approx(hand, rel=1e-3)
    assert farads >= 4.0e-12
    assert not math.isclose(farads, 2 * hand, rel_tol=0.1)


# ---------------------------------------------------------------------------
# Wiring capacitance report
# ---------------------------------------------------------------------------

NETLIST = """* caps, extracted by Magic
.subckt caps A B C D
X0 A B cap_cmim l=5u w=5u
X1 C D cap_cmim l=5u w=5u
Cw0 A B 2e-15
Cw1 B A 1e-15
Cw2 A C 4e-16
Cw3 B D 7e-16
Cw4 A untied_substrate 3e-15
Rfloat0 untied_substrate 0 1e15
.ends
"""


@pytest.fixture()
def coupling():
    sys.path.insert(0, str(ROOT / "scripts"))
    import cap_coupling
    return cap_coupling


def test_coupling_sums_by_kind(coupling, tmp_path):
    path = tmp_path / "caps.spice"
    path.write_text(NETLIST)
    own, cross, substrate = coupling.read(path)
    assert own == {("A", "B"): pytest.approx(3.0)}
    assert cross == {("A", "C"): pytest.approx(0.4),
                     ("B", "D"): pytest.approx(0.7)}
    assert substrate == {"A": pytest.approx(3.0)}


@pytest.mark.parametrize("values", [{"x": 1.0, "y": 2.0},
                                    {"y": 2.0, "x": 1.0}])
def test_coupling_largest_first_in_both_orders(coupling, values):
    assert coupling.largest(values, 1) == [("y", 2.0)]


@pytest.mark.parametrize("change, message", [
    (("Cw2 A C 4e-16", "Cw2 A C 4e-1x"), "not a value"),
    (("Cw2 A C 4e-16", "L1 A C 1n"), "unread line"),
    (("X0 A B cap_cmim", "X0 A B cap_nokit"), "unread line"),
])
def test_coupling_garbled_netlist_fails(coupling, tmp_path, change,
                                        message):
    path = tmp_path / "caps.spice"
    path.write_text(NETLIST.replace(*change))
    with pytest.raises(coupling.CouplingError, match=message):
        coupling.read(path)


def test_coupling_needs_a_capacitor(coupling, tmp_path):
    path = tmp_path / "caps.spice"
    path.write_text("\n".join(line for line in NETLIST.splitlines()
                              if not line.startswith("X")))
    with pytest.raises(coupling.CouplingError, match="no cap_cmim"):
        coupling.read(path)


def test_coupling_missing_netlist_fails(coupling, tmp_path):
    assert coupling.main([str(tmp_path / "none.spice")]) == 1


# ---------------------------------------------------------------------------
# Rows placement
# ---------------------------------------------------------------------------

def rows_table(**changes):
    return table(**dict({"placement": "rows", "rows": 2}, **changes))


HALVES = [["A", 2, "P", "M"], ["B", 2, "M", "P"], ["C", 2, "Q", "N"]]

ROWS_REFUSED = [
    ("placement", "ring",     "CapArray.placement"),
    ("placement", 1,          "CapArray.placement"),
    ("placement", ["rows"],   "CapArray.placement"),
    ("rows",      0,          "CapArray.rows"),
    ("rows",      3,          "CapArray.rows"),
    ("rows",      "2",        "CapArray.rows"),
    ("rows",      True,       "CapArray.rows"),
    ("dummies",   1,          "CapArray.dummies"),
]


@pytest.mark.parametrize("name, value, field", ROWS_REFUSED)
def test_rows_value_refused(name, value, field):
    refused(field, rows_table(**{name: value}))


@pytest.mark.parametrize("rows", [1, 2])
def test_rows_limits_accepted(rows):
    assert cap_array_from(rows_table(rows=rows)).rows == rows


@pytest.mark.parametrize("rows", [1, 2, -1, True])
def test_centroid_placement_refuses_rows(rows):
    refused("CapArray.rows", table(placement="centroid", rows=rows))


def test_placement_defaults_to_centroid():
    p = cap_array_from(table())
    assert (p.placement, p.rows) == ("centroid", 0)


def test_rows_net_on_separate_groups_refused():
    # A and C share P, and are not neighbouring halves
    error = refused("CapArray.capacitors", rows_table(
        capacitors=[["A", 2, "P", "M"], ["B", 2, "Q", "N"],
                    ["C", 2, "P", "O"]]))
    assert "neighbouring halves" in str(error)


def test_rows_halves_of_the_same_orientation_refused():
    refused("CapArray.capacitors", rows_table(
        capacitors=[["A", 2, "P", "M"], ["B", 2, "P", "M"]]))


@pytest.mark.parametrize("length, accepted", [(4720, True), (4715, False)])
def test_rows_bridge_just_inside_and_past(length, accepted):
    values = rows_table(unit_l_nm=length, capacitors=HALVES)
    if accepted:
        assert cap_array_from(values)
    else:
        refused("CapArray.unit_l_nm", values)


def test_rows_pair_is_never_split():
    # two entries of one pair cannot fill two rows
    refused("CapArray.rows", rows_table(capacitors=HALVES[:2]))


def test_rows_split_evens_the_rows():
    p = cap_array_from(rows_table(capacitors=HALVES))
    assert cap_rows.choose_rows(p).rows == ((0, 1), (2,))
    p = cap_array_from(rows_table(capacitors=caps(4, 3)))
    assert cap_rows.choose_rows(p).rows == ((0, 1), (2, 3))


def test_rows_outline_by_hand():
    # two groups of 2 units of 5 x 10 um: a plain gap of 1.84 um, Metal5
    # 0.6 um around, 1 um pin stubs and a row gap of 1.84 um
    p = cap_array_from(rows_table(capacitors=[["A", 2, "P", "M"],
                                              ["B", 2, "Q", "N"]]))
    assert cap_plan.outline_nm(p) == (2 * 5000 + 600 + 1200,
                                      2 * 10000 + 1840 + 2 * 1600)
    p = cap_array_from(rows_table(rows=1))
    assert cap_plan.outline_nm(p) == (4 * 5000 + 2 * 600 + 1840 + 1200,
                                      10000 + 600 + 1600)


def test_rows_bridge_gap_by_hand():
    # Metal5 0.6 + space 0.21 + enclosure 0.1 + via 0.42 + TopMetal1
    # enclosure 0.42 + TopMetal1 space 1.64 + the far sheet's 0.1; a plain
    # gap is the TopMetal1 space and both sheets' 0.1 um
    p = cap_array_from(rows_table(capacitors=HALVES))
    assert cap_rows.bridge_gap(p) == 3490
    assert cap_rows.plain_gap(p) == 1840


@pytest.mark.parametrize("units", [(1, 2), (2, 1)])
def test_rows_plain_gap_keeps_the_straps_apart(units):
    # a single 1.5 um unit carries a 2 um strap 0.25 um beyond its MIM, so
    # the gap is the 2 um TopMetal2 space less 0.1 on the other side
    p = cap_array_from(rows_table(unit_w_nm=1500))
    assert cap_rows.strap_inset(p, 1) == -250
    assert cap_rows.plain_gap(p, *units) == 2150


def test_rows_fill_of_the_cells(cells):
    fills = {name: cap_plan.fill(p) for name, p in cells.items()}
    assert fills["hrm8_cc"] > 0.8 and fills["hrm8_cin"] > 0.8
    widths = {name: cap_plan.outline_nm(p) for name, p in cells.items()}
    assert widths["hrm8_cc"][0] * widths["hrm8_cc"][1] < 9000e6
    assert widths["hrm8_cin"][0] * widths["hrm8_cin"][1] < 13000e6


def test_rows_ports_keep_their_order(cells):
    for p in rows_sets([], cells):
        assert cap_array_ports(p) == cap_plan.nets_of_cells(p)[:-1]


def test_rows_each_net_has_one_pin(sets, cells):
    for p in rows_sets(sets, cells):
        chosen = cap_rows.choose_rows(p)
        assert sorted(chosen.pins) == sorted(cap_plan.nets(p)), p.name


@pytest.mark.parametrize("field, least, greatest", [
    (lambda p: p.rows, 1, params.CAP_ROWS_MAX),
    (lambda p: len(p.capacitors), 1, params.CAPS_MAX),
    (lambda p: max(entry[1] for entry in p.capacitors), 1,
     params.CAP_UNITS_MAX),
])
def test_sweep_spans_the_rows_fields(sets, field, least, greatest):
    values = {field(p) for p in sets if p.placement == "rows"}
    assert least in values and greatest in values
    assert {"centroid", "rows"} == {p.placement for p in sets}


def _corners(key, xs, y=0):
    return {key: [(x, y) for x in xs]}


def test_row_check_passes_one_unbroken_group():
    p = cap_array_from(rows_table())
    corners = _corners(("A_P", ("A_M",)), [0, 5600])
    assert cap_checks.row_problems(corners, p, 5600) == []


@pytest.mark.parametrize("xs", [[0, 11200], [11200, 0, 5600, 22400]])
def test_row_check_finds_a_gap_in_either_order(xs):
    p = cap_array_from(rows_table())
    problems = cap_checks.row_problems(_corners(("A_P", ("A_M",)), xs), p,
                                       5600)
    assert len(problems) == 1 and "apart" in problems[0], problems


def test_row_check_finds_two_rows():
    p = cap_array_from(rows_table())
    corners = {("A_P", ("A_M",)): [(0, 0), (5600, 11840)]}
    problems = cap_checks.row_problems(corners, p, 5600)
    assert len(problems) == 1 and "rows" in problems[0], problems


def test_rows_layers_and_outline_of_the_cells(tmp_path, cells):
    import klayout.db as db
    result = klayout("scripts/draw.py", "-rd", f"out={tmp_path}")
    assert result.returncode == 0, result.stderr
    allowed = {(67, 0), (67, 2), (67, 25), (125, 0), (126, 0), (133, 0),
               (134, 0), (134, 2), (134, 25), (36, 0), (129, 0)}
    for name, p in cells.items():
        layout = db.Layout()
        layout.read(str(tmp_path / f"{name}.gds"))
        top = layout.cell(name)
        box = top.bbox()
        assert (box.width(), box.height()) == cap_plan.outline_nm(p), name
        for index in layout.layer_indexes():
            if top.begin_shapes_rec(index).at_end():
                continue
            info = layout.get_info(index)
            assert (info.layer, info.datatype) in allowed, (name, info)


def test_rows_placement_without_rows_refused():
    values = rows_table()
    del values["rows"]
    assert "outside 1 to 2" in str(refused("CapArray.rows", values))


def test_a_bridge_left_open_is_found(drawn, sets):
    p = {p.name: p for p in sets}["cap_rows_c8"]
    layout, top = checks.read_cell(drawn, p.name)
    vias = top.shapes(layout.layer(125, 0))
    first = next(vias.each())
    vias.erase(first)
    groups = cap_checks.mim_groups(layout, top)
    problems = cap_checks.array_problems(groups, p, 0)
    assert problems and all("expected" in text for text in problems), \
        problems
