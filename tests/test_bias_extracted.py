# ---------------------------------------------------------------------------
# test_bias_extracted.py  bias cell fingers and checks on an extraction
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import cb_op as bench  # noqa: E402
from llaweave import bias_extracted, cb_block, cb_extracted, \
    cb_op  # noqa: E402

CASE_FILE = ROOT / "tests" / "cases" / "bias" / "extracted_small.spice"
CB_FILE   = ROOT / "tests" / "cases" / "cb" / "extracted_small.spice"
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
        return bias_extracted.read(CASE_FILE, PARAMS)
    path = tmp_path / "hrm8_bias.spice"
    path.write_text(text)
    return bias_extracted.read(path, PARAMS)


def _edited(old, new):
    text = CASE_FILE.read_text()
    assert text.count(old) == 1
    return text.replace(old, new)


def _line_of(word):
    lines = CASE_FILE.read_text().splitlines()
    return next(n for n, line in enumerate(lines, 1)
                if line.startswith(word + " "))


def _without(name):
    return "\n".join(line for line in CASE_FILE.read_text().splitlines()
                     if not line.startswith(name + " "))


# ---------------------------------------------------------------------------
# Parts of the fingers
# ---------------------------------------------------------------------------

def test_every_finger_has_its_part():
    extraction = _read()
    parts = {f.name: (f.role, f.group) for f in extraction.fingers}
    expected = {"X1": ("reference", "REF"), "X2": ("reference", "REF"),
                "X11": ("replica_sink", "REP"),
                "X12": ("replica_sink", "REP"),
                "X13": ("gm_sink", "GM"), "X14": ("gm_sink", "GM"),
                "X16": ("replica", "REP"), "X17": ("replica", "REP"),
                "X18": ("cascode", "GM"), "X19": ("cascode", "GM"),
                "X21": ("diode_p", "GM"), "X22": ("diode_p", "GM"),
                "X23": ("mirror_p", "GM"), "X24": ("mirror_p", "GM"),
                "X25": ("mirror_p", "REP"), "X26": ("mirror_p", "REP")}
    expected.update({f"X{k}": ("sink", "CB0") for k in range(3, 7)})
    expected.update({f"X{k}": ("sink", "CB1") for k in range(7, 11)})
    assert parts == expected
    assert [d.name for d in extraction.dummies] == ["X0", "X15", "X20"]
    assert extraction.capacitor == "X27"


@pytest.mark.parametrize("name, drain, gate, source, bulk", [
    ("X1", "IBIAS", "IBIAS", "VSS", "VSS"),
    ("X2", "IBIAS", "IBIAS", "VSS", "VSS"),
    ("X3", "SNK0", "IBIAS", "VSS", "VSS"),
    ("X4", "SNK0", "IBIAS", "VSS", "VSS"),
    ("X16", "VCG", "VCG", "NR", "VSS"),
    ("X17", "VCG", "VCG", "NR", "VSS"),
    ("X18", "PD", "VCG", "XG", "VSS"),
    ("X19", "PD", "VCG", "XG", "VSS"),
    ("X21", "PD", "PD", "VDD", "VDD"),
    ("X22", "PD", "PD", "VDD", "VDD"),
    ("X23", "IGM", "PD", "VDD", "VDD"),
    ("X24", "IGM", "PD", "VDD", "VDD"),
])
def test_both_diffusion_orders_are_turned(name, drain, gate, source, bulk):
    finger = next(f for f in _read().fingers if f.name == name)
    assert (finger.drain, finger.gate, finger.source, finger.bulk) == \
        (drain, gate, source, bulk)
    assert finger.line == _line_of(name)


def test_counts_follow_the_transistor_netlist():
    counts = bias_extracted.expected_counts(PARAMS)
    assert counts[("sink", "CB1")] == 4
    assert counts[("replica", "REP")] == 2
    assert counts[("mirror_p", "REP")] == 2
    design = bias_extracted.expected_counts(cb_block.load())
    assert design[("sink", "CB7")] == 25
    assert sum(design.values()) == 216


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

SINK_X5 = ("X5 SNK0 IBIAS VSS VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p "
           "ps=10.68u w=5u l=0.8u")


