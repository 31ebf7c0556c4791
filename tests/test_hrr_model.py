# ---------------------------------------------------------------------------
# test_hrr_model.py  behavioural HRR model, sweep and ngspice cross-check
# ---------------------------------------------------------------------------
import dataclasses
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from llaweave import design, slotmap
from llaweave.analysis.hrr_model import (CorePoint, HrrModelError,
                                         active_slots, buffer_impedance_ohm,
                                         flat_transconductance,
                                         load_ripple_units, model_error,
                                         output_responses, plan_error,
                                         rejections, worst_rejection_db)
from llaweave.slotmap import LO_LEADS, OutputResponse, phase_failures, rotation

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import hrr_check  # noqa: E402
import hrr_sweep  # noqa: E402

G_FLAT   = 0.529e-3
FLAT     = flat_transconductance(G_FLAT)
IDEAL    = CorePoint(r_unit_ohm=math.inf, c_pair_f=0.0, g_unit_s=FLAT)
SWAPPED  = ((0, 4), (5, 1), (6, 2), (7, 3))
MIRRORED = ((0, 4), (1, 5), (2, 6), (3, 7))


@pytest.fixture(scope="module")
def array():
    return design.load()["switch_array"]


# ---------------------------------------------------------------------------
# Hand staircase
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("harmonic", [1, 3, 5])
def test_ideal_paths_equal_the_staircase_model(array, harmonic):
    # no output admittance, no capacitance: each buffer carries the path
    # current of the slot-map model, times g_u per volt. That model samples
    # 256 points a period, so it reads about (2 pi h / 256)^2 / 24 low,
    # 6.5e-4 at the fifth harmonic
    ours = output_responses(IDEAL, harmonic)
    theirs = slotmap.output_responses(array, harmonic=harmonic)

    for a, b in zip(ours, theirs):
        assert a.phasor == pytest.approx(G_FLAT * b.phasor, rel=1e-3)


@pytest.mark.parametrize("c_pair_f", [0.0, 4e-12])
def test_ideal_paths_give_the_staircase_rejection(c_pair_f):
    # 47.820 and 52.257 dB (tests/test_slotmap.py); the pair capacitance
    # filters every tone at the same 20 MHz IF and cancels
    point = dataclasses.replace(IDEAL, c_pair_f=c_pair_f)
    _, hrr = rejections(point)

    assert hrr[3] == pytest.approx(47.820, abs=0.01)
    assert hrr[5] == pytest.approx(52.257, abs=0.01)


def test_ideal_gain_by_hand():
    # (2/8) (7 + 7 + 4 x 5 x 0.707107) x sin(pi/8) / (pi/8)
    # = 7.035534 x 0.974495 = 6.856095 units x 0.529 mS, and
    # 1 / |1 + j 2 pi 20 MHz 200 ohm 2 x 4 pF| = 1 / |1 + 0.201062 j|
    # = 0.980380 through the pair capacitance
    plain = output_responses(IDEAL, 1)[0]
    filtered = output_responses(dataclasses.replace(IDEAL, c_pair_f=4e-12),
                                1)[0]

    assert plain.gain == pytest.approx(6.856095 * 0.529e-3, rel=1e-6)
    assert filtered.gain == pytest.approx(6.856095 * 0.529e-3 * 0.980380,
                                          rel=1e-6)


def test_transconductance_tilt_by_hand():
    # 20 log10(0.543 / 0.529) = 0.2269 dB and 20 log10(0.558 / 0.529)
    # = 0.4636 dB off the staircase
    _, hrr = rejections(dataclasses.replace(IDEAL,
                                            g_unit_s=CorePoint().g_unit_s))

    assert hrr[3] == pytest.approx(47.820 - 0.2269, abs=0.01)
    assert hrr[5] == pytest.approx(52.257 - 0.4636, abs=0.01)


# ---------------------------------------------------------------------------
# Error term of the plan
# ---------------------------------------------------------------------------

def test_load_ripple_by_hand():
    # (1/8) |sum |w_n| exp(-j pi n / 2)| = 14 / 8 = 1.75, held for a
    # quarter of the ripple period: sin(pi/4) / (pi/4) = 0.900316
    assert load_ripple_units([0, 5, 7, 5, 0, 5, 7, 5]) == pytest.approx(
        1.57555, abs=1e-5)


