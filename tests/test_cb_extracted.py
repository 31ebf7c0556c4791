# ---------------------------------------------------------------------------
# test_cb_extracted.py  buffer fingers and checks on an extraction
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import cb_op as bench  # noqa: E402
from llaweave import cb_block, cb_extracted, cb_op  # noqa: E402

CASE_FILE = ROOT / "tests" / "cases" / "cb" / "extracted_small.spice"
TABLE = {
    "name": "hrm8_cb", "bias_name": "hrm8_bias", "buffers": 2,
    "ibias_ua": 20, "sink_ua": 40, "reference_units": 2, "sink_units": 4,
    "replica_fingers": 2, "gm_units": 2, "units": 2,
    "device":     {"w_nm": 20000, "l_nm": 500, "fingers": 4},
    "sink":       {"w_nm": 5000, "l_nm": 800, "fingers": 1},
    "pmos":       {"w_nm": 8000, "l_nm": 2000, "fingers": 1},
    "decoupling": {"w_nm": 26000, "l_nm": 26000},
}
PARAMS = cb_block.from_table(TABLE)
TARGET = PARAMS.sink_ua * 1e-6


def _read(text=None, tmp_path=None):
    if text is None:
        return cb_extracted.read(CASE_FILE, PARAMS)
    path = tmp_path / "hrm8_cb.spice"
    path.write_text(text)
    return cb_extracted.read(path, PARAMS)


def _edited(old, new):
    text = CASE_FILE.read_text()
    assert text.count(old) == 1
    return text.replace(old, new)


def _line_of(word):
    lines = CASE_FILE.read_text().splitlines()
    return next(n for n, line in enumerate(lines, 1)
                if line.startswith(word + " "))


# ---------------------------------------------------------------------------
# Buffers of the fingers
# ---------------------------------------------------------------------------

def test_every_finger_has_its_buffer():
    extraction = _read()
    groups = {finger.name: finger.group for finger in extraction.fingers}
    assert groups == {"X1": "CB0", "X2": "CB0", "X3": "CB0", "X4": "CB0",
                      "X5": "CB1", "X6": "CB1", "X7": "CB1", "X8": "CB1"}
    assert {finger.role for finger in extraction.fingers} == {"buffer"}
    assert [d.name for d in extraction.dummies] == ["X0", "X9"]


@pytest.mark.parametrize("name, drain, source", [
    ("X1", "OUT0", "IN0"), ("X2", "OUT0", "IN0"),
    ("X5", "OUT1", "IN1"), ("X6", "OUT1", "IN1")])
def test_both_diffusion_orders_are_turned(name, drain, source):
    finger = next(f for f in _read().fingers if f.name == name)
    assert (finger.drain, finger.gate, finger.source, finger.bulk) == \
        (drain, "VCG", source, "VSS")
    assert finger.line == _line_of(name)


def test_finger_count_is_units_times_fingers():
    assert cb_extracted.expected_fingers(PARAMS) == 4
    assert cb_extracted.expected_fingers(cb_block.load()) == 25


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

FINGER_X3 = ("X3 OUT0 VCG IN0 VSS sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p "
             "ps=10.68u w=5u l=0.5u")


@pytest.mark.parametrize("new, message", [
    ("X3 OUT0 VSS IN0 VSS sg13_lv_nmos", "fits no buffer"),       # gate
    ("X3 OUT0 VCG IN1 VSS sg13_lv_nmos", "fits no buffer"),       # mixed
    ("X3 OUT0 VCG OUT1 VSS sg13_lv_nmos", "fits no buffer"),      # drains
    ("X3 OUT0 VCG IN0 VCG sg13_lv_nmos", "fits no buffer"),       # bulk
    ("X3 VCG VCG VCG VCG sg13_lv_nmos", "fits no buffer"),        # tied
    ("X3 OUT0 VCG IN0 VSS sg13_lv_pmos", "no part of the buffers"),
    ("X3 OUT0 VCG IN0 sg13_lv_nmos", "4 nets"),
])
def test_device_that_fits_no_buffer_fails(tmp_path, new, message):
    text = _edited("X3 OUT0 VCG IN0 VSS sg13_lv_nmos", new)
    with pytest.raises(cb_extracted.ExtractionError,
                       match=rf"hrm8_cb.spice:{_line_of('X3')}: .*"
                             rf"{message}"):
        _read(text, tmp_path)


@pytest.mark.parametrize("old, new", [
    ("w=5u l=0.5u", "w=2.5u l=0.5u"),
    ("w=5u l=0.5u", "w=5u l=0.8u"),
    ("w=5u l=0.5u", "w=5u l=0.5u ng=2"),
])
def test_finger_of_another_size_fails(tmp_path, old, new):
    text = _edited(FINGER_X3, FINGER_X3.replace(old, new))
    with pytest.raises(cb_extracted.ExtractionError,
                       match=rf":{_line_of('X3')}: "):
        _read(text, tmp_path)


