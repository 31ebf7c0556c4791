# ---------------------------------------------------------------------------
# test_cascode_mirror.py  cascoded mirror parameters, layout and views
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

from llaweave import cascode_plan, checks, design, params, unit_plan
from llaweave.netlist import cascode_mirror_devices, cascode_mirror_ports
from llaweave.params import CascodeMirror, ParamError, cascode_mirror_from
from llaweave.xschem import read_subckt

from test_layout import klayout
from test_xschem import views

ROOT       = Path(__file__).resolve().parent.parent
SWEEP      = ROOT / "tests" / "cases" / "sweep"
SWEEP_FILE = SWEEP / "cascode_mirror.toml"

BASE = {
    "name":            "cm",
    "device":          "sg13_lv_nmos",
    "unit_w_nm":       2000,
    "unit_l_nm":       500,
    "fingers":         1,
    "reference":       2,
    "outputs":         [2, 4],
    "cascode_w_nm":    3000,
    "cascode_l_nm":    130,
    "cascode_fingers": 1,
    "dummies":         1,
    "guard":           {"kind": "ptap", "width_nm": 300,
                        "contact_pitch_nm": 500},
}


def table(**changes):
    values = copy.deepcopy(BASE)
    values.update(changes)
    return values


def refused(field, values):
    with pytest.raises(ParamError) as caught:
        cascode_mirror_from(values)
    assert caught.value.field == field, str(caught.value)
    return caught.value


@pytest.fixture(scope="module")
def sets():
    return design.load_sweep(SWEEP_FILE)


# ---------------------------------------------------------------------------
# Parameter set and topology
# ---------------------------------------------------------------------------

def test_base_set_accepted():
    p = cascode_mirror_from(table())
    assert isinstance(p, CascodeMirror)
    assert p.outputs == (2, 4)
    assert cascode_mirror_ports(p) == ["REF", "VCAS", "OUT1", "OUT2", "VSS"]


def test_low_voltage_cascode_topology():
    p = cascode_mirror_from(table())
    devices = {d.name: d for d in cascode_mirror_devices(p)}
    assert len(devices) == 2 * (2 + 2 + 4)
    branches = [("R", "CR", 2, "REF", "SR"), ("O1", "C1", 2, "OUT1", "S1"),
                ("O2", "C2", 4, "OUT2", "S2")]
    for mirror, cascode, units, top, inner in branches:
        for k in range(units):
            unit = devices[f"{mirror}_{k}"]
            assert (unit.d, unit.g, unit.s, unit.b) == \
                (inner, "REF", "VSS", "VSS")
            assert (unit.w_nm, unit.l_nm, unit.ng) == (2000, 500, 1)
            stacked = devices[f"{cascode}_{k}"]
            assert (stacked.d, stacked.g, stacked.s, stacked.b) == \
                (top, "VCAS", inner, "VSS")
            assert (stacked.w_nm, stacked.l_nm, stacked.ng) == (3000, 130, 1)


def test_least_fingers_hold_their_tracks():
    # one output: SR, S1 and the ring over a mirror unit; REF, SR, OUT1
    # and S1 over a cascode unit
    one = dict(outputs=[2])
    assert cascode_mirror_from(table(unit_w_nm=1110, cascode_w_nm=1520,
                                     **one))
    refused("CascodeMirror.unit_w_nm", table(unit_w_nm=1105, **one))
    refused("CascodeMirror.cascode_w_nm", table(cascode_w_nm=1515, **one))


SEVEN = [2, 2, 3, 2, 4, 2, 8]

REFUSED = [
    ("name",            "cm-x",      "CascodeMirror.name"),
    ("device",          "nokit",     "CascodeMirror.device"),
    ("device",          None,        "CascodeMirror.device"),
    ("unit_w_nm",       20005,       "CascodeMirror.unit_w_nm"),
    ("unit_w_nm",       "2u",        "CascodeMirror.unit_w_nm"),
    ("unit_l_nm",       125,         "CascodeMirror.unit_l_nm"),
    ("unit_l_nm",       10005,       "CascodeMirror.unit_l_nm"),
    ("fingers",         0,           "CascodeMirror.fingers"),
    ("fingers",         9,           "CascodeMirror.fingers"),
    ("reference",       0,           "CascodeMirror.reference"),
    ("reference",       17,          "CascodeMirror.reference"),
    ("reference",       "2",         "CascodeMirror.reference"),
    ("outputs",         [],          "CascodeMirror.outputs"),
    ("outputs",         SEVEN + [2], "CascodeMirror.outputs"),
    ("outputs",         [0],         "CascodeMirror.outputs[0]"),
    ("outputs",         [2, 17],     "CascodeMirror.outputs[1]"),
    ("outputs",         ["2"],       "CascodeMirror.outputs[0]"),
    ("outputs",         2,           "CascodeMirror.outputs"),
    # a single-unit reference and output both want the centre
    ("outputs",         [1],         "CascodeMirror.outputs"),
    ("cascode_w_nm",    20005,       "CascodeMirror.cascode_w_nm"),
    ("cascode_w_nm",    3003,        "CascodeMirror.cascode_w_nm"),
    ("cascode_l_nm",    125,         "CascodeMirror.cascode_l_nm"),
    ("cascode_l_nm",    10005,       "CascodeMirror.cascode_l_nm"),
    ("cascode_fingers", 0,           "CascodeMirror.cascode_fingers"),
    ("cascode_fingers", 9,           "CascodeMirror.cascode_fingers"),
    ("dummies",         -1,          "CascodeMirror.dummies"),
    ("dummies",         5,           "CascodeMirror.dummies"),
    ("guard",           {"kind": "ntap"}, "CascodeMirror.guard"),
    ("guard",           "ptap",      "CascodeMirror.guard"),
]


