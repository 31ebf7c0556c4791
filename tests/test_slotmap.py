# ---------------------------------------------------------------------------
# test_slotmap.py  signed output phases of the ideal-switch model
# ---------------------------------------------------------------------------
"""Gain, signed phase and harmonic rejection of the slot-map model."""

import dataclasses
import math

import pytest

from llaweave import design
from llaweave.params import ideal_weights
from llaweave.slotmap import (LO_LAGS, LO_LEADS, OUTPUT_MAP_HRM8,
                              OutputResponse, SlotMapError,
                              check_output_phases, lags_deg,
                              output_responses, phase_failures,
                              rejection_db, rotation, window_periods)

OUTPUT_MAP_PLAIN   = ((0, 4), (1, 5), (2, 6), (3, 7))
OUTPUT_MAP_SWAPPED = ((0, 4), (5, 1), (6, 2), (7, 3))
OUTPUT_MAP_FLIPPED = ((0, 4), (3, 7), (6, 2), (5, 1))

EXACT_WEIGHTS = ideal_weights(8, 0)


@pytest.fixture(scope="module")
def array():
    return design.load()["switch_array"]


def phasors(*values):
    return [OutputResponse(f"BB{k}", k, k + 4, complex(value))
            for k, value in enumerate(values)]


def at(gain_db, lag_deg):
    return 10 ** (gain_db / 20) * complex(math.cos(math.radians(-lag_deg)),
                                          math.sin(math.radians(-lag_deg)))


# ---------------------------------------------------------------------------
# The chosen LO order and output map
# ---------------------------------------------------------------------------

def test_chosen_map_passes(array):
    assert check_output_phases(array, LO_LAGS, OUTPUT_MAP_HRM8) == []


def test_chosen_map_lags_by_45_degrees_above_lo(array):
    responses = output_responses(array, LO_LAGS, OUTPUT_MAP_HRM8, side=+1)

    assert lags_deg(responses) == pytest.approx([0, 45, 90, 135], abs=0.01)
    assert rotation(responses)[0] == +1


def test_chosen_map_leads_by_45_degrees_below_lo(array):
    responses = output_responses(array, LO_LAGS, OUTPUT_MAP_HRM8, side=-1)

    assert lags_deg(responses) == pytest.approx([0, -45, -90, -135], abs=0.01)
    assert rotation(responses)[0] == -1


def test_chosen_map_is_the_default(array):
    assert check_output_phases(array) == []


# ---------------------------------------------------------------------------
# Maps and orders that must fail
# ---------------------------------------------------------------------------

def test_leading_lo_order_flips_the_sideband(array):
    failures  = check_output_phases(array, LO_LEADS, OUTPUT_MAP_HRM8)
    responses = output_responses(array, LO_LEADS, OUTPUT_MAP_HRM8, side=+1)

    assert [f.split(":")[0] for f in failures] == ["BB1", "BB2", "BB3"]
    assert lags_deg(responses) == pytest.approx([0, -45, -90, -135], abs=0.01)
    assert rotation(responses)[0] == -1


def test_swapped_bb1_and_bb3_fail(array):
    failures = check_output_phases(array, LO_LAGS, OUTPUT_MAP_SWAPPED)

    assert [f.split(":")[0] for f in failures] == ["BB1", "BB3"]


def test_flipped_bb1_polarity_fails(array):
    failures  = check_output_phases(array, LO_LAGS, OUTPUT_MAP_FLIPPED)
    responses = output_responses(array, LO_LAGS, OUTPUT_MAP_FLIPPED)

    assert [f.split(":")[0] for f in failures] == ["BB1"]
    assert lags_deg(responses)[1] == pytest.approx(-135, abs=0.01)


def test_plain_map_with_lagging_lo_fails(array):
    failures  = check_output_phases(array, LO_LAGS, OUTPUT_MAP_PLAIN)
    responses = output_responses(array, LO_LAGS, OUTPUT_MAP_PLAIN)

    assert [f.split(":")[0] for f in failures] == ["BB1", "BB2", "BB3"]
    assert rotation(responses)[0] == -1


# ---------------------------------------------------------------------------
# Hand calculations
# ---------------------------------------------------------------------------

def test_exact_weights_gain_and_phase_by_hand(array):
    # staircase fundamental: (8 / pi) sin(22.5 deg) = 2.546479 * 0.382683
    #                        = 0.974495 per unit of sine amplitude
    # mixing halves it, the differential output doubles it: 0.974495
    # phase of BB0: -90 deg (sine against cosine reference)
    #               + 22.5 deg (half-slot hold delay) = -67.5 deg
    responses = output_responses(array, weights=EXACT_WEIGHTS)

    for response in responses:
        assert response.gain == pytest.approx(0.974495, rel=1e-4)
    assert responses[0].phase_deg == pytest.approx(-67.5, abs=0.05)
    assert responses[2].phase_deg == pytest.approx(-157.5, abs=0.05)