@pytest.mark.parametrize("old, new, message", [
    ("Cw1 IN1 OUT1 3.38842e-14", "Rw1 IN1 OUT1 12.5", "unknown kind"),
    ("Cw1 IN1 OUT1 3.38842e-14", "Lw1 IN1 OUT1 1n", "unknown kind"),
    ("Cw1 IN1 OUT1 3.38842e-14", "Cw1 IN1 OUT1 3.3x", "as a capacitor"),
    ("Cw1 IN1 OUT1 3.38842e-14", "Cw1 IN1 OUT1", "as a capacitor"),
    (FINGER_X3, FINGER_X3.replace("w=5u", "w=5q"), "not a SPICE number"),
    (FINGER_X3, FINGER_X3.replace(" w=5u", ""), "has no w"),
])
def test_garbled_or_foreign_line_fails(tmp_path, old, new, message):
    number = next(n for n, line in
                  enumerate(CASE_FILE.read_text().splitlines(), 1)
                  if line.startswith(old))
    with pytest.raises(cb_extracted.ExtractionError,
                       match=rf":{number}: .*{message}"):
        _read(_edited(old, new), tmp_path)


@pytest.mark.parametrize("name, message", [
    ("X2", "CB0 has 3 fingers, expected 4"),
    ("X8", "CB1 has 3 fingers, expected 4"),
])
def test_missing_finger_fails(tmp_path, name, message):
    text = "\n".join(line for line in CASE_FILE.read_text().splitlines()
                     if not line.startswith(name + " "))
    with pytest.raises(cb_extracted.ExtractionError, match=message):
        _read(text, tmp_path)


def test_extra_finger_fails(tmp_path):
    extra = ("X99 IN1 VCG OUT1 VSS sg13_lv_nmos w=5u l=0.5u\n"
             ".ends hrm8_cb")
    with pytest.raises(cb_extracted.ExtractionError,
                       match=r"CB1 has 5 fingers, expected 4 \(2 units of "
                             r"2\)"):
        _read(_edited(".ends hrm8_cb", extra), tmp_path)


@pytest.mark.parametrize("ports", [
    "IN1 IN0 OUT0 OUT1 VCG VSS",
    "IN0 IN1 OUT0 OUT1 VCG",
    "IN0 IN1 OUT0 OUT1 VCG VSS VDD",
])
def test_ports_that_differ_fail(tmp_path, ports):
    text = _edited("hrm8_cb IN0 IN1 OUT0 OUT1 VCG VSS", f"hrm8_cb {ports}")
    with pytest.raises(cb_extracted.ExtractionError,
                       match=":5: ports differ"):
        _read(text, tmp_path)


