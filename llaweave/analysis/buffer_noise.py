# ---------------------------------------------------------------------------
# buffer_noise.py  flicker noise of the common-gate current buffers
# ---------------------------------------------------------------------------
"""Common-gate buffer flicker noise, in closed form and device by device.

After "Flicker Noise in Harmonic Rejecting Current Commutating Passive FET
Mixers" (L. Lubich), sections 3 and 4.

Circuit and output
    The mixer of Fig. 2 in balanced form: in each polarity N paths
    TCA_i and N buffers CB_j, switch S(i, j) between them. At each of the N
    LO transitions of a period every path moves from CB_(j-1) to CB_j (in
    hrm8 S(i, j) conducts in slot (j - i) mod N). The output is that of
    buffer 0, i_oav = i(CB_0+) - i(CB_0-), where i is the time-averaged
    current that the buffer's source draws from the switch network, that is
    the change of its drain current. The two polarities are mirror copies
    with their own devices and independent noise. In a single-ended mixer
    whose outputs pair buffer j with j + N/2, as hrm8 does, CB_0- is buffer
    N/2; for N >= 6 the neighbours of the two buffers are distinct and every
    sum here holds unchanged. At N = 4 buffers 1 and 3 neighbour both, and
    their direct terms cancel there (1.76 dB less); that case is not
    modelled.

Noise and buffer model
    Each common-gate device M_j has its own gate noise V_j, independent, of
    variance sigma^2. The switch conductances are far below g_mt (the
    paper's assumption), so each buffer input sits at V_j g_m / g_mt as a
    source follower, and all of the current the network draws from it
    appears at its drain.

Direct mechanism (section 3.1)
    g = beta (V_eff + V_LO), eq. (2), with complementary LO phases crossing
    at V_LO = 0 at slope S: for 2 V_eff / S the rising switch of a path has
    beta_i S t and the falling one beta_i (2 V_eff - S t). The path joins
    the two buffers through both in series, which passes the charge
    2 beta_i V_eff^2 / (3 S) per volt between them. Per polarity 4 switches
    act on CB_0 (8 in all), and M_1, M_0 and M_(N-1) count.

Indirect mechanism (section 3.2)
    Instant commutation. The node capacitance C_i of path i, charged to
    V_(j-1) g_m / g_mt, is recharged to V_j g_m / g_mt through M_j when
    S(i, j) turns on, eq. (8). M_0 and the upstream M_(N-1) count.

Sizes
    "sine": beta_i = beta_max |sin(2 pi i / N + phi0)|, C_i likewise with
    C_max. The magnitude is meant: a size cannot be negative, and the signed
    sine sums to zero and would give no noise at all. For phi0 from 0 to
    2 pi / N the sine is not negative for i < N/2 and not positive from
    N/2 on, and it is written with that sign. "equal": every one of the N
    paths at beta_max and C_max, zero-weight paths included. A sequence:
    N relative sizes, scaled so that the largest is beta_max or C_max.

With these conventions the per-device sums give equations (7) and (9) for
every even N, and the simple-mixer model gives (12) and 512/9 for the 57 of
(11).

The closed forms, gains, terms and sums return a sympy expression, or a
float when every parameter is given by name (N, phi0, sigma, T_LO, S,
beta_max, V_eff, g_m, g_mt, C_max). Every public function refuses bad
parameters with AnalysisError.
"""

import functools
import math
from numbers import Integral, Real

import sympy as sp

from .report import Comparison, Table
from .symbols import (AnalysisError, C_max, N, S, T_LO, V_eff, beta, g_m,
                      g_mt, offset, phase_count, phi0, sigma, substitute)

NAMES = ("N", "phi0", "sigma", "T_LO", "S", "beta_max", "V_eff", "g_m",
         "g_mt", "C_max")
MECHANISMS = ("direct", "indirect")
EQUATIONS = (7, 9, 11, 12)

APPROXIMATION_7 = sp.Rational(11, 5)
APPROXIMATION_9 = sp.Rational(8, 5)
SIMPLE_MIXER_DIRECT = 57
SIMPLE_MIXER_INDIRECT = 32

SIMPLE_MIXER_SCALE = sp.pi / 4
EQUAL_CLAIM_DB = 4.0
HRM8_WEIGHTS = (0, 5, 7, 5, 0, 5, 7, 5)
TABLE_PHASES = tuple(range(4, 33, 2))
NO_FIGURE = "no paper figure"


