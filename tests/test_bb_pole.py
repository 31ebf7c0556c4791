# ---------------------------------------------------------------------------
# test_bb_pole.py  baseband pole bench reading and hand estimate
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import bb_pole as bench  # noqa: E402

CASES = ROOT / "tests" / "cases" / "passives"


def run_text(poles=(64e6, 66e6, 66.5e6, 65e6)):
    lines = []
    for k, pole in enumerate(poles):
        lines += [f"pole{k}               =  {pole:e}",
                  f"g{k}_low = 3.103e+03", f"zin{k}_low = 5.086e+02"]
    return "\n".join(lines) + "\n"


def test_reads_every_pair():
    run = bench.read_run(run_text())
    assert run[2] == (66.5e6, 3103.0, 508.6)


@pytest.mark.parametrize("text, message", [
    (run_text().replace("pole3", "pol3"), "pole3 for pair 3"),
    (run_text().replace("zin1_low = 5.086e+02", "zin1_low = 5.0x"),
     "no number"),
    (run_text().replace("g0_low = 3.103e+03", "g0_low = -3.1e+03"),
     "not a positive"),
    ("", "pair 0"),
])
def test_missing_garbled_or_negative_fails(text, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_run(text)


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_least_pole_in_both_orders(order):
    runs = {"tt": bench.read_run(run_text()),
            "ss_hot": bench.read_run(run_text((51e6, 50e6, 52e6, 53e6)))}
    points = {label: runs[label] for label in order}
    assert bench.least_pole(points) == ("ss_hot", 1, 50e6)


def test_least_pole_of_nothing_fails():
    with pytest.raises(bench.BenchError):
        bench.least_pole({})


def test_hand_pole_by_hand():
    # 500 ohm across 4 pF: 79.58 MHz; 2 x 1.6 kohm across 0.15 pF: 331.6 MHz
    inner = 1 / (2 * math.pi * 500 * 4e-12)
    outer = 1 / (2 * math.pi * 3200 * 0.15e-12)
    assert inner == pytest.approx(79.577e6, rel=1e-4)
    assert outer == pytest.approx(331.57e6, rel=1e-4)
    assert bench.hand_pole(500, 4e-12, 1600, 0.15e-12) == \
        pytest.approx(77.38e6, rel=1e-3)


def test_bench_nodes():
    assert bench.bench_node("VSS") == "0"
    assert bench.bench_node("OUT7") == "out7"
    with pytest.raises(bench.BenchError, match="PATH1"):
        bench.bench_node("PATH1")


def test_missing_passive_cell_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot be read"):
        bench.read_cells(tmp_path)


def test_reads_case_cells():
    cells = bench.read_cells(CASES)
    assert set(cells) == set(bench.PASSIVE_CELLS)


def test_hand_pole_without_baseband_capacitor():
    assert bench.hand_pole(500, 4e-12, 1600, 0.0) == \
        pytest.approx(79.577e6, rel=1e-4)
