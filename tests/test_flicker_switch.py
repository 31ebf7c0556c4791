# ---------------------------------------------------------------------------
# test_flicker_switch.py  switch flicker noise forms and device sums
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest
import sympy as sp

from llaweave.analysis import switch_noise as model
from llaweave.analysis import symbols
from llaweave.analysis.report import Comparison, Table
from llaweave.analysis.symbols import AnalysisError

# sigma = 100 uV, T_LO S = 4 V
POINT = {"sigma": 1e-4, "T_LO": 2e-9, "S": 2e9}
NOISE = 1e-8 / 16


# ---------------------------------------------------------------------------
# Closed forms against hand figures
# ---------------------------------------------------------------------------

def test_scaled_switches_at_twelve_phases():
    # 8 (2 + cos 30 deg) cot 15 deg
    hand = 8 * 2.8660254037844386 * 3.7320508075688772 * NOISE
    value = model.evaluate(model.scaled_switches(), N=12, k=1, phi0=0, **POINT)
    assert value == pytest.approx(hand, rel=1e-9)


def test_scaled_switches_offset_sign():
    # phi0 = pi / 8 makes cos(pi/N - phi0) one
    hand = 8 * (2 - 0.7071067811865475) / 0.3826834323650898 * NOISE
    value = model.evaluate(model.scaled_switches(), N=8, k=3,
                        phi0=0.39269908169872414, **POINT)
    assert value == pytest.approx(hand, rel=1e-9)


def test_equal_switches():
    # 2 N (2 + cos 120 deg) = 24 x 1.5
    value = model.evaluate(model.equal_switches(), N=12, k=4, **POINT)
    assert value == pytest.approx(36 * NOISE, rel=1e-9)


def test_snr_exact():
    # C_1 = (12 / pi) sin 15 deg
    hand = 0.9886159294653691**2 / (8 * 2.8660254037844386
                                     * 3.7320508075688772 * NOISE)
    value = model.evaluate(model.snr_exact(), N=12, k=1, phi0=0, **POINT)
    assert value == pytest.approx(hand, rel=1e-9)


def test_snr_approximate():
    hand = 0.032724923474893676 * 1.6e9 / 2.8660254037844386
    value = model.evaluate(model.snr_approximate(), N=12, k=1, **POINT)
    assert value == pytest.approx(hand, rel=1e-9)


def test_simple_mixer():
    value = model.evaluate(model.simple_mixer(), **POINT)
    assert value == pytest.approx(64 * NOISE, rel=1e-9)


def test_simple_mixer_equal_gain():
    # (pi/4)^2 for g_m, 4/pi for the switches
    scaled = model.evaluate(model.simple_mixer_equal_gain("scaled"), **POINT)
    unit = model.evaluate(model.simple_mixer_equal_gain("unit"), **POINT)
    assert scaled == pytest.approx(50.26548245743669 * NOISE, rel=1e-9)
    assert unit == pytest.approx(39.47841760435743 * NOISE, rel=1e-9)


# ---------------------------------------------------------------------------
# Pulse model
# ---------------------------------------------------------------------------

def test_division_area_is_half_the_shift_difference():
    early, late, area = model.division_area()
    assert sp.simplify(area - (early - late) / 2) == 0


def test_switch_areas():
    # path 2 of 8 carries sin 90 deg = 1 and conducts in slot 1
    half = model.V_n / (2 * symbols.S)
    pulses = {(pulse.buffer, pulse.slot): pulse.area
              for pulse in model.switch_areas(2, 3, 8, 0)}
    assert pulses == {(3, 1): half, (3, 2): half, (2, 1): -half,
                      (4, 2): -half}


