# ---------------------------------------------------------------------------
# test_cb_cell.py  buffer cell parameters, layout, checks and views
# ---------------------------------------------------------------------------
import json
import sys
import tomllib
from pathlib import Path

import pytest

from llaweave import cb_block, cb_op, cb_plan, checks, design, kit
from llaweave.netlist import cb_cell_devices
from llaweave.params import CbCell, ParamError, cb_cell_from
from llaweave.xschem import read_subckt

from test_layout import klayout

ROOT    = Path(__file__).resolve().parent.parent
OUTLINE = ROOT / "tests" / "cases" / "gm" / "read_outline.py"
DESIGN  = ROOT / "design" / "hrm8.toml"
SPICE   = ROOT / "spice" / "hrm8_cb.spice"

sys.path.insert(0, str(ROOT / "scripts"))
import own_checks  # noqa: E402


def tables(**changes):
    """The design file's tables with [cb_cell] fields changed."""
    with open(DESIGN, "rb") as handle:
        found = tomllib.load(handle)
    found["cb_cell"].update(changes)
    return found


def refused(field, found):
    with pytest.raises(ParamError) as caught:
        cb_cell_from(found["cb_cell"], found)
    assert caught.value.field == field, str(caught.value)
    return caught.value


def with_sizes(change):
    found = tables()
    change(found["buffer"])
    return found


@pytest.fixture(scope="module")
def cell():
    return design.load()["cb_cell"]


# ---------------------------------------------------------------------------
# Parameter set
# ---------------------------------------------------------------------------

def test_design_set_accepted(cell):
    assert isinstance(cell, CbCell)
    assert cell.name == "hrm8_cb"
    assert cell.sizes == cb_block.load()


@pytest.mark.parametrize("name, value", [
    ("gap_nm", 600), ("gap_nm", 5000), ("ring_width_nm", 300),
    ("dummies", 0), ("dummies", 4), ("contact_pitch_nm", 340),
])
def test_limits_accepted(name, value):
    found = tables(**{name: value})
    assert getattr(cb_cell_from(found["cb_cell"], found), name) == value


@pytest.mark.parametrize("name, value", [
    ("kit", "nokit"), ("kit", 3),
    ("sizes", "nokit"), ("sizes", 5), ("sizes", "buffer x"),
    ("dummies", -1), ("dummies", 5), ("dummies", "1"), ("dummies", True),
    ("ring_width_nm", 295), ("ring_width_nm", 5005), ("ring_width_nm", 302),
    ("contact_pitch_nm", 335), ("contact_pitch_nm", 2005),
    ("gap_nm", 595), ("gap_nm", 5005), ("gap_nm", 1002), ("gap_nm", 1e3),
])
def test_field_refused(name, value):
    refused(f"CbCell.{name}", tables(**{name: value}))


@pytest.mark.parametrize("name", ["kit", "sizes", "dummies", "ring_width_nm",
                                  "contact_pitch_nm", "gap_nm"])
def test_missing_field_refused(name):
    found = tables()
    del found["cb_cell"][name]
    error = refused(f"CbCell.{name}", found)
    assert "missing" in str(error)


def test_name_comes_from_the_sizes_alone():
    refused("CbCell.name", tables(name="hrm8_cb"))


def test_unknown_field_refused():
    refused("CbCell.colour", tables(colour="red"))


def test_table_not_a_table_refused():
    found = tables()
    found["cb_cell"] = "hrm8_cb"
    refused("CbCell", found)


@pytest.mark.parametrize("change, message", [
    (lambda t: t.update(units=3), "do not share the 25 fingers"),
    (lambda t: t.update(units=0), "units: 0 is under 1"),
    (lambda t: t.update(units="5"), "no integer"),
    (lambda t: t.pop("units"), "units: missing"),
    # 25 fingers a unit, over the pair's 8
    (lambda t: t.update(units=1), "CgPair.fingers"),
    # 25 units of one finger, over the pair's 16
    (lambda t: t.update(units=25), "CgPair.units"),
    # 1 um fingers cannot hold the pair's four tracks
    (lambda t: t["device"].update(w_nm=25000), "CgPair.unit_w_nm"),
    (lambda t: t["device"].update(fingers="25"), "no integer"),
])
def test_sizes_refused(change, message):
    error = refused("CbCell.sizes", with_sizes(change))
    assert message in str(error)


