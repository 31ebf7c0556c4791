# ---------------------------------------------------------------------------
# test_passives.py  passive cell netlists, hand values and run reading
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from llaweave import passives
from llaweave.passives import Measurement, PassiveError

CASES = Path(__file__).resolve().parent / "cases" / "passives"


def write(tmp_path, body, name="hrm8_rl", ports="VDD OUT0 VSS"):
    path = tmp_path / "cell.spice"
    path.write_text(f".subckt {name} {ports}\n{body}\n.ends {name}\n")
    return path


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def test_reads_case_loads():
    cell = passives.read_subckt(CASES / "hrm8_rl.spice", "hrm8_rl")
    assert cell.ports[0] == "VDD" and cell.ports[-1] == "VSS"
    assert len(cell.elements) == 17


def test_continuation_line_is_joined(tmp_path):
    path = write(tmp_path, "X1 VDD OUT0 VSS rppd\n+ w=2u l=6u b=0")
    cell = passives.read_subckt(path, "hrm8_rl")
    assert cell.elements[0].l_m == pytest.approx(6e-6)


@pytest.mark.parametrize("body, message", [
    ("X1 VDD OUT0 rppd w=2u l=6u", "3"),
    ("X1 VDD OUT0 VSS rppd w=2u", "no l"),
    ("X1 VDD OUT0 VSS rppd w=2u l=6u m=2", "m=2"),
    ("X1 VDD OUT0 VSS rppd w=2u l=6u b=1", "bent"),
    ("X1 VDD OUT0 VSS rppd w=2q l=6u", "no number"),
    ("X1 VDD OUT0 VSS cap_cmim w=2u l=6u", "not 2"),
    ("X1 VDD OUT0 VSS sg13_lv_nmos w=2u l=6u", "holds no"),
])
def test_garbled_elements_fail(tmp_path, body, message):
    with pytest.raises(PassiveError, match=message):
        passives.read_subckt(write(tmp_path, body), "hrm8_rl")


def test_missing_file_fails(tmp_path):
    with pytest.raises(PassiveError, match="cannot be read"):
        passives.read_subckt(tmp_path / "none.spice", "hrm8_rl")


def test_missing_subckt_and_ends_fail(tmp_path):
    path = write(tmp_path, "X1 VDD OUT0 VSS rppd w=2u l=6u")
    with pytest.raises(PassiveError, match="no subcircuit"):
        passives.read_subckt(path, "hrm8_cin")
    path.write_text(".subckt hrm8_rl VDD OUT0 VSS\n"
                    "X1 VDD OUT0 VSS rppd w=2u l=6u\n")
    with pytest.raises(PassiveError, match="no .ends"):
        passives.read_subckt(path, "hrm8_rl")


# ---------------------------------------------------------------------------
# Hand values
# ---------------------------------------------------------------------------

def test_hand_resistance_of_two_segments():
    cell = passives.read_subckt(CASES / "hrm8_rl.spice", "hrm8_rl")
    formula, sheet = passives.hand_resistance(cell, "VDD", "OUT3")
    # two segments of 2 x 6 um: 35 ohm of heads and 260 * 6/2.012 each
    assert formula == pytest.approx(2 * (35 + 260 * 6 / 2.012), rel=1e-9)
    assert sheet == pytest.approx(2 * 260 * 3, rel=1e-9)


def test_series_path_refuses_a_branch(tmp_path):
    body = ("X1 VDD mid VSS rppd w=2u l=6u\n"
            "X2 mid OUT0 VSS rppd w=2u l=6u\n"
            "X3 mid VSS VSS rppd w=2u l=6u")
    cell = passives.read_subckt(write(tmp_path, body), "hrm8_rl")
    with pytest.raises(PassiveError, match="joins 3"):
        passives.hand_resistance(cell, "VDD", "OUT0")


def test_series_path_refuses_another_port(tmp_path):
    body = "X1 OUT0 VSS VSS rppd w=2u l=6u"
    cell = passives.read_subckt(write(tmp_path, body), "hrm8_rl")
    with pytest.raises(PassiveError, match="reaches port VSS"):
        passives.hand_resistance(cell, "VDD", "OUT0")


def test_hand_capacitance_area_and_perimeter():
    cell = passives.read_subckt(CASES / "hrm8_cin.spice", "hrm8_cin")
    unit = 1.5e-3 * 36e-6 ** 2 + 40e-12 * 4 * 36e-6
    assert passives.hand_capacitance(cell, "IN4", "IN0") == \
        pytest.approx(2 * unit, rel=1e-12)
    # two units of 1296 um2: 0.01/sqrt(2592)
    assert passives.random_sigma(cell, "IN0", "IN4") == \
        pytest.approx(0.01 / math.sqrt(2592), rel=1e-3)


def test_capacitor_not_drawn_fails():
    cell = passives.read_subckt(CASES / "hrm8_cin.spice", "hrm8_cin")
    with pytest.raises(PassiveError, match="no cap_cmim between IN0"):
        passives.hand_capacitance(cell, "IN0", "IN1")


# ---------------------------------------------------------------------------
# Run output
# ---------------------------------------------------------------------------

LOADS = (Measurement("RL0", "R", "VDD", "OUT0"),)
CIN0  = Measurement("CIN0", "C", "IN0", "IN4")


def test_resistance_from_the_low_end_current():
    values = passives.printed_currents("i(vout0) = 2.5e-04\n")
    assert passives.resistances(values, LOADS)["RL0"] == pytest.approx(1600)


@pytest.mark.parametrize("text, message", [
    ("i(vout0) = -2.5e-04\n", "not a positive"),
    ("i(vout1) = 2.5e-04\n", "no i\\(vout0\\)"),
])
def test_resistance_wrong_sense_or_missing_fails(text, message):
    with pytest.raises(PassiveError, match=message):
        passives.resistances(passives.printed_currents(text), LOADS)