@pytest.mark.parametrize("name, value, field", REFUSED)
def test_value_refused(name, value, field):
    values = table(**{name: value})
    if name == "outputs" and value == [1]:
        values["reference"] = 1
    refused(field, values)


def test_seven_outputs_accepted():
    p = cascode_mirror_from(table(unit_w_nm=3570, reference=1,
                                  outputs=SEVEN, cascode_w_nm=6440))
    assert cascode_mirror_ports(p)[-2] == "OUT7"


def test_area_over_limit_refused():
    error = refused(params.MIRROR_AREA_FIELDS,
                    table(reference=16, outputs=[16], fingers=8,
                          unit_w_nm=20000, unit_l_nm=10000))
    assert "um2" in str(error)


@pytest.mark.parametrize("field", list(BASE))
def test_missing_field_refused(field):
    values = table()
    del values[field]
    assert "missing" in str(refused(f"CascodeMirror.{field}", values))


def test_unknown_field_refused():
    refused("CascodeMirror.units", table(units=2))


def test_outputs_as_list_refused_in_python():
    values = cascode_mirror_from(table()).__dict__.copy()
    values["outputs"] = [2]
    with pytest.raises(ParamError) as caught:
        CascodeMirror(**values)
    assert caught.value.field == "CascodeMirror.outputs"


# ---------------------------------------------------------------------------
# Unit array with named gate and drain nets
# ---------------------------------------------------------------------------

UNIT = dict(name="ua", device="sg13_lv_nmos", unit_w_nm=3000, unit_l_nm=130,
            fingers=1, dummies=0, guard={"kind": "ptap"})


@pytest.mark.parametrize("groups, message", [
    ([["A", 2, "S", "G", "D", "X"]], "must be"),
    ([["A", 2, "S", "G-1"]], "not a net name"),
    ([["A", 2, "S", "D", "D"]], "is a drain net"),
    ([["A", 2, "S", "G", "D"], ["B", 2, "S", "G", "D"]], "shares its gate"),
    ([["A", 2, "S", "VSS"]], "ring net"),
])
def test_unit_array_net_names_refused(groups, message):
    with pytest.raises(ParamError, match=message):
        params.unit_array_from(dict(UNIT, groups=groups))


def test_unit_array_shared_gate_is_one_track_and_port():
    from llaweave.netlist import unit_array_ports
    q = params.unit_array_from(dict(UNIT, groups=[["A", 2, "VSS", "G", "X"],
                                                  ["B", 2, "VSS", "G"]]))
    assert unit_plan.gate_nets(q) == ["G"]
    assert unit_array_ports(q) == ["G", "X", "B_D", "VSS"]


# ---------------------------------------------------------------------------
# Sweep list
# ---------------------------------------------------------------------------

def test_sweep_file_is_generated():
    result = subprocess.run([sys.executable,
                             str(SWEEP / "make_cascode_mirror.py")],
                            capture_output=True, text=True, check=True)
    assert result.stdout == SWEEP_FILE.read_text()


def test_signoff_lists_every_set(sets):
    with open(ROOT / "signoff" / "hrm8.toml", "rb") as handle:
        cells = {cell["name"]: cell for cell in tomllib.load(handle)["cell"]}
    for p in sets:
        assert cells[p.name] == {
            "name":      p.name,
            "layout":    "build/gds/sweep_cascode_mirror.gds",
            "schematic": f"build/cm_sweep/spice/{p.name}.spice",
            "extracted": "",
            "lef":       f"build/cm_sweep/lef/{p.name}.lef"}