def test_exact_weights_phase_below_lo_by_hand(array):
    # sin(22.5 deg - d t) = cos(d t + 67.5 deg): phase +67.5 deg
    responses = output_responses(array, weights=EXACT_WEIGHTS, side=-1)

    assert responses[0].phase_deg == pytest.approx(67.5, abs=0.05)


def test_drawn_weights_gain_by_hand(array):
    # sine coefficient of 0, 5, 7, 5, 0, -5, -7, -5:
    #   (2 / 8) (7 + 7 + 4 * 5 * 0.707107) = 7.035534
    # times 0.974495 = 6.856095 unit currents
    responses = output_responses(array)

    assert responses[0].gain == pytest.approx(6.856095, rel=1e-4)
    assert responses[0].gain_db == pytest.approx(16.7214, abs=0.001)


def test_hrr3_of_575_staircase(array):
    # third-harmonic coefficient: (2 / 8) (4 * 5 * 0.707107 - 14) = 0.035534
    # hold ratio a1 / a3: 3 sin(22.5 deg) / sin(67.5 deg) = 1.242641
    # HRR3 = 20 log10(7.035534 / 0.035534 * 1.242641)
    #      = 20 log10(246.039) = 47.820 dB
    hrr3 = rejection_db(array, 3)

    assert hrr3 == pytest.approx(47.8, abs=0.2)
    assert hrr3 == pytest.approx(47.820, abs=0.01)


def test_hrr5_of_575_staircase(array):
    # hold ratio a1 / a5: 5 sin(22.5 deg) / sin(112.5 deg) = 2.071068
    # HRR5 = 20 log10(197.995 * 2.071068) = 20 log10(410.061) = 52.257 dB
    hrr5 = rejection_db(array, 5)

    assert hrr5 == pytest.approx(52.3, abs=0.2)
    assert hrr5 == pytest.approx(52.257, abs=0.01)


def test_exact_weights_reject_third_but_not_seventh(array):
    # seventh: the staircase image, a1 / a7 = 7, 16.90 dB
    assert rejection_db(array, 3, weights=EXACT_WEIGHTS) > 100
    assert rejection_db(array, 7, weights=EXACT_WEIGHTS) == pytest.approx(
        16.90, abs=0.01)


def test_rotation_ratio_by_hand():
    # I = 1, Q = -0.9j: upper |1 + 0.9| / 2 = 0.95, lower |1 - 0.9| / 2 = 0.05
    # 20 log10(0.95 / 0.05) = 20 log10(19) = 25.575 dB
    sense, ratio = rotation(phasors(1, 0, -0.9j))

    assert sense == +1
    assert ratio == pytest.approx(25.575, abs=0.001)


# ---------------------------------------------------------------------------
# Limits and orders of the rule
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("gain_db, fails", [
    (+0.49, False), (+0.51, True), (-0.49, False), (-0.51, True)])
def test_gain_limit(gain_db, fails):
    responses = phasors(at(0, 0), at(gain_db, 45), at(0, 90), at(0, 135))

    assert bool(phase_failures(responses, 45)) == fails


@pytest.mark.parametrize("error_deg, fails", [
    (+1.99, False), (+2.01, True), (-1.99, False), (-2.01, True)])
def test_phase_limit(error_deg, fails):
    responses = phasors(at(0, 0), at(0, 45), at(0, 90 + error_deg), at(0, 135))

    assert bool(phase_failures(responses, 45)) == fails


@pytest.mark.parametrize("step_error_deg, fails", [
    (+0.66, False), (+0.67, True), (-0.66, False), (-0.67, True)])
def test_systematic_phase_error_per_step(step_error_deg, fails):
    # the error adds up along the outputs and BB3 reaches the limit first
    step = 45 + step_error_deg
    responses = phasors(*(at(0, k * step) for k in range(4)))

    assert bool(phase_failures(responses, 45)) == fails


@pytest.mark.parametrize("phases, step_deg", [(8, 45.0), (12, 30.0),
                                              (4, 90.0)])
