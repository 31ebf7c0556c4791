# ---------------------------------------------------------------------------
# test_switch_phase.py  switch core phase bench and its measurement
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import switch_phase as bench  # noqa: E402

SCHEMATIC = ROOT / "spice" / "hrm8_sw.spice"
SWAPPED = ((0, 4), (5, 1), (6, 2), (7, 3))


# ---------------------------------------------------------------------------
# Synthetic waveforms
# ---------------------------------------------------------------------------

def _waveforms(amplitudes_a, lags_deg, step_ps=10):
    """Buffer voltages whose output currents have the given phasors."""
    count = (bench.SETTLE_NS + bench.WINDOW_NS) * 1000 // step_ps + 1
    times = np.arange(count) * step_ps * 1e-12
    voltages = np.zeros((count, 8))
    for (positive, negative), amplitude, lag in zip(
            bench.OUTPUT_MAP_HRM8, amplitudes_a, lags_deg):
        current = amplitude * np.cos(2 * np.pi * bench.IF_HZ * times
                                     - np.radians(lag))
        voltages[:, positive] += current * bench.RBUF_OHM / 2
        voltages[:, negative] -= current * bench.RBUF_OHM / 2
    return times, voltages


def test_phasors_hand_values():
    times, voltages = _waveforms([64e-6] * 4, [0, 45, 90, 135])
    responses = bench.phasors(times, voltages)
    for k, response in enumerate(responses):
        assert response.gain == pytest.approx(64e-6, rel=1e-6)
    lines, failures = bench.report(responses)
    assert failures == []
    assert "bb2_lag_deg = 90.000" in lines


@pytest.mark.parametrize("lags", [[0, 45, 90, 137.1], [0, 47.1, 90, 135]])
def test_phase_just_past_limit(lags):
    times, voltages = _waveforms([64e-6] * 4, lags)
    _, failures = bench.report(bench.phasors(times, voltages))
    assert len(failures) == 1


@pytest.mark.parametrize("amplitudes", [[64e-6, 64e-6, 60e-6, 64e-6],
                                        [60e-6, 64e-6, 64e-6, 64e-6]])
def test_gain_spread_either_order(amplitudes):
    times, voltages = _waveforms(amplitudes, [0, 45, 90, 135])
    _, failures = bench.report(bench.phasors(times, voltages))
    assert failures


def test_mirrored_rotation_fails():
    times, voltages = _waveforms([64e-6] * 4, [0, -45, -90, -135])
    _, failures = bench.report(bench.phasors(times, voltages))
    assert any("rotate" in failure for failure in failures)


def test_uneven_sampling_refused():
    times, voltages = _waveforms([64e-6] * 4, [0, 45, 90, 135])
    times = times.copy()
    times[3000] += 3e-12
    with pytest.raises(bench.BenchError):
        bench.phasors(times, voltages)


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def _table(tmp_path, header, rows):
    path = tmp_path / "buffers.txt"
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


HEADER = "time " + " ".join(f"v(buf{j})" for j in range(8)) + " v(vref)"


def test_read_buffers_subtracts_reference(tmp_path):
    rows = ["0 " + " ".join(["0.31"] * 8) + " 0.3",
            "1e-11 " + " ".join(["0.32"] * 8) + " 0.3"]
    times, voltages = bench.read_buffers(_table(tmp_path, HEADER, rows))
    assert voltages[1, 5] == pytest.approx(0.02)


@pytest.mark.parametrize("header, rows", [
    (HEADER, ["0 " + " ".join(["0.3"] * 8) + " x0.3",
              "1e-11 " + " ".join(["0.3"] * 9)]),
    (HEADER.replace("v(buf3)", "v(buf9)"), ["0 " + " ".join(["0.3"] * 9)] * 2),
    (HEADER, ["0 " + " ".join(["0.3"] * 7)] * 2),
    (HEADER, []),
])
def test_read_buffers_refuses_garbage(tmp_path, header, rows):
    with pytest.raises(bench.BenchError):
        bench.read_buffers(_table(tmp_path, header, rows))


def test_read_buffers_refuses_missing(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_buffers(tmp_path / "none.txt")


@pytest.mark.parametrize("harmonic, corner, step", [
    (2, "tt", 10), (1, "nokit", 10), (1, "tt", 0), (1, "tt", 21)])
def test_deck_refuses_bad_settings(tmp_path, harmonic, corner, step):
    with pytest.raises(bench.BenchError):
        bench.write_deck(SCHEMATIC, tmp_path, harmonic, corner, step)


@pytest.mark.parametrize("step", [1, 20])
def test_deck_step_limits(tmp_path, step):
    bench.write_deck(SCHEMATIC, tmp_path, 1, "tt", step)
    assert f"tran {step}p 65n" in (tmp_path / "switch_phase.sp").read_text()


def test_deck_refuses_missing_netlist(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.write_deck(tmp_path / "none.spice", tmp_path, 1, "tt", 10)


# ---------------------------------------------------------------------------
# Simulations of the schematic netlist
# ---------------------------------------------------------------------------

def _simulate(folder, edit=None):
    bench.write_deck(SCHEMATIC, folder, 1, "tt", 10)
    if edit:
        deck = folder / "switch_phase.sp"
        deck.write_text(edit(deck.read_text()))
    bench.run_deck(folder)
    return bench.phasors(*bench.read_buffers(folder / "buffers.txt"))


def test_schematic_against_hand_calculation(tmp_path):
    # staircase gain 7.0355 * (8/pi) sin(pi/8) = 6.856 per weight unit,
    # times 10 uA, times the share of each path current that leaves through
    # its switch (about 0.956 against 40 kohm per unit), times the share of
    # the output current that passes the 4 pF across a pair at 20 MHz (0.980)
    expected = 6.856 * 10e-6 * 0.956 * 0.980
    responses = _simulate(tmp_path)
    assert responses[0].gain == pytest.approx(expected, rel=0.03)
    _, failures = bench.report(responses)
    assert failures == []


def test_reversed_lo_order_fails(tmp_path):
    # LOk leads LO0: slot pulse Pm moves to slot (8 - m) mod 8
    def reverse(text):
        return re.sub(r"\{(\d)\*tslot\}",
                      lambda match: f"{{{(8 - int(match.group(1))) % 8}*tslot}}",
                      text)
    _, failures = bench.report(_simulate(tmp_path, reverse))
    assert any("rotate" in failure for failure in failures)


def test_swapped_outputs_fail(tmp_path):
    bench.write_deck(SCHEMATIC, tmp_path, 1, "tt", 10)
    bench.run_deck(tmp_path)
    times, voltages = bench.read_buffers(tmp_path / "buffers.txt")
    _, failures = bench.report(bench.phasors(times, voltages,
                                             output_map=SWAPPED))
    assert failures


def test_unknown_model_fails(tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(SCHEMATIC.read_text().replace("sg13_lv_nmos",
                                                     "nokit_nmos"))
    bench.write_deck(netlist, tmp_path, 1, "tt", 10)
    with pytest.raises(bench.BenchError):
        bench.run_deck(tmp_path)