# ---------------------------------------------------------------------------
# Parameter checks
# ---------------------------------------------------------------------------

def _result(expression, values, phases=None):
    """The expression, or its value when parameters are given."""
    if not values:
        return expression
    unknown = set(values) - set(NAMES)
    if unknown:
        raise AnalysisError(f"unknown parameters: "
                            f"{', '.join(sorted(unknown))}")
    values = dict(values)
    if phases is not None:
        if "N" in values and values["N"] != phases:
            raise AnalysisError(f"N: {values['N']!r} differs from the "
                                f"phases {phases} of the expression")
        values["N"] = phases
    return substitute(expression, values)


def _phases(phases):
    """None for a symbolic N, else a checked even N of at least 4."""
    return None if phases is None else phase_count(phases)


def _mechanism(mechanism):
    if mechanism not in MECHANISMS:
        raise AnalysisError(f"mechanism: {mechanism!r} is not one of "
                            f"{', '.join(MECHANISMS)}")
    return mechanism


def _index(name, value, phases):
    """A device or path index, taken modulo N; -1 is N - 1."""
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise AnalysisError(f"{name}: must be an integer, got {value!r}")
    if phases is None:
        if value not in (-1, 0, 1):
            raise AnalysisError(f"{name}: with a symbolic N only -1, 0 and "
                                f"1 are known, got {value}")
        return int(value)
    if not -phases <= value < phases:
        raise AnalysisError(f"{name}: {value} is outside -N to N - 1 = "
                            f"{phases - 1}")
    return int(value) % phases


def _polarity(value):
    if isinstance(value, bool) or value not in (1, -1):
        raise AnalysisError(f"polarity: must be 1 or -1, got {value!r}")
    return int(value)


# ---------------------------------------------------------------------------
# Sizes of the paths
# ---------------------------------------------------------------------------