@pytest.mark.parametrize("new, message", [
    ("X5 SNK0 VCG VSS VSS sg13_lv_nmos", "fits no part"),        # gate
    ("X5 SNK0 IBIAS SNK1 VSS sg13_lv_nmos", "fits no part"),     # mixed
    ("X5 SNK0 IBIAS VSS VDD sg13_lv_nmos", "fits no part"),      # bulk
    ("X5 SNK0 IBIAS nr VSS sg13_lv_nmos", "fits no part"),       # source
    ("X5 VDD VDD VDD VDD sg13_lv_nmos", "fits no part"),         # dummy
    ("X5 SNK0 IBIAS VSS VSS sg13_lv_pmos", "fits no part"),
    ("X5 SNK0 IBIAS VSS VSS sg13_hv_nmos", "no part of the bias"),
    ("X5 SNK0 IBIAS VSS VSS nokit", "no part of the bias"),
    ("X5 SNK0 IBIAS VSS sg13_lv_nmos", "4 nets"),
])
def test_device_that_fits_no_part_fails(tmp_path, new, message):
    text = _edited("X5 SNK0 IBIAS VSS VSS sg13_lv_nmos", new)
    with pytest.raises(bias_extracted.ExtractionError,
                       match=rf"hrm8_bias.spice:{_line_of('X5')}: .*"
                             rf"{message}"):
        _read(text, tmp_path)


@pytest.mark.parametrize("name, old, new, message", [
    ("X5", "w=5u l=0.8u", "w=5u l=0.5u", "fits no part"),    # buffer length
    ("X5", "w=5u l=0.8u", "w=2.5u l=0.8u", "fits no part"),
    ("X5", "w=5u l=0.8u", "w=5u l=0.8u ng=2", "must have ng=1"),
    ("X16", "w=5u l=0.5u", "w=10u l=0.5u", "fits no part"),  # one finger
    ("X16", "w=5u l=0.5u", "w=5u l=0.8u", "fits no part"),
    ("X21", "w=8u l=2u", "w=8u l=1u", "fits no part"),
])
def test_finger_of_another_size_fails(tmp_path, name, old, new, message):
    line = CASE_FILE.read_text().splitlines()[_line_of(name) - 1]
    text = _edited(line, line.replace(old, new))
    with pytest.raises(bias_extracted.ExtractionError,
                       match=rf":{_line_of(name)}: .*{message}"):
        _read(text, tmp_path)


@pytest.mark.parametrize("old, new, message", [
    ("Rt0 nr VSS 1T", "Rt0 nr VSS 999G", "under 1e\\+12 ohm"),
    ("Rt0 nr VSS 1T", "Rt0 nr VSS 1Tx", "as a resistor"),
    ("Rt0 nr VSS 1T", "Lt0 nr VSS 1n", "unknown kind"),
    ("Rt0 nr VSS 1T", "Vt0 nr VSS 0", "unknown kind"),
    ("C1 SNK0 IBIAS 2.1e-15", "C1 SNK0 IBIAS", "as a capacitor"),
    ("C1 SNK0 IBIAS 2.1e-15", "C1 SNK0 IBIAS -2f", "as a capacitor"),
    (SINK_X5, SINK_X5.replace("w=5u", "w=5q"), "not a SPICE number"),
    (SINK_X5, SINK_X5.replace(" w=5u", ""), "has no w"),
    ("X27 VCG VSS cap_cmim l=26u w=26u", "X27 VCG VSS cap_cmim l=26u w=20u",
     "not the 26000 by 26000 nm cmim"),
    ("X27 VCG VSS cap_cmim l=26u w=26u", "X27 VCG VDD cap_cmim l=26u w=26u",
     "not the 26000 by 26000 nm cmim"),
    ("X27 VCG VSS cap_cmim l=26u w=26u", "X27 VCG VSS cap_cmim l=26u",
     "has no w"),
])
def test_garbled_or_foreign_line_fails(tmp_path, old, new, message):
    number = next(n for n, line in
                  enumerate(CASE_FILE.read_text().splitlines(), 1)
                  if line.startswith(old))
    with pytest.raises(bias_extracted.ExtractionError,
                       match=rf":{number}: .*{message}"):
        _read(_edited(old, new), tmp_path)


def test_capacitor_may_be_written_either_way(tmp_path):
    text = _edited("X27 VCG VSS cap_cmim l=26u w=26u",
                   "X27 VSS VCG cap_cmim w=26u l=26u")
    assert _read(text, tmp_path).capacitor == "X27"


@pytest.mark.parametrize("name, message", [
    ("X5", "CB0 has 3 sink fingers, expected 4"),
    ("X9", "CB1 has 3 sink fingers, expected 4"),
    ("X2", "REF has 1 reference fingers, expected 2"),
    ("X17", "REP has 1 replica fingers, expected 2"),
    ("X19", "GM has 1 cascode fingers, expected 2"),
    ("X26", "REP has 1 mirror_p fingers, expected 2"),
    ("X24", "GM has 1 mirror_p fingers, expected 2"),
    ("X27", "holds 0 cap_cmim, expected 1"),
])
def test_missing_finger_fails(tmp_path, name, message):
    with pytest.raises(bias_extracted.ExtractionError, match=message):
        _read(_without(name), tmp_path)


