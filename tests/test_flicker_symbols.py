# ---------------------------------------------------------------------------
# test_flicker_symbols.py  parameter checks of the flicker study
# ---------------------------------------------------------------------------
import math

import pytest

from llaweave.analysis import symbols
from llaweave.analysis.symbols import AnalysisError


@pytest.mark.parametrize("value", [4, 6, 8, 32])
def test_phase_count_accepted(value):
    assert symbols.phase_count(value) == value


@pytest.mark.parametrize("value", [2, 3, 5, 0, -4, 8.0, "8", True, None])
def test_phase_count_refused(value):
    with pytest.raises(AnalysisError, match="N"):
        symbols.phase_count(value)


@pytest.mark.parametrize("value, accepted", [(0, False), (1, True),
                                             (6, True), (7, False)])
def test_harmonic_range_of_eight_phases(value, accepted):
    if accepted:
        assert symbols.harmonic(value, 8) == value
    else:
        with pytest.raises(AnalysisError, match="k"):
            symbols.harmonic(value, 8)


@pytest.mark.parametrize("value, accepted", [
    (0.0, True), (math.pi / 4, True), (math.pi / 4 + 1e-9, False),
    (-1e-9, False), (math.nan, False)])
def test_offset_range_of_eight_phases(value, accepted):
    if accepted:
        assert symbols.offset(value, 8) == value
    else:
        with pytest.raises(AnalysisError, match="phi0"):
            symbols.offset(value, 8)


@pytest.mark.parametrize("value", [0, -1, -1e-30, math.inf, math.nan, "1",
                                   None, True])
def test_positive_refused(value):
    with pytest.raises(AnalysisError, match="sigma"):
        symbols.positive("sigma", value)


def test_substitute_by_hand():
    expression = symbols.sigma ** 2 / (symbols.T_LO * symbols.S) ** 2
    # (100e-6)^2 / (1 x 4)^2
    assert symbols.substitute(expression, {"sigma": 1e-4, "T_LO": 1.0,
                                           "S": 4.0}) == pytest.approx(
        6.25e-10, rel=1e-12)


def test_substitute_refuses_unknown_and_missing():
    expression = symbols.sigma ** 2 / symbols.S ** 2
    with pytest.raises(AnalysisError, match="unknown parameters: nokit"):
        symbols.substitute(expression, {"sigma": 1.0, "S": 1.0, "nokit": 1})
    with pytest.raises(AnalysisError, match="missing parameters: S"):
        symbols.substitute(expression, {"sigma": 1.0})
    with pytest.raises(AnalysisError, match="sigma"):
        symbols.substitute(expression, {"sigma": 0.0, "S": 1.0})
