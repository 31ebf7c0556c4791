# ---------------------------------------------------------------------------
# test_time_switch_core.py  switch core timing run and unit bench
# ---------------------------------------------------------------------------
"""Output parsing, device counting, deck limits and two short ngspice runs."""

import importlib.util
import os
import shutil
from pathlib import Path

import pytest

from llaweave import design
from llaweave.netlist import switch_array_ports

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "time_switch_core.py"
BENCH  = ROOT / "benches" / "switch_unit.sp"

_spec = importlib.util.spec_from_file_location("time_switch_core", SCRIPT)
tsc = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(tsc)
TimingError = tsc.TimingError


@pytest.fixture
def p():
    return design.load()["switch_array"]


def need_ngspice():
    """A missing simulator or kit fails the test, never skips it."""
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"


# ---------------------------------------------------------------------------
# Reading ngspice output
# ---------------------------------------------------------------------------

GOOD_OUTPUT = """
Circuit: switch_timing transient of the switch core for its run time
No. of Data Rows : 20293
ibuf_a              =  6.866e-05 from=  1.89e-08 to=  1.92e-08
ibuf_ua = 6.866000e+01
tend_ns = 2.000000e+01

Total analysis time (seconds) = 12.73

Note: Simulation executed from .control section
"""


def test_good_output_is_read():
    values = tsc.read_run(GOOD_OUTPUT, 20.0)
    assert values["ibuf_ua"] == pytest.approx(68.66)
    assert values["tend_ns"] == pytest.approx(20.0)
    assert values["analysis_s"] == pytest.approx(12.73)
    assert values["points"] == 20293


def test_missing_figure_line_fails():
    text = GOOD_OUTPUT.replace("ibuf_ua = 6.866000e+01\n", "")
    with pytest.raises(TimingError, match="ibuf_ua: found 0 times"):
        tsc.read_run(text, 20.0)


@pytest.mark.parametrize("garbled", ["6.86.6e+01", "6.866e+0x", "nan", "inf",
                                     "--"])
def test_garbled_number_fails(garbled):
    text = GOOD_OUTPUT.replace("6.866000e+01", garbled)
    with pytest.raises(TimingError, match="ibuf_ua"):
        tsc.read_run(text, 20.0)


def test_repeated_figure_fails():
    text = GOOD_OUTPUT + "ibuf_ua = 6.866000e+01\n"
    with pytest.raises(TimingError, match="found 2 times"):
        tsc.read_run(text, 20.0)


def test_short_transient_fails():
    text = GOOD_OUTPUT.replace("tend_ns = 2.000000e+01",
                               "tend_ns = 1.999900e+01")
    with pytest.raises(TimingError, match="ended at 19.999 ns"):
        tsc.read_run(text, 20.0)


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xdut path1 hrm8_sw",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
    "run simulation(s) aborted",
    "ERROR: fatal error in ngspice, exit(1)",
])
def test_error_line_fails(line):
    with pytest.raises(TimingError, match="ngspice reported"):
        tsc.read_run(GOOD_OUTPUT + line + "\n", 20.0)


@pytest.mark.parametrize("old, new", [
    ("Total analysis time (seconds) = 12.73\n", ""),
    ("= 12.73", "= 12..73"),
    ("No. of Data Rows : 20293\n", ""),
    ("Rows : 20293", "Rows : 2029x"),
])
def test_missing_or_garbled_run_line_fails(old, new):
    with pytest.raises(TimingError):
        tsc.read_run(GOOD_OUTPUT.replace(old, new), 20.0)


# ---------------------------------------------------------------------------
# Device counting and ports
# ---------------------------------------------------------------------------

SMALL_NETLIST = """* small netlist
.subckt cell A B C VSS
XN1 A G1 B VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XN2 A G2 C VSS sg13_lv_nmos w=14u l=0.13u
+ ng=7 m=2
xn3 b g3 c vss SG13_LV_NMOS w=2u l=0.13u ad=1p as=1p pd=4u ps=4u
XP1 A G4 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
M1 A G5 B VSS nmodel w=1u l=0.13u
M2 A G6 B VSS nmodel w=1u l=0.13u nf=3
* XN9 A G B VSS sg13_lv_nmos w=2u l=0.13u ng=5
XBUF A B other_cell
R1 A B 100
C1 A VSS 1.2f
Cw2 B VSS 0.4f
C3 C VSS 0.1f $ sg13_lv_nmos in a comment
.ends cell
"""


def test_device_counter_counts_mos_lines_only():
    devices, fingers = tsc.count_devices(SMALL_NETLIST)
    assert devices == 6
    assert fingers == 1 + 14 + 1 + 2 + 1 + 3


def test_device_counter_refuses_garbled_fingers():
    with pytest.raises(TimingError, match="XN1 ng"):
        tsc.count_devices(SMALL_NETLIST.replace("ng=1 m=1", "ng=1x m=1"))


def test_reference_netlists_count(p):
    merged = tsc.reference_netlist(p, False, "merged.spice")
    unit = tsc.reference_netlist(p, True, "unit.spice")
    assert tsc.count_devices(merged) == (48, 272)
    assert tsc.count_devices(unit) == (272, 272)
    for text in (merged, unit):
        assert tsc.subckt_ports(text, "hrm8_sw") == switch_array_ports(p)
        assert "XS1_1" in text or "XS1_1_0" in text