def test_plan_error_by_hand():
    # 200 ohm beside 1 / (2 pi 400 MHz x 4 pF) = 99.47 ohm: 89.06 ohm;
    # 1.57555 / 10.6 kohm x 89.06 ohm = 1.324 %
    point = CorePoint(r_unit_ohm=10.6e3, c_pair_f=2e-12)

    assert buffer_impedance_ohm(point, 400e6) == pytest.approx(89.06,
                                                               abs=0.01)
    assert plan_error(point) == pytest.approx(0.01324, abs=1e-5)


@pytest.mark.parametrize("r_unit_ohm, c_pair_f", [(10.6e3, 2e-12),
                                                  (40e3, 4e-12)])
def test_model_error_near_the_plan_term(r_unit_ohm, c_pair_f):
    # the model's added third-harmonic error is 84 to 86 % of the plan's
    # single term at both points, far from a factor of two
    point = CorePoint(r_unit_ohm=r_unit_ohm, c_pair_f=c_pair_f)
    ratio = model_error(point) / plan_error(point)

    assert 0.80 < ratio < 0.90


def test_model_error_of_ideal_paths_is_zero():
    assert model_error(CorePoint(r_unit_ohm=math.inf)) == pytest.approx(
        0.0, abs=1e-12)


# ---------------------------------------------------------------------------
# Physical trends
# ---------------------------------------------------------------------------

def test_rejection_rises_with_resistance_and_capacitance():
    _, low = rejections(CorePoint(r_unit_ohm=10e3, c_pair_f=2e-12))
    _, more_r = rejections(CorePoint(r_unit_ohm=40e3, c_pair_f=2e-12))
    _, more_c = rejections(CorePoint(r_unit_ohm=10e3, c_pair_f=4e-12))

    assert more_r[3] > low[3] + 3
    assert more_c[3] > low[3] + 3


def test_path_capacitance_costs_rejection():
    _, plain = rejections(CorePoint())
    _, loaded = rejections(CorePoint(c_unit_f=10e-15))

    assert loaded[3] < plain[3] - 2


def test_outputs_equal_in_gain_and_45_degrees_apart():
    responses = output_responses(CorePoint(c_unit_f=10e-15), 1)

    assert phase_failures(responses, 45) == []
    assert responses[3].gain == pytest.approx(responses[0].gain, rel=1e-9)


# ---------------------------------------------------------------------------
# Worst of BB0 and BB2
# ---------------------------------------------------------------------------

def _responses(*gains):
    return [OutputResponse(f"BB{k}", k, k + 4, complex(gain))
            for k, gain in enumerate(gains)]


@pytest.mark.parametrize("bb0, bb2, expected", [
    (0.01, 0.001, 40.0), (0.001, 0.01, 40.0)])
def test_worst_of_bb0_and_bb2_in_both_orders(bb0, bb2, expected):
    fundamental = _responses(1, 1, 1, 1)
    harmonic = _responses(bb0, 0.5, bb2, 0.5)

    # BB1 and BB3 are not judged
    assert worst_rejection_db(fundamental, harmonic) == pytest.approx(
        expected)


def test_worst_uses_each_output_own_fundamental():
    fundamental = _responses(2, 1, 1, 1)
    harmonic = _responses(0.02, 1, 0.001, 1)

    assert worst_rejection_db(fundamental, harmonic) == pytest.approx(40.0)


@pytest.mark.parametrize("fundamental, harmonic", [
    (_responses(1, 1, 1), _responses(1, 1)),
    (_responses(0, 1, 1, 1), _responses(1, 1, 1, 1)),
    (_responses(1, 1, complex("nan"), 1), _responses(1, 1, 1, 1)),
    ([], []),
])
def test_worst_refuses_missing_or_garbled(fundamental, harmonic):
    with pytest.raises(HrrModelError):
        worst_rejection_db(fundamental, harmonic)


# ---------------------------------------------------------------------------
# Sense of rotation
# ---------------------------------------------------------------------------

def test_hrm8_outputs_rotate_forward():
    responses = output_responses(CorePoint(), 1)

    assert rotation(responses)[0] == +1
    assert rotation(responses, 1, 3)[0] == +1


