# ---------------------------------------------------------------------------
# test_resistor_array.py  resistor array parameters, layout, views and bench
# ---------------------------------------------------------------------------
import copy
import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from llaweave import checks, design, params, resistor_plan
from llaweave.netlist import resistor_array_devices, resistor_array_ports
from llaweave.params import ParamError, ResistorArray, resistor_array_from
from llaweave.xschem import read_subckt

from test_layout import klayout
from test_xschem import views

ROOT       = Path(__file__).resolve().parent.parent
SWEEP      = ROOT / "tests" / "cases" / "sweep"
SWEEP_FILE = SWEEP / "resistor_array.toml"

LOADS = [["VDD", f"OUT{k}"] for k in range(8)]

BASE = {
    "name":      "rl",
    "device":    "rppd",
    "w_nm":      1000,
    "l_nm":      2840,
    "segments":  2,
    "resistors": LOADS,
    "pairs":     [[0, 4], [7, 3], [6, 2], [5, 1]],
    "dummies":   1,
    "guard":     {"kind": "ptap", "width_nm": 300, "contact_pitch_nm": 500},
}


def table(**changes):
    values = copy.deepcopy(BASE)
    values.update(changes)
    return values


def refused(field, values):
    with pytest.raises(ParamError) as caught:
        resistor_array_from(values)
    assert caught.value.field == field, str(caught.value)
    return caught.value


@pytest.fixture(scope="module")
def sets():
    return design.load_sweep(SWEEP_FILE)


# ---------------------------------------------------------------------------
# Parameter set
# ---------------------------------------------------------------------------

def test_base_set_accepted():
    p = resistor_array_from(table())
    assert isinstance(p, ResistorArray)
    assert resistor_array_ports(p) == (["VDD"] + [f"OUT{k}"
                                                  for k in range(8)]
                                       + ["VSS"])


def test_design_table_is_the_load_cell():
    p = design.load()["load_array"]
    assert p.name == "hrm8_rl"
    assert resistor_array_ports(p) == resistor_array_ports(
        resistor_array_from(table()))


REFUSED = [
    ("name",      "rl-1",              "ResistorArray.name"),
    ("device",    "nokit",             "ResistorArray.device"),
    ("device",    "sg13_lv_nmos",      "ResistorArray.device"),
    ("device",    None,                "ResistorArray.device"),
    ("w_nm",      495,                 "ResistorArray.w_nm"),
    ("w_nm",      10005,               "ResistorArray.w_nm"),
    ("w_nm",      1002,                "ResistorArray.w_nm"),
    ("w_nm",      "1u",                "ResistorArray.w_nm"),
    ("w_nm",      1000.0,              "ResistorArray.w_nm"),
    ("l_nm",      495,                 "ResistorArray.l_nm"),
    ("l_nm",      50005,               "ResistorArray.l_nm"),
    ("l_nm",      True,                "ResistorArray.l_nm"),
    ("segments",  0,                   "ResistorArray.segments"),
    ("segments",  17,                  "ResistorArray.segments"),
    ("segments",  "2",                 "ResistorArray.segments"),
    # a pair on one centroid needs whole a b b a blocks
    ("segments",  3,                   "ResistorArray.segments"),
    ("resistors", [],                  "ResistorArray.resistors"),
    ("resistors", [["VDD", f"O{k}"] for k in range(17)],
     "ResistorArray.resistors"),
    ("resistors", "VDD",               "ResistorArray.resistors"),
    ("resistors", LOADS[:7] + [["VDD"]], "ResistorArray.resistors[7]"),
    ("resistors", LOADS[:7] + [["VDD", "OUT-7"]],
     "ResistorArray.resistors[7]"),
    ("resistors", LOADS[:7] + [["VDD", "VSS"]],
     "ResistorArray.resistors[7]"),
    ("resistors", LOADS[:7] + [["VDD", "OUT0"]],
     "ResistorArray.resistors[0]"),
    ("resistors", LOADS[:7] + [["OUT0", "X"]],
     "ResistorArray.resistors[0]"),
    ("resistors", LOADS[:7] + [["OUT0_J1", "OUT7"]],
     "ResistorArray.resistors[0]"),
    ("pairs",     [[0, 8]],            "ResistorArray.pairs[0]"),
    ("pairs",     [[-1, 2]],           "ResistorArray.pairs[0]"),
    ("pairs",     [[0, 4], [4, 1]],    "ResistorArray.pairs[1]"),
    ("pairs",     [[0, 4, 1]],         "ResistorArray.pairs[0]"),
    ("pairs",     [["0", 4]],          "ResistorArray.pairs[0]"),
    ("pairs",     "0,4",               "ResistorArray.pairs"),
    ("dummies",   -1,                  "ResistorArray.dummies"),
    ("dummies",   5,                   "ResistorArray.dummies"),
    ("guard",     {"kind": "ntap"},    "ResistorArray.guard"),
    ("guard",     "ptap",              "ResistorArray.guard"),
    ("guard",     {"kind": "ptap", "width_nm": 5005}, "GuardRing.width_nm"),
]