def divided_currents(phases, angle, offsets, overlap=0.004, points=200000):
    """Buffer currents over one LO period (T = 1) from the conductances.

    Each switch conducts on a window one slot plus the overlap long, its
    conductance rising and falling at unit slope and raised by its time
    shift; each path's current divides between its switches in proportion.
    """
    time = (np.arange(points) + 0.5) / points
    buffers = np.zeros((phases, points))
    for path in range(phases):
        current = math.sin(2 * math.pi * path / phases + angle)
        conductance = np.zeros((phases, points))
        for buffer in range(phases):
            slot = (buffer - path) % phases
            into = (time - slot / phases + overlap / 2) % 1.0
            width = 1 / phases + overlap
            ramp = np.minimum(np.minimum(into, width - into), 2 * overlap)
            ramp = np.where(into <= width, ramp,
                            -np.minimum(into - width, 1 - into))
            shift = offsets.get((path, buffer), 0.0)
            conductance[buffer] = np.maximum(0.0, ramp + shift)
        buffers += current * conductance / conductance.sum(axis=0)
    return time, buffers


def test_switch_areas_against_current_division():
    # one gate offset, delta pulses against the divided waveform
    phases, angle, shift = 8, 0.2, 2e-4
    time, ideal = divided_currents(phases, angle, {})
    _, noisy = divided_currents(phases, angle, {(2, 3): shift})
    pulses = model.switch_areas(2, 3, phases, angle)
    for buffer in range(phases):
        for harmonic in (1, 2):
            phasor = np.exp(-2j * math.pi * harmonic * time)
            measured = np.mean((noisy[buffer] - ideal[buffer]) * phasor)
            predicted = sum(
                float(pulse.area.subs({model.V_n: shift, symbols.S: 1}))
                * np.exp(-2j * math.pi * harmonic * pulse.slot / phases)
                for pulse in pulses if pulse.buffer == buffer)
            assert abs(measured - predicted) < 0.02 * 0.5 * shift


def test_switch_term_own_buffer():
    # |1 + exp(-j pi/4)|^2 = 2 + 2 cos 45 deg
    term = model.switch_term(2, 0, 8, k=1, phi0=0, output="buffer")
    value = model.evaluate(term, **POINT)
    assert value == pytest.approx(3.414213562373095 * NOISE, rel=1e-9)


def test_switch_term_neighbour():
    # path 1: |I| = 0.70711, one unit pulse; scaled sigma^2 / 0.70711
    scaled = model.switch_term(1, 1, 8, k=2, phi0=0, output="buffer")
    equal = model.switch_term(1, 1, 8, k=2, phi0=0, sizing="equal",
                           output="buffer")
    assert model.evaluate(scaled, **POINT) == pytest.approx(
        0.7071067811865476 * NOISE, rel=1e-9)
    assert model.evaluate(equal, **POINT) == pytest.approx(0.5 * NOISE,
                                                       rel=1e-9)


def test_switch_term_far_column_is_zero():
    assert model.switch_term(2, 2, 8, k=1, phi0=0) == 0


@pytest.mark.parametrize("phases, harmonic, angle", [
    (4, 2, 0.3), (6, 3, 0.0), (12, 5, math.pi / 12), (32, 30, 0.1)])
@pytest.mark.parametrize("sizing", ["scaled", "equal"])
def test_sum_matches_closed_forms(phases, harmonic, angle, sizing):
    ratio = model.sum_ratio(phases, harmonic, angle, sizing)
    assert ratio == pytest.approx(1, abs=1e-12)


def test_symbolic_sum_at_eight_phases():
    total = model.switch_sum(8, phi0=0)
    closed = model.scaled_switches().subs({symbols.N: 8, symbols.phi0: 0})
    # cot(pi/8) = 1 + sqrt 2 needs the nested radicals taken apart
    assert sp.simplify(sp.radsimp(sp.expand(total / closed))) == 1


@pytest.mark.parametrize("phases", [4, 10, 16])
def test_sum_carries_the_harmonic_factor_exactly(phases):
    total = model.switch_sum(phases)
    closed = model.scaled_switches().subs(symbols.N, phases)
    ratio = sp.simplify(sp.expand_trig(sp.expand(total / closed)))
    assert ratio.free_symbols <= {symbols.phi0}


@pytest.mark.parametrize("phases", [4, 6, 12])
def test_equal_sum_is_equation_four(phases):
    total = model.switch_sum(phases, sizing="equal")
    closed = model.equal_switches().subs(symbols.N, phases)
    assert sp.simplify(sp.expand_trig(sp.expand(total / closed))) == 1


