# ---------------------------------------------------------------------------
# test_gm_cell.py  transconductor cell parameters, layout, checks and views
# ---------------------------------------------------------------------------
import json
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from llaweave import checks, design, gm_block, gm_plan, kit
from llaweave.netlist import gm_cell_devices
from llaweave.params import GmCell, ParamError, gm_cell_from
from llaweave.xschem import NetlistError, read_subckt

from test_layout import klayout

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases" / "gm"
DESIGN = ROOT / "design" / "hrm8.toml"
SPICE  = ROOT / "spice" / "hrm8_gm.spice"

sys.path.insert(0, str(ROOT / "scripts"))
import own_checks  # noqa: E402


def tables(**changes):
    """The design file's tables with [gm_cell] fields changed."""
    with open(DESIGN, "rb") as handle:
        found = tomllib.load(handle)
    found["gm_cell"].update(changes)
    return found


def refused(field, found):
    with pytest.raises(ParamError) as caught:
        gm_cell_from(found["gm_cell"], found)
    assert caught.value.field == field, str(caught.value)
    return caught.value


def with_sizes(change):
    found = tables()
    change(found["transconductor"])
    return found


@pytest.fixture(scope="module")
def cell():
    return design.load()["gm_cell"]


# ---------------------------------------------------------------------------
# Parameter set
# ---------------------------------------------------------------------------

def test_design_set_accepted(cell):
    assert isinstance(cell, GmCell)
    assert cell.name == "hrm8_gm"
    assert cell.sizes == gm_block.load()


@pytest.mark.parametrize("name, value", [
    ("gap_nm", 600), ("gap_nm", 5000), ("ring_width_nm", 300),
    ("dummies", 0), ("dummies", 4), ("contact_pitch_nm", 340),
])
def test_limits_accepted(name, value):
    found = tables(**{name: value})
    assert getattr(gm_cell_from(found["gm_cell"], found), name) == value


@pytest.mark.parametrize("name, value", [
    ("name", "1gm"), ("name", 5),
    ("kit", "nokit"), ("kit", 3),
    ("sizes", "nokit"), ("sizes", 5), ("sizes", "transconductor x"),
    ("dummies", -1), ("dummies", 5), ("dummies", "1"), ("dummies", True),
    ("ring_width_nm", 295), ("ring_width_nm", 5005), ("ring_width_nm", 302),
    ("contact_pitch_nm", 335), ("contact_pitch_nm", 2005),
    ("gap_nm", 595), ("gap_nm", 5005), ("gap_nm", 1002), ("gap_nm", 1e3),
])
def test_field_refused(name, value):
    refused(f"GmCell.{name}", tables(**{name: value}))


@pytest.mark.parametrize("name", ["name", "kit", "sizes", "dummies",
                                  "ring_width_nm", "contact_pitch_nm",
                                  "gap_nm"])
def test_missing_field_refused(name):
    found = tables()
    del found["gm_cell"][name]
    error = refused(f"GmCell.{name}", found)
    assert "missing" in str(error)


def test_unknown_field_refused():
    refused("GmCell.colour", tables(colour="red"))


def test_table_not_a_table_refused():
    found = tables()
    found["gm_cell"] = "hrm8_gm"
    refused("GmCell", found)


@pytest.mark.parametrize("change, field", [
    (lambda t: t["feed"].update(w_nm=495), "GmCell.sizes"),
    (lambda t: t["feed"].update(w_nm=5005), "GmCell.sizes.feed.w_nm"),
    (lambda t: t["feed"].update(l_nm=60005), "GmCell.sizes.feed.l_nm"),
    (lambda t: t["feed"].update(l_nm=24002), "GmCell.sizes.feed.l_nm"),
    (lambda t: t.update(units=[5, 13, 5]), "GmCell.sizes"),
    (lambda t: t.update(units=[5, 7]), "GmCell.sizes"),
    (lambda t: t.update(well="source"), "GmCell.sizes"),
    (lambda t: t["pmos"].update(fingers="4"), "GmCell.sizes"),
    (lambda t: t.pop("mirror"), "GmCell.sizes"),
])
def test_sizes_refused(change, field):
    refused(field, with_sizes(change))


def test_sizes_at_limits_accepted():
    found = with_sizes(lambda t: (t["feed"].update(l_nm=60000),
                                  t.update(units=[5, 8, 5])))
    assert gm_cell_from(found["gm_cell"], found).sizes.feed.l_nm == 60000


def test_area_over_limit_refused():
    found = with_sizes(lambda t: t["source"].update(l_nm=10000))
    error = refused("GmCell.sizes, dummies, ring_width_nm, gap_nm", found)
    assert "40,000 um2" in str(error)


