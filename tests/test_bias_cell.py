# ---------------------------------------------------------------------------
# test_bias_cell.py  bias cell parameters, layout, checks and views
# ---------------------------------------------------------------------------
import json
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from llaweave import bias_plan, cb_block, checks, design, gm_plan, kit
from llaweave.netlist import bias_cell_devices
from llaweave.params import BiasCell, ParamError, bias_cell_from
from llaweave.xschem import NetlistError, read_subckt

from test_layout import klayout

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases" / "gm"
DESIGN = ROOT / "design" / "hrm8.toml"
SPICE  = ROOT / "spice" / "hrm8_bias.spice"

sys.path.insert(0, str(ROOT / "scripts"))
import own_checks  # noqa: E402


def tables(**changes):
    """The design file's tables with [bias_cell] fields changed."""
    with open(DESIGN, "rb") as handle:
        found = tomllib.load(handle)
    found["bias_cell"].update(changes)
    return found


def refused(field, found):
    with pytest.raises(ParamError) as caught:
        bias_cell_from(found["bias_cell"], found)
    assert caught.value.field == field, str(caught.value)
    return caught.value


def with_sizes(change):
    found = tables()
    change(found["buffer"])
    return found


@pytest.fixture(scope="module")
def cell():
    return design.load()["bias_cell"]


# ---------------------------------------------------------------------------
# Parameter set
# ---------------------------------------------------------------------------

def test_design_set_accepted(cell):
    assert isinstance(cell, BiasCell)
    assert cell.name == "hrm8_bias"
    assert cell.sizes == cb_block.load()


@pytest.mark.parametrize("name, value", [
    ("gap_nm", 600), ("gap_nm", 5000), ("ring_width_nm", 300),
    ("dummies", 0), ("dummies", 4), ("contact_pitch_nm", 340),
])
def test_limits_accepted(name, value):
    found = tables(**{name: value})
    assert getattr(bias_cell_from(found["bias_cell"], found), name) == value


@pytest.mark.parametrize("name, value", [
    ("name", "1bias"), ("name", 5), ("name", "hrm8_cb"),
    ("kit", "nokit"), ("kit", 3),
    ("sizes", "nokit"), ("sizes", 5), ("sizes", "buffer x"),
    ("sizes", "transconductor"),
    ("dummies", -1), ("dummies", 5), ("dummies", "1"), ("dummies", True),
    ("ring_width_nm", 295), ("ring_width_nm", 5005), ("ring_width_nm", 302),
    ("contact_pitch_nm", 335), ("contact_pitch_nm", 2005),
    ("gap_nm", 595), ("gap_nm", 5005), ("gap_nm", 1002), ("gap_nm", 1e3),
])
def test_field_refused(name, value):
    refused(f"BiasCell.{name}", tables(**{name: value}))


@pytest.mark.parametrize("name", ["name", "kit", "sizes", "dummies",
                                  "ring_width_nm", "contact_pitch_nm",
                                  "gap_nm"])
def test_missing_field_refused(name):
    found = tables()
    del found["bias_cell"][name]
    error = refused(f"BiasCell.{name}", found)
    assert "missing" in str(error)


def test_unknown_field_refused():
    refused("BiasCell.colour", tables(colour="red"))


def test_table_not_a_table_refused():
    found = tables()
    found["bias_cell"] = "hrm8_bias"
    refused("BiasCell", found)


# sink_units 26 with sink_ua 260 keeps the mirror exact but passes the
# unit array's 25 units a group
@pytest.mark.parametrize("change", [
    lambda t: t.update(sink_units=26, sink_ua=260, device={
        "w_nm": 130000, "l_nm": 500, "fingers": 26}),
    lambda t: t.update(buffers=12, sink_units=24, sink_ua=240, device={
        "w_nm": 120000, "l_nm": 500, "fingers": 24}),
    lambda t: t["sink"].update(w_nm=4500),
    # a ninth drain track does not fit over the 5 um unit
    lambda t: t.update(buffers=9),
    lambda t: t["sink"].update(fingers="1"),
    lambda t: t.pop("pmos"),
    lambda t: t.update(sink_ua=240),
])
def test_sizes_refused(change):
    refused("BiasCell.sizes", with_sizes(change))


def test_fewer_buffers_accepted():
    found = with_sizes(lambda t: t.update(buffers=7))
    assert bias_cell_from(found["bias_cell"], found).sizes.buffers == 7


# each array stays under the limit; the cell of 261.2 x 155.8 um does not
def test_area_over_limit_refused():
    found = with_sizes(lambda t: t["pmos"].update(l_nm=10000, w_nm=20000))
    found["buffer"]["sink"].update(l_nm=10000)
    found["buffer"]["decoupling"].update(w_nm=70000, l_nm=70000)
    error = refused("BiasCell.sizes, dummies, ring_width_nm, gap_nm", found)
    assert "40,000 um2" in str(error)


