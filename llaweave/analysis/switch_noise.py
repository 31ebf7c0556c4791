# ---------------------------------------------------------------------------
# switch_noise.py  switch flicker noise, closed forms and device sums
# ---------------------------------------------------------------------------
"""Switch flicker noise of a current-commutating harmonic-rejection mixer.

Closed forms of "Flicker Noise in Harmonic Rejecting Current Commutating
Passive FET Mixers" (L. Lubich), sections 2 and 4, and the same figures
summed switch by switch from the pulse model of section 2.

Model and conventions
---------------------
Topology.  Path i (a transconductor output) joins buffer input j through
switch S(i, j), which conducts in LO slot (j - i) mod N, as in hrm8_sw.  The
paper's rotation runs the other way, which changes no power below.

Currents.  With V_in = 1 / g_mmax path i carries I_i = sin(2 pi i / N + phi0),
positive for i < N/2 and negative above when phi0 is in [0, 2 pi / N].
Drawn weights give |I_i| = weight_i / max(weight).

Gate variance.  Switches scaled with the weights have
sigma_ij^2 = sigma^2 / |I_i|, sigma being the largest (weight one) switch;
equal switches all have that size and sigma^2.

Pulses.  An offset V on the gate of S(i, j) moves its turn-on earlier and its
turn-off later by D = V / S.  While path i passes from buffer j - 1 to j the
two switches divide its current linearly in time, so the crossover, and the
charge, moves by half the difference of the two shifts: buffer j gains
I_i (D_on - D_off) / 2 and buffer j - 1 loses as much (division_area).  One
switch therefore puts +I_i D / 2 into buffer j at its turn-on and at its
turn-off, -I_i D / 2 into buffer j - 1 at its turn-on and -I_i D / 2 into
buffer j + 1 at its turn-off.

Harmonics.  C_k is the peak amplitude of harmonic k of an output, 2 |c_k|,
in the units of the effective LO.  For one switch
E[C_k^2] = I_i^2 sigma_ij^2 |P|^2 / (T_LO^2 S^2), P the sum of the unit
pulse signs (+1 or -1 for +-D/2) times exp(-2 pi i k slot / N).

Outputs.  "buffer" is one buffer input; "pair" is buffer b less buffer
b + N/2 of one core (hrm8's balanced outputs); "cores" is the paper's
balanced mixer, two copies of its Fig. 2 driven in antiphase with buffer b of
one less buffer b of the other.  The two cores are independent, so "cores"
is twice "buffer".  "cores" gives equations (3) and (4) for every even N;
"pair" gives them from N = 6 and differs at N = 4 (pair_ratio).

Factor 8 of (3): 2 cores x 2 from sum |sin| = 2 cos(pi/N - phi0) / sin(pi/N)
x 2 from 2 (2 + cos(2 pi k / N)), which is 2 + 2 cos for the own buffer's
two pulses plus 1 for each neighbour's one.  Factor 2N of (4): 2 cores
x N/2 from sum sin^2 x 2.

Simple mixer.  The double-balanced simple mixer is the "pair" output at
N = 2 with equal switches and currents +1 and -1.  It gives equation (10)
at even k and nothing at odd k: an offset only changes the duty cycle.

Signal.  C_1 of equation (5) is taken as the paper defines the effective LO,
one buffer per unit g_mmax V_in: (N / pi) sin(pi / N).  The balanced output
of the same model carries 2 C_1 over the noise of (3), so its SNR is four
times (6.02 dB) that of (5) (snr_ratio).
"""

from dataclasses import dataclass
from functools import lru_cache
import math
from numbers import Integral, Real

import mpmath
import sympy as sp

from . import symbols
from .report import Comparison, Table
from .symbols import AnalysisError

V_n = sp.Symbol("V_n", real=True)

SIZINGS = ("scaled", "equal")
OUTPUTS = ("buffer", "pair", "cores")
SCALINGS = ("scaled", "unit", "none")
DIGITS = 40

