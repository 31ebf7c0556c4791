# ---------------------------------------------------------------------------
# test_bound_r7.py  HRR3 bound of the planted switch-weight fault
# ---------------------------------------------------------------------------
"""The switch-weight fault cannot fail HRR3 through the path impedance.

A switch sits in series with a path of at least 3.8 kOhm, so narrowing it
from 7 to 5 units adds at most the share of the 150 Ohm switch-and-buffer
budget that scales with its width, and the path gain falls by that over the
path impedance (llaweave architecture, sections 2.5 and 5.5).
"""
import re
from pathlib import Path

import pytest

from llaweave import design
from llaweave.slotmap import rejection_db

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "switch_weight_7_to_5.patch"

BUDGET_OHM   = 150      # R_sw + Z_cb of the 7-unit path at 3 f_LO
PATH_MIN_OHM = 3800     # least path impedance, transconductor included
HRR3_ROW_DB  = 35


def faulted_weights():
    lines = [line for line in PATCH.read_text().splitlines()
             if line.startswith("+weights")]
    assert len(lines) == 1, "the patch changes one weights line"
    return [int(w) for w in re.findall(r"\d+", lines[0].split("=", 1)[1])]


@pytest.fixture(scope="module")
def bound():
    array = design.load()["switch_array"]
    drawn = list(array.weights)
    faulted = faulted_weights()
    changed = [i for i, (a, b) in enumerate(zip(drawn, faulted)) if a != b]
    assert len(changed) == 1
    i = changed[0]
    added = BUDGET_OHM * (drawn[i] / faulted[i] - 1)
    error = added / PATH_MIN_OHM
    weights = list(drawn)
    weights[i] = drawn[i] * (1 - error)
    hrr3 = min(rejection_db(array, 3, weights=weights, output=k)
               for k in (0, 2))
    return {"path": i, "added": added, "error": error, "hrr3": hrr3,
            "clean": min(rejection_db(array, 3, output=k) for k in (0, 2))}


def test_fault_narrows_the_middle_switch(bound):
    assert bound["path"] == 2


def test_added_resistance_by_hand(bound):
    # 150 Ohm x (7/5 - 1)
    assert bound["added"] == pytest.approx(60.0)
    assert bound["error"] == pytest.approx(60 / 3800)


def test_hrr3_under_the_fault_stays_above_the_row(bound):
    # the staircase alone gives 47.8 dB; a 1.58% low middle path 42.8 dB
    assert bound["clean"] == pytest.approx(47.82, abs=0.01)
    assert bound["hrr3"] == pytest.approx(42.78, abs=0.01)
    assert bound["hrr3"] > HRR3_ROW_DB