def test_pair_differs_only_at_four_phases():
    assert model.pair_ratio(4, 1) == pytest.approx(1, abs=1e-12)
    assert model.pair_ratio(4, 2) == pytest.approx(2, abs=1e-12)
    assert model.pair_ratio(8, 3) == pytest.approx(1, abs=1e-12)


def test_simple_mixer_device_sum():
    noise = 64 * NOISE
    assert model.evaluate(model.simple_mixer_sum(2), **POINT) == pytest.approx(
        noise, rel=1e-9)
    assert model.simple_mixer_sum(3) == 0
    assert model.simple_mixer_ratio(4) == 1
    assert model.simple_mixer_ratio(1) == 0


def test_snr_ratio_is_four():
    assert model.snr_ratio(12, 1) == pytest.approx(4, rel=1e-12)


def test_hrm8_drawn_sum():
    # 4 (2 + cos 45 deg) (5 + 7 + 5 + 5 + 7 + 5) / 7
    hand = 4 * 2.7071067811865475 * 34 / 7
    ratio = model.sum_ratio(8, 1, 0.0, output="pair",
                            weights=model.HRM8_WEIGHTS)
    closed = 8 * 2.7071067811865475 * 0.9238795325112867 / 0.3826834323650898
    assert ratio * closed == pytest.approx(hand, rel=1e-9)


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def test_example_row_at_first_harmonic():
    # 10 log10(pi / 96 x 1.6e9 / 2.86603) = 72.617 dB
    example = model.tables()[0]
    assert isinstance(example, Table)
    rows = {row.quantity: row for row in example.rows}
    approximate = rows["blocker to signal for 0 dB SNR, k = 1, "
                       "(5) approximation"]
    exact = rows["blocker to signal for 0 dB SNR, k = 1, (5) exact"]
    assert isinstance(approximate, Comparison)
    assert approximate.paper == "about 70 dB"
    assert approximate.ours == "72.62 dB"
    assert exact.ours == "72.62 dB"
    assert approximate.difference == "+2.62 dB"


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

GOOD = {"N": 12, "k": 1, "phi0": 0.0, **POINT}


@pytest.mark.parametrize("change", [
    {"N": 5}, {"N": 2}, {"sigma": 0.0}, {"sigma": -1.0}, {"k": 0},
    {"k": 11}, {"gain": 2.0}])
def test_evaluate_refuses(change):
    with pytest.raises(AnalysisError):
        model.evaluate(model.scaled_switches(), **{**GOOD, **change})


def test_evaluate_refuses_missing_parameter():
    values = dict(GOOD)
    del values["S"]
    with pytest.raises(AnalysisError):
        model.evaluate(model.scaled_switches(), **values)


@pytest.mark.parametrize("call", [
    lambda: model.switch_term(0, 0, 5),
    lambda: model.switch_term(0, 0, 2),
    lambda: model.switch_term(0, 0, 8, k=0),
    lambda: model.switch_term(0, 0, 8, k=7),
    lambda: model.switch_term(8, 0, 8),
    lambda: model.switch_term(0, 0, 8, sizing="drawn"),
    lambda: model.switch_term(0, 0, 8, output="cores"),
    lambda: model.switch_sum(5),
    lambda: model.switch_sum(8, k=7),
    lambda: model.switch_sum(8, phi0=1.0),
    lambda: model.switch_sum(8, weights=(1, 2, 3)),
    lambda: model.switch_sum(8, weights=(0,) * 8),
    lambda: model.switch_areas(0, 0, 7),
    lambda: model.sum_ratio(4, 3),
    lambda: model.snr_ratio(12, 11),
    lambda: model.snr_ratio(12, 1, against="rough"),
    lambda: model.simple_mixer_equal_gain("half"),
    lambda: model.simple_mixer_sum(0),
    lambda: model.quieter_phase_counts(0),
    lambda: model.quieter_phase_counts("N/3"),
    lambda: model.quieter_phase_counts(1, fraction=2.0),
    lambda: model.drawn_fundamental(6, weights=(1, 2)),
    lambda: model.blocker_ratio_decibels(1.0, 1.0, deviation=0.0),
    lambda: model.blocker_ratio_decibels(1.0, 1.0, deviation=-1.0)])
def test_functions_refuse(call):
    with pytest.raises(AnalysisError):
        call()