def test_swapped_bb1_and_bb3_rotate_backward():
    responses = output_responses(CorePoint(), 1, output_map=SWAPPED)

    assert rotation(responses, 1, 3)[0] == -1
    assert phase_failures(responses, 45)


def test_reversed_lo_order_rotates_backward():
    responses = output_responses(CorePoint(), 1, lo_order=LO_LEADS)

    assert rotation(responses)[0] == -1
    assert rotation(responses, 1, 3)[0] == -1


def test_mirrored_pairs_rotate_backward():
    responses = output_responses(CorePoint(), 1, output_map=MIRRORED)

    assert rotation(responses)[0] == -1


def test_slot_order_of_both_lo_orders():
    assert active_slots(8, +1) == [0, 1, 2, 3, 4, 5, 6, 7]
    assert active_slots(8, -1) == [3, 2, 1, 0, 7, 6, 5, 4]


# ---------------------------------------------------------------------------
# Garbled model inputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("changes", [
    {"r_unit_ohm": 0}, {"r_unit_ohm": -40e3}, {"r_unit_ohm": math.nan},
    {"r_unit_ohm": "40k"}, {"r_unit_ohm": None}, {"r_unit_ohm": True},
    {"c_pair_f": -1e-12}, {"c_pair_f": math.inf}, {"c_unit_f": -1e-15},
    {"c_node_f": math.nan}, {"r_cb_ohm": 0}, {"r_cb_ohm": math.inf},
    {"f_if_hz": 100e6}, {"f_lo_hz": 0}, {"g_unit_s": ()},
    {"g_unit_s": "0.529"}, {"g_unit_s": ((220e6,),)},
    {"g_unit_s": ((220e6, -0.5e-3),)}, {"g_unit_s": ((220e6, "0.5m"),)},
])
def test_garbled_point_refused(changes):
    with pytest.raises(HrrModelError):
        dataclasses.replace(CorePoint(), **changes)


@pytest.mark.parametrize("options", [
    {"harmonic": 7}, {"harmonic": 0}, {"harmonic": "1"}, {"harmonic": True},
    {"point": None}, {"lo_order": 0}, {"output_map": ((0, 8),)},
    {"output_map": None}, {"weights": [0, 5, 7, 5]},
    {"weights": [0, 5, "7", 5, 0, 5, 7, 5]},
])
def test_garbled_model_input_refused(options):
    arguments = {"point": CorePoint(), "harmonic": 1}
    arguments.update(options)
    with pytest.raises(HrrModelError):
        output_responses(**arguments)


def test_broken_slot_rule_refused():
    @dataclasses.dataclass
    class Broken:
        phases:   int = 8
        phi0_deg: int = 0
        weights:  tuple = (0, 5, 7, 5, 0, 5, 7, 5)

        def slot(self, path, buffer):
            return buffer % 4

    with pytest.raises(HrrModelError, match="joined to 2 buffers"):
        output_responses(CorePoint(), 1, array=Broken())


# ---------------------------------------------------------------------------
# Sweep script
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("point, status, hrr3", [
    ("11.3,4", 0, 42.02), ("11.2,4", 1, 41.97)])
def test_exit_status_just_past_the_bound(capsys, point, status, hrr3):
    assert hrr_sweep.main(["--point", point, "--r-out-kohm", "40",
                           "--c-pair-pf", "4"]) == status
    assert f"hrr3_db = {hrr3:.2f}" in capsys.readouterr().out


@pytest.mark.parametrize("hrr3_db, fails", [
    (41.99, True), (42.0, False), (math.inf, False), (-math.inf, True),
    (math.nan, True)])
def test_verdict_limit(hrr3_db, fails):
    assert bool(hrr_sweep.verdict(hrr3_db)) == fails


def test_plan_point_passes():
    done = subprocess.run([sys.executable, str(ROOT / "scripts" /
                                               "hrr_sweep.py")],
                          capture_output=True, text=True)

    assert done.returncode == 0
    assert "hrr3_db = 46.32" in done.stdout
    assert "    40 kohm   41.84 / 49.97   44.27 / 50.85   46.32 / 51.48" \
        in done.stdout