@pytest.mark.parametrize("extra, message", [
    ("X99 VSS IBIAS SNK1 VSS sg13_lv_nmos w=5u l=0.8u",
     "CB1 has 5 sink fingers, expected 4"),
    ("X99 IGM pd VDD VDD sg13_lv_pmos w=8u l=2u",
     "GM has 3 mirror_p fingers, expected 2"),
    ("X99 VSS VCG cap_cmim w=26u l=26u", "holds 2 cap_cmim, expected 1"),
])
def test_extra_finger_fails(tmp_path, extra, message):
    text = _edited(".ends hrm8_bias", f"{extra}\n.ends hrm8_bias")
    with pytest.raises(bias_extracted.ExtractionError, match=message):
        _read(text, tmp_path)


@pytest.mark.parametrize("ports", [
    "IGM IBIAS SNK0 SNK1 VCG VDD VSS",
    "IBIAS IGM SNK0 SNK1 VCG VDD",
    "IBIAS IGM SNK0 SNK1 SNK2 VCG VDD VSS",
])
def test_ports_that_differ_fail(tmp_path, ports):
    text = _edited("hrm8_bias IBIAS IGM SNK0 SNK1 VCG VDD VSS",
                   f"hrm8_bias {ports}")
    with pytest.raises(bias_extracted.ExtractionError,
                       match=":5: ports differ"):
        _read(text, tmp_path)


