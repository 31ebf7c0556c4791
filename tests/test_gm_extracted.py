# ---------------------------------------------------------------------------
# test_gm_extracted.py  finger roles and checks on an extraction
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import gm_op as bench  # noqa: E402
from llaweave import gm_block, gm_extracted, gm_op  # noqa: E402

CASE_FILE = ROOT / "tests" / "cases" / "gm" / "extracted_small.spice"
TABLE = {
    "units": [1, 1, 1], "replica_units": 1, "ibias_ua": 20,
    "mirror_units": 1,
    "nmos":   {"w_nm": 8000, "l_nm": 600, "fingers": 2},
    "pmos":   {"w_nm": 20000, "l_nm": 500, "fingers": 2},
    "source": {"w_nm": 28000, "l_nm": 1400, "fingers": 1},
    "mirror": {"w_nm": 4000, "l_nm": 8000, "fingers": 1},
    "feed":   {"w_nm": 500, "l_nm": 24000},
}
PARAMS = gm_block.from_table(TABLE)

NODES = {"RFP": 0.34, "RFN": 0.34, "IBIAS": 0.5, "PB": 0.75,
         "SP1": 0.84, "SP2": 0.84, "SP3": 0.84, "SPR": 0.84, "REP": 0.34}
DEVICE = {
    "unit_n":   {"ids": 10e-6, "vds": 0.34, "vdss": 0.14},
    "unit_p":   {"ids": 10e-6, "vds": 0.50, "vdss": 0.15},
    "source":   {"ids": 20e-6, "vds": 0.36, "vdss": 0.15},
    "diode_p":  {"ids": 20e-6, "vds": 0.45, "vdss": 0.15},
    "mirror_n": {"ids": 20e-6, "vds": 0.50, "vdss": 0.10},
}


def _read(text=None, tmp_path=None):
    if text is None:
        return gm_extracted.read(CASE_FILE, PARAMS)
    path = tmp_path / "hrm8_gm.spice"
    path.write_text(text)
    return gm_extracted.read(path, PARAMS)


def _edited(old, new):
    text = CASE_FILE.read_text()
    assert old in text
    return text.replace(old, new)


def _line_of(word):
    lines = CASE_FILE.read_text().splitlines()
    return next(n for n, line in enumerate(lines, 1)
                if line.startswith(word + " "))


# ---------------------------------------------------------------------------
# Roles
# ---------------------------------------------------------------------------

def test_roles_of_every_finger():
    extraction = _read()
    roles = {finger.name: (finger.role, finger.side)
             for finger in extraction.fingers}
    assert roles["X1"] == ("unit_n", "T1P")
    assert roles["X14"] == ("unit_n", "REP")
    assert roles["X17"] == ("unit_p", "T1P")
    assert roles["X29"] == ("unit_p", "REP")
    assert roles["X31"] == ("source", "SP1")
    assert roles["X36"] == ("source", "SPR")
    assert roles["X37"] == ("diode_p", "PB")
    assert roles["X38"] == ("mirror_n", "PB")
    assert roles["X39"] == ("mirror_n", "IBIAS")
    assert len(extraction.fingers) == 38
    assert [d.name for d in extraction.dummies] == ["X0", "X15"]
    assert sorted(extraction.feeds) == ["RFN", "RFP"]


@pytest.mark.parametrize("name, drain, source", [
    ("X2", "T1P", "VSS"), ("X17", "T1P", "SP1"), ("X31", "SP1", "VDD")])
def test_source_first_finger_is_turned(name, drain, source):
    finger = next(f for f in _read().fingers if f.name == name)
    assert (finger.drain, finger.source) == (drain, source)
    assert finger.line == _line_of(name)


@pytest.mark.parametrize("old, new", [
    ("X5 T2P RFP VSS", "X5 T2P RFN VSS"),        # gate of the other side
    ("X16 T1P RFP sp1", "X16 T1P RFP sp2"),      # source of another pair
    ("X30 sp1 pb VDD VDD sg13_lv_pmos ad=5.32p pd=28.38u as=5.32p "
     "ps=28.38u w=28u", "X30 sp1 pb VDD VDD sg13_lv_pmos ad=5.32p "
     "pd=28.38u as=5.32p ps=28.38u w=14u"),      # width of no part
    ("X38 pb IBIAS VSS VSS sg13_lv_nmos", "X38 pb IBIAS VSS VSS "
     "sg13_lv_pmos"),                            # other model
    ("X9 T3P RFP VSS VSS", "X9 T3P RFP VSS VDD"),  # bulk
])
def test_device_that_fits_no_role_fails(tmp_path, old, new):
    name = old.split()[0]
    with pytest.raises(gm_extracted.ExtractionError,
                       match=rf":{_line_of(name)}: device fits no role"):
        _read(_edited(old, new), tmp_path)


