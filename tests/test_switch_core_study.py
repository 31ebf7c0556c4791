# ---------------------------------------------------------------------------
# test_switch_core_study.py  netlist comparison and step choice
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location(
    "switch_core_study", ROOT / "scripts" / "switch_core_study.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)


def figures(ua, lags=(0.0, 45.0, 90.0, 135.0), cpu=1.0):
    values = {f"bb{k}_ua": u for k, u in enumerate(ua)}
    values.update({f"bb{k}_lag_deg": lag for k, lag in enumerate(lags)})
    values["cpu_s"] = cpu
    return values


def db(x):
    return 10 ** (x / 20)


def runs_of(name, step, fundamental=64.0, h3=(0.45, 0.45), h5=(0.23, 0.23),
            lags=(0.0, 45.0, 90.0, 135.0), scale=1.0):
    return {
        (name, step, 1): figures([fundamental * scale] * 4, lags),
        (name, step, 3): figures([h3[0], 0.44, h3[1], 0.44]),
        (name, step, 5): figures([h5[0], 0.23, h5[1], 0.23]),
    }


def test_rejection_is_worst_of_bb0_and_bb2_in_both_orders():
    # 64 / 0.64 = 40 dB and 64 / 0.32 = 46 dB
    for h3 in ((0.64, 0.32), (0.32, 0.64)):
        runs = runs_of("merged", 1, h3=h3)
        assert study.rejection_db(runs, ("merged", 1), 3) == pytest.approx(
            40.0, abs=1e-9)


@pytest.mark.parametrize("difference_db, within", [(0.199, True),
                                                   (0.201, False),
                                                   (-0.201, False)])
def test_response_limit(difference_db, within):
    runs = runs_of("magic", 1)
    runs.update(runs_of("merged", 1, scale=db(difference_db)))
    assert study.comparison(runs, 1)[1] == within


@pytest.mark.parametrize("shift_deg, within", [(0.49, True), (0.51, False),
                                               (-0.51, False)])
def test_lag_limit(shift_deg, within):
    runs = runs_of("magic", 1)
    runs.update(runs_of("merged", 1, lags=(0.0, 45.0, 90.0 + shift_deg,
                                           135.0)))
    assert study.comparison(runs, 1)[1] == within


def test_largest_step_stops_at_first_miss():
    # HRR3 of 64/0.45; at 5 ps it moves 0.31 dB, at 10 ps back to 0.1 dB
    runs = {}
    for step, h3 in ((1, 0.45), (2, 0.45 * db(0.29)), (5, 0.45 * db(0.31)),
                     (10, 0.45 * db(0.1))):
        runs.update(runs_of("merged", step, h3=(h3, h3)))
    lines, largest = study.step_table(runs, [1, 2, 5, 10])
    assert largest == 2
    assert lines[-1].endswith("2 ps")


def test_largest_step_by_hrr5_too():
    runs = {}
    for step, h5 in ((1, 0.23), (2, 0.23 * db(-0.31))):
        runs.update(runs_of("merged", step, h5=(h5, h5)))
    assert study.step_table(runs, [1, 2])[1] == 1


def test_failed_run_raises(tmp_path):
    with pytest.raises(study.StudyError):
        study.run(tmp_path / "absent.spice", tmp_path / "run", 3, 10)


def test_missing_figure_raises():
    runs = runs_of("merged", 1)
    del runs[("merged", 1, 3)]
    with pytest.raises(KeyError):
        study.rejection_db(runs, ("merged", 1), 3)