@pytest.mark.parametrize("old, new, message", [
    (".subckt hrm8_cb", ".subckt hrm8_gm", "only one subcircuit hrm8_cb"),
    (".ends hrm8_cb", "", "no complete subcircuit"),
    (".ends hrm8_cb", ".ends hrm8_cb\nX10 OUT0 VCG IN0 VSS sg13_lv_nmos",
     "outside subcircuit"),
    (".subckt hrm8_cb", "+ w=5u\n.subckt hrm8_cb", "continuation"),
])
def test_broken_subcircuit_fails(tmp_path, old, new, message):
    with pytest.raises(cb_extracted.ExtractionError, match=message):
        _read(_edited(old, new), tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(cb_extracted.ExtractionError,
                       match=r"none.spice: cannot be read"):
        cb_extracted.read(tmp_path / "none.spice", PARAMS)


def test_binary_file_fails(tmp_path):
    path = tmp_path / "hrm8_cb.spice"
    path.write_bytes(b"\xff\xfe\x00")
    with pytest.raises(cb_extracted.ExtractionError, match="not a text"):
        cb_extracted.read(path, PARAMS)


# ---------------------------------------------------------------------------
# Checks on fingers
# ---------------------------------------------------------------------------

FINGERS = _read().fingers


def _finger(name):
    return next(f for f in FINGERS if f.name == name)


def _values(changes=None):
    found = {}
    for name in cb_op.node_names(PARAMS):
        found[cb_op.node(name)] = 0.3
    found["i(vdd)"] = -0.2e-3
    found["i(vigm)"] = 20e-6
    for instance in cb_op.all_instances(PARAMS, FINGERS):
        fields = {"ids": 10e-6, "vds": 0.35, "vdss": 0.15, "gm": 1e-4,
                  "gmb": 1e-5, "gds": 1e-6}
        for field, value in fields.items():
            found[cb_op.vector(instance, field)] = value
    for frequency in cb_op.PROBE_FREQS_HZ:
        for part in ("mag", "re"):
            found[cb_op.probe_name(frequency, part)] = 250.0
    found.update({key.lower(): value
                  for key, value in (changes or {}).items()})
    return found


def _point(label="tt", changes=None):
    return cb_op.operating_point(_values(changes), PARAMS, label, FINGERS)


def test_vectors_use_the_file_names():
    assert cb_op.vector(_finger("X2"), "vdss") == \
        "@n.xblk.x2.nsg13_lv_nmos[vdss]"
    text = cb_op.print_lines(PARAMS, FINGERS)
    assert "@n.xblk.x7.nsg13_lv_nmos[gmb]" in text
    assert "@n.xbias.xmsk1_4.nsg13_lv_nmos[ids]" in text
    assert "xmcb" not in text


def test_buffer_is_the_sum_of_its_fingers():
    point = _point(changes={cb_op.vector(_finger("X6"), "gm"): 3e-4})
    buffer = point.buffers[1]
    assert buffer.buffer.ids == pytest.approx(40e-6)
    assert buffer.buffer.gm == pytest.approx(6e-4)
    assert buffer.buffer.gds == pytest.approx(4e-6)
    assert buffer.sink_a == pytest.approx(40e-6)
    assert cb_op.failures(point, TARGET) == []


@pytest.mark.parametrize("name", ["X2", "X8"])
@pytest.mark.parametrize("margin_mv, fails", [(49, True), (51, False)])
def test_margin_is_judged_per_finger(name, margin_mv, fails):
    changes = {cb_op.vector(_finger(name), "vds"): 0.15 + margin_mv * 1e-3}
    found = cb_op.device_failures(_point(changes=changes))
    assert bool(found) == fails
    if fails:
        assert f"{name}/{_finger(name).group} " in found[0]


@pytest.mark.parametrize("order", [1, -1])
def test_least_finger_sets_the_buffer_margin_both_orders(order):
    changes = {cb_op.vector(_finger("X3"), "vds"): 0.30,
               cb_op.vector(_finger("X1"), "vds"): 0.32}
    point = cb_op.operating_point(_values(changes), PARAMS, "tt",
                                  FINGERS[::order])
    assert point.buffers[0].buffer.vds == pytest.approx(0.30)
    assert point.buffers[1].buffer.vds == pytest.approx(0.35)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_on_fingers_both_orders(order):
    first = _point("a", {cb_op.vector(_finger("X5"), "vds"): 0.25,
                         cb_op.vector(_finger("X4"), "vds"): 0.27,
                         "v(in1)": 0.28})
    second = _point("b", {cb_op.vector(_finger("X6"), "vds"): 0.23,
                          "v(in0)": 0.31})
    points = [first, second][::order]
    label, device = cb_op.worst_margin(points, roles=("buffer",))
    assert (label, device.name) == ("b", "X6/CB1")
    assert device.margin == pytest.approx(0.08)
    low, high = cb_op.source_range(points)
    assert (low[0], low[1].index, low[2]) == ("a", 1, 0.28)
    assert (high[0], high[1].index, high[2]) == ("b", 0, 0.31)


def test_point_without_a_finger_value_fails():
    values = _values()
    del values[cb_op.vector(_finger("X7"), "gmb")]
    with pytest.raises(cb_op.OperatingPointError, match="x7"):
        cb_op.operating_point(values, PARAMS, "tt", FINGERS)


def test_point_with_a_finger_short_fails():
    fingers = tuple(f for f in FINGERS if f.name != "X4")
    with pytest.raises(cb_op.OperatingPointError,
                       match="CB0 has 3 buffer devices"):
        cb_op.operating_point(_values(), PARAMS, "tt", fingers)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

CASE = bench.Case("tt", "corner", "mos_tt", "res_typ", "cap_typ", 27, 1.2)


def test_bench_runs_the_extraction(tmp_path, monkeypatch):
    text = "\n".join(f"{name} = {value:.6e}" for name, value in
                     _values().items())
    monkeypatch.setattr(bench, "run_batch",
                        lambda folder, deck, error: (text, 0, 0.1, 0.1))
    block = bench.extracted_block(CASE_FILE, PARAMS)
    point = bench.run_case(CASE, PARAMS, tmp_path, block=block)
    assert block.dummies == 2 and len(point.buffers) == 2
    netlist = (tmp_path / "tt" / "hrm8_cb.spice").read_text()
    assert netlist.startswith(CASE_FILE.read_text())
    assert ".subckt hrm8_bias IBIAS IGM SNK0 SNK1 VCG VDD VSS" in netlist
    assert "xmcb" not in netlist
    deck = (tmp_path / "tt" / "cb_op.sp").read_text()
    assert "@n.xblk.x5.nsg13_lv_nmos[vdss]" in deck


def test_bench_refuses_a_missing_netlist(tmp_path, capsys):
    status = bench.main(["--out", str(tmp_path),
                         "--netlist", str(tmp_path / "none.spice")])
    assert status == 1
    assert "cannot be read" in capsys.readouterr().err


def test_bench_refuses_an_extraction_of_another_size(tmp_path, capsys):
    status = bench.main(["--out", str(tmp_path), "--netlist",
                         str(CASE_FILE)])
    assert status == 1
    assert "ports differ" in capsys.readouterr().err