@pytest.mark.parametrize("read, least, greatest", [
    (lambda p: p.unit_w_nm, 1110, params.FINGER_W_MAX_NM),
    (lambda p: p.unit_l_nm, 130, params.LENGTH_MAX_NM),
    (lambda p: p.fingers, 1, 8),
    (lambda p: p.reference, 1, params.UNITS_MAX),
    (lambda p: len(p.outputs), 1, params.OUTPUTS_MAX),
    (lambda p: max(p.outputs), 2, params.UNITS_MAX),
    (lambda p: p.cascode_w_nm, 1520, params.FINGER_W_MAX_NM),
    (lambda p: p.cascode_l_nm, 130, params.LENGTH_MAX_NM),
    (lambda p: p.cascode_fingers, 1, 8),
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


def test_sweep_holds_both_devices(sets):
    assert {p.device for p in sets} == set(params.DEVICES)


# ---------------------------------------------------------------------------
# Drawn sweep
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("cm_gds")
    result = klayout("scripts/draw.py", "-rd", f"out={out}",
                     "-rd", f"sweep={SWEEP_FILE}")
    assert result.returncode == 0, result.stderr
    return out / "sweep_cascode_mirror.gds"


def test_drawn_outline_is_planned(drawn, sets):
    report = klayout(str(SWEEP / "read_outlines.py"), "-rd", f"gds={drawn}")
    assert report.returncode == 0, report.stderr
    outlines = json.loads(report.stdout.splitlines()[-1])
    assert set(outlines) == {p.name for p in sets}
    for p in sets:
        assert tuple(outlines[p.name][:2]) == cascode_plan.outline_nm(p), \
            p.name
        assert outlines[p.name][2] == 0, f"{p.name}: shapes off the grid"


def test_own_checks_pass_on_sweep(drawn, sets):
    sys.path.insert(0, str(ROOT / "scripts"))
    import own_checks
    for p in sets:
        results = own_checks.judge(p, drawn, False, {"ring", "ratio"})
        assert results == {"ring": [], "ratio": []}, (p.name, results)


@pytest.mark.parametrize("more, less", [("O1", "R"), ("R", "O1")])
def test_unit_moved_between_branches_found(drawn, sets, more, less):
    p = {p.name: p for p in sets}["cm_n_mid"]
    plan = cascode_plan.plan(p)
    layout, top = checks.read_cell(drawn, p.name)
    probes = {net: (4, x, y) for net, (x, y) in plan.probes().items()}
    groups = checks.device_groups(layout, top, "ptap", probes)
    arrays, dummy_key, dummies = cascode_plan.expected_groups(p)
    assert checks.block_problems(groups, arrays, dummy_key, dummies) == []
    inner = {"R": "SR", "O1": "S1"}
    name, expected, finger, per_unit = arrays[0]
    expected = dict(expected)
    expected[("REF", tuple(sorted((inner[more], "VSS"))))] += per_unit
    expected[("REF", tuple(sorted((inner[less], "VSS"))))] -= per_unit
    problems = checks.block_problems(
        groups, [(name, expected, finger, per_unit)] + arrays[1:],
        dummy_key, dummies)
    assert len(problems) == 2 and all("units drawn" in problem
                                      for problem in problems), problems


def test_missing_subcell_fails(drawn, sets, tmp_path):
    sys.path.insert(0, str(ROOT / "scripts"))
    import own_checks
    p = {p.name: p for p in sets}["cm_n_least"]
    renamed = CascodeMirror(**dict(p.__dict__, name="cm_nokit"))
    with pytest.raises(checks.CheckError):
        own_checks.judge(renamed, drawn, False, {"ring"})


# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    assert shutil.which("xschem"), "xschem is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    out = tmp_path_factory.mktemp("cm_views")
    assert views.main(["--out", str(out), "--sweep", str(SWEEP_FILE)]) == 0
    return out


@pytest.mark.parametrize("name", ["cm_n_least", "cm_n_o7", "cm_p_mid"])
def test_schematic_lists_one_device_per_unit(written, sets, name):
    p = {p.name: p for p in sets}[name]
    subckt = read_subckt(written / "spice" / f"{name}.spice", name)
    assert list(subckt.ports) == cascode_mirror_ports(p)
    units = p.reference + sum(p.outputs)
    assert len(subckt.devices) == 2 * units
    assert sorted(d.name for d in subckt.devices) == \
        sorted(d.name for d in cascode_mirror_devices(p))
    mirror = [d for d in subckt.devices if d.g == "REF"]
    cascode = [d for d in subckt.devices if d.g == "VCAS"]
    assert len(mirror) == len(cascode) == units
    assert {(d.w_nm, d.l_nm, d.ng) for d in mirror} == \
        {(p.fingers * p.unit_w_nm, p.unit_l_nm, p.fingers)}
    assert {(d.w_nm, d.l_nm, d.ng) for d in cascode} == \
        {(p.cascode_fingers * p.cascode_w_nm, p.cascode_l_nm,
          p.cascode_fingers)}
    text = (written / "spice" / f"{name}.spice").read_text()
    assert not any(f" m={k}" in text for k in range(2, 10))