def test_check_expects_one_phase_step_per_output(monkeypatch, phases,
                                                 step_deg):
    from llaweave import slotmap
    taken = []
    monkeypatch.setattr(slotmap, "phase_failures",
                        lambda responses, step: taken.append(step) or [])
    array = StandIn(phases, 0, tuple(round(7 * w) for w in
                                    ideal_weights(phases, 0)),
                    lambda path, buffer: (buffer - path) % phases)
    output_map = tuple((k, k + phases // 2) for k in range(phases // 2))

    assert check_output_phases(array, lo_order=LO_LAGS,
                               output_map=output_map) == []
    assert taken == [step_deg]


def test_one_sample_a_slot_accepted(array):
    responses = output_responses(array, samples_per_slot=1)

    assert [r.name for r in responses] == ["BB0", "BB1", "BB2", "BB3"]
    assert all(r.gain > 0 for r in responses)


@pytest.mark.parametrize("first_db, other_db", [(0, 0.6), (0.6, 0)])
def test_gain_compared_in_both_orders(first_db, other_db):
    responses = phasors(at(first_db, 0), at(other_db, 45), at(other_db, 90),
                        at(other_db, 135))

    assert len(phase_failures(responses, 45)) == 3


def test_rotation_in_both_orders():
    assert rotation(phasors(1, 0, -0.9j))[0] == +1
    assert rotation(phasors(1, 0, +0.9j))[0] == -1
    assert rotation(phasors(1, 0, 0))[0] == 0


def test_output_without_gain_fails():
    assert phase_failures(phasors(1, 0, at(0, 90), at(0, 135)), 45) == [
        "BB1: no gain"]
    assert phase_failures(phasors(0, 1, 1, 1), 45) == ["BB0: no gain"]


# ---------------------------------------------------------------------------
# Missing and garbled inputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("lo_order", [0, 2, -2, "lags", True, None, 1.0])
def test_unknown_lo_order_raises(array, lo_order):
    with pytest.raises(SlotMapError, match="lo_order"):
        check_output_phases(array, lo_order)


@pytest.mark.parametrize("output_map", [
    ((0, 4), (7, 3), (6, 2), (5, 8)),
    ((0, 4), (7, 3), (6, 2), (-1, 1)),
    ((0, 0),),
    ((0, 4, 1),),
    ((0, "4"),),
    (),
    None,
    "BB0",
])
def test_garbled_output_map_raises(array, output_map):
    with pytest.raises(SlotMapError, match="output_map"):
        check_output_phases(array, LO_LAGS, output_map)


@pytest.mark.parametrize("delta, periods", [
    (0.1, 7), (0.1, 0), (0.1, 2.0), (math.pi / 10, None), (0, None),
    (0.5, None), (-0.1, None), ("0.1", None), (None, None)])
def test_garbled_delta_grid_raises(array, delta, periods):
    with pytest.raises(SlotMapError):
        check_output_phases(array, delta=delta, periods=periods)


def test_window_holds_whole_if_periods():
    assert window_periods(0.1) == 10
    assert window_periods(0.125) == 8
    assert window_periods(0.1, 30) == 30


@pytest.mark.parametrize("changes", [
    {"side": 0}, {"side": 2}, {"harmonic": 0}, {"harmonic": 200},
    {"weights": [0, 5, 7, 5]}, {"weights": [5, 5, 7, 5, 0, 5, 7, 5]},
    {"weights": [0, 5, -7, 5, 0, 5, 7, 5]}, {"weights": [0] * 8},
    {"samples_per_slot": 0}])
def test_garbled_model_input_raises(array, changes):
    with pytest.raises(SlotMapError):
        output_responses(array, **changes)


@dataclasses.dataclass
class StandIn:
    phases:   int
    phi0_deg: int
    weights:  tuple
    rule:     object

    def slot(self, path, buffer):
        return self.rule(path, buffer)


@pytest.mark.parametrize("rule, message", [
    (lambda path, buffer: 0,                      "buffers at once"),
    (lambda path, buffer: buffer % 4,             "buffers at once"),
    (lambda path, buffer: (buffer - path) % 8 + 1, "no slot"),
])
def test_broken_slot_rule_raises(rule, message):
    stand_in = StandIn(8, 0, (0, 5, 7, 5, 0, 5, 7, 5), rule)

    with pytest.raises(SlotMapError, match=message):
        output_responses(stand_in)


def test_array_without_slot_raises():
    class Bare:
        phases   = 8
        phi0_deg = 0
        weights  = (0, 5, 7, 5, 0, 5, 7, 5)

    with pytest.raises(SlotMapError, match="missing slot"):
        output_responses(Bare())


def test_empty_or_garbled_responses_raise():
    with pytest.raises(SlotMapError):
        phase_failures([], 45)
    with pytest.raises(SlotMapError):
        phase_failures(phasors(1, complex("nan")), 45)
    with pytest.raises(SlotMapError):
        phase_failures([1, 2], 45)
    with pytest.raises(SlotMapError):
        rotation(phasors(1, 1))