def test_garbled_design_file_refused(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text(DESIGN.read_text() + "\n[bias_cell\n")
    with pytest.raises(ParamError) as caught:
        design.load(path)
    assert "not TOML" in str(caught.value)


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

def test_arrays_take_the_buffer_sizes(cell):
    sets = bias_plan.arrays(cell)
    b = cell.sizes
    n = sets["n"]
    assert (n.unit_w_nm, n.unit_l_nm, n.fingers) == (5000, 800, 1)
    assert [g[1] for g in n.groups] == [2] + [25] * 8 + [2, 2]
    assert sum(g[1] for g in n.groups) == 206
    for role in ("rep", "cas"):
        q = sets[role]
        assert (q.unit_w_nm * q.fingers, q.unit_l_nm, q.fingers) == \
            (b.replica.w_nm, b.replica.l_nm, b.replica.fingers)
    p = sets["p"]
    assert (p.unit_w_nm, p.unit_l_nm) == (8000, 2000)
    assert [g[1] for g in p.groups] == [2, 2, 2]


def test_every_track_reached(cell):
    layout_plan = bias_plan.plan(cell)
    for net in bias_plan.track_order(cell.sizes.buffers):
        roles = {role for name, _, _, _, role in layout_plan.stubs
                 if name == net}
        assert roles, net
    # the reference's gate and drain, and the replica sink's, join in the
    # channel
    assert {role for name, *_, role in layout_plan.stubs
            if name == "NR"} == {"n", "rep"}


def test_every_sink_on_the_array_centroid(cell):
    from llaweave import unit_plan
    p = bias_plan.arrays(cell)["n"]
    rows, columns, slots = unit_plan.grid(p)
    for k in range(len(p.groups)):
        places = [(r, c) for (r, c), g in slots.items() if g == k]
        assert sum(2 * c - (columns - 1) for _, c in places) == 0
        assert sum(2 * r - (rows - 1) for r, _ in places) == 0


# ---------------------------------------------------------------------------
# Drawn cell
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("bias_gds")
    result = klayout("scripts/draw.py", "-rd", f"out={out}")
    assert result.returncode == 0, result.stderr
    return out / "hrm8_bias.gds"


def test_drawn_outline_is_planned(drawn, cell):
    report = klayout(str(CASES / "read_outline.py"), "-rd", f"gds={drawn}",
                     "-rd", f"cell={cell.name}")
    assert report.returncode == 0, report.stderr
    outline = json.loads(report.stdout.splitlines()[-1])
    assert tuple(outline) == bias_plan.plan(cell).outline
    width, height = bias_plan.outline_nm(cell)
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
    assert sorted(labels) == sorted(cell.sizes.bias_pins)
    for net, (metal, x) in labels.items():
        assert metal == "Metal4", net
        edge = min(abs(x - box.left), abs(x - box.right))
        assert edge == gm_plan.PIN_L // 2, net


def test_own_checks_pass(drawn, cell):
    assert own_checks.judge(cell, drawn, False, {"ring", "ratio"}) == \
        {"ring": [], "ratio": []}


def test_unit_counts_judged_from_the_layout(drawn, cell):
    layout, top = checks.read_cell(drawn, cell.name)
    probes = {net: (4, x, y)
              for net, (x, y) in bias_plan.plan(cell).probes().items()}
    groups = checks.device_groups(layout, top, "ptap", probes)
    assert groups[("IBIAS", ("SNK3", "VSS"))].fingers == 25
    assert groups[("IBIAS", ("IBIAS", "VSS"))].fingers == 2
    assert groups[("VCG", ("NR", "VCG"))].fingers == 2
    assert groups[("VCG", ("PD", "XG"))].fingers == 2

    # a set of 24 sink units is judged against the same drawing
    found = with_sizes(lambda t: t.update(sink_units=24, sink_ua=240,
                                          units=4,
                                          device={"w_nm": 120000,
                                                  "l_nm": 500,
                                                  "fingers": 24}))
    other = bias_cell_from(found["bias_cell"], found)
    arrays, key, dummies = bias_plan.expected_groups(other)["ptap"]
    problems = checks.block_problems(groups, arrays, key, dummies)
    assert any("25 units drawn, 24 expected" in problem
               for problem in problems), problems


def test_sink_ratio_read_from_the_layout(drawn, cell):
    layout, top = checks.read_cell(drawn, cell.name)
    probes = {net: (4, x, y)
              for net, (x, y) in bias_plan.plan(cell).probes().items()}
    groups = checks.device_groups(layout, top, "ptap", probes)
    reference = ("IBIAS", ("IBIAS", "VSS"))
    sinks = [("IBIAS", (f"SNK{j}", "VSS")) for j in range(8)]
    assert checks.mirror_ratio_problems(groups, reference, sinks, 12.5) == []
    problems = checks.mirror_ratio_problems(groups, reference, sinks, 12.0)
    assert len(problems) == 8 and "12.5000 times" in problems[0]


def test_cap_ring_holds_the_mim(drawn, cell):
    layout = db.Layout()
    layout.read(str(drawn))
    sub = layout.cell(f"{cell.name}_cap")
    assert checks.guard_ring_problems(layout, sub, "ptap", kit.MIM) == []
    box = sub.bbox()
    cut = db.Box(box.left, box.center().y, box.right, box.center().y + 400)
    index = layout.layer(*kit.ACTIV)
    shapes = db.Region(sub.shapes(index)) - db.Region(cut)
    sub.shapes(index).clear()
    sub.shapes(index).insert(shapes)
    problems = checks.guard_ring_problems(layout, sub, "ptap", kit.MIM)
    assert problems and "p-tap ring is open" in problems[0]


def test_pmos_ring_without_mim_fails(drawn, cell):
    layout, _ = checks.read_cell(drawn, cell.name)
    sub = layout.cell(f"{cell.name}_p")
    problems = checks.guard_ring_problems(layout, sub, "ntap", kit.MIM)
    assert problems and "no 36/0" in problems[0]


# ---------------------------------------------------------------------------
# Mirror ratio
# ---------------------------------------------------------------------------

def _groups(table):
    return checks.groups_from({key: [(100, 100, x, 0) for x in places]
                               for key, places in table.items()})


REFERENCE = ("IB", ("IB", "VSS"))
SINK_A    = ("IB", ("A", "VSS"))
SINK_B    = ("IB", ("B", "VSS"))


@pytest.mark.parametrize("a, b, clean", [
    (4, 4, True), (5, 4, False), (4, 5, False), (3, 4, False),
])
def test_mirror_ratio_judged(a, b, clean):
    groups = _groups({REFERENCE: [0, 0], SINK_A: [0] * (2 * a),
                      SINK_B: [0] * (2 * b)})
    problems = checks.mirror_ratio_problems(groups, REFERENCE,
                                            [SINK_A, SINK_B], 4)
    assert (problems == []) == clean, problems


def test_mirror_ratio_missing_reference_fails():
    groups = _groups({SINK_A: [0, 0]})
    assert checks.mirror_ratio_problems(groups, REFERENCE, [SINK_A], 1) == \
        ["gate IB, IB/VSS: reference not drawn"]


def test_mirror_ratio_missing_output_fails():
    groups = _groups({REFERENCE: [0]})
    problems = checks.mirror_ratio_problems(groups, REFERENCE, [SINK_A], 1)
    assert problems == ["gate IB, A/VSS: output not drawn"]


# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

def test_schematic_lists_the_bias_netlist(tmp_path, cell):
    path = tmp_path / "bias.spice"
    path.write_text(cb_block.bias_netlist(cell.sizes))
    block = read_subckt(path, "hrm8_bias")
    schematic = read_subckt(SPICE, "hrm8_bias")
    assert list(schematic.ports) == list(block.ports) == \
        list(cell.sizes.bias_pins)
    assert sorted(schematic.devices, key=lambda d: d.name) == \
        sorted(block.devices, key=lambda d: d.name)
    assert sorted(schematic.devices, key=lambda d: d.name) == \
        sorted(bias_cell_devices(cell), key=lambda d: d.name)
    assert len(schematic.devices) == 206 + 2 + 6 + 1
    text = SPICE.read_text()
    assert not any(f" m={k}" in text for k in range(2, 10))


@pytest.mark.parametrize("line, message", [
    ("Xcvcg VCG VSS cap_cmim w=26u", "no l="),
    ("Xcvcg VCG VSS cap_cmim w=26u l=26u m=2", "m=2 is not 1"),
    ("Xcvcg VCG VSS cap_cmim w=abc l=26u", "not a SPICE number"),
    ("Xcvcg VCG VSS cap_cmim w=26u l=26u colour=red", "unexpected"),
    ("Xcvcg VCG cap_cmim", "unread line"),
])
def test_garbled_capacitor_refused(tmp_path, line, message):
    path = tmp_path / "garbled.spice"
    path.write_text(f".subckt hrm8_bias A B\n{line}\n.ends\n")
    with pytest.raises(NetlistError, match=message):
        read_subckt(path, "hrm8_bias")
