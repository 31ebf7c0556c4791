# ---------------------------------------------------------------------------
# test_cg_pair.py  common-gate pair parameters, layout and views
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

from llaweave import cg_pair, checks, design, params, unit_plan
from llaweave.params import CgPair, ParamError, cg_pair_from
from llaweave.xschem import read_subckt

from test_layout import klayout
from test_xschem import views

ROOT       = Path(__file__).resolve().parent.parent
SWEEP      = ROOT / "tests" / "cases" / "sweep"
SWEEP_FILE = SWEEP / "cg_pair.toml"

BASE = {
    "name":      "cg",
    "device":    "sg13_lv_nmos",
    "unit_w_nm": 2000,
    "unit_l_nm": 130,
    "fingers":   1,
    "units":     2,
    "dummies":   1,
    "guard":     {"kind": "ptap", "width_nm": 300, "contact_pitch_nm": 500},
}


def table(**changes):
    values = copy.deepcopy(BASE)
    values.update(changes)
    return values


def refused(field, values):
    with pytest.raises(ParamError) as caught:
        cg_pair_from(values)
    assert caught.value.field == field, str(caught.value)
    return caught.value


@pytest.fixture(scope="module")
def sets():
    return design.load_sweep(SWEEP_FILE)


# ---------------------------------------------------------------------------
# Parameter set
# ---------------------------------------------------------------------------

def test_base_set_accepted():
    p = cg_pair_from(table())
    assert isinstance(p, CgPair)
    assert cg_pair.ports(p) == ["G", "A_D", "B_D", "A_S", "B_S", "VSS"]


def test_halves_share_one_gate_track():
    q = cg_pair.array(cg_pair_from(table(units=3)))
    assert unit_plan.gate_nets(q) == ["G"]
    assert unit_plan.trunk_nets(q) == ["G", "A_D", "A_S", "B_D", "B_S"]


def test_least_finger_holds_four_tracks():
    least = unit_plan.finger_w_min(4)
    assert least == 1520
    assert cg_pair_from(table(unit_w_nm=least))
    error = refused("CgPair.unit_w_nm", table(unit_w_nm=least - 5))
    assert "4 source and drain tracks" in str(error)


REFUSED = [
    ("name",      "cg-x",     "CgPair.name"),
    ("name",      5,          "CgPair.name"),
    ("device",    "nokit",    "CgPair.device"),
    ("device",    5,          "CgPair.device"),
    ("unit_w_nm", 20005,      "CgPair.unit_w_nm"),
    ("unit_w_nm", 2003,       "CgPair.unit_w_nm"),
    ("unit_w_nm", "2u",       "CgPair.unit_w_nm"),
    ("unit_w_nm", True,       "CgPair.unit_w_nm"),
    ("unit_l_nm", 125,        "CgPair.unit_l_nm"),
    ("unit_l_nm", 10005,      "CgPair.unit_l_nm"),
    ("unit_l_nm", 131,        "CgPair.unit_l_nm"),
    ("fingers",   0,          "CgPair.fingers"),
    ("fingers",   9,          "CgPair.fingers"),
    ("fingers",   "1",        "CgPair.fingers"),
    ("units",     1,          "CgPair.units"),
    ("units",     17,         "CgPair.units"),
    ("units",     "2",        "CgPair.units"),
    ("units",     2.0,        "CgPair.units"),
    ("dummies",   -1,         "CgPair.dummies"),
    ("dummies",   5,          "CgPair.dummies"),
    ("guard",     "ptap",     "CgPair.guard"),
    ("guard",     {"kind": "ntap"}, "CgPair.guard"),
]


@pytest.mark.parametrize("name, value, field", REFUSED)
def test_value_refused(name, value, field):
    refused(field, table(**{name: value}))


def test_pmos_pair_takes_an_ntap_ring():
    p = cg_pair_from(table(device="sg13_lv_pmos",
                           guard={"kind": "ntap"}))
    assert cg_pair.ports(p)[-1] == "VDD"


def test_area_over_limit_refused():
    error = refused(params.PAIR_AREA_FIELDS,
                    table(units=16, fingers=8, unit_w_nm=20000,
                          unit_l_nm=10000))
    assert "um2" in str(error)


@pytest.mark.parametrize("field", list(BASE))
def test_missing_field_refused(field):
    values = table()
    del values[field]
    assert "missing" in str(refused(f"CgPair.{field}", values))


def test_unknown_field_refused():
    refused("CgPair.groups", table(groups=[["A", 2]]))


