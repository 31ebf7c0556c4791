# ---------------------------------------------------------------------------
# test_extracted.py  wiring capacitance reader and phase load check
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

from llaweave.extracted import (ExtractedError, spread, value,
                                wiring_capacitance)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "extracted"


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text, farads", [("1e-15", 1e-15), ("2f", 2e-15),
                                          ("0.5p", 0.5e-12), ("3", 3.0)])
def test_value(text, farads):
    assert value(text) == pytest.approx(farads)


@pytest.mark.parametrize("text", ["abc", "1e-15x2", "", "f"])
def test_value_refuses_garbage(text):
    with pytest.raises(ExtractedError):
        value(text)


def test_hand_sum():
    # A: 1 fF to B and 2 fF to VSS; B: 1 fF + 500 fF + 0.25 fF
    totals = wiring_capacitance(CASES / "small.spice", "cell")
    assert totals["A"] == pytest.approx(3.0)
    assert totals["B"] == pytest.approx(501.25)
    assert totals["VSS"] == pytest.approx(502.25)


def test_pieces_count_to_their_net():
    # A: 1 + 0.5 + 0.25 fF on A__n1, A__t2 and A; B: 0.5 + 0.25 + 4 fF
    totals = wiring_capacitance(CASES / "pieces.spice", "cell")
    assert totals["A"] == pytest.approx(1.75)
    assert totals["B"] == pytest.approx(4.75)
    assert totals["VSS"] == pytest.approx(5.0)
    assert not any("__" in net for net in totals)


def test_other_subcircuit_ignored():
    assert wiring_capacitance(CASES / "small.spice", "other")["A"] == \
        pytest.approx(9.0)


@pytest.mark.parametrize("case", ["garbled_value.spice",
                                  "garbled_fields.spice", "unended.spice",
                                  "absent.spice"])
def test_bad_netlist_refused(case):
    with pytest.raises(ExtractedError):
        wiring_capacitance(CASES / case, "cell")


def test_missing_cell_refused():
    with pytest.raises(ExtractedError):
        wiring_capacitance(CASES / "small.spice", "nocell")


# ---------------------------------------------------------------------------
# Spread
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("loads", [{"P0": 100.0, "P1": 102.0},
                                   {"P0": 102.0, "P1": 100.0}])
def test_spread_either_order(loads):
    low, high, spread_pct = spread(loads, ["P0", "P1"])
    assert (low, high) == (100.0, 102.0)
    assert spread_pct == pytest.approx(200.0 / 101.0)


def test_spread_missing_net():
    with pytest.raises(ExtractedError):
        spread({"P0": 1.0}, ["P0", "P1"])


def test_spread_all_zero():
    with pytest.raises(ExtractedError):
        spread({"P0": 0.0, "P1": 0.0}, ["P0", "P1"])


# ---------------------------------------------------------------------------
# Script limit
# ---------------------------------------------------------------------------

def _netlist(tmp_path, p7_femtofarads):
    lines = [".subckt hrm8_sw " + " ".join(f"P{m}" for m in range(8))
             + " VSS"]
    for m in range(8):
        load = p7_femtofarads if m == 7 else 100.0
        lines.append(f"Cw{m} P{m} VSS {load}f")
    lines.append(".ends hrm8_sw")
    path = tmp_path / "hrm8_sw.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def _run(path):
    return subprocess.run([sys.executable, "scripts/phase_load.py",
                           str(path), "--max-spread-pct", "2"],
                          cwd=ROOT, capture_output=True, text=True)


def test_script_just_inside(tmp_path):
    # spread 2.0 / 100.25 = 1.995 %
    assert _run(_netlist(tmp_path, 102.0)).returncode == 0


def test_script_just_past(tmp_path):
    # spread 2.1 / 100.2625 = 2.094 %
    result = _run(_netlist(tmp_path, 102.1))
    assert result.returncode == 1
    assert "FAIL" in result.stderr


def test_script_missing_netlist(tmp_path):
    result = _run(tmp_path / "none.spice")
    assert result.returncode == 1