@pytest.mark.parametrize("arguments", [
    ["--point", "40k,4"], ["--point", "40"], ["--point", "40,4,1"],
    ["--point", ""], ["--point", "nan,4"], ["--point=-40,4"],
    ["--point", "40,inf"], ["--point", "0,4"], ["--r-out-kohm", "abc"],
    ["--r-out-kohm", "10,,40"], ["--c-pair-pf", "0"], ["--c-pair-pf", "inf"],
    ["--gm-ms", "0.529,0.543"], ["--gm-ms", "0.529,0.543,x"],
    ["--c-unit-ff", "-1"], ["--c-node-ff", "nan"],
])
def test_garbled_option_fails(arguments):
    assert hrr_sweep.main(arguments) == 2


@pytest.mark.parametrize("arguments", [["--point"], ["--c-pair-pf"],
                                       ["--nokit", "1"]])
def test_missing_option_value_fails(arguments):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" /
                                               "hrr_sweep.py")] + arguments,
                          capture_output=True, text=True)

    assert done.returncode != 0


# ---------------------------------------------------------------------------
# ngspice cross-check
# ---------------------------------------------------------------------------

def _pair(gain_db=0.0, phase_deg=0.0):
    ours = {h: _responses(1, 1, 0.01, 1) for h in (1, 3, 5)}
    theirs = {h: _responses(1, 1, 0.01, 1) for h in (1, 3, 5)}
    factor = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase_deg))
    theirs[3] = [dataclasses.replace(r, phasor=r.phasor * factor)
                 for r in theirs[3]]
    return ours, theirs


@pytest.mark.parametrize("gain_db, phase_deg, misses", [
    (0.049, 0.0, 0), (0.051, 0.0, 4), (-0.051, 0.0, 4),
    (0.0, 0.19, 0), (0.0, 0.21, 4), (0.0, -0.21, 4)])
def test_cross_check_limits(gain_db, phase_deg, misses):
    # a step on every third-harmonic response fails each of the four
    # outputs, while HRR3 moves by 0.051 dB, inside its own 0.1 dB
    _, found = hrr_check.compare(*_pair(gain_db, phase_deg))

    assert len(found) == misses


@pytest.mark.parametrize("change_db, fails", [(0.099, False), (0.101, True)])
def test_cross_check_hrr_limit(change_db, fails):
    ours, theirs = _pair()
    theirs[3][2] = dataclasses.replace(
        theirs[3][2], phasor=theirs[3][2].phasor * 10 ** (change_db / 20))
    _, found = hrr_check.compare(ours, theirs)

    assert any(miss.startswith("hrr3") for miss in found) == fails


def test_cross_check_reads_refuse_garbage(tmp_path):
    path = tmp_path / "buffers.txt"
    path.write_text("time v(buf0)\n0 1\n")
    with pytest.raises(hrr_check.CheckError):
        hrr_check.read_buffers(path)
    with pytest.raises(hrr_check.CheckError):
        hrr_check.read_buffers(tmp_path / "none.txt")


def test_cross_check_deck_refuses_bad_settings(tmp_path):
    with pytest.raises(hrr_check.CheckError):
        hrr_check.write_deck(CorePoint(), 2, tmp_path)
    with pytest.raises(hrr_check.CheckError):
        hrr_check.write_deck(CorePoint(), 1, tmp_path, step_ps=6)


def test_model_against_ngspice(tmp_path, capsys):
    # output resistance, pair capacitance, path capacitance that shares its
    # charge at every slot edge, and buffer capacitance, in one run
    status = hrr_check.main(["--out", str(tmp_path), "--c-unit-ff", "10",
                             "--c-node-ff", "50"])
    captured = capsys.readouterr()

    assert status == 0, captured.err
    assert "hrr3: model 43.86 dB, ngspice 43.86 dB" in captured.out


def test_cross_check_fails_on_a_wrong_model(tmp_path, monkeypatch):
    # the model with half the pair capacitance of the deck
    def halved(point, harmonic):
        return output_responses(dataclasses.replace(
            point, c_pair_f=point.c_pair_f / 2), harmonic)

    monkeypatch.setattr(hrr_check, "output_responses", halved)

    assert hrr_check.main(["--out", str(tmp_path)]) == 1
