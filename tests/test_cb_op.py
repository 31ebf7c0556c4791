# ---------------------------------------------------------------------------
# test_cb_op.py  buffer operating-point checks and their reading
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import cb_op as bench  # noqa: E402
from llaweave import cb_block, cb_op  # noqa: E402

TABLE = {
    "name": "hrm8_cb", "bias_name": "hrm8_bias", "buffers": 2,
    "ibias_ua": 20, "sink_ua": 50, "reference_units": 2, "sink_units": 5,
    "replica_fingers": 2, "gm_units": 2, "units": 1,
    "device":     {"w_nm": 25000, "l_nm": 500, "fingers": 5},
    "sink":       {"w_nm": 5000, "l_nm": 800, "fingers": 1},
    "pmos":       {"w_nm": 8000, "l_nm": 2000, "fingers": 1},
    "decoupling": {"w_nm": 26000, "l_nm": 26000},
}
PARAMS = cb_block.from_table(TABLE)
TARGET = PARAMS.sink_ua * 1e-6


# ---------------------------------------------------------------------------
# Synthetic ngspice output
# ---------------------------------------------------------------------------

def values(sink_ua=10.0, margin=0.2, changes=None):
    """Parsed values of one healthy run, with some replaced."""
    found = {}
    for name in cb_op.node_names(PARAMS):
        found[cb_op.node(name)] = 0.3
    found["i(vdd)"] = -0.2e-3
    found["i(vigm)"] = 20e-6
    for instance in cb_op.all_instances(PARAMS):
        ids = sink_ua * 1e-6 if instance.role == "sink" else 10e-6
        fields = {"ids": ids, "vds": 0.15 + margin, "vdss": 0.15,
                  "gm": 1e-3, "gmb": 1e-4, "gds": 1e-5}
        for field, value in fields.items():
            found[cb_op.vector(instance, field)] = value
    for frequency in cb_op.PROBE_FREQS_HZ:
        for part in ("mag", "re"):
            found[cb_op.probe_name(frequency, part)] = 250.0
    for key, value in (changes or {}).items():
        found[key.lower()] = value
    return found


def point(label="tt", **keywords):
    return cb_op.operating_point(values(**keywords), PARAMS, label)


def sink_device(index=0, unit=1):
    return next(i for i in cb_op.all_instances(PARAMS)
                if i.name == f"msk{index}_{unit}")


# ---------------------------------------------------------------------------
# Parameters and netlist
# ---------------------------------------------------------------------------

def test_netlist_has_separate_units_and_no_m():
    text = cb_block.netlist(PARAMS)
    assert text.count(" SNK0 IBIAS VSS VSS sg13_lv_nmos") == 5
    assert " m=" not in text
    assert ".subckt hrm8_cb IN0 IN1 OUT0 OUT1 VCG VSS" in text
    assert "xmrep VCG VCG NR VSS sg13_lv_nmos w=10000n l=500n ng=2" in text


def test_ratio_that_misses_the_sink_current_is_refused():
    table = dict(TABLE, sink_units=6)
    with pytest.raises(cb_block.BlockError, match="not 50 uA"):
        cb_block.from_table(table)


def test_replica_of_another_density_is_refused():
    table = dict(TABLE, replica_fingers=3)
    with pytest.raises(cb_block.BlockError, match="reference units"):
        cb_block.from_table(table)


def test_missing_and_garbled_tables_are_refused():
    table = dict(TABLE)
    del table["sink"]
    with pytest.raises(cb_block.BlockError, match="sink: missing"):
        cb_block.from_table(table)
    with pytest.raises(cb_block.BlockError, match="no integer"):
        cb_block.from_table(dict(TABLE, sink_units="25"))
    with pytest.raises(cb_block.BlockError, match="missing"):
        cb_block.from_table(None)


def test_design_file_loads():
    params = cb_block.load()
    assert params.sink_units * params.unit_ua == pytest.approx(
        params.sink_ua)


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def test_missing_value_fails():
    found = values()
    del found[cb_op.vector(sink_device(1, 3), "vdss")]
    with pytest.raises(cb_op.OperatingPointError, match="missing"):
        cb_op.operating_point(found, PARAMS, "tt")


def test_missing_probe_fails():
    found = values()
    del found[cb_op.probe_name(20e6, "mag")]
    with pytest.raises(cb_op.OperatingPointError, match="missing"):
        cb_op.operating_point(found, PARAMS, "tt")


def test_garbled_value_fails():
    text = "@n.xbias.xmsk0_1.nsg13_lv_nmos[ids] = 1.0e-0x5\n"
    with pytest.raises(cb_op.OperatingPointError, match="garbled"):
        cb_op.parse_values(text)


def test_non_finite_value_fails():
    with pytest.raises(cb_op.OperatingPointError, match="not finite"):
        cb_op.parse_values("v(in0) = nan\n")


def test_empty_output_fails():
    with pytest.raises(cb_op.OperatingPointError, match="missing"):
        cb_op.operating_point(cb_op.parse_values(""), PARAMS, "tt")


def test_sink_current_is_the_sum_of_its_units():
    assert point().buffers[0].sink_a == pytest.approx(50e-6)


# ---------------------------------------------------------------------------
# Bounds
# ---------------------------------------------------------------------------