HRM8_WEIGHTS = (0, 5, 7, 5, 0, 5, 7, 5)
EXAMPLE_PERIOD_SLOPE = 4.0
EXAMPLE_SIGMA = 100e-6
PAPER_RANGE = (10, 32)

_NOISE = symbols.sigma**2 / (symbols.T_LO**2 * symbols.S**2)


# ---------------------------------------------------------------------------
# Closed forms
# ---------------------------------------------------------------------------

def scaled_switches():
    """E[C_k^2] with switch widths scaled as the weights, equation (3).

    "Flicker Noise in Harmonic Rejecting Current Commutating Passive FET
    Mixers", section 2; sigma is that of the weight-one switch.
    """
    N, k, phi0 = symbols.N, symbols.k, symbols.phi0
    return (8 * (2 + sp.cos(2 * sp.pi * k / N)) * _NOISE
            * sp.cos(sp.pi / N - phi0) / sp.sin(sp.pi / N))


def equal_switches():
    """E[C_k^2] with equal switches, equation (4) of the paper, section 2."""
    N, k = symbols.N, symbols.k
    return 2 * N * (2 + sp.cos(2 * sp.pi * k / N)) * _NOISE


def fundamental():
    """C_1 of the paper's effective LO: a unit sine sampled N times, held."""
    return symbols.N / sp.pi * sp.sin(sp.pi / symbols.N)


def snr_exact():
    """SNR of equation (5) per unit P_in / P_bl: C_1^2 / E[C_k^2] of (3).

    C_1 is fundamental(), (N / pi) sin(pi / N).  The value is also the
    blocker-to-signal power ratio that gives 0 dB SNR.
    """
    return fundamental()**2 / scaled_switches()


def snr_approximate():
    """SNR of equation (5) per unit P_in / P_bl, as the paper writes it."""
    N, k = symbols.N, symbols.k
    return (sp.pi / (8 * N) * symbols.T_LO**2 * symbols.S**2 / symbols.sigma**2
            / (2 + sp.cos(2 * sp.pi * k / N)))


def simple_mixer():
    """E[C_k^2] of the simple mixer's switches, equation (10), section 4."""
    return 64 * _NOISE


def simple_mixer_equal_gain(scaling="scaled"):
    """E[C_k^2] of the simple mixer at the HRM's conversion gain.

    Section 4 of the paper sets the simple mixer's g_m to (pi/4) g_mmax,
    which scales its pulse areas, so E[C_k^2], by (pi/4)^2.  "scaled" also
    narrows its switches by pi/4 (sigma^2 times 4/pi), "unit" keeps them at
    the weight-one size, "none" keeps equation (10) as printed.
    """
    if scaling not in SCALINGS:
        raise AnalysisError(f"scaling: {scaling!r} is not one of "
                            f"{', '.join(SCALINGS)}")
    factor = {"scaled": sp.pi / 4, "unit": sp.pi**2 / 16, "none": 1}
    return factor[scaling] * simple_mixer()


def evaluate(expression, **values):
    """A float from an expression, every free symbol given by name."""
    return symbols.substitute(expression, values)


# ---------------------------------------------------------------------------
# Parameter checks
# ---------------------------------------------------------------------------

def _harmonic(value, phases):
    if value is symbols.k:
        return value
    return sp.Integer(symbols.harmonic(value, phases))


def _angle(value, phases):
    if value is symbols.phi0:
        return value
    if isinstance(value, sp.Basic):
        if value.free_symbols:
            raise AnalysisError(f"phi0: {value} is neither a number nor "
                                f"the symbol phi0")
        symbols.offset(float(value), phases)
        return value
    symbols.offset(value, phases)
    return sp.Integer(0) if value == 0 else sp.Float(value, DIGITS)


def _index(name, value, phases):
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise AnalysisError(f"{name}: must be an integer, got {value!r}")
    if not 0 <= value < phases:
        raise AnalysisError(f"{name}: {value} is outside 0 to {phases - 1}")
    return int(value)


