# ---------------------------------------------------------------------------
# test_flicker_buffer.py  common-gate buffer flicker noise of the study
# ---------------------------------------------------------------------------
"""Closed forms by hand, device sums against them, refusals."""

import math

import numpy as np
import pytest
import sympy as sp

from llaweave.analysis import buffer_noise as noise
from llaweave.analysis.report import Comparison, Table
from llaweave.analysis.symbols import AnalysisError

HRM8 = (0, 5, 7, 5, 0, 5, 7, 5)

POINT = {"N": 8, "phi0": 0.1, "sigma": 1e-4, "T_LO": 1e-9, "S": 1e10,
         "beta_max": 2e-3, "V_eff": 0.2, "g_m": 0.04, "g_mt": 0.05,
         "C_max": 1e-13}

# hand values at POINT
COT_RATIO = math.cos(math.pi / 8 - 0.1)**2 / math.sin(math.pi / 8)**2
DIRECT_UNIT = (2e-3**2 * 0.2**4 / (1e10**2 * 1e-9**2)
               * (0.04 / 0.05)**2 * 1e-4**2)
INDIRECT_UNIT = 1e-13**2 / 1e-9**2 * (0.04 / 0.05)**2 * 1e-4**2


def _without(name, values=POINT):
    return {key: value for key, value in values.items() if key != name}


# ---------------------------------------------------------------------------
# Closed forms by hand
# ---------------------------------------------------------------------------

def test_equation_7_by_hand():
    expected = 64 / 3 * COT_RATIO * DIRECT_UNIT
    assert noise.equation_7(**POINT) == pytest.approx(expected, rel=1e-12)


def test_equation_7_approximation_by_hand():
    expected = 2.2 * 8**2 * DIRECT_UNIT
    assert noise.equation_7_approximation(**POINT) == pytest.approx(
        expected, rel=1e-12)


def test_equation_9_by_hand():
    expected = 16 * COT_RATIO * INDIRECT_UNIT
    assert noise.equation_9(**POINT) == pytest.approx(expected, rel=1e-12)


def test_equation_9_approximation_by_hand():
    expected = 1.6 * 8**2 * INDIRECT_UNIT
    assert noise.equation_9_approximation(**POINT) == pytest.approx(
        expected, rel=1e-12)


def test_equation_11_by_hand():
    values = _without("N", _without("phi0"))
    assert noise.equation_11(**values) == pytest.approx(57 * DIRECT_UNIT,
                                                        rel=1e-12)


def test_equation_12_by_hand():
    values = _without("N", _without("phi0"))
    assert noise.equation_12(**values) == pytest.approx(32 * INDIRECT_UNIT,
                                                        rel=1e-12)


def test_closed_form_without_values_is_an_expression():
    assert isinstance(noise.equation_7(), sp.Expr)
    assert noise.equation_9().free_symbols == {
        noise.N, noise.phi0, noise.sigma, noise.T_LO, noise.C_max,
        noise.g_m, noise.g_mt}


# ---------------------------------------------------------------------------
# Single devices
# ---------------------------------------------------------------------------

def test_overlap_charge():
    assert sp.simplify(noise.overlap_charge()
                       - 2 * noise.V_eff**2 / (3 * noise.S)) == 0


def test_direct_gains_hrm8_by_hand():
    values = _without("phi0")
    # beta sum 34/7, overlap charge
    own = 2 * (2 * 0.2**2 / (3 * 1e10)) * (34 / 7 * 2e-3) * 0.04 / (0.05
                                                                    * 1e-9)
    assert noise.direct_gain(0, 8, HRM8, **values) == pytest.approx(
        own, rel=1e-12)
    for j in (1, 7, -1):
        assert noise.direct_gain(j, 8, HRM8, **values) == pytest.approx(
            -own / 2, rel=1e-12)
    for j in (2, 3, 4, 5, 6):
        assert noise.direct_gain(j, 8, HRM8, **values) == 0
    assert noise.direct_gain(0, 8, HRM8, polarity=-1, **values) == \
        pytest.approx(-own, rel=1e-12)
    assert noise.direct_term(1, 8, HRM8, **values) == pytest.approx(
        1e-4**2 * (own / 2)**2, rel=1e-12)


def test_indirect_gains_hrm8_by_hand():
    values = _without("phi0")
    own = 34 / 7 * 1e-13 * 0.04 / (0.05 * 1e-9)
    assert noise.indirect_gain(0, 8, HRM8, **values) == pytest.approx(
        own, rel=1e-12)
    assert noise.indirect_gain(7, 8, HRM8, **values) == pytest.approx(
        -own, rel=1e-12)
    for j in range(1, 7):
        assert noise.indirect_gain(j, 8, HRM8, **values) == 0