@pytest.mark.parametrize("name, message", [
    ("X6", "T2P has 1 unit_n fingers, expected 2"),
    ("X29", "REP has 1 unit_p fingers, expected 2"),
    ("X33", "SP2 has 1 source fingers, expected 2"),
    ("X39", "IBIAS has 0 mirror_n fingers, expected 1"),
])
def test_missing_finger_fails(tmp_path, name, message):
    text = "\n".join(line for line in CASE_FILE.read_text().splitlines()
                     if not line.startswith(name + " "))
    with pytest.raises(gm_extracted.ExtractionError, match=message):
        _read(text, tmp_path)


def test_extra_finger_fails(tmp_path):
    extra = "X99 T2N RFN VSS VSS sg13_lv_nmos w=4u l=0.6u\n.ends hrm8_gm"
    with pytest.raises(gm_extracted.ExtractionError,
                       match="T2N has 3 unit_n fingers, expected 2"):
        _read(_edited(".ends hrm8_gm", extra), tmp_path)


def test_missing_feed_fails(tmp_path):
    text = _edited("X41 rep RFN VSS rppd l=24u w=0.5u b=0\n", "")
    with pytest.raises(gm_extracted.ExtractionError, match="feeds to RFP"):
        _read(text, tmp_path)


# ---------------------------------------------------------------------------
# Files that do not fit
# ---------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(gm_extracted.ExtractionError, match="cannot be read"):
        gm_extracted.read(tmp_path / "none.spice", PARAMS)


@pytest.mark.parametrize("ports", [
    "RFN RFP IBIAS VDD VSS T1P T1N T2P T2N T3P T3N",
    "RFP RFN IBIAS VDD VSS T1P T1N T2P T2N T3P",
    "RFP RFN IBIAS VDD VSS T1P T1N T2P T2N T3P T3N EXTRA",
])
def test_ports_that_differ_fail(tmp_path, ports):
    text = _edited("hrm8_gm RFP RFN IBIAS VDD VSS T1P T1N T2P T2N T3P T3N",
                   f"hrm8_gm {ports}")
    with pytest.raises(gm_extracted.ExtractionError, match=":5: ports"):
        _read(text, tmp_path)


@pytest.mark.parametrize("old, new, message", [
    ("Rfloat0 net_12_34 0 1e15", "Rw0 net_12_34 rep 12.5", "wiring resistor"),
    ("Cw0 IBIAS", "Lw0 IBIAS", "unknown kind"),
    ("X40 rep RFP VSS rppd", "X40 rep RFP VSS rhigh", "no part"),
    ("X40 rep RFP VSS rppd l=24u", "X40 rep RFP VSS rppd l=20u", "no feed"),
    ("X1 T1P RFP VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u "
     "w=4u", "X1 T1P RFP VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p "
     "ps=8.68u w=4x", "not a SPICE number"),
    (".subckt hrm8_gm", ".subckt hrm8_sw", "only one subcircuit"),
    (".ends hrm8_gm", "", "no complete subcircuit"),
])
def test_garbled_lines_fail(tmp_path, old, new, message):
    with pytest.raises(gm_extracted.ExtractionError, match=message):
        _read(_edited(old, new), tmp_path)


def test_expected_counts_of_the_design():
    counts = gm_extracted.expected_counts(gm_block.load())
    assert counts[("unit_n", "T2P")] == 14
    assert counts[("unit_p", "T1N")] == 20
    assert counts[("source", "SP2")] == 56
    assert counts[("diode_p", "PB")] == 4
    assert counts[("mirror_n", "PB")] == 2


# ---------------------------------------------------------------------------
# Checks on fingers
# ---------------------------------------------------------------------------

FINGERS = _read().fingers


def _finger(name):
    return next(f for f in FINGERS if f.name == name)


def _values(changes=None):
    values = {}
    for name, _, _, _ in gm_block.sides(PARAMS):
        values[gm_op.node(name)] = 0.34
    for name, voltage in NODES.items():
        values[gm_op.node(name)] = voltage
    for finger in FINGERS:
        fields = dict(DEVICE[finger.role], gm=1.5e-4, gds=5e-6)
        for field, value in fields.items():
            values[gm_op.vector(finger, field)] = value
    values.update(changes or {})
    return values


def _point(label="tt", changes=None):
    return gm_op.operating_point(_values(changes), PARAMS, label, FINGERS)