def test_garbled_design_file_refused(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text(DESIGN.read_text() + "\n[gm_cell\n")
    with pytest.raises(ParamError) as caught:
        design.load(path)
    assert "not TOML" in str(caught.value)


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

def test_arrays_take_the_block_sizes(cell):
    sets = gm_plan.arrays(cell)
    t = cell.sizes
    assert (sets["n"].unit_w_nm * sets["n"].fingers, sets["n"].unit_l_nm) \
        == (t.nmos.w_nm, t.nmos.l_nm)
    assert (sets["p"].unit_w_nm * sets["p"].fingers, sets["p"].unit_l_nm) \
        == (t.pmos.w_nm, t.pmos.l_nm)
    assert [g[1] for g in sets["n"].groups] == [5, 5, 7, 7, 5, 5, 7]
    assert [g[2] for g in sets["p"].groups] == \
        ["SP1", "SP1", "SP2", "SP2", "SP3", "SP3", "SPR"]
    assert [g[1] for g in sets["source"].groups] == [10, 14, 10, 7, 1]
    assert [g[1] for g in sets["mirror"].groups] == [2, 2]


def test_every_block_reaches_its_nets(cell):
    layout_plan = gm_plan.plan(cell)
    for net in gm_plan.TRACK_ORDER:
        roles = {role for name, _, _, _, role in layout_plan.stubs
                 if name == net}
        assert roles, net
    rf = {role for name, _, _, _, role in layout_plan.stubs
          if name in ("RFP", "RFN")}
    assert rf == {"n", "p", "feed"}


def test_p_and_n_sides_wired_alike(cell):
    layout_plan = gm_plan.plan(cell)
    for first, second in (("RFP", "RFN"), ("T1P", "T1N"), ("T2P", "T2N"),
                          ("T3P", "T3N")):
        count = [sum(1 for name, *_ in layout_plan.stubs if name == net)
                 for net in (first, second)]
        assert count[0] == count[1]
        assert layout_plan.tracks[first][1] == layout_plan.tracks[second][1]


def test_close_stubs_refused():
    stubs = [("A", 0, 0, 1000, "n"), ("B", 400, 500, 1500, "p")]
    with pytest.raises(gm_plan.PlanError):
        gm_plan._check_stubs(stubs)
    gm_plan._check_stubs([("A", 0, 0, 1000, "n"), ("B", 410, 0, 1000, "p")])
    gm_plan._check_stubs([("A", 0, 0, 400, "n"), ("B", 100, 500, 900, "p")])


# ---------------------------------------------------------------------------
# Drawn cell
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("gm_gds")
    result = klayout("scripts/draw.py", "-rd", f"out={out}")
    assert result.returncode == 0, result.stderr
    return out / "hrm8_gm.gds"


def test_drawn_outline_is_planned(drawn, cell):
    report = klayout(str(CASES / "read_outline.py"), "-rd", f"gds={drawn}",
                     "-rd", f"cell={cell.name}")
    assert report.returncode == 0, report.stderr
    outline = json.loads(report.stdout.splitlines()[-1])
    assert tuple(outline) == gm_plan.plan(cell).outline
    width, height = gm_plan.outline_nm(cell)
    assert (outline[2] - outline[0], outline[3] - outline[1]) == \
        (width, height)


def test_every_port_pinned_on_metal_at_the_edge(drawn, cell):
    layout, top = checks.read_cell(drawn, cell.name)
    box = top.bbox()
    labels = {}
    for name, (number, _) in kit.METALS.items():
        index = layout.layer(number, kit.TEXT_DATATYPE)
        for shape in top.shapes(index).each():
            labels[shape.text.string] = (name, shape.text.x)
    assert sorted(labels) == sorted(gm_block.PINS)
    for net, (metal, x) in labels.items():
        assert metal == "Metal4", net
        edge = min(abs(x - box.left), abs(x - box.right))
        assert edge == gm_plan.PIN_L // 2, net


def test_own_checks_pass(drawn, cell):
    assert own_checks.judge(cell, drawn, False, {"ring", "ratio"}) == \
        {"ring": [], "ratio": []}


@pytest.mark.parametrize("units, message", [
    ([5, 5, 5], "7 units drawn, 5 expected"),
    ([7, 7, 7], "5 units drawn, 7 expected"),
])
def test_unit_counts_judged_from_the_layout(drawn, cell, units, message):
    layout, top = checks.read_cell(drawn, cell.name)
    probes = {net: (4, x, y)
              for net, (x, y) in gm_plan.plan(cell).probes().items()}
    found = with_sizes(lambda t: t.update(units=units))
    other = gm_cell_from(found["gm_cell"], found)
    arrays, key, dummies = gm_plan.expected_groups(other)["ptap"]
    groups = checks.device_groups(layout, top, "ptap", probes)
    problems = checks.block_problems(groups, arrays, key, dummies)
    assert any(message in problem for problem in problems), problems


def test_probe_off_any_wire_fails(drawn, cell):
    layout, top = checks.read_cell(drawn, cell.name)
    with pytest.raises(checks.CheckError, match="no wire of PB"):
        checks.device_groups(layout, top, "ptap", {"PB": (4, -5000, -5000)})


def test_probe_on_another_net_fails(drawn, cell):
    layout, top = checks.read_cell(drawn, cell.name)
    x, y = gm_plan.plan(cell).probes()["RFN"]
    with pytest.raises(checks.CheckError, match="is on net RFN"):
        checks.device_groups(layout, top, "ptap", {"RFP": (4, x, y)})


def test_feed_ring_gap_found(drawn, cell):
    layout = db.Layout()
    layout.read(str(drawn))
    sub = layout.cell(f"{cell.name}_feed")
    assert checks.guard_ring_problems(layout, sub, "ptap", kit.POLYRES) == []
    box = sub.bbox()
    cut = db.Box(box.left, box.center().y, box.right, box.center().y + 400)
    index = layout.layer(*kit.ACTIV)
    shapes = db.Region(sub.shapes(index)) - db.Region(cut)
    sub.shapes(index).clear()
    sub.shapes(index).insert(shapes)
    problems = checks.guard_ring_problems(layout, sub, "ptap", kit.POLYRES)
    assert problems and "p-tap ring is open" in problems[0]


def test_feed_ring_without_resistor_fails(drawn, cell):
    layout, _ = checks.read_cell(drawn, cell.name)
    sub = layout.cell(f"{cell.name}_n")
    problems = checks.guard_ring_problems(layout, sub, "ptap", kit.POLYRES)
    assert problems and "no 128/0" in problems[0]


# ---------------------------------------------------------------------------
# Block problems
# ---------------------------------------------------------------------------

def _groups(table):
    return checks.groups_from({key: [(100, 100, x, 0) for x in places]
                               for key, places in table.items()})


ARRAY = ("a", {("RFP", ("T1P", "VSS")): 2, ("RFN", ("T1N", "VSS")): 2},
         (100, 100), 1)
DUMMY = ("VSS", ("VSS", "VSS"))


@pytest.mark.parametrize("dummies, clean", [(2, True), (1, False),
                                            (3, False)])
def test_dummy_total_judged(dummies, clean):
    groups = _groups({("RFP", ("T1P", "VSS")): [-10, 10],
                      ("RFN", ("T1N", "VSS")): [-20, 20],
                      DUMMY: [-30, 30]})
    problems = checks.block_problems(groups, [ARRAY], DUMMY, dummies)
    assert (problems == []) == clean, problems


def test_group_no_array_holds_found():
    groups = _groups({("RFP", ("T1P", "VSS")): [-10, 10],
                      ("RFN", ("T1N", "VSS")): [-20, 20],
                      ("REP", ("REP", "VSS")): [0],
                      DUMMY: [-30, 30]})
    problems = checks.block_problems(groups, [ARRAY], DUMMY, 2)
    assert problems == ["gate REP, REP/VSS: 1 fingers drawn that no array "
                        "holds"]


# RFN's centroid at half of the far unit's offset past -20, the array's
# halfway between, so each group lies a quarter of the offset from it
@pytest.mark.parametrize("far, clean", [(40, True), (44, False),
                                        (-44, False)])
def test_block_centroid_off_found(far, clean):
    near = -20 if far > 0 else 20
    groups = _groups({("RFP", ("T1P", "VSS")): [-10, 10],
                      ("RFN", ("T1N", "VSS")): [near, far],
                      DUMMY: [-30, 30]})
    problems = checks.block_problems(groups, [ARRAY], DUMMY, 2)
    assert (problems == []) == clean, problems
    if not clean:
        assert "centroid" in problems[0]


# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

def test_schematic_lists_the_block_netlist(tmp_path, cell):
    path = tmp_path / "block.spice"
    path.write_text(gm_block.netlist(cell.sizes))
    block = read_subckt(path, "hrm8_gm")
    schematic = read_subckt(SPICE, "hrm8_gm")
    assert list(schematic.ports) == list(block.ports) == list(gm_block.PINS)
    assert sorted(schematic.devices, key=lambda d: d.name) == \
        sorted(block.devices, key=lambda d: d.name)
    assert sorted(schematic.devices, key=lambda d: d.name) == \
        sorted(gm_cell_devices(cell), key=lambda d: d.name)
    assert len(schematic.devices) == 130
    text = SPICE.read_text()
    assert not any(f" m={k}" in text for k in range(2, 10))


@pytest.mark.parametrize("line, message", [
    ("Xrfp REP RFP VSS rppd w=0.5u", "no l="),
    ("Xrfp REP RFP VSS rppd w=0.5u l=24u m=2", "m=2 is not 1"),
    ("Xrfp REP RFP VSS rppd w=0.5u l=24u b=1", "b=1 is not 0"),
    ("Xrfp REP RFP VSS rppd w=abc l=24u", "not a SPICE number"),
    ("Xrfp REP RFP VSS rppd w=0.5u l=24u colour=red", "unexpected"),
])
def test_garbled_resistor_refused(tmp_path, line, message):
    path = tmp_path / "garbled.spice"
    path.write_text(f".subckt hrm8_gm A B\n{line}\n.ends\n")
    with pytest.raises(NetlistError, match=message):
        read_subckt(path, "hrm8_gm")