def test_garbled_current_fails():
    with pytest.raises(PassiveError, match="no number"):
        passives.printed_currents("i(vout0) = 2.5x-04\n")


def test_capacitance_from_the_coupled_plate():
    omega = 2 * math.pi * passives.PROBE_HZ
    text = (f"i(vin0) = 0,{-omega * 4.1e-12:.9e}\n"
            f"i(vin4) = 0,{omega * 4.0e-12:.9e}\n")
    coupling, total = passives.capacitance(
        passives.printed_currents(text), CIN0, None)
    assert coupling == pytest.approx(4.0e-12, rel=1e-6)
    assert total == pytest.approx(4.1e-12, rel=1e-6)


def test_capacitance_of_wrong_sense_fails():
    text = "i(vin0) = 0,2.5e-4\ni(vin4) = 0,-2.5e-4\n"
    with pytest.raises(PassiveError, match="not positive"):
        passives.capacitance(passives.printed_currents(text), CIN0, None)


def test_capacitance_without_imaginary_part_fails():
    text = "i(vin0) = 2.5e-4\ni(vin4) = 2.5e-4\n"
    with pytest.raises(PassiveError, match="no imaginary"):
        passives.capacitance(passives.printed_currents(text), CIN0, None)


# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

def test_compare_just_inside_and_just_past():
    assert passives.compare("x", 1.0199, 1.0, 0.02) == pytest.approx(0.0199)
    with pytest.raises(PassiveError, match="bound 2.0%"):
        passives.compare("x", 1.0201, 1.0, 0.02)
    with pytest.raises(PassiveError):
        passives.compare("x", 0.9799, 1.0, 0.02)


def test_compare_catches_a_factor_of_two():
    with pytest.raises(PassiveError):
        passives.compare("x", 2.0, 1.0, 0.03)


@pytest.mark.parametrize("values", [
    {"a": 1.0, "b": 1.1, "c": 1.05},
    {"c": 1.05, "b": 1.1, "a": 1.0},
])
def test_spread_in_both_orders(values):
    least, greatest, part = passives.spread(values)
    assert (least, greatest) == ("a", "b")
    assert part == pytest.approx(0.1 / 1.05)


def test_spread_of_one_value_fails():
    with pytest.raises(PassiveError):
        passives.spread({"a": 1.0})


def test_bounds_just_past():
    assert passives.at_least("c", 4.0e-12, 4.0e-12) == 4.0e-12
    with pytest.raises(PassiveError, match="under"):
        passives.at_least("c", 3.999e-12, 4.0e-12)
    with pytest.raises(PassiveError, match="more than 2.0%"):
        passives.within("r", 1632.1, 1600, 0.02)
    assert passives.within("r", 1631.9, 1600, 0.02) == 1631.9


# ---------------------------------------------------------------------------
# The drawn loads
# ---------------------------------------------------------------------------

ROOT = Path(__file__).resolve().parent.parent


def test_hand_value_of_the_drawn_loads():
    # 2 x (70 ohm + 260 ohm x 2.84 um / 1.012 um)
    cell = passives.read_subckt(ROOT / "spice" / "hrm8_rl.spice", "hrm8_rl")
    formula, _ = passives.hand_resistance(cell, "VDD", "OUT5")
    assert formula == pytest.approx(2 * (70 + 260 * 2.84 / 1.012), rel=1e-9)
    assert formula == pytest.approx(1599.3, abs=0.1)


def test_current_printed_twice_fails():
    with pytest.raises(PassiveError, match="twice"):
        passives.printed_currents("i(vout0) = 2.5e-04\ni(vout0) = 2.5e-04\n")


@pytest.mark.parametrize("pairs, worst", [
    ((("a", "b"), ("c", "d")), ("c", "d")),
    ((("c", "d"), ("a", "b")), ("c", "d")),
])
def test_sample_sigmas_name_the_greatest_pair(pairs, worst):
    rows = [(1000, 1000, 1010, 990), (1000, 1000, 990, 1010),
            (1001, 999, 1000, 1000)]
    samples = [dict(zip("abcd", row)) for row in rows]
    single, sigmas, found = passives.sample_sigmas(samples, pairs)
    assert found == worst
    assert sigmas[("c", "d")] > sigmas[("a", "b")] > 0
    # a and b: deviations of +-0.1% in one sample of three
    assert sigmas[("a", "b")] == pytest.approx(
        math.sqrt(((0.002 - 0.002 / 3) ** 2 + 2 * (0.002 / 3) ** 2) / 2))
    assert single > 0


@pytest.mark.parametrize("samples", [
    [], [{"a": 1000.0}], [{"a": 1000.0}, {"b": 1000.0}],
])
def test_sample_sigmas_of_too_few_or_unequal_samples_fail(samples):
    with pytest.raises(PassiveError):
        passives.sample_sigmas(samples, ())


def test_bench_value_of_the_loads_agrees_with_the_hand_value(tmp_path):
    import shutil
    import sys
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    sys.path.insert(0, str(ROOT / "scripts"))
    import passive_values as bench
    from concurrent.futures import ThreadPoolExecutor
    tt = [c for c in bench.passive_corners() if c.name == "tt"]
    with ThreadPoolExecutor(max_workers=1) as pool:
        cell, values, _ = bench.measure_cell(
            "hrm8_rl", ROOT / "spice" / "hrm8_rl.spice", tmp_path, tt, pool)
    for ohm in values["tt"].values():
        assert ohm == pytest.approx(1599.3, rel=1e-3)