def test_vectors_use_the_file_names():
    assert gm_op.vector(_finger("X2"), "vdss") == \
        "@n.xblk.x2.nsg13_lv_nmos[vdss]"
    assert "@n.xblk.x31.nsg13_lv_pmos[ids]" in gm_op.print_lines(PARAMS,
                                                                 FINGERS)


def test_side_current_is_per_unit():
    point = _point()
    assert gm_op.failures(point, point) == []
    assert point.side("T2P").units == 1
    assert point.side("T2P").current_a == pytest.approx(20e-6)
    assert point.side("T2P").unit_current_a == pytest.approx(20e-6)
    assert point.part == "finger"


@pytest.mark.parametrize("name", ["X6", "X22"])
@pytest.mark.parametrize("move, fails", [(0.051, True), (0.049, False),
                                         (-0.051, True), (-0.049, False)])
def test_single_finger_bound(name, move, fails):
    typical = _point()
    changes = {gm_op.vector(_finger(name), "ids"): 10e-6 * (1 + move)}
    point = _point("mc03", changes)
    found = gm_op.unit_failures(point, typical)
    assert bool(found) == fails
    if fails:
        side = _finger(name).side
        assert f"finger {name}/{side} current" in found[0]


@pytest.mark.parametrize("margin_mv, fails", [(49, True), (51, False)])
def test_finger_margin_bound(margin_mv, fails):
    finger = _finger("X27")
    changes = {gm_op.vector(finger, "vds"): 0.15 + margin_mv * 1e-3}
    found = gm_op.device_failures(_point(changes=changes))
    assert bool(found) == fails
    if fails:
        assert "X27/T3N" in found[0]


def test_side_window_from_its_fingers():
    changes = {gm_op.vector(_finger("X12"), "vdss"): 0.20}
    side = _point(changes=changes).side("T3N")
    assert side.low_v == pytest.approx(0.25)
    assert side.high_v == pytest.approx(0.84 - 0.15 - 0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_on_fingers_both_orders(order):
    typical = _point()
    first = _point("a", {gm_op.vector(_finger("X5"), "ids"): 10.8e-6,
                         gm_op.vector(_finger("X16"), "vds"): 0.25})
    second = _point("b", {gm_op.vector(_finger("X13"), "ids"): 8.5e-6,
                          gm_op.vector(_finger("X31"), "vds"): 0.22})
    points = [first, second][::order]
    label, device, move = gm_op.worst_unit_spread(points, typical)
    assert (label, device.name) == ("b", "X13/REP")
    assert move == pytest.approx(-0.15)
    label, device = gm_op.worst_margin(points)
    assert (label, device.name) == ("b", "X31/SP1")
    label, side, move = gm_op.worst_current(points, typical)
    assert (label, side.side) == ("b", "REP")
    assert move == pytest.approx(-0.075)


def test_point_without_a_finger_value_fails():
    values = _values()
    del values[gm_op.vector(_finger("X22"), "vds")]
    with pytest.raises(gm_op.OperatingPointError, match="x22"):
        gm_op.operating_point(values, PARAMS, "tt", FINGERS)


def test_point_with_fingers_missing_from_a_side_fails():
    fingers = tuple(f for f in FINGERS if f.name != "X21")
    with pytest.raises(gm_op.OperatingPointError, match="T2P has 2 nMOS"):
        gm_op.operating_point(_values(), PARAMS, "tt", fingers)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

CASE = bench.Case("tt", "corner", "mos_tt", "res_typ", 27, 1.2)


def test_bench_runs_the_extraction(tmp_path, monkeypatch):
    text = "\n".join(f"{name} = {value:.6e}" for name, value in
                     _values().items())
    monkeypatch.setattr(bench, "run_batch",
                        lambda folder, deck, error: (text, 0, 0.1, 0.1))
    block = bench.extracted_block(CASE_FILE, PARAMS)
    point = bench.run_case(CASE, PARAMS, tmp_path, block)
    assert point.part == "finger" and block.dummies == 2
    assert (tmp_path / "tt" / "hrm8_gm.spice").read_text() == \
        CASE_FILE.read_text()
    assert "@n.xblk.x17.nsg13_lv_pmos[vdss]" in (
        tmp_path / "tt" / "gm_op.sp").read_text()


def test_bench_refuses_a_missing_netlist(tmp_path, capsys):
    status = bench.main(["--out", str(tmp_path), "--samples", "0",
                         "--netlist", str(tmp_path / "none.spice")])
    assert status == 1
    assert "cannot be read" in capsys.readouterr().err
