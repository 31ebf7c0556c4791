# ---------------------------------------------------------------------------
# symbols.py  symbols and checked parameters of the flicker study
# ---------------------------------------------------------------------------
"""Shared sympy symbols, and numeric parameters checked field by field."""

import math
from numbers import Integral, Real

import sympy as sp

# ---------------------------------------------------------------------------
# Symbols
# ---------------------------------------------------------------------------

N       = sp.Symbol("N", positive=True, integer=True)
k       = sp.Symbol("k", positive=True, integer=True)
phi0    = sp.Symbol("phi0", real=True)
sigma   = sp.Symbol("sigma", positive=True)
T_LO    = sp.Symbol("T_LO", positive=True)
S       = sp.Symbol("S", positive=True)
beta    = sp.Symbol("beta_max", positive=True)
V_eff   = sp.Symbol("V_eff", positive=True)
g_m     = sp.Symbol("g_m", positive=True)
g_mt    = sp.Symbol("g_mt", positive=True)
C_max   = sp.Symbol("C_max", positive=True)

SYMBOLS = {"N": N, "k": k, "phi0": phi0, "sigma": sigma, "T_LO": T_LO,
           "S": S, "beta_max": beta, "V_eff": V_eff, "g_m": g_m,
           "g_mt": g_mt, "C_max": C_max}


class AnalysisError(ValueError):
    """A parameter of the study that is missing, garbled or out of range."""


# ---------------------------------------------------------------------------
# Parameter checks
# ---------------------------------------------------------------------------

def phase_count(value):
    """N of a harmonic-rejection mixer: an even integer of at least 4."""
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise AnalysisError(f"N: must be an integer, got {value!r}")
    if value < 4 or value % 2:
        raise AnalysisError(f"N: {value} must be even and at least 4")
    return int(value)


def harmonic(value, phases):
    """A harmonic k from 1 to N - 2, the ones that a blocker can use."""
    phases = phase_count(phases)
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise AnalysisError(f"k: must be an integer, got {value!r}")
    if not 1 <= value <= phases - 2:
        raise AnalysisError(f"k: {value} is outside 1 to N - 2 = "
                            f"{phases - 2}")
    return int(value)


def offset(value, phases):
    """phi0 in radians, from 0 to 2 pi / N where the closed sums hold."""
    phases = phase_count(phases)
    value = positive_or_zero("phi0", value)
    if value > 2 * math.pi / phases + 1e-12:
        raise AnalysisError(f"phi0: {value} rad is over 2 pi / N")
    return float(value)


def positive(name, value):
    """A finite number above zero."""
    if isinstance(value, bool) or not isinstance(value, Real):
        raise AnalysisError(f"{name}: must be a number, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise AnalysisError(f"{name}: {value!r} must be above zero")
    return float(value)


def positive_or_zero(name, value):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise AnalysisError(f"{name}: must be a number, got {value!r}")
    if not math.isfinite(value) or value < 0:
        raise AnalysisError(f"{name}: {value!r} must be zero or more")
    return float(value)


def substitute(expression, values):
    """A float from an expression, every free symbol given by name."""
    names = {str(s) for s in expression.free_symbols}
    unknown = set(values) - set(SYMBOLS)
    if unknown:
        raise AnalysisError(f"unknown parameters: {', '.join(sorted(unknown))}")
    missing = names - set(values)
    if missing:
        raise AnalysisError(f"missing parameters: "
                            f"{', '.join(sorted(missing))}")
    if "N" in values:
        phases = phase_count(values["N"])
        if "k" in values:
            harmonic(values["k"], phases)
        if "phi0" in values:
            offset(values["phi0"], phases)
    for name, value in values.items():
        if name not in ("N", "k", "phi0"):
            positive(name, value)
    pairs = {SYMBOLS[name]: value for name, value in values.items()}
    result = expression.subs(pairs)
    try:
        return float(result)
    except TypeError:
        raise AnalysisError(f"the expression kept free symbols: {result}")