@pytest.mark.parametrize("name, value, field", REFUSED)
def test_value_refused(name, value, field):
    refused(field, table(**{name: value}))


@pytest.mark.parametrize("name, value", [
    ("w_nm", 500), ("w_nm", 10000), ("l_nm", 500), ("l_nm", 50000),
    ("segments", 16), ("dummies", 0), ("dummies", 4),
])
def test_limit_accepted(name, value):
    assert resistor_array_from(table(**{name: value}))


def test_sixteen_resistors_accepted():
    sixteen = [[f"P{k}", f"M{k}"] for k in range(16)]
    p = resistor_array_from(table(resistors=sixteen, pairs=[]))
    assert len(p.resistors) == 16


def test_area_over_limit_refused():
    sixteen = [[f"P{k}", f"M{k}"] for k in range(16)]
    error = refused(params.RES_AREA_FIELDS,
                    table(resistors=sixteen, pairs=[], segments=16,
                          w_nm=10000, l_nm=20000))
    assert "um2" in str(error)


@pytest.mark.parametrize("field", [name for name in BASE if name != "pairs"])
def test_missing_field_refused(field):
    values = table()
    del values[field]
    assert "missing" in str(refused(f"ResistorArray.{field}", values))


def test_pairs_default_to_none():
    values = table(segments=3)
    del values["pairs"]
    assert resistor_array_from(values).pairs == ()


def test_unknown_field_refused():
    refused("ResistorArray.bends", table(bends=0))


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

def test_pairs_interleave_around_one_centroid():
    p = resistor_array_from(table())
    order = resistor_plan.order(p)
    assert order == [None, 0, 4, 4, 0, 7, 3, 3, 7, 6, 2, 2, 6, 5, 1, 1, 5,
                     None]
    centres = resistor_plan.centroids(p)
    for a, b in p.pairs:
        assert centres[a] == centres[b]


def test_four_segments_keep_the_centroid():
    p = resistor_array_from(table(segments=4))
    centres = resistor_plan.centroids(p)
    for a, b in p.pairs:
        assert centres[a] == centres[b]


def test_chain_runs_from_plus_to_minus():
    p = resistor_array_from(table(segments=3, pairs=[]))
    devices = [d for d in resistor_array_devices(p) if d.name[1] == "2"]
    assert [(d.plus, d.minus) for d in devices] == [
        ("VDD", "OUT2_J1"), ("OUT2_J1", "OUT2_J2"), ("OUT2_J2", "OUT2")]
    assert {d.body for d in devices} == {"VSS"}


def test_bus_has_a_track_and_own_ends_reach_the_edge():
    p = resistor_array_from(table())
    plan = resistor_plan.plan(p)
    assert plan.track_pins == ["VDD"]
    assert sorted(net for net, *_ in plan.edge_pins) == \
        sorted(f"OUT{k}" for k in range(8))
    bottom = plan.outline[1]
    assert {end for *_, end in plan.edge_pins} == {bottom}


# ---------------------------------------------------------------------------
# Own body check
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("res_gds")
    result = klayout("scripts/draw.py", "-rd", f"out={out}",
                     "-rd", f"sweep={SWEEP_FILE}")
    assert result.returncode == 0, result.stderr
    return out / "sweep_resistor_array.gds"


@pytest.mark.parametrize("change", [-1, 1])
def test_body_count_off_by_one_found(drawn, sets, change):
    p = {p.name: p for p in sets}["rs_mid"]
    layout, top = checks.read_cell(drawn, p.name)
    count = len(resistor_plan.columns(p))
    assert checks.resistor_body_problems(layout, top, p.w_nm, p.l_nm,
                                         count) == []
    problems = checks.resistor_body_problems(layout, top, p.w_nm, p.l_nm,
                                             count + change)
    assert len(problems) == 1 and "bodies drawn" in problems[0]