def test_indirect_term_one_node_by_hand():
    # the largest node
    expected = 4 * 1e-4**2 * 1e-13**2 * (0.04 / 0.05)**2 / 1e-9**2
    assert noise.indirect_term(2, 8, HRM8, **_without("phi0")) == \
        pytest.approx(expected, rel=1e-12)
    assert noise.indirect_term(0, 8, HRM8, **_without("phi0")) == 0


def _network_gain(phases, weights, j, g_mt=100.0, g_m=80.0, beta=2e-3,
                  v_eff=0.2, slope=1e10, period=1e-9, points=48):
    """Time-averaged current of buffer 0 per volt on gate j, by nodal
    analysis of one polarity through every overlap window."""
    sizes = np.array(weights, dtype=float) / max(weights)
    nodes = 2 * phases
    gauss_x, gauss_w = np.polynomial.legendre.leggauss(points)
    half = v_eff / slope
    open_circuit = np.zeros(phases)
    open_circuit[j] = g_m / g_mt
    charge = 0.0
    for slot in range(phases):
        for x, w in zip(gauss_x, gauss_w):
            shift = x * half
            matrix = np.zeros((nodes, nodes))
            current = np.zeros(nodes)
            for buffer in range(phases):
                matrix[buffer, buffer] += g_mt
                current[buffer] += g_mt * open_circuit[buffer]
            for path in range(phases):
                node = phases + path
                for buffer, conductance in (
                        ((path + slot - 1) % phases,
                         beta * sizes[path] * (v_eff - slope * shift)),
                        ((path + slot) % phases,
                         beta * sizes[path] * (v_eff + slope * shift))):
                    matrix[node, node] += conductance
                    matrix[buffer, buffer] += conductance
                    matrix[node, buffer] -= conductance
                    matrix[buffer, node] -= conductance
            # floating path nodes
            for path in range(phases):
                if sizes[path] == 0:
                    matrix[phases + path, phases + path] = 1.0
            voltages = np.linalg.solve(matrix, current)
            drawn = g_mt * (open_circuit[0] - voltages[0])
            charge += w * half * drawn
    return charge / period


@pytest.mark.parametrize("j", [0, 1, 7, 3])
def test_direct_gain_against_nodal_analysis(j):
    values = {"sigma": 1e-4, "T_LO": 1e-9, "S": 1e10, "beta_max": 2e-3,
              "V_eff": 0.2, "g_m": 80.0, "g_mt": 100.0}
    ours = noise.direct_gain(j, 8, HRM8, **values)
    network = _network_gain(8, HRM8, j)
    assert network == pytest.approx(ours, rel=1e-3, abs=1e-12)


def test_symbolic_and_counted_gains_agree():
    values = _without("N", _without("phi0"))
    for j in (-1, 0, 1):
        for function in (noise.direct_gain, noise.indirect_gain):
            counted = function(j, 12, "sine", phi0=0.2, **values)
            symbolic = function(j, None, "sine", N=12, phi0=0.2, **values)
            assert counted == pytest.approx(symbolic, rel=1e-12)


# ---------------------------------------------------------------------------
# Device sums against the closed forms
# ---------------------------------------------------------------------------

def test_sums_equal_equations_for_every_even_n():
    assert noise.ratio_to_paper(7) == 1
    assert noise.ratio_to_paper(9) == 1
    assert noise.ratio_to_paper(12) == 1
    assert noise.ratio_to_paper(11) == sp.Rational(512, 513)


def test_sine_half_sum():
    assert sp.simplify(noise.sine_half_sum()
                       - sp.cos(sp.pi / noise.N - noise.phi0)
                       / sp.sin(sp.pi / noise.N)) == 0


@pytest.mark.parametrize("phases, angle", [(4, 0.3), (8, 0.0), (8, 0.1),
                                           (12, math.pi / 12), (32, 0.15)])
def test_counted_sums_equal_equations(phases, angle):
    values = dict(POINT, N=phases, phi0=angle)
    assert noise.direct_sum(phases, **values) == pytest.approx(
        noise.equation_7(**values), rel=1e-12)
    assert noise.indirect_sum(phases, **values) == pytest.approx(
        noise.equation_9(**values), rel=1e-12)


def test_device_terms_add_to_the_sum():
    values = _without("N")
    total = sum(2 * noise.direct_term(j, 8, **values) for j in range(8))
    assert total == pytest.approx(noise.direct_sum(8, **values), rel=1e-12)
    total = sum(2 * noise.indirect_device_term(j, 8, **values)
                for j in range(8))
    assert total == pytest.approx(noise.indirect_sum(8, **values), rel=1e-12)