def test_garbled_sweep_file_refused(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text('primitive = "cg_pair"\n[[set]\nname = ')
    with pytest.raises(ParamError, match="not TOML"):
        design.load_sweep(path)


# ---------------------------------------------------------------------------
# Sweep list
# ---------------------------------------------------------------------------

def test_sweep_file_is_generated():
    result = subprocess.run([sys.executable, str(SWEEP / "make_cg_pair.py")],
                            capture_output=True, text=True, check=True)
    assert result.stdout == SWEEP_FILE.read_text()


def test_signoff_lists_every_set(sets):
    with open(ROOT / "signoff" / "hrm8.toml", "rb") as handle:
        cells = {cell["name"]: cell for cell in tomllib.load(handle)["cell"]}
    for p in sets:
        assert cells[p.name] == {
            "name":      p.name,
            "layout":    "build/gds/sweep_cg_pair.gds",
            "schematic": f"build/cg_sweep/spice/{p.name}.spice",
            "extracted": "",
            "lef":       f"build/cg_sweep/lef/{p.name}.lef"}


@pytest.mark.parametrize("read, least, greatest", [
    (lambda p: p.unit_w_nm, 1520, params.FINGER_W_MAX_NM),
    (lambda p: p.unit_l_nm, 130, params.LENGTH_MAX_NM),
    (lambda p: p.fingers, 1, 8),
    (lambda p: p.units, params.PAIR_UNITS_MIN, params.UNITS_MAX),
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
    out = tmp_path_factory.mktemp("cg_gds")
    result = klayout("scripts/draw.py", "-rd", f"out={out}",
                     "-rd", f"sweep={SWEEP_FILE}")
    assert result.returncode == 0, result.stderr
    return out / "sweep_cg_pair.gds"


def test_drawn_outline_is_planned(drawn, sets):
    report = klayout(str(SWEEP / "read_outlines.py"), "-rd", f"gds={drawn}")
    assert report.returncode == 0, report.stderr
    outlines = json.loads(report.stdout.splitlines()[-1])
    assert set(outlines) == {p.name for p in sets}
    for p in sets:
        assert tuple(outlines[p.name][:2]) == cg_pair.outline_nm(p), p.name
        assert outlines[p.name][2] == 0, f"{p.name}: shapes off the grid"


def test_own_checks_pass_on_sweep(drawn, sets):
    sys.path.insert(0, str(ROOT / "scripts"))
    import own_checks
    for p in sets:
        results = own_checks.judge(p, drawn, False, {"ring", "ratio"})
        assert results == {"ring": [], "ratio": []}, (p.name, results)


def test_every_unit_gate_on_g(drawn, sets):
    p = {p.name: p for p in sets}["cg_n_mid"]
    layout, top = checks.read_cell(drawn, p.name)
    groups = checks.device_groups(layout, top, "ptap")
    assert {key: g.fingers for key, g in groups.items()} == {
        ("G", ("A_D", "A_S")):    p.units * p.fingers,
        ("G", ("B_D", "B_S")):    p.units * p.fingers,
        ("VSS", ("VSS", "VSS")):  cg_pair.groups(p)[("VSS", ("VSS",
                                                             "VSS"))]}


def test_swapped_half_found(drawn, sets):
    # a unit of A counted under B, in both orders
    p = {p.name: p for p in sets}["cg_n_mid"]
    layout, top = checks.read_cell(drawn, p.name)
    groups = checks.device_groups(layout, top, "ptap")
    unit = p.fingers
    for more, less in (("A", "B"), ("B", "A")):
        expected = dict(cg_pair.groups(p))
        expected[("G", (f"{more}_D", f"{more}_S"))] += unit
        expected[("G", (f"{less}_D", f"{less}_S"))] -= unit
        problems = checks.ratio_problems(groups, expected,
                                         (p.unit_w_nm, p.unit_l_nm), unit)
        assert len(problems) == 2, problems


# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    assert shutil.which("xschem"), "xschem is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    out = tmp_path_factory.mktemp("cg_views")
    assert views.main(["--out", str(out), "--sweep", str(SWEEP_FILE)]) == 0
    return out


@pytest.mark.parametrize("name", ["cg_n_least", "cg_n_u16", "cg_p_mid"])
def test_schematic_lists_one_device_per_unit(written, sets, name):
    p = {p.name: p for p in sets}[name]
    subckt = read_subckt(written / "spice" / f"{name}.spice", name)
    assert list(subckt.ports) == cg_pair.ports(p)
    assert len(subckt.devices) == 2 * p.units
    assert {d.g for d in subckt.devices} == {"G"}
    for half in ("A", "B"):
        mine = [d for d in subckt.devices if d.name.startswith(f"{half}_")]
        assert len(mine) == p.units
        assert {(d.d, d.s) for d in mine} == {(f"{half}_D", f"{half}_S")}
    assert {(d.w_nm, d.ng, d.l_nm) for d in subckt.devices} == \
        {(p.fingers * p.unit_w_nm, p.fingers, p.unit_l_nm)}
    text = (written / "spice" / f"{name}.spice").read_text()
    assert not any(f" m={k}" in text for k in range(2, 10))