@pytest.mark.parametrize("w, l", [(1500, 3005), (1505, 3000)])
def test_body_of_other_size_found(drawn, sets, w, l):
    p = {p.name: p for p in sets}["rs_mid"]
    layout, top = checks.read_cell(drawn, p.name)
    count = len(resistor_plan.columns(p))
    problems = checks.resistor_body_problems(layout, top, w, l, count)
    assert len(problems) == count


def test_cell_without_bodies_fails(drawn):
    layout, top = checks.read_cell(drawn, "rs_least")
    other = layout.create_cell("empty")
    problems = checks.resistor_body_problems(layout, other, 500, 500, 1)
    assert problems == ["no resistor body: the cell has no PolyRes"]


def test_own_checks_pass_on_sweep(drawn, sets):
    sys.path.insert(0, str(ROOT / "scripts"))
    import own_checks
    for p in sets:
        results = own_checks.judge(p, drawn, False, {"ring", "ratio"})
        assert results == {"ring": [], "ratio": []}, (p.name, results)


def test_missing_cell_fails(drawn, sets):
    sys.path.insert(0, str(ROOT / "scripts"))
    import own_checks
    p = {p.name: p for p in sets}["rs_least"]
    renamed = ResistorArray(**dict(p.__dict__, name="rs_nokit"))
    with pytest.raises(checks.CheckError):
        own_checks.judge(renamed, drawn, False, {"ring"})


def test_drawn_outline_is_planned(drawn, sets):
    report = klayout(str(SWEEP / "read_outlines.py"), "-rd", f"gds={drawn}")
    assert report.returncode == 0, report.stderr
    outlines = json.loads(report.stdout.splitlines()[-1])
    assert set(outlines) == {p.name for p in sets}
    for p in sets:
        assert tuple(outlines[p.name][:2]) == resistor_plan.outline_nm(p), \
            p.name
        assert outlines[p.name][2] == 0, f"{p.name}: shapes off the grid"


# ---------------------------------------------------------------------------
# Sweep list
# ---------------------------------------------------------------------------

def test_sweep_file_is_generated():
    result = subprocess.run([sys.executable,
                             str(SWEEP / "make_resistor_array.py")],
                            capture_output=True, text=True, check=True)
    assert result.stdout == SWEEP_FILE.read_text()


def test_signoff_lists_every_set(sets):
    with open(ROOT / "signoff" / "hrm8.toml", "rb") as handle:
        cells = {cell["name"]: cell for cell in tomllib.load(handle)["cell"]}
    for p in sets:
        assert cells[p.name] == {
            "name":       p.name,
            "layout":     "build/gds/sweep_resistor_array.gds",
            "parasitics": "c",
            "schematic":  f"build/res_sweep/spice/{p.name}.spice",
            "extracted":  "",
            "lef":        f"build/res_sweep/lef/{p.name}.lef"}


@pytest.mark.parametrize("read, least, greatest", [
    (lambda p: p.w_nm, params.RES_W_MIN_NM, params.RES_W_MAX_NM),
    (lambda p: p.l_nm, params.RES_L_MIN_NM, params.RES_L_MAX_NM),
    (lambda p: p.segments, 1, params.SEGMENTS_MAX),
    (lambda p: len(p.resistors), 1, params.RESISTORS_MAX),
    (lambda p: len(p.pairs), 0, 2),
    (lambda p: p.dummies, 0, params.DUMMIES_MAX),
    (lambda p: p.guard.width_nm, params.RING_W_MIN_NM,
     params.RING_W_MAX_NM),
    (lambda p: p.guard.contact_pitch_nm, params.PITCH_MIN_NM,
     params.PITCH_MAX_NM),
])
def test_sweep_spans_each_field(sets, read, least, greatest):
    values = {read(p) for p in sets}
    assert least in values and greatest in values
    assert any(least < v < greatest for v in values)


# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    assert shutil.which("xschem"), "xschem is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    out = tmp_path_factory.mktemp("res_views")
    assert views.main(["--out", str(out), "--sweep", str(SWEEP_FILE)]) == 0
    return out


@pytest.mark.parametrize("name", ["rs_least", "rs_mid", "rs_odd", "rs_r16"])
def test_schematic_devices_are_the_plans(written, sets, name):
    p = {p.name: p for p in sets}[name]
    subckt = read_subckt(written / "spice" / f"{name}.spice", name)
    assert list(subckt.ports) == resistor_array_ports(p)
    assert sorted(subckt.devices, key=lambda d: d.name) == \
        sorted(resistor_array_devices(p), key=lambda d: d.name)
    assert len(subckt.devices) == len(p.resistors) * p.segments