def test_reference_switch_follows_slot_rule(p):
    merged = tsc.reference_netlist(p, False, "merged.spice")
    assert ("XS1_0 BUF0 P7 PATH1 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1"
            in merged.splitlines())
    assert ("XS2_0 BUF0 P6 PATH2 VSS sg13_lv_nmos w=14u l=0.13u ng=7 m=1"
            in merged.splitlines())


def test_missing_port_fails(p):
    ports = switch_array_ports(p)
    with pytest.raises(TimingError, match=r"missing \['P7'\]"):
        tsc.check_ports(ports[:-2] + ["VSS"], ports)


def test_ports_are_taken_in_the_netlist_order(p, tmp_path):
    ports = list(reversed(switch_array_ports(p)))
    text = tsc.deck_text(tmp_path / "n.spice", ports, "hrm8_sw", 5.0, p)
    assert "xdut " + " ".join(q.lower() for q in ports) + " hrm8_sw" in text


# ---------------------------------------------------------------------------
# Deck limits and the sanity window
# ---------------------------------------------------------------------------

def test_ns_just_under_one_period_fails(p, tmp_path):
    ports = switch_array_ports(p)
    with pytest.raises(TimingError, match="under one LO period"):
        tsc.deck_text(tmp_path / "n.spice", ports, "hrm8_sw", 4.99, p)
    text = tsc.deck_text(tmp_path / "n.spice", ports, "hrm8_sw", 5.0, p)
    assert "tran 1p 5n" in text


@pytest.mark.parametrize("step, ok", [(0, False), (1, True), (30, True),
                                      (31, False)])
def test_step_limits(p, tmp_path, step, ok):
    ports = switch_array_ports(p)
    if ok:
        text = tsc.deck_text(tmp_path / "n.spice", ports, "hrm8_sw", 20.0, p,
                             step)
        assert f"tran {step}p 20n" in text
    else:
        with pytest.raises(TimingError, match="step-ps"):
            tsc.deck_text(tmp_path / "n.spice", ports, "hrm8_sw", 20.0, p,
                          step)


def test_sanity_window_by_hand(p):
    # last period from 15 ns, slot 6 from 18.75 ns, middle half of 625 ps
    assert tsc.sanity_window_ps(20.0, p) == (18906.25, 19218.75)
    assert tsc.sanity_window_ps(22.0, p) == (18906.25, 19218.75)


def test_deck_has_no_field_left(p, tmp_path):
    text = tsc.deck_text(tmp_path / "n.spice", switch_array_ports(p),
                         "hrm8_sw", 20.0, p)
    assert "@" not in text
    assert ".param w1=5 w2=7 w3=5 w5=5 w6=7 w7=5" in text


# ---------------------------------------------------------------------------
# Runs that cannot run
# ---------------------------------------------------------------------------

def test_missing_pdk_root_fails(p, tmp_path, monkeypatch):
    netlist = tmp_path / "merged.spice"
    netlist.write_text(tsc.reference_netlist(p, False, netlist.name))
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TimingError, match="PDK_ROOT"):
        tsc.time_core(netlist, tmp_path / "run", 5.0)


def test_missing_netlist_exits_non_zero(tmp_path, capsys):
    code = tsc.main([str(tmp_path / "none.spice"), "--out",
                     str(tmp_path / "run")])
    assert code != 0
    assert "cannot be read" in capsys.readouterr().err


def test_ngspice_failure_fails(p, tmp_path):
    need_ngspice()
    netlist = tmp_path / "broken.spice"
    text = tsc.reference_netlist(p, False, netlist.name)
    netlist.write_text(text.replace("XS1_0 BUF0 P7 PATH1 VSS sg13_lv_nmos",
                                    "XS1_0 BUF0 P7 PATH1 VSS no_such_model"))
    with pytest.raises(TimingError, match="ngspice"):
        tsc.time_core(netlist, tmp_path / "run", 5.0)


# ---------------------------------------------------------------------------
# Short real runs
# ---------------------------------------------------------------------------

def test_short_run_matches_hand_calculation(p, tmp_path):
    need_ngspice()
    netlist = tmp_path / "merged.spice"
    netlist.write_text(tsc.reference_netlist(p, False, netlist.name))
    figures = tsc.time_core(netlist, tmp_path / "run", 5.0)
    # 7 units of 10 uA split between 10 kohm and 100 ohm + about 94 ohm
    hand = 7 * 10.0 * 10e3 / (10e3 + 100 + 94)
    assert figures["ibuf_ua"] == pytest.approx(hand, rel=0.02)
    assert (figures["devices"], figures["fingers"]) == (48, 272)
    assert figures["points"] >= 5000
    assert figures["cpu_s"] > 0
    assert figures["cpu_s_per_ns"] == pytest.approx(figures["cpu_s"] / 5.0)
    assert figures["analysis_s"] <= figures["cpu_s"]


def test_unit_bench_reads_ideal_elements(tmp_path):
    need_ngspice()
    shutil.copy(BENCH, tmp_path / BENCH.name)
    text, _, _ = tsc.run_ngspice(tmp_path, BENCH.name)
    tsc.check_errors(text)
    values = tsc.parse_figures(text, ("ron_ohm", "ron_check_ohm", "cgate_ff",
                                      "cgate_check_ff"))
    assert values["ron_check_ohm"] == pytest.approx(100.0, rel=0.005)
    assert values["cgate_check_ff"] == pytest.approx(3.0, rel=0.005)
    # plausible ranges only
    assert 50 < values["ron_ohm"] < 200
    assert 1.5 < values["cgate_ff"] < 6