def _weights(values, phases):
    if values is None:
        return None
    try:
        values = tuple(values)
    except TypeError:
        raise AnalysisError(f"weights: must be a sequence, got {values!r}")
    if len(values) != phases:
        raise AnalysisError(f"weights: {len(values)} given, N = {phases}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, Real) \
                or not math.isfinite(value) or value < 0:
            raise AnalysisError(f"weights: {value!r} must be a number of "
                                f"zero or more")
    if max(values) == 0:
        raise AnalysisError("weights: all are zero")
    return values


def _choice(name, value, choices):
    if value not in choices:
        raise AnalysisError(f"{name}: {value!r} is not one of "
                            f"{', '.join(choices)}")
    return value


# ---------------------------------------------------------------------------
# Pulse model
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Pulse:
    """Charge per LO cycle into one buffer at the start of one slot."""
    buffer: int
    slot: int
    area: sp.Expr


def division_area():
    """Charge moved into buffer j by one commutation, per unit current.

    From the linear current division of the paper's section 2 (Fig. 3 and
    4): path current passes from buffer j - 1 to j on a ramp from the
    turn-on of S(i, j), D_on early, to the turn-off of S(i, j - 1), D_off
    late.  Returns (D_on, D_off, area); the area is (D_on - D_off) / 2.
    """
    t, tau, early, late, end = sp.symbols("t tau D_on D_off t_end",
                                          real=True)

    def ramp(start, stop):
        rising = sp.integrate((t - start) / (stop - start), (t, start, stop))
        return rising + (end - stop)

    area = sp.simplify(ramp(-early, tau + late) - ramp(0, tau))
    return early, late, area


def _signs(i, j, phases):
    slot = (j - i) % phases
    after = (slot + 1) % phases
    return ((j, slot, 1), (j, after, 1),
            ((j - 1) % phases, slot, -1), ((j + 1) % phases, after, -1))


def _current(i, phases, angle, weights):
    if weights is None:
        return sp.sin(2 * sp.pi * i / phases + angle)
    magnitude = sp.nsimplify(weights[i]) / sp.nsimplify(max(weights))
    return magnitude if i < phases // 2 else -magnitude


def _power(i, phases, angle, weights, sizing):
    # I_i^2 sigma_ij^2 over sigma^2
    current = _current(i, phases, angle, weights)
    # |I_i| without Abs, exact in sympy while phi0 is in [0, 2 pi / N]
    magnitude = current if i < phases // 2 else -current
    return magnitude if sizing == "scaled" else magnitude**2


def _output(output, buffer, phases):
    if output == "buffer":
        return {buffer: 1}
    return {buffer: 1, (buffer + phases // 2) % phases: -1}


def _distance(slot, other, phases):
    # slot distance, k an integer
    difference = (slot - other) % phases
    return min(difference, phases - difference)


def _term(i, j, phases, harmonic, angle, weights, sizing, output, buffer):
    # E[C_k^2] (T_LO S / sigma)^2
    taps = _output(output, buffer, phases)
    amplitudes = {}
    for target, slot, sign in _signs(i, j, phases):
        if target in taps:
            amplitudes[slot] = amplitudes.get(slot, 0) + sign * taps[target]
    pulses = [(slot, value) for slot, value in amplitudes.items() if value]
    if not pulses:
        return sp.Integer(0)
    power = _power(i, phases, angle, weights, sizing)
    if power == 0:
        return sp.Integer(0)
    # |P|^2
    square = sum(first * second
                 * sp.cos(2 * sp.pi * harmonic * _distance(slot, other, phases)
                          / phases)
                 for slot, first in pulses for other, second in pulses)
    return power * square


def switch_areas(i, j, N, phi0=symbols.phi0, weights=None):
    """The four pulses of one offset V_n on the gate of S(i, j).

    Areas are charges per LO cycle in units of g_mmax V_in, with V_n / S the
    time shift of both edges (the paper's section 2, Delta = V_n / S).
    """
    phases = symbols.phase_count(N)
    i, j = _index("i", i, phases), _index("j", j, phases)
    angle = _angle(phi0, phases)
    current = _current(i, phases, angle, _weights(weights, phases))
    return tuple(Pulse(target, slot, sign * current * V_n / (2 * symbols.S))
                 for target, slot, sign in _signs(i, j, phases))


def switch_term(i, j, N, k=symbols.k, phi0=symbols.phi0, weights=None,
                sizing="scaled", output="pair", buffer=0):
    """E[C_k^2] that the gate noise of S(i, j) alone gives one output.

    output is "buffer" (buffer input b) or "pair" (b less b + N/2, hrm8's
    balanced output); a switch of the paper's two-core mixer counts as
    "buffer" of its own core.  sizing "scaled" takes sigma_ij^2 =
    sigma^2 / |I_i|, "equal" sigma^2 for every switch.
    """
    phases = symbols.phase_count(N)
    i, j = _index("i", i, phases), _index("j", j, phases)
    buffer = _index("buffer", buffer, phases)
    _choice("sizing", sizing, SIZINGS)
    _choice("output", output, OUTPUTS[:2])
    return _NOISE * _term(i, j, phases, _harmonic(k, phases),
                          _angle(phi0, phases), _weights(weights, phases),
                          sizing, output, buffer)


def _sum(phases, harmonic, angle, weights, sizing, output, buffer):
    single = "buffer" if output == "cores" else output
    total = sp.Add(*(_term(i, j, phases, harmonic, angle, weights, sizing,
                           single, buffer)
                     for i in range(phases) for j in range(phases)))
    return 2 * total if output == "cores" else total


def switch_sum(N, k=symbols.k, phi0=symbols.phi0, weights=None,
               sizing="scaled", output="cores", buffer=0):
    """E[C_k^2] of one output summed over the gate noise of every switch.

    output "cores" is the paper's balanced mixer (equations (3) and (4)),
    "pair" hrm8's single core, "buffer" one buffer input.
    """
    phases = symbols.phase_count(N)
    _choice("sizing", sizing, SIZINGS)
    _choice("output", output, OUTPUTS)
    return _NOISE * _sum(phases, _harmonic(k, phases), _angle(phi0, phases),
                         _weights(weights, phases), sizing, output,
                         _index("buffer", buffer, phases))


@lru_cache(maxsize=None)
def _sum_function(phases, weights, sizing, output):
    # mpmath function of k, phi0
    total = _sum(phases, symbols.k, symbols.phi0, weights, sizing, output, 0)
    return sp.lambdify((symbols.k, symbols.phi0), total, "mpmath")


def _summed(phases, harmonic, angle, weights=None, sizing="scaled",
            output="cores"):
    with mpmath.workdps(DIGITS):
        return _sum_function(phases, weights, sizing, output)(
            harmonic, mpmath.mpf(angle))


@lru_cache(maxsize=None)
def _closed_function(sizing):
    form = scaled_switches() if sizing == "scaled" else equal_switches()
    return sp.lambdify((symbols.N, symbols.k, symbols.phi0), form / _NOISE,
                       "mpmath")


def _closed(phases, harmonic, angle, sizing="scaled"):
    with mpmath.workdps(DIGITS):
        return _closed_function(sizing)(phases, harmonic, mpmath.mpf(angle))


# ---------------------------------------------------------------------------
# Ratios to the paper
# ---------------------------------------------------------------------------

def sum_ratio(N, k, phi0=0.0, sizing="scaled", output="cores", weights=None):
    """Per-device sum over equation (3) (scaled) or (4) (equal)."""
    phases = symbols.phase_count(N)
    harmonic = symbols.harmonic(k, phases)
    angle = symbols.offset(phi0, phases)
    _choice("sizing", sizing, SIZINGS)
    _choice("output", output, OUTPUTS)
    weights = _weights(weights, phases)
    with mpmath.workdps(DIGITS):
        summed = _summed(phases, harmonic, angle, weights, sizing, output)
        return float(summed / _closed(phases, harmonic, angle, sizing))


def pair_ratio(N, k, phi0=0.0, sizing="scaled"):
    """hrm8's single-core pair sum over (3) or (4): 1 from N = 6 on.

    At N = 4 the neighbours of buffer b are also those of b + 2, and one
    switch feeds both ends of the pair: each path gives 8 against
    8 + 4 cos(2 pi k / N) of two cores.
    """
    return sum_ratio(N, k, phi0, sizing, "pair")


def sum_deviation(sizing="scaled", output="cores", smallest=4):
    """Largest |sum / closed form - 1| over N = smallest..32, every k, phi0.

    phi0 takes 0, 1/4, 1/2, 0.7071 and 1 times 2 pi / N.
    """
    _choice("sizing", sizing, SIZINGS)
    _choice("output", output, OUTPUTS)
    smallest = symbols.phase_count(smallest)
    worst = mpmath.mpf(0)
    with mpmath.workdps(DIGITS):
        for phases in range(smallest, 33, 2):
            for fraction in (0, 0.25, 0.5, 0.7071, 1):
                angle = fraction * 2 * math.pi / phases
                for harmonic in range(1, phases - 1):
                    closed = _closed(phases, harmonic, angle, sizing)
                    summed = _summed(phases, harmonic, angle, None, sizing,
                                     output)
                    worst = max(worst, abs(summed / closed - 1))
    return float(worst)


def snr_ratio(N, k, phi0=0.0, against="exact"):
    """SNR of the balanced output over equation (5), "exact" or "approximate".

    The balanced output carries 2 C_1 and the noise of (3), so against the
    exact form the ratio is 4 for every N, k and phi0.
    """
    phases = symbols.phase_count(N)
    values = {"N": phases, "k": symbols.harmonic(k, phases),
              "phi0": symbols.offset(phi0, phases), "sigma": 1.0, "T_LO": 1.0,
              "S": 1.0}
    _choice("against", against, ("exact", "approximate"))
    model = evaluate(4 * fundamental()**2 / scaled_switches(), **values)
    paper = snr_exact() if against == "exact" else snr_approximate()
    return model / evaluate(paper, **values)


# ---------------------------------------------------------------------------
# Simple mixer
# ---------------------------------------------------------------------------

def _mixer_harmonic(value):
    if isinstance(value, bool) or not isinstance(value, Integral) or value < 1:
        raise AnalysisError(f"k: {value!r} must be an integer of 1 or more")
    return sp.Integer(value)


def simple_mixer_term(i, j, k):
    """E[C_k^2] from S(i, j) of the simple mixer: side i to output j.

    Side 0 carries +1 and side 1 -1 (g_m V_in = 1); all four switches have
    sigma; the output is output 0 less output 1.
    """
    i, j = _index("i", i, 2), _index("j", j, 2)
    return _NOISE * _term(i, j, 2, _mixer_harmonic(k), sp.Integer(0), (1, 1),
                 "equal", "pair", 0)


def simple_mixer_sum(k):
    """E[C_k^2] of the simple mixer summed over its four switches."""
    return _NOISE * _sum(2, _mixer_harmonic(k), sp.Integer(0), (1, 1),
                         "equal", "pair", 0)


def simple_mixer_ratio(k):
    """Per-device simple mixer over equation (10): 1 at even k, 0 at odd."""
    return float(sp.simplify(simple_mixer_sum(k) / simple_mixer()))


# ---------------------------------------------------------------------------
# HRM against simple mixer
# ---------------------------------------------------------------------------

POSITIONS = {"N/4": 4, "N/2": 2}


def _mixer_level(harmonic, scaling, model):
    if model and harmonic % 2:
        return 0.0
    return float(simple_mixer_equal_gain(scaling) / _NOISE)


def _first_count(harmonic):
    return max(4, harmonic + 2 + harmonic % 2)


def quieter_phase_counts(k, fraction=0.0, scaling="scaled", model=False):
    """Even N up to 32 at which (3) is below the simple mixer at harmonic k.

    k is a harmonic number, or "N/4" or "N/2" for the harmonic at that
    place in every N.  phi0 = fraction 2 pi / N.  scaling as in
    simple_mixer_equal_gain; model True takes the per-device simple mixer,
    silent at odd k, in place of (10).
    """
    if isinstance(k, str):
        if k not in POSITIONS:
            raise AnalysisError(f"k: {k!r} is not one of "
                                f"{', '.join(POSITIONS)}")
        part, first = POSITIONS[k], 4
    else:
        part, first = None, _first_count(_mixer_harmonic(k))
    fraction = symbols.positive_or_zero("fraction", fraction)
    if fraction > 1:
        raise AnalysisError(f"fraction: {fraction} is over 1")
    _choice("scaling", scaling, SCALINGS)
    counts = []
    for phases in range(first, 33, 2):
        harmonic = phases // part if part else int(k)
        angle = fraction * 2 * math.pi / phases
        level = _mixer_level(harmonic, scaling, model)
        if float(_closed(phases, harmonic, angle)) < level:
            counts.append(phases)
    return tuple(counts)


# ---------------------------------------------------------------------------
# Drawn weights
# ---------------------------------------------------------------------------

def drawn_fundamental(N, phi0=0.0, weights=None):
    """C_1 of one buffer for drawn weights, the paper's C_1 for sines."""
    phases = symbols.phase_count(N)
    angle = symbols.offset(phi0, phases)
    weights = _weights(weights, phases)
    levels = [float(_current(i, phases, angle, weights))
              for i in range(phases)]
    bin_one = sum(level * complex(math.cos(2 * math.pi * i / phases),
                                  -math.sin(2 * math.pi * i / phases))
                  for i, level in enumerate(levels))
    return 2 * abs(bin_one) * math.sin(math.pi / phases) / math.pi


def blocker_ratio_decibels(signal, noise, period_slope=EXAMPLE_PERIOD_SLOPE,
                           deviation=EXAMPLE_SIGMA):
    """Blocker-to-signal ratio in dB for 0 dB SNR.

    signal is C_1, noise E[C_k^2] (T_LO S / sigma)^2, period_slope T_LO S
    in volts and deviation sigma in volts.
    """
    signal = symbols.positive("signal", signal)
    noise = symbols.positive("noise", noise)
    period_slope = symbols.positive("T_LO S", period_slope)
    deviation = symbols.positive("sigma", deviation)
    return _decibels(signal**2 / noise * (period_slope / deviation)**2)


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def _decibels(ratio):
    return 10 * math.log10(ratio)


def _signed(value, unit=" dB", digits=2):
    return f"{value:+.{digits}f}{unit}"


def _example_table():
    phases, angle = 12, 0.0
    values = {"N": phases, "phi0": angle, "sigma": EXAMPLE_SIGMA,
              "T_LO": EXAMPLE_PERIOD_SLOPE, "S": 1.0}
    rows = []
    for harmonic in range(1, phases - 1):
        exact = _decibels(evaluate(snr_exact(), k=harmonic, **values))
        approximate = _decibels(evaluate(snr_approximate(), k=harmonic,
                                         **values))
        balanced = exact + _decibels(snr_ratio(phases, harmonic, angle))
        for label, figure in (("(5) exact", exact),
                              ("(5) approximation", approximate),
                              ("balanced output, 2 C_1", balanced)):
            rows.append(Comparison(
                f"blocker to signal for 0 dB SNR, k = {harmonic}, {label}",
                "about 70 dB", f"{figure:.2f} dB", _signed(figure - 70)))
    offset = {**values, "phi0": math.pi / phases}
    shift = _decibels(evaluate(snr_exact(), k=1, **offset)
                      / evaluate(snr_exact(), k=1, **values))
    return Table(
        "Switch noise example of section 2",
        "N = 12, T_LO S = 4 V, sigma = 100 uV and phi0 = 0: the blocker to "
        "signal power ratio at which the switch noise equals the signal, "
        "for every blocker harmonic k from 1 to 10.",
        tuple(rows),
        ("(5) exact takes C_1 = (N / pi) sin(pi / N) = 0.9886, one buffer's "
         "effective LO as the paper defines it, with E[C_k^2] of (3).",
         "The balanced output of the same model carries 2 C_1 over the "
         "noise of (3), 6.02 dB more than (5) exact.",
         f"(5) exact at phi0 = pi / 12 is {shift:+.2f} dB from phi0 = 0."))


def _difference_table():
    rows = []
    for phases in range(4, 33, 2):
        for angle, name in ((0.0, "0"), (math.pi / phases, "pi/N")):
            closed = _decibels(float(_closed(phases, 1, angle, "equal")
                               / _closed(phases, 1, angle, "scaled")))
            with mpmath.workdps(DIGITS):
                summed = _decibels(float(
                    _summed(phases, 1, angle, sizing="equal")
                    / _summed(phases, 1, angle, sizing="scaled")))
            rows.append(Comparison(
                f"(4) over (3), N = {phases}, phi0 = {name}",
                "about 1 dB lower",
                f"{closed:.3f} dB (device sums {summed:.3f} dB)",
                _signed(closed + 1)))
    return Table(
        "Equal against scaled switches",
        "Equal switches, all of the weight-one size, against switches "
        "scaled with the weights: (4) over (3), which does not depend on "
        "k, from the closed forms and from the per-device sums.",
        tuple(rows),
        ("The ratio is N sin(pi/N) / (4 cos(pi/N - phi0)); it tends to "
         "pi / 4 (-1.05 dB) for large N.",))


def _describe(counts, first):
    """Text of a set of even N, and N_b with the set = first .. N_b - 2."""
    if not counts:
        return "no N", None
    runs, start = [], counts[0]
    for previous, count in zip(counts, counts[1:] + (None,)):
        if count != previous + 2:
            runs.append(f"{start}" if start == previous
                        else f"{start} to {previous}")
            start = count
    text = "N = " + ", ".join(runs)
    if counts == tuple(range(first, counts[-1] + 1, 2)) and counts[-1] < 32:
        return f"{text} (N < {counts[-1] + 2})", counts[-1] + 2
    return text, None


def _against_range(bound):
    low, high = PAPER_RANGE
    if bound is None:
        return "no bound of the form N < n"
    if low <= bound <= high:
        return f"within {low} to {high}"
    if bound < low:
        return f"{bound - low:+d} from {low}"
    return f"{bound - high:+d} from {high}"


def _level_interval(phases, harmonic):
    # quieter at N - 2, not at N
    lower = float(_closed(phases - 2, harmonic(phases - 2),
                          math.pi / (phases - 2)))
    upper = float(_closed(phases, harmonic(phases), math.pi / phases))
    return lower, upper


def _crossover_table():
    rows = []
    # fixed harmonics
    for harmonic in range(1, 31):
        texts, bounds = [], []
        for fraction, name in ((0.0, "phi0 = 0"), (0.5, "phi0 = pi/N")):
            text, bound = _describe(quieter_phase_counts(harmonic, fraction),
                                    _first_count(harmonic))
            texts.append(f"{name}: {text}")
            bounds.append(bound)
        rows.append(Comparison(
            f"HRM (3) below simple mixer (16 pi), k = {harmonic}",
            "N < 10 to 32 depending on k", "; ".join(texts),
            "; ".join(_against_range(b) for b in bounds)))
    variants = (("none", False, "(10) as printed, 64"),
                ("none", True, "device sum at 64, odd k silent"),
                ("unit", False, "g_m scaled, unit switches, 4 pi^2"),
                ("scaled", False, "g_m and switches scaled, 16 pi"),
                ("scaled", True, "device sum at 16 pi, odd k silent"))
    # places within N
    for scaling, model, name in variants:
        for place in (1, "N/4", "N/2"):
            counts = quieter_phase_counts(place, 0.5, scaling, model)
            text, bound = _describe(counts, 4)
            label = "k = 1" if place == 1 else f"k = {place}"
            rows.append(Comparison(
                f"HRM (3) below simple mixer, {name}, {label}, phi0 = pi/N",
                "N < 10 to 32 depending on k", text, _against_range(bound)))
    low = _level_interval(10, lambda n: 1)
    high = _level_interval(32, lambda n: n // 2)
    return Table(
        "HRM against simple mixer, switch noise",
        "The even N up to 32 at which E[C_k^2] of the HRM, (3), is below "
        "that of the simple mixer at equal conversion gain: for every "
        "blocker harmonic k from 1 to 30, and for k at 1, N/4 and N/2 of "
        "every N.",
        tuple(rows),
        ("Equal conversion gain makes the signals equal, so the noise "
         "powers compare directly. The simple mixer's g_m of (pi/4) g_mmax "
         "scales its pulse areas, and E[C_k^2], by (pi/4)^2; its switches "
         "scaled as its g_m multiply sigma^2 by 4/pi. Rows per k use both: "
         "16 pi sigma^2 / (T_LO S)^2 against (10)'s 64.",
         "The per-device simple mixer gives (10) exactly at even k and "
         "nothing at odd k, where a gate offset only changes the duty "
         "cycle; rows per k use (10) at every k, as the paper does.",
         "A fixed k exists from N = k + 2; a large fixed k is near N/2 only "
         "for small N, so fixed k never reaches the N/2 bound.",
         f"No single simple-mixer level gives both ends of the paper's "
         f"range at phi0 = pi/N: N < 10 at k = 1 needs a level in "
         f"({low[0]:.1f}, {low[1]:.1f}], N < 32 at k = N/2 one in "
         f"({high[0]:.1f}, {high[1]:.1f}], in sigma^2 / (T_LO S)^2."))


def _hrm8_table():
    phases, angle = 8, 0.0
    exact_signal = drawn_fundamental(phases, angle)
    drawn_signal = drawn_fundamental(phases, angle, HRM8_WEIGHTS)
    rows = [Comparison("hrm8 C_1 of one buffer, weights 5:7:5",
                       f"(N/pi) sin(pi/N) = {exact_signal:.5f}",
                       f"{drawn_signal:.5f}",
                       _signed(20 * math.log10(drawn_signal / exact_signal),
                               digits=3))]
    ratios = []
    for harmonic in range(1, phases - 1):
        closed = float(_closed(phases, harmonic, angle))
        with mpmath.workdps(DIGITS):
            drawn = float(_summed(phases, harmonic, angle, HRM8_WEIGHTS,
                                  "scaled", "pair"))
        rows.append(Comparison(
            f"hrm8 E[C_k^2] (T_LO S / sigma)^2, k = {harmonic}, drawn "
            f"weights, pair output",
            f"(3) gives {closed:.3f}", f"{drawn:.3f}",
            _signed(_decibels(drawn / closed), digits=3)))
        sines = blocker_ratio_decibels(exact_signal, closed)
        ours = blocker_ratio_decibels(drawn_signal, drawn)
        ratios.append(Comparison(
            f"hrm8 blocker to signal for 0 dB SNR, k = {harmonic}, drawn "
            f"weights against (5) exact with sines",
            "not stated (about 70 dB at N = 12)",
            f"{ours:.2f} dB (sines {sines:.2f} dB)",
            _signed(ours - sines, digits=3)))
    rows.extend(ratios)
    return Table(
        "hrm8 switch weights against exact sines",
        "hrm8 (N = 8, phi0 = 0, paths 1, 2, 3, 5, 6, 7 of weights "
        "0, 5, 7, 5, 0, 5, 7, 5): transconductor currents and switch widths "
        "in the drawn units, gate variance inversely proportional to the "
        "units, against (3) and (5) with exact sines.",
        tuple(rows),
        ("Currents and sigma are referred to the 7-unit path. The pair "
         "output of one core equals the paper's two cores at N = 8.",
         "The SNR rows keep T_LO S = 4 V and sigma = 100 uV of section 2 "
         "and the paper's C_1 of one buffer; the balanced output is "
         "6.02 dB higher."))


def tables():
    """Comparison tables of the switch-noise half of the flicker study."""
    return [_example_table(), _difference_table(), _crossover_table(),
            _hrm8_table()]