@pytest.mark.parametrize("old, new, message", [
    (".subckt hrm8_bias", ".subckt hrm8_cb", "only one subcircuit hrm8_bias"),
    (".ends hrm8_bias", "", "no complete subcircuit"),
    (".ends hrm8_bias", ".ends hrm8_bias\nC9 VCG VSS 1f",
     "outside subcircuit"),
    (".subckt hrm8_bias", "+ w=5u\n.subckt hrm8_bias", "continuation"),
])
def test_broken_subcircuit_fails(tmp_path, old, new, message):
    with pytest.raises(bias_extracted.ExtractionError, match=message):
        _read(_edited(old, new), tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(bias_extracted.ExtractionError,
                       match=r"none.spice: cannot be read"):
        bias_extracted.read(tmp_path / "none.spice", PARAMS)


def test_binary_file_fails(tmp_path):
    path = tmp_path / "hrm8_bias.spice"
    path.write_bytes(b"\xff\xfe\x00")
    with pytest.raises(bias_extracted.ExtractionError, match="not a text"):
        bias_extracted.read(path, PARAMS)


# ---------------------------------------------------------------------------
# Checks on fingers
# ---------------------------------------------------------------------------

BIAS = _read().fingers
FINGERS = cb_extracted.read(CB_FILE, PARAMS).fingers


def _finger(name):
    return next(f for f in BIAS if f.name == name)


def _values(changes=None):
    found = {}
    for name in cb_op.node_names(PARAMS):
        found[cb_op.node(name)] = 0.3
    found["i(vdd)"] = -0.2e-3
    found["i(vigm)"] = 20e-6
    for instance in cb_op.all_instances(PARAMS, FINGERS, BIAS):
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


def _point(label="tt", changes=None, bias=BIAS):
    return cb_op.operating_point(_values(changes), PARAMS, label, FINGERS,
                                 bias)


def test_vectors_use_the_file_names():
    text = cb_op.print_lines(PARAMS, FINGERS, BIAS)
    assert "@n.xbias.x18.nsg13_lv_nmos[vdss]" in text
    assert "@n.xbias.x21.nsg13_lv_pmos[ids]" in text
    assert "@n.xblk.x7.nsg13_lv_nmos[gmb]" in text
    assert "xmsk" not in text and "xmref" not in text


def test_bias_fingers_are_named_apart_from_the_buffers():
    names = [device.name for device in _point().devices]
    assert "xbias.X5/CB0" in names and "X5/CB1" in names
    assert len(names) == len(set(names))


def test_sink_is_the_sum_of_its_fingers():
    point = _point(changes={cb_op.vector(_finger("X8"), "ids"): 13e-6,
                            cb_op.vector(_finger("X8"), "gds"): 4e-6})
    assert point.buffers[0].sink_a == pytest.approx(40e-6)
    assert point.buffers[1].sink_a == pytest.approx(43e-6)
    assert point.buffers[1].sink_gds == pytest.approx(7e-6)


@pytest.mark.parametrize("name, index", [("X4", 0), ("X9", 1)])
@pytest.mark.parametrize("extra_ua, fails", [
    (0.79, False), (0.81, True), (-0.79, False), (-0.81, True)])
def test_sink_current_is_judged_on_the_sum(name, index, extra_ua, fails):
    changes = {cb_op.vector(_finger(name), "ids"): 10e-6 + extra_ua * 1e-6}
    found = cb_op.current_failures(_point(changes=changes), TARGET)
    assert bool(found) == fails
    if fails:
        assert f"sink {index} carries" in found[0]


@pytest.mark.parametrize("name", ["X2", "X6", "X17", "X19", "X22", "X26"])
@pytest.mark.parametrize("margin_mv, fails", [(49, True), (51, False)])
def test_margin_is_judged_per_bias_finger(name, margin_mv, fails):
    changes = {cb_op.vector(_finger(name), "vds"): 0.15 + margin_mv * 1e-3}
    found = cb_op.device_failures(_point(changes=changes))
    assert bool(found) == fails
    if fails:
        assert f"xbias.{name}/{_finger(name).group} " in found[0]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_on_bias_fingers_both_orders(order):
    first = _point("a", {cb_op.vector(_finger("X18"), "vds"): 0.25,
                         cb_op.vector(_finger("X3"), "vds"): 0.27})
    second = _point("b", {cb_op.vector(_finger("X19"), "vds"): 0.23})
    points = [first, second][::order]
    label, device = cb_op.worst_margin(points, roles=("cascode",))
    assert (label, device.name) == ("b", "xbias.X19/GM")
    assert device.margin == pytest.approx(0.08)
    label, device = cb_op.worst_margin(points, roles=("sink",))
    assert (label, device.name) == ("a", "xbias.X3/CB0")


def test_point_without_a_bias_value_fails():
    values = _values()
    del values[cb_op.vector(_finger("X23"), "vdss")]
    with pytest.raises(cb_op.OperatingPointError, match="x23"):
        cb_op.operating_point(values, PARAMS, "tt", FINGERS, BIAS)


def test_point_with_a_sink_finger_short_fails():
    bias = tuple(f for f in BIAS if f.name != "X10")
    with pytest.raises(cb_op.OperatingPointError,
                       match="CB1 has 4 buffer devices and 3 sink devices"):
        _point(bias=bias)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

CASE = bench.Case("tt", "corner", "mos_tt", "res_typ", "cap_typ", 27, 1.2)


def _fake_run(monkeypatch, values):
    text = "\n".join(f"{name} = {value:.6e}" for name, value in
                     values.items())
    monkeypatch.setattr(bench, "run_batch",
                        lambda folder, deck, error: (text, 0, 0.1, 0.1))


def test_bench_runs_both_extractions(tmp_path, monkeypatch):
    _fake_run(monkeypatch, _values())
    block = bench.extracted_block(CB_FILE, PARAMS, CASE_FILE)
    point = bench.run_case(CASE, PARAMS, tmp_path, block=block)
    assert (block.dummies, block.bias_dummies) == (2, 3)
    assert len(point.devices) == 8 + 24
    netlist = (tmp_path / "tt" / "hrm8_cb.spice").read_text()
    assert netlist == CB_FILE.read_text() + CASE_FILE.read_text()
    deck = (tmp_path / "tt" / "cb_op.sp").read_text()
    assert "@n.xbias.x26.nsg13_lv_pmos[vdss]" in deck
    assert "@n.xblk.x5.nsg13_lv_nmos[vdss]" in deck


def test_bench_takes_the_bias_extraction_alone(tmp_path, monkeypatch):
    values = {key: value for key, value in _values().items()
              if "xblk" not in key}
    for instance in cb_block.cb_instances(PARAMS):
        for field in cb_op.DEVICE_FIELDS:
            values[cb_op.vector(instance, field)] = 20e-6
    _fake_run(monkeypatch, values)
    block = bench.extracted_block(None, PARAMS, CASE_FILE)
    point = bench.run_case(CASE, PARAMS, tmp_path, block=block)
    netlist = (tmp_path / "tt" / "hrm8_cb.spice").read_text()
    assert netlist.startswith(cb_block.cb_netlist(PARAMS))
    assert "xmcb0_1" in netlist and "xmsk0_1" not in netlist
    assert [d.name for d in point.devices][:2] == ["mcb0_1", "mcb0_2"]


def test_bench_refuses_a_missing_bias_netlist(tmp_path, capsys):
    status = bench.main(["--out", str(tmp_path), "--bias-netlist",
                         str(tmp_path / "none.spice")])
    assert status == 1
    assert "cannot be read" in capsys.readouterr().err


def test_bench_refuses_a_bias_extraction_of_another_size(tmp_path, capsys):
    status = bench.main(["--out", str(tmp_path), "--bias-netlist",
                         str(CASE_FILE)])
    assert status == 1
    assert "bias netlist: " in capsys.readouterr().err