@functools.cache
def _law_sizes(phases, weights):
    if weights == "sine":
        # sign-resolved magnitude of the sine
        return tuple((1 if i < phases // 2 else -1)
                     * sp.sin(2 * sp.pi * i / phases + phi0)
                     for i in range(phases))
    return (sp.Integer(1),) * phases


def _sizes(phases, weights):
    """Relative sizes of the N paths, the largest being 1."""
    if isinstance(weights, str) and weights in ("sine", "equal"):
        return _law_sizes(phases, weights)
    if isinstance(weights, (str, bytes)) or not hasattr(weights, "__len__"):
        raise AnalysisError(f"weights: must be 'sine', 'equal' or N numbers, "
                            f"got {weights!r}")
    if len(weights) != phases:
        raise AnalysisError(f"weights: {len(weights)} sizes for N = {phases}")
    for i, weight in enumerate(weights):
        if (isinstance(weight, bool) or not isinstance(weight, Real)
                or not math.isfinite(weight) or weight < 0):
            raise AnalysisError(f"weights[{i}]: must be a number of at least "
                                f"0, got {weight!r}")
    if not any(weights):
        raise AnalysisError("weights: every size is zero")
    # exact fractions
    exact = [sp.nsimplify(weight, rational=True) for weight in weights]
    largest = max(exact)
    return tuple(weight / largest for weight in exact)


@functools.cache
def sine_half_sum():
    """Sum of sin(2 pi i / N + phi0) over i < N/2, for every even N.

    Summed by sympy as a geometric series of exp(j (2 pi i / N + phi0)) with
    N = 2h, and checked against j exp(j (phi0 - pi/N)) / sin(pi/N), whose
    imaginary part it returns: cos(pi/N - phi0) / sin(pi/N)."""
    # N = 2h
    half = sp.Symbol("h", positive=True, integer=True)
    step = sp.Symbol("i", integer=True, nonnegative=True)
    series = sp.piecewise_fold(sp.summation(
        sp.exp(sp.I * (sp.pi * step / half + phi0)), (step, 0, half - 1)))
    # exp(j pi / h) = 1 has no solution for whole h >= 2, so the second
    # branch of the Piecewise holds
    general = series.args[-1][0]
    closed = sp.I * sp.exp(sp.I * (phi0 - sp.pi / (2 * half))) \
        / sp.sin(sp.pi / (2 * half))
    if sp.simplify((general - closed).rewrite(sp.exp)) != 0:
        raise ArithmeticError("the geometric series did not close")
    return sp.simplify(sp.im(closed)).subs(half, N / 2)


def weight_sum(phases=None, weights="sine", **values):
    """Sum of the N relative path sizes: B / beta_max, or sum C_i / C_max.

    For the sine sizes this is 2 cos(pi/N - phi0) / sin(pi/N), the factor
    that equations (7) and (9) of "Flicker Noise in Harmonic Rejecting
    Current Commutating Passive FET Mixers" carry squared."""
    phases = _phases(phases)
    if phases is None:
        if weights == "sine":
            total = 2 * sine_half_sum()
        elif weights == "equal":
            total = N
        else:
            raise AnalysisError(f"weights: {weights!r} needs a given N")
    else:
        total = sum(_sizes(phases, weights))
    return _result(total, values, phases)


# ---------------------------------------------------------------------------
# Closed forms of the paper
# ---------------------------------------------------------------------------

def _unit_direct():
    return beta**2 * V_eff**4 / (S**2 * T_LO**2) * g_m**2 / g_mt**2 * sigma**2


def _unit_indirect():
    return C_max**2 / T_LO**2 * g_m**2 / g_mt**2 * sigma**2


def _cot_squared():
    return sp.cos(sp.pi / N - phi0)**2 / sp.sin(sp.pi / N)**2


def equation_7(**values):
    """Equation (7), exact: direct buffer noise E[i_oav^2] of the HRM,
    (64/3) beta^2 V_eff^4 / (S^2 T^2) cos^2(pi/N - phi0) / sin^2(pi/N)
    g_m^2 / g_mt^2 sigma^2 (section 3.1)."""
    return _result(sp.Rational(64, 3) * _cot_squared() * _unit_direct(),
                   values)


def equation_7_approximation(**values):
    """Equation (7), approximation: 2.2 N^2 beta^2 V_eff^4 / (S^2 T^2)
    g_m^2 / g_mt^2 sigma^2 (section 3.1)."""
    return _result(APPROXIMATION_7 * N**2 * _unit_direct(), values)


def equation_9(**values):
    """Equation (9), exact: indirect buffer noise E[i_oav^2] of the HRM,
    16 C_max^2 / T^2 cos^2(pi/N - phi0) / sin^2(pi/N) g_m^2 / g_mt^2
    sigma^2 (section 3.2)."""
    return _result(16 * _cot_squared() * _unit_indirect(), values)


def equation_9_approximation(**values):
    """Equation (9), approximation: 1.6 N^2 C_max^2 / T^2 g_m^2 / g_mt^2
    sigma^2 (section 3.2)."""
    return _result(APPROXIMATION_9 * N**2 * _unit_indirect(), values)


def equation_11(**values):
    """Equation (11): direct buffer noise of the simple mixer,
    57 sigma^2 g_m^2 / g_mt^2 beta^2 V_eff^4 / (S^2 T^2) (section 4);
    beta_max stands for the simple mixer's beta."""
    return _result(SIMPLE_MIXER_DIRECT * _unit_direct(), values)


def equation_12(**values):
    """Equation (12): indirect buffer noise of the simple mixer,
    32 sigma^2 g_m^2 / g_mt^2 C^2 / T^2 (section 4); C_max stands for the
    simple mixer's C."""
    return _result(SIMPLE_MIXER_INDIRECT * _unit_indirect(), values)


# ---------------------------------------------------------------------------
# Switch overlap
# ---------------------------------------------------------------------------

@functools.cache
def overlap_charge():
    """Charge per volt that one path of beta = 1 passes between two buffers
    during one LO transition: its rising and falling switch in series over
    the overlap, eq. (2) of section 2 with the phases crossing at V_LO = 0.
    Comes out as 2 V_eff^2 / (3 S)."""
    time = sp.Symbol("t", positive=True)
    # conductances per unit beta
    rising = S * time
    falling = 2 * V_eff - S * time
    # the two in series
    series = sp.simplify(rising * falling / (rising + falling))
    return sp.simplify(sp.integrate(series, (time, 0, 2 * V_eff / S)))


def _direct_scale():
    """Output current per volt of gate noise and unit beta sum."""
    return overlap_charge() * g_m / (g_mt * T_LO)


def _indirect_scale():
    return g_m / (g_mt * T_LO)


# ---------------------------------------------------------------------------
# Device bookkeeping
# ---------------------------------------------------------------------------

@functools.cache
def _buffer_currents(phases, sizes, mechanism):
    """Averaged current of every buffer of one polarity per volt on every
    gate: entry [b][v] is the current of buffer b per volt on M_v."""
    terms = [[[] for _ in range(phases)] for _ in range(phases)]
    for slot in range(phases):
        for path in range(phases):
            # path moves from before to after
            before = (path + slot - 1) % phases
            after = (path + slot) % phases
            size = sizes[path]
            terms[after][after].append(size)
            terms[after][before].append(-size)
            if mechanism == "direct":
                terms[before][before].append(size)
                terms[before][after].append(-size)
            # indirect charge flows only through the buffer switched on
    if mechanism == "direct":
        scale = _direct_scale() * beta
    else:
        scale = _indirect_scale() * C_max
    return tuple(tuple(scale * sp.Add(*row) for row in buffer)
                 for buffer in terms)


def _gain(mechanism, index, phases, weights):
    """Output current per volt at the gate of M_index of polarity +."""
    if phases is None:
        total = weight_sum(None, weights)
        # own device, downstream, upstream
        if mechanism == "direct":
            factor = {0: 2, 1: -1, -1: -1}[index]
            return factor * _direct_scale() * beta * total
        factor = {0: 1, 1: 0, -1: -1}[index]
        return factor * _indirect_scale() * C_max * total
    return _buffer_currents(phases, _sizes(phases, weights),
                            mechanism)[0][index]


def _tidy(expression, phases):
    """Simplified for a symbolic N; a sum over N sines is left as it is."""
    return sp.simplify(expression) if phases is None else expression


def _devices(phases):
    return (-1, 0, 1) if phases is None else tuple(range(phases))


# ---------------------------------------------------------------------------
# Direct mechanism, device by device
# ---------------------------------------------------------------------------

def direct_gain(j, phases=None, weights="sine", polarity=1, **values):
    """i_oav per volt of gate voltage on the common-gate device M_j of the
    given polarity, j counted from the output buffer: the DC shift that a
    DC offset on that gate gives, direct mechanism of "Flicker Noise in
    Harmonic Rejecting Current Commutating Passive FET Mixers", section 3.1.

    2 (2 V_eff^2 / (3 S)) B g_m / (g_mt T_LO) for j = 0, minus half that
    for j = 1 and j = N - 1, zero elsewhere; B = sum of the path betas."""
    phases = _phases(phases)
    index = _index("j", j, phases)
    gain = _polarity(polarity) * _gain("direct", index, phases, weights)
    return _result(gain, values, phases)


def direct_term(j, phases=None, weights="sine", **values):
    """Contribution of one common-gate device M_j (either polarity) to
    E[i_oav^2], direct mechanism of section 3.1: sigma^2 times its gain
    squared. The devices are independent, so these add up to eq. (7)."""
    phases = _phases(phases)
    index = _index("j", j, phases)
    term = sigma**2 * _gain("direct", index, phases, weights)**2
    return _result(term, values, phases)


def direct_sum(phases=None, weights="sine", **values):
    """E[i_oav^2] summed over every common-gate device of both polarities,
    direct mechanism; equals eq. (7) for the sine sizes."""
    return _device_sum("direct", phases, weights, values)


def _device_sum(mechanism, phases, weights, values):
    phases = _phases(phases)
    # both polarities
    total = 2 * sum(sigma**2 * _gain(mechanism, index, phases, weights)**2
                    for index in _devices(phases))
    return _result(_tidy(total, phases), values, phases)


# ---------------------------------------------------------------------------
# Indirect mechanism, device by device and node by node
# ---------------------------------------------------------------------------

def indirect_gain(j, phases=None, weights="sine", polarity=1, **values):
    """i_oav per volt of gate voltage on M_j of the given polarity, all node
    capacitances together, indirect mechanism of "Flicker Noise in Harmonic
    Rejecting Current Commutating Passive FET Mixers", section 3.2, eq. (8).

    sum(C_i) g_m / (g_mt T_LO) for j = 0, its negative for the upstream
    j = N - 1, zero elsewhere."""
    phases = _phases(phases)
    index = _index("j", j, phases)
    gain = _polarity(polarity) * _gain("indirect", index, phases, weights)
    return _result(gain, values, phases)


def indirect_device_term(j, phases=None, weights="sine", **values):
    """Contribution of one common-gate device M_j (either polarity) to
    E[i_oav^2], indirect mechanism of section 3.2. These add up to eq. (9)."""
    phases = _phases(phases)
    index = _index("j", j, phases)
    term = sigma**2 * _gain("indirect", index, phases, weights)**2
    return _result(term, values, phases)


def indirect_term(i, phases, weights="sine", **values):
    """E[i_oav^2] from the node capacitance C_i of path i alone, indirect
    mechanism of section 3.2, eq. (8): 4 sigma^2 C_i^2 g_m^2 /
    (g_mt^2 T_LO^2), from M_0 and M_(N-1) of both polarities.

    All capacitances act on the same four gate voltages, so they add in
    amplitude: eq. (9) is (sum of the square roots of these terms)^2."""
    phases = phase_count(phases)
    path = _index("i", i, phases)
    sizes = _sizes(phases, weights)
    # every other node without capacitance
    alone = tuple(size if k == path else 0 for k, size in enumerate(sizes))
    gains = _buffer_currents(phases, alone, "indirect")[0]
    # both polarities
    term = 2 * sigma**2 * sum(gain**2 for gain in gains)
    return _result(sp.factor(term), values, phases)


def indirect_sum(phases=None, weights="sine", **values):
    """E[i_oav^2] summed over every common-gate device of both polarities,
    indirect mechanism; equals eq. (9) for the sine sizes."""
    return _device_sum("indirect", phases, weights, values)


# ---------------------------------------------------------------------------
# Simple mixer
# ---------------------------------------------------------------------------

@functools.cache
def _simple_mixer_output(mechanism):
    """i(CB+) - i(CB-) of the double-balanced simple mixer, linear in the
    gate voltages of its two buffers; beta_max and C_max are its sizes."""
    plus, minus = sp.symbols("v_plus v_minus")
    voltages = (plus, minus)
    currents = [sp.Integer(0), sp.Integer(0)]
    # two transitions a period, each moving both TCA outputs across
    for start in (0, 1):
        for node in (0, 1):
            before = (node + start) % 2
            after = 1 - before
            step = voltages[after] - voltages[before]
            if mechanism == "direct":
                flow = _direct_scale() * beta * step
                currents[after] += flow
                currents[before] -= flow
            else:
                currents[after] += _indirect_scale() * C_max * step
    return sp.expand(currents[0] - currents[1]), voltages


def simple_mixer_term(device, mechanism, **values):
    """Contribution of buffer device 0 (CB+) or 1 (CB-) of the simple mixer
    to E[i_oav^2], section 4 of "Flicker Noise in Harmonic Rejecting Current
    Commutating Passive FET Mixers"; the same models as sections 3.1 and
    3.2, with switches beta_max and node capacitances C_max."""
    mechanism = _mechanism(mechanism)
    if isinstance(device, bool) or device not in (0, 1):
        raise AnalysisError(f"device: must be 0 or 1, got {device!r}")
    output, voltages = _simple_mixer_output(mechanism)
    return _result(sigma**2 * output.coeff(voltages[device])**2, values)


def simple_mixer_sum(mechanism, **values):
    """E[i_oav^2] of the simple mixer over both buffer devices; eq. (12)
    exactly for "indirect", 512/9 where eq. (11) has 57 for "direct"."""
    mechanism = _mechanism(mechanism)
    total = sum(simple_mixer_term(device, mechanism) for device in (0, 1))
    return _result(sp.simplify(total), values)


# ---------------------------------------------------------------------------
# Ratios
# ---------------------------------------------------------------------------

def ratio_to_paper(equation):
    """Our device sum over the paper's equation (7), (9), (11) or (12), for
    every even N and sine sizes: 1, 1, 512/513 and 1."""
    if isinstance(equation, bool) or equation not in EQUATIONS:
        raise AnalysisError(f"equation: must be one of 7, 9, 11, 12, got "
                            f"{equation!r}")
    ours, paper = {
        7: (lambda: direct_sum(), equation_7),
        9: (lambda: indirect_sum(), equation_9),
        11: (lambda: simple_mixer_sum("direct"), equation_11),
        12: (lambda: simple_mixer_sum("indirect"), equation_12),
    }[equation]
    return sp.simplify(ours() / paper())


def _unit_values(phases, angle):
    values = {name: 1.0 for name in NAMES if name not in ("N", "phi0")}
    values.update(N=phases, phi0=angle)
    return values


def excess_db(mechanism, phases, angle, weights="equal"):
    """10 log10 of the device sum with these sizes over equation (7)
    ("direct") or (9) ("indirect"), at N = phases and phi0 = angle in
    radians; with
    "equal" this is the paper's "about 4 dB" of sections 3.1, 3.2 and 4."""
    mechanism = _mechanism(mechanism)
    phases = phase_count(phases)
    angle = offset(angle, phases)
    values = _unit_values(phases, angle)
    if mechanism == "direct":
        ours = direct_sum(phases, weights, **values)
        paper = equation_7(**values)
    else:
        ours = indirect_sum(phases, weights, **values)
        paper = equation_9(**values)
    return 10 * math.log10(ours / paper)


def gain_matched_scale(phases):
    """g_m of the simple mixer over g_max for equal conversion gain: pi/4
    times the fundamental of the N-step sine, (N/pi) sin(pi/N). The pi/4
    of section 4 of "Flicker Noise in Harmonic Rejecting Current
    Commutating Passive FET Mixers" is its limit for large N."""
    phases = phase_count(phases)
    return phases / 4 * math.sin(math.pi / phases)


def hrm_over_simple_mixer_db(mechanism, phases, angle, matched=False):
    """10 log10 of equation (7) over (11), or (9) over (12), section 4 of
    "Flicker Noise in Harmonic Rejecting Current Commutating Passive FET
    Mixers". The simple mixer's TCA g_m is pi/4 of g_max (or, matched, the
    gain_matched_scale), and its switches and node capacitance scale with
    it: beta = scale beta_max, C = scale C_max. Buffers, S, T_LO and the
    signal stay as they are, the conversion gains being equal."""
    mechanism = _mechanism(mechanism)
    phases = phase_count(phases)
    angle = offset(angle, phases)
    if not isinstance(matched, bool):
        raise AnalysisError(f"matched: must be True or False, got "
                            f"{matched!r}")
    values = _unit_values(phases, angle)
    if mechanism == "direct":
        ratio = equation_7(**values) / equation_11(**values)
    else:
        ratio = equation_9(**values) / equation_12(**values)
    scale = gain_matched_scale(phases) if matched \
        else float(SIMPLE_MIXER_SCALE)
    # both sizes enter squared
    return 10 * math.log10(ratio / scale**2)


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def _db(value):
    return f"{value:+.2f} dB"


def _angles(phases):
    return ((0.0, "0"), (math.pi / phases, "pi/N"))


def _model_table():
    rows = []
    for equation, name in ((7, "(7), direct"), (9, "(9), indirect")):
        ratio = ratio_to_paper(equation)
        rows.append(Comparison(
            f"Device sum over eq. {name}, sine sizes, every even N",
            f"eq. {equation}", f"ratio {ratio} (sympy, exact)",
            _db(10 * math.log10(float(ratio)))))
    direct = simple_mixer_sum("direct") / _unit_direct()
    rows.append(Comparison(
        "Simple mixer, direct, coefficient of eq. (11)", "57",
        f"{direct} = {float(direct):.3f}",
        _db(10 * math.log10(float(direct) / SIMPLE_MIXER_DIRECT))))
    indirect = simple_mixer_sum("indirect") / _unit_indirect()
    rows.append(Comparison(
        "Simple mixer, indirect, coefficient of eq. (12)", "32",
        f"{indirect}",
        _db(10 * math.log10(float(indirect) / SIMPLE_MIXER_INDIRECT))))
    return Table(
        "Buffer noise models against the paper's equations",
        "The per-device sums of the models of sections 3.1 and 3.2, set "
        "beside the closed forms; difference is ours over the paper.",
        tuple(rows),
        ("Balanced mixer, output i(CB_0+) - i(CB_0-); direct: M_-1, M_0, "
         "M_1 of each polarity, indirect: M_-1 and M_0.",
         "Sine sizes are |sin(2 pi i / N + phi0)|; the signed sine sums to "
         "zero.",))


def _approximation_table(equation):
    if equation == 7:
        exact, approximation, unit, paper = (
            equation_7(), APPROXIMATION_7, _unit_direct(), "2.2")
        limit = sp.Rational(64, 3) / sp.pi**2
    else:
        exact, approximation, unit, paper = (
            equation_9(), APPROXIMATION_9, _unit_indirect(), "1.6")
        limit = 16 / sp.pi**2
    coefficient = exact / unit / N**2
    rows = []
    for phases in TABLE_PHASES:
        for angle, label in _angles(phases):
            ours = float(coefficient.subs({N: phases, phi0: angle}))
            rows.append(Comparison(
                f"eq. ({equation}) / N^2, N = {phases}, phi0 = {label}",
                paper, f"{ours:.4f}",
                _db(10 * math.log10(float(approximation) / ours))))
    rows.append(Comparison(
        f"eq. ({equation}) / N^2, N to infinity", paper,
        f"{float(limit):.4f} ({limit})",
        _db(10 * math.log10(float(approximation) / float(limit)))))
    return Table(
        f"Approximation {paper} N^2 of equation ({equation})",
        f"The exact eq. ({equation}) divided by N^2 and its unit, beside the "
        f"paper's {paper}; difference is the approximation over the exact "
        f"form.",
        tuple(rows),
        ("phi0 = pi/N gives the largest exact value and phi0 = 0 the "
         "smallest; every phi0 from 0 to 2 pi/N lies between.",))


def _equal_table(mechanism):
    equation, size, sizes = (7, "switch", "switches") \
        if mechanism == "direct" else (9, "capacitance", "capacitances")
    rows = []
    for phases in TABLE_PHASES:
        for angle, label in _angles(phases):
            ours = excess_db(mechanism, phases, angle, "equal")
            rows.append(Comparison(
                f"Equal {sizes} over sine-sized, N = {phases}, "
                f"phi0 = {label}", "about 4 dB", _db(ours),
                _db(ours - EQUAL_CLAIM_DB)))
    limit = 10 * math.log10(math.pi**2 / 4)
    rows.append(Comparison(
        f"Equal {sizes} over sine-sized, N to infinity", "about 4 dB",
        f"{_db(limit)} (pi^2/4)", _db(limit - EQUAL_CLAIM_DB)))
    return Table(
        f"Equal {sizes} in equation ({equation})",
        f"The device sums with every {size} at the largest size over "
        f"those with sine sizes; difference is ours minus 4 dB.",
        tuple(rows),
        ("The ratio is (N sin(pi/N) / (2 cos(pi/N - phi0)))^2, the same for "
         "both mechanisms; phi0 = 0 and pi/N bound it.",
         "It holds for equal sizes at the largest sine size; at the same "
         "total size the two would be equal.",
         "Section 4 repeats the claim: sine-scaled switches are about "
         "4 dB lower than equal ones."))


def _simple_mixer_table():
    rows = []
    for mechanism, pair in (("direct", "(7) / (11)"),
                            ("indirect", "(9) / (12)")):
        for phases in TABLE_PHASES:
            for angle, label in _angles(phases):
                ours = hrm_over_simple_mixer_db(mechanism, phases, angle)
                rows.append(Comparison(
                    f"{mechanism}, {pair}, N = {phases}, phi0 = {label}",
                    "HRM higher for N >= 4",
                    f"{10**(ours / 10):.3f}", _db(ours)))
        for phases in (4, 6, 8):
            for angle, label in _angles(phases):
                ours = hrm_over_simple_mixer_db(mechanism, phases, angle,
                                                matched=True)
                rows.append(Comparison(
                    f"{mechanism}, {pair}, N = {phases}, phi0 = {label}, "
                    f"gain matched exactly", "HRM higher for N >= 4",
                    f"{10**(ours / 10):.3f}", _db(ours)))
    return Table(
        "Buffer noise, HRM against simple mixer",
        "Equations (7) and (9) over (11) and (12), the simple mixer's TCA "
        "g_m at pi/4 g_max and its switches and node capacitance scaled "
        "with it; difference is the HRM over the simple mixer.",
        tuple(rows),
        ("Simple mixer: beta = (pi/4) beta_max and C = (pi/4) C_max, since "
         "switch widths and node capacitance follow the TCA g_m (sections "
         "2 and 3.2); buffers (g_m, g_mt, sigma_n), S and T_LO the same.",
         "The signal is left as it is: pi/4 makes the conversion gains "
         "equal, so the noise ratio is the SNR ratio.",
         "Rows marked gain matched exactly scale by (N/4) sin(pi/N) "
         "instead of pi/4; the simple mixer's noise falls and the ratio "
         "rises by -20 log10((N/pi) sin(pi/N)): 0.91 dB at N = 4, 0.23 dB "
         "at N = 8.",
         "Direct: 6/pi^2 cot-ratio; indirect: 8/pi^2 cot-ratio, with "
         "cot-ratio cos^2(pi/N - phi0)/sin^2(pi/N)."))


def _hrm8_table():
    phases, angle = 8, 0.0
    values = _unit_values(phases, angle)
    rows = []
    for mechanism, equation in (("direct", 7), ("indirect", 9)):
        paper = (equation_7 if equation == 7 else equation_9)(**values)
        drawn = (direct_sum if equation == 7 else indirect_sum)(
            phases, HRM8_WEIGHTS, **values)
        rows.append(Comparison(
            f"hrm8 {mechanism}, weights 5:7:5, over eq. ({equation})",
            f"eq. ({equation}): {paper:.2f}", f"{drawn:.2f}",
            _db(10 * math.log10(drawn / paper))))
        for weights, label in (("equal", "equal on all 8 paths"),
                               ((0, 1, 1, 1, 0, 1, 1, 1),
                                "equal on the 6 drawn paths")):
            rows.append(Comparison(
                f"hrm8 {mechanism}, {label}, over eq. ({equation})",
                "about 4 dB" if weights == "equal" else "not stated",
                _db(excess_db(mechanism, phases, angle, weights)),
                _db(excess_db(mechanism, phases, angle, weights)
                    - EQUAL_CLAIM_DB) if weights == "equal"
                else NO_FIGURE))
    direct_unit = beta * V_eff**2 * g_m / (S * T_LO * g_mt)
    indirect_unit = C_max * g_m / (T_LO * g_mt)
    for j in (0, 1, -1):
        gain = sp.simplify(direct_gain(j, phases, HRM8_WEIGHTS)
                           / direct_unit)
        rows.append(Comparison(
            f"hrm8 direct gain of M_{j % phases} on output (0, 4), "
            f"beta_max V_eff^2 g_m / (S T_LO g_mt)", "not stated",
            f"{gain} = {float(gain):.4f}", NO_FIGURE))
    for j in (0, -1):
        gain = sp.simplify(indirect_gain(j, phases, HRM8_WEIGHTS)
                           / indirect_unit)
        rows.append(Comparison(
            f"hrm8 indirect gain of M_{j % phases} on output (0, 4), "
            f"C_max g_m / (T_LO g_mt)", "not stated",
            f"{gain} = {float(gain):.4f}", NO_FIGURE))
    return Table(
        "hrm8: drawn weights against the sine law",
        "N = 8, phi0 = 0, path weights (0, 5, 7, 5, 0, 5, 7, 5) with 7 as "
        "beta_max and C_max, summed device by device, beside equations (7) "
        "and (9) in their units; difference is ours over the paper.",
        tuple(rows),
        ("Devices of output (0, 4): M_0 and M_4 own, M_7 and M_3 upstream, "
         "M_1 and M_5 downstream. The gains of M_4, M_3, M_5 are those of "
         "M_0, M_7, M_1 with the sign turned.",
         "Direct shares: each own device 1/3 of eq. (7), each neighbour "
         "1/12; indirect: each of the four 1/4 of eq. (9).",))


def tables():
    """Comparison tables of the buffer noise of "Flicker Noise in Harmonic
    Rejecting Current Commutating Passive FET Mixers", sections 3 and 4."""
    return [_model_table(),
            _approximation_table(7), _approximation_table(9),
            _equal_table("direct"), _equal_table("indirect"),
            _simple_mixer_table(), _hrm8_table()]