def test_margin_just_under_the_bound_fails_and_just_over_passes():
    assert cb_op.device_failures(point(margin=0.051)) == []
    found = cb_op.device_failures(point(margin=0.049))
    assert found and "49.0 mV over V_dsat" in found[0]


@pytest.mark.parametrize("move, fails", [(0.019, False), (0.021, True),
                                         (-0.019, False), (-0.021, True)])
def test_sink_current_bound(move, fails):
    found = cb_op.current_failures(point(sink_ua=10.0 * (1 + move)),
                                   TARGET)
    assert bool(found) == fails


def test_non_positive_target_fails():
    with pytest.raises(cb_op.OperatingPointError, match="not positive"):
        cb_op.sink_error(point().buffers[0], 0.0)


# ---------------------------------------------------------------------------
# Worst picks in both orders
# ---------------------------------------------------------------------------

def two_runs(field, low, high):
    """Runs a and b, with sink 0's first unit set low in a, high in b."""
    device = sink_device()
    first = point("a", changes={cb_op.vector(device, field): low})
    second = point("b", changes={cb_op.vector(device, field): high})
    return first, second


def test_worst_margin_either_order():
    a, b = two_runs("vds", 0.21, 0.25)
    assert cb_op.worst_margin([a, b])[0] == "a"
    assert cb_op.worst_margin([b, a])[0] == "a"


def test_worst_sink_either_order():
    a, b = two_runs("ids", 12e-6, 11e-6)
    assert cb_op.worst_sink([a, b], TARGET)[0] == "a"
    assert cb_op.worst_sink([b, a], TARGET)[0] == "a"


def test_least_sink_resistance_either_order():
    a, b = two_runs("gds", 3e-5, 2e-5)
    assert cb_op.least_sink_resistance([a, b])[0] == "a"
    assert cb_op.least_sink_resistance([b, a])[0] == "a"


def test_source_range_either_order():
    a = point("a", changes={"v(in1)": 0.28})
    b = point("b", changes={"v(in0)": 0.33})
    for order in ([a, b], [b, a]):
        low, high = cb_op.source_range(order)
        assert (low[0], low[1].index, low[2]) == ("a", 1, 0.28)
        assert (high[0], high[1].index, high[2]) == ("b", 0, 0.33)


def test_worst_input_either_order():
    name = cb_op.probe_name(600e6, "mag")
    a = point("a", changes={name: 300.0})
    b = point("b", changes={name: 260.0})
    assert cb_op.worst_input([a, b], 600e6) == ("a", 300.0)
    assert cb_op.worst_input([b, a], 600e6) == ("a", 300.0)


def test_empty_picks_fail():
    for pick in (cb_op.worst_margin, cb_op.least_sink_resistance,
                 lambda p: cb_op.worst_sink(p, TARGET),
                 lambda p: cb_op.worst_input(p, 20e6)):
        with pytest.raises(cb_op.OperatingPointError):
            pick([])


# ---------------------------------------------------------------------------
# Hand forms
# ---------------------------------------------------------------------------

def test_input_resistance_form():
    buffer = point().buffers[0]
    looking_in = (1 + 1e-5 * 1600) / (1e-3 + 1e-4 + 1e-5)
    sink = 1 / (5 * 1e-5)
    expected = 1 / (1 / looking_in + 1 / sink)
    assert buffer.input_ohm() == pytest.approx(expected)
    assert buffer.sink_ohm == pytest.approx(sink)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def test_cases_are_five_corners_and_four_crossings():
    found = bench.cases()
    assert [c.kind for c in found].count("corner") == 5
    assert [c.kind for c in found].count("crossing") == 4
    assert found[0].label == "tt"


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="corners"):
        bench.cases(tmp_path / "none.toml")


def test_deck_is_filled(tmp_path):
    case = bench.cases()[0]
    bench.write_deck(case, PARAMS, tmp_path)
    text = (tmp_path / "cb_op.sp").read_text()
    assert "@" not in text.replace("@n.", "")
    assert "ip0   0     in0   dc 0 ac 1" in text
    assert "ip1   0     in1   dc 0\n" in text


def test_ngspice_error_fails(tmp_path, monkeypatch):
    log = "Error: unknown subckt: sg13_lv_nmos\n"
    monkeypatch.setattr(bench, "run_batch",
                        lambda folder, deck, error: (log, 0, 0, 0))
    with pytest.raises(bench.BenchError, match="ngspice reported"):
        bench.run_case(bench.cases()[0], PARAMS, tmp_path)


def test_truncated_output_fails(tmp_path, monkeypatch):
    log = "v(in0) = 3.0e-01\n"
    monkeypatch.setattr(bench, "run_batch",
                        lambda folder, deck, error: (log, 0, 0, 0))
    with pytest.raises(bench.BenchError, match="missing"):
        bench.run_case(bench.cases()[0], PARAMS, tmp_path)


def test_failed_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "run_batch",
                        lambda folder, deck, error: ("", 1, 0, 0))
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        bench.run_case(bench.cases()[0], PARAMS, tmp_path)


def test_jobs_over_the_limit_fail(tmp_path):
    with pytest.raises(bench.BenchError, match="jobs"):
        bench.run_all([], PARAMS, tmp_path, 4)