def test_node_capacitances_add_in_amplitude():
    values = _without("N")
    amplitude = sum(math.sqrt(noise.indirect_term(i, 8, **values))
                    for i in range(8))
    assert amplitude**2 == pytest.approx(noise.indirect_sum(8, **values),
                                         rel=1e-12)


def test_simple_mixer_terms():
    values = _without("N", _without("phi0"))
    # 2 transitions, 2 paths, both outputs
    gain = 8 * (2 * 0.2**2 / (3 * 1e10)) * 2e-3 * 0.04 / (0.05 * 1e-9)
    for device in (0, 1):
        assert noise.simple_mixer_term(device, "direct", **values) == \
            pytest.approx(1e-4**2 * gain**2, rel=1e-12)
    assert noise.simple_mixer_sum("indirect", **values) == pytest.approx(
        32 * INDIRECT_UNIT, rel=1e-12)


def test_equal_sizes_by_hand():
    ratio = (8 * math.sin(math.pi / 8) / (2 * math.cos(math.pi / 8)))**2
    for mechanism in ("direct", "indirect"):
        assert noise.excess_db(mechanism, 8, 0.0) == pytest.approx(
            10 * math.log10(ratio), rel=1e-12)
        assert noise.excess_db(mechanism, 8, 0.0, "sine") == pytest.approx(
            0, abs=1e-12)


def test_hrm8_weights_by_hand():
    drawn = 2 + 4 * 5 / 7
    exact = 2 + 4 * math.sin(math.pi / 4)
    assert noise.excess_db("direct", 8, 0.0, HRM8) == pytest.approx(
        20 * math.log10(drawn / exact), rel=1e-12)


def test_simple_mixer_comparison_by_hand():
    # eq. (7) over scaled (11)
    expected = (64 / 3) / math.sin(math.pi / 8)**2 / (57 * (math.pi / 4)**2)
    assert noise.hrm_over_simple_mixer_db(
        "direct", 8, math.pi / 8) == pytest.approx(
        10 * math.log10(expected), rel=1e-12)


def test_tables():
    tables = noise.tables()
    assert len(tables) == 7
    for table in tables:
        assert isinstance(table, Table)
        assert table.rows and all(isinstance(row, Comparison)
                                  for row in table.rows)


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("phases", [5, 2, 0, 4.0, True])
def test_refuses_bad_n(phases):
    with pytest.raises(AnalysisError):
        noise.equation_7(**dict(POINT, N=phases, phi0=0.0))
    with pytest.raises(AnalysisError):
        noise.direct_sum(phases)
    with pytest.raises(AnalysisError):
        noise.indirect_term(0, phases)


@pytest.mark.parametrize("name, value", [("sigma", 0), ("sigma", -1),
                                         ("C_max", 0), ("beta_max", -2e-3),
                                         ("T_LO", float("inf"))])
def test_refuses_bad_sizes(name, value):
    with pytest.raises(AnalysisError):
        noise.equation_9(**dict(POINT, **{name: value}))
    with pytest.raises(AnalysisError):
        noise.indirect_sum(8, **dict(_without("N"), **{name: value}))


def test_refuses_unknown_parameter():
    with pytest.raises(AnalysisError, match="unknown"):
        noise.equation_7(**dict(POINT, sigma_n=1e-4))
    with pytest.raises(AnalysisError, match="unknown"):
        noise.direct_term(0, 8, **dict(POINT, k=1))


def test_refuses_missing_parameter():
    with pytest.raises(AnalysisError, match="missing"):
        noise.equation_7(**_without("T_LO"))
    with pytest.raises(AnalysisError, match="missing"):
        noise.direct_sum(None, **_without("N"))


def test_refuses_other_arguments():
    with pytest.raises(AnalysisError):
        noise.equation_7(**dict(POINT, phi0=1.0))
    with pytest.raises(AnalysisError):
        noise.direct_sum(8, **dict(POINT, N=10))
    with pytest.raises(AnalysisError):
        noise.direct_gain(8, 8)
    with pytest.raises(AnalysisError):
        noise.direct_gain(2, None)
    with pytest.raises(AnalysisError):
        noise.direct_gain(0, 8, polarity=0)
    with pytest.raises(AnalysisError):
        noise.direct_sum(8, (0, 5, 7, 5))
    with pytest.raises(AnalysisError):
        noise.direct_sum(8, (0,) * 8)
    with pytest.raises(AnalysisError):
        noise.direct_sum(8, "cosine")
    with pytest.raises(AnalysisError):
        noise.weight_sum(None, HRM8)
    with pytest.raises(AnalysisError):
        noise.excess_db("both", 8, 0.0)
    with pytest.raises(AnalysisError):
        noise.simple_mixer_term(2, "direct")
    with pytest.raises(AnalysisError):
        noise.ratio_to_paper(10)