def test_cell_name_refused():
    refused("CbCell.sizes.name", with_sizes(lambda t: t.update(name="1cb")))


def test_odd_buffer_count_refused():
    # 7 buffers at 20 uA over 2 reference units and 25 sink units each
    refused("CbCell.sizes.buffers", with_sizes(lambda t: t.update(buffers=7)))


def test_area_over_limit_refused():
    found = with_sizes(lambda t: t["device"].update(l_nm=10000))
    found["cb_cell"].update(dummies=4, ring_width_nm=5000)
    error = refused("CbCell.sizes, dummies, ring_width_nm, gap_nm", found)
    assert "40,000 um2" in str(error)


def test_garbled_design_file_refused(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text(DESIGN.read_text() + "\n[cb_cell\n")
    with pytest.raises(ParamError) as caught:
        design.load(path)
    assert "not TOML" in str(caught.value)


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

def test_pairs_are_the_baseband_outputs(cell):
    assert cb_plan.buffer_pairs(cell) == [(0, 4), (7, 3), (6, 2), (5, 1)]


def test_pairs_take_the_buffer_sizes(cell):
    device = cell.sizes.device
    for p in cb_plan.pairs(cell):
        assert p.unit_w_nm * p.fingers * p.units == device.w_nm
        assert p.fingers * p.units == device.fingers
        assert p.unit_l_nm == device.l_nm
        assert (p.units, p.fingers, p.unit_w_nm) == (5, 5, 5000)


def test_every_port_has_one_trunk_and_vcg_four(cell):
    layout_plan = cb_plan.plan(cell)
    top = layout_plan.outline[3]
    nets = [net for net, _, _, _ in layout_plan.stubs]
    for port in cb_plan.ports(cell):
        if port in ("VCG", "VSS"):
            continue
        assert nets.count(port) == 1, port
    assert nets.count("VCG") == 4
    for net, _, _, end in layout_plan.stubs:
        if net != "VCG":
            assert end == top, net
        else:
            assert end < top


# ---------------------------------------------------------------------------
# Drawn cell
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("cb_gds")
    result = klayout("scripts/draw.py", "-rd", f"out={out}")
    assert result.returncode == 0, result.stderr
    return out / "hrm8_cb.gds"


def test_drawn_outline_is_planned(drawn, cell):
    report = klayout(str(OUTLINE), "-rd", f"gds={drawn}", "-rd",
                     f"cell={cell.name}")
    assert report.returncode == 0, report.stderr
    outline = json.loads(report.stdout.splitlines()[-1])
    assert tuple(outline) == cb_plan.plan(cell).outline
    width, height = cb_plan.outline_nm(cell)
    assert (outline[2] - outline[0], outline[3] - outline[1]) == \
        (width, height)


def test_every_port_pinned_on_metal_at_the_edge(drawn, cell):
    layout, top = checks.read_cell(drawn, cell.name)
    box = top.bbox()
    labels = {}
    for name, (number, _) in kit.METALS.items():
        index = layout.layer(number, kit.TEXT_DATATYPE)
        for shape in top.shapes(index).each():
            labels[shape.text.string] = (name, shape.text.x, shape.text.y)
    assert sorted(labels) == sorted(cb_plan.ports(cell))
    for net, (metal, x, y) in labels.items():
        if net == "VCG":
            assert (metal, x - box.left) == ("Metal4", cb_plan.PIN_L // 2)
        elif net == "VSS":
            assert metal == "Metal1"
            assert y - box.bottom < cell.ring_width_nm + 100
        else:
            assert (metal, box.top - y) == ("Metal3", cb_plan.PIN_L // 2), \
                net


def test_own_checks_pass(drawn, cell):
    assert own_checks.judge(cell, drawn, False, {"ring", "ratio"}) == \
        {"ring": [], "ratio": []}


def test_wrong_pairing_found(drawn, cell, monkeypatch):
    layout, top = checks.read_cell(drawn, cell.name)
    probes = {net: (4, x, y)
              for net, (x, y) in cb_plan.plan(cell).probes().items()}
    groups = checks.device_groups(layout, top, "ptap", probes)
    monkeypatch.setattr(cb_plan, "buffer_pairs",
                        lambda c: [(0, 1), (2, 3), (4, 5), (6, 7)])
    arrays, key, dummies = cb_plan.expected_groups(cell)
    problems = checks.block_problems(groups, arrays, key, dummies)
    assert any("centroid" in problem for problem in problems), problems


@pytest.mark.parametrize("fingers, units, sink_ua, message", [
    (20, 5, 200, "6.25 units drawn, 5 expected"),
    (30, 5, 300, "4.16667 units drawn, 5 expected"),
])
def test_unit_counts_judged_from_the_layout(drawn, cell, fingers, units,
                                            sink_ua, message):
    layout, top = checks.read_cell(drawn, cell.name)
    probes = {net: (4, x, y)
              for net, (x, y) in cb_plan.plan(cell).probes().items()}
    found = with_sizes(lambda t: (
        t["device"].update(w_nm=5000 * fingers, fingers=fingers),
        t.update(units=units, sink_units=fingers, sink_ua=sink_ua)))
    other = cb_cell_from(found["cb_cell"], found)
    arrays, key, dummies = cb_plan.expected_groups(other)
    groups = checks.device_groups(layout, top, "ptap", probes)
    problems = checks.block_problems(groups, arrays, key, dummies)
    assert any(message in problem for problem in problems), problems


def test_probe_off_the_track_fails(drawn, cell):
    layout, top = checks.read_cell(drawn, cell.name)
    with pytest.raises(checks.CheckError, match="no wire of VCG"):
        checks.device_groups(layout, top, "ptap", {"VCG": (4, -5000, -5000)})


# ---------------------------------------------------------------------------
# Views and bench netlist
# ---------------------------------------------------------------------------

def test_schematic_lists_the_bench_netlist(tmp_path, cell):
    path = tmp_path / "block.spice"
    path.write_text(cb_block.cb_netlist(cell.sizes))
    block = read_subckt(path, "hrm8_cb")
    schematic = read_subckt(SPICE, "hrm8_cb")
    assert list(schematic.ports) == list(block.ports) == cb_plan.ports(cell)
    assert sorted(schematic.devices, key=lambda d: d.name) == \
        sorted(block.devices, key=lambda d: d.name)
    assert sorted(schematic.devices, key=lambda d: d.name) == \
        sorted(cb_cell_devices(cell), key=lambda d: d.name)
    assert len(schematic.devices) == 40
    text = SPICE.read_text()
    assert not any(f" m={k}" in text for k in range(2, 10))


def _unit(name, ids, vds, vdss):
    return cb_op.DevicePoint(name, "buffer", "CB0", ids, vds, vdss,
                             gm=ids * 20, gmb=ids * 4, gds=ids / 10)


@pytest.mark.parametrize("order", [1, -1])
def test_buffer_units_combine(order):
    units = [_unit("a", 40e-6, 0.60, 0.10), _unit("b", 60e-6, 0.58, 0.12)]
    whole = cb_op.combined("CB0", units[::order])
    assert whole.ids == pytest.approx(100e-6)
    assert whole.gm == pytest.approx(2e-3)
    assert whole.gds == pytest.approx(1e-5)
    assert (whole.vds, whole.vdss) == (0.58, 0.12)
