# ---------------------------------------------------------------------------
# slotmap.py  ideal-switch model of the mixer's output phases
# ---------------------------------------------------------------------------
"""Ideal-switch model of the switch array, LO phases to outputs."""

from dataclasses import dataclass
from numbers import Integral, Real
import math

import numpy as np

# ---------------------------------------------------------------------------
# Constants
# ---------------------------------------------------------------------------

LO_LAGS  = +1
LO_LEADS = -1

LO_ORDER_HRM8   = LO_LAGS
OUTPUT_MAP_HRM8 = ((0, 4), (7, 3), (6, 2), (5, 1))

SAMPLES_PER_SLOT    = 32
PERIODS_MAX         = 1000
GRID_TOLERANCE      = 1e-9
GAIN_TOLERANCE_DB   = 0.5
PHASE_TOLERANCE_DEG = 2.0


class SlotMapError(ValueError):
    """An input of the slot-map model that is missing or garbled."""


# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class OutputResponse:
    """IF phasor A of one output, IF(t) = Re(A exp(j 2 pi delta t)), for an
    RF current cos(2 pi f_RF t) of unit amplitude per weight unit."""

    name: str
    positive: int
    negative: int
    phasor: complex

    @property
    def gain(self):
        return abs(self.phasor)

    @property
    def gain_db(self):
        if self.gain == 0:
            return -math.inf
        return 20 * math.log10(self.gain)

    @property
    def phase_deg(self):
        return math.degrees(np.angle(self.phasor))


def wrap_deg(angle):
    """Angle folded into (-180, 180]."""
    folded = math.fmod(angle, 360.0)
    if folded <= -180.0:
        folded += 360.0
    if folded > 180.0:
        folded -= 360.0
    return folded


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------

def _integer(name, value):
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise SlotMapError(f"{name}: must be an integer, got {value!r}")
    return int(value)


def _sign(name, value):
    value = _integer(name, value)
    if value not in (+1, -1):
        raise SlotMapError(f"{name}: must be +1 or -1, got {value!r}")
    return value


def _phases(array):
    for attribute in ("phases", "phi0_deg", "weights", "slot"):
        if not hasattr(array, attribute):
            raise SlotMapError(f"array: missing {attribute}")
    phases = _integer("array.phases", array.phases)
    if phases < 4 or phases % 2:
        raise SlotMapError(f"array.phases: {phases} is not an even count "
                           f"of at least 4")
    if not callable(array.slot):
        raise SlotMapError("array.slot: is not a function")
    return phases


def _output_map(output_map, phases):
    if output_map is None:
        raise SlotMapError("output_map: missing")
    if isinstance(output_map, (str, bytes)) or not hasattr(output_map,
                                                           "__len__"):
        raise SlotMapError(f"output_map: must be a list of buffer pairs, "
                           f"got {output_map!r}")
    if len(output_map) == 0:
        raise SlotMapError("output_map: is empty")
    pairs = []
    for k, pair in enumerate(output_map):
        if (isinstance(pair, (str, bytes)) or not hasattr(pair, "__len__")
                or len(pair) != 2):
            raise SlotMapError(f"output_map[{k}]: must be a pair of buffers, "
                               f"got {pair!r}")
        positive = _integer(f"output_map[{k}][0]", pair[0])
        negative = _integer(f"output_map[{k}][1]", pair[1])
        for buffer in (positive, negative):
            if not 0 <= buffer < phases:
                raise SlotMapError(f"output_map[{k}]: buffer CB{buffer} does "
                                   f"not exist (CB0 to CB{phases - 1})")
        if positive == negative:
            raise SlotMapError(f"output_map[{k}]: CB{positive} against itself")
        pairs.append((positive, negative))
    return pairs


def _delta(delta):
    if isinstance(delta, bool) or not isinstance(delta, Real):
        raise SlotMapError(f"delta: must be a number, got {delta!r}")
    delta = float(delta)
    if not 0.0 < delta < 0.5:
        raise SlotMapError(f"delta: {delta} is outside 0 to 0.5 f_LO "
                           f"(both ends excluded)")
    return delta


def window_periods(delta, periods=None):
    """LO periods in the window, holding a whole number of IF periods."""
    delta = _delta(delta)
    if periods is not None:
        periods = _integer("periods", periods)
        if not 1 <= periods <= PERIODS_MAX:
            raise SlotMapError(f"periods: {periods} is outside 1 to "
                               f"{PERIODS_MAX}")
        cycles = delta * periods
        if abs(cycles - round(cycles)) > GRID_TOLERANCE:
            raise SlotMapError(f"periods: {periods} LO periods hold "
                               f"{cycles:g} IF periods, not a whole number")
        return periods

    for count in range(1, PERIODS_MAX + 1):
        cycles = delta * count
        if abs(cycles - round(cycles)) <= GRID_TOLERANCE:
            return count
    raise SlotMapError(f"delta: {delta!r} f_LO puts no whole number of IF "
                       f"periods in {PERIODS_MAX} LO periods")


# ---------------------------------------------------------------------------
# Ideal switches
# ---------------------------------------------------------------------------

def signed_weights(array, weights=None):
    """Weight of each path with the sign of sin(2 pi i / N + phi0)."""
    phases = _phases(array)
    magnitudes = array.weights if weights is None else weights
    if isinstance(magnitudes, (str, bytes)) or not hasattr(magnitudes,
                                                            "__len__"):
        raise SlotMapError(f"weights: must be a list, got {magnitudes!r}")
    if len(magnitudes) != phases:
        raise SlotMapError(f"weights: {len(magnitudes)} weights for "
                           f"{phases} phases")

    for i, magnitude in enumerate(magnitudes):
        if (isinstance(magnitude, bool) or not isinstance(magnitude, Real)
                or not math.isfinite(magnitude) or magnitude < 0):
            raise SlotMapError(f"weights[{i}]: must be a number of at least "
                               f"0, got {magnitude!r}")

    phi0 = math.radians(_integer("array.phi0_deg", array.phi0_deg))
    # rounding residue of an exact sine law
    negligible = 1e-9 * max(magnitudes)
    signed = np.zeros(phases)
    for i, magnitude in enumerate(magnitudes):
        if magnitude <= negligible:
            continue
        law = math.sin(2 * math.pi * i / phases + phi0)
        if abs(law) < 1e-9:
            raise SlotMapError(f"weights[{i}]: path {i} sits on a zero of the "
                               f"sine law and has no sign")
        signed[i] = math.copysign(float(magnitude), law)
    if not signed.any():
        raise SlotMapError("weights: every weight is zero")
    return signed


def slot_pulses(phases, lo_order, times):
    """Pm = LOm AND NOT LO(m+1), with LOk delayed by lo_order k/N periods."""
    lo_order = _sign("lo_order", lo_order)
    lo = np.array([np.mod(times - lo_order * k / phases, 1.0) < 0.5
                   for k in range(phases)])
    return np.array([lo[m] & ~lo[(m + 1) % phases] for m in range(phases)])


def buffer_weights(array, lo_order, times, weights=None):
    """Signed path weight that each buffer collects at each time."""
    phases = _phases(array)
    signed = signed_weights(array, weights)
    pulses = slot_pulses(phases, lo_order, times)

    collected   = np.zeros((phases, len(times)))
    connections = np.zeros((phases, len(times)), dtype=int)
    for i in range(phases):
        if signed[i] == 0:
            continue
        for j in range(phases):
            slot = array.slot(i, j)
            if (isinstance(slot, bool) or not isinstance(slot, Integral)
                    or not 0 <= slot < phases):
                raise SlotMapError(f"array.slot({i}, {j}): {slot!r} is no "
                                   f"slot of 0 to {phases - 1}")
            collected[j]   += signed[i] * pulses[slot]
            connections[i] += pulses[slot]

    for i in range(phases):
        if not signed[i]:
            continue
        if connections[i].max() > 1:
            raise SlotMapError(f"array.slot: path {i} is connected to "
                               f"{connections[i].max()} buffers at once")
        if connections[i].min() < 1:
            raise SlotMapError(f"array.slot: path {i} is left open in "
                               f"part of the LO period")
    return collected


# ---------------------------------------------------------------------------
# IF response
# ---------------------------------------------------------------------------

def output_responses(array, lo_order=LO_ORDER_HRM8, output_map=OUTPUT_MAP_HRM8,
                     delta=0.1, side=+1, harmonic=1, periods=None,
                     weights=None, samples_per_slot=SAMPLES_PER_SLOT):
    """IF phasor of each output for an RF tone at harmonic + side * delta."""
    phases   = _phases(array)
    pairs    = _output_map(output_map, phases)
    delta    = _delta(delta)
    side     = _sign("side", side)
    harmonic = _integer("harmonic", harmonic)
    periods  = window_periods(delta, periods)
    samples_per_slot = _integer("samples_per_slot", samples_per_slot)
    if harmonic < 1:
        raise SlotMapError(f"harmonic: {harmonic} is below 1")
    if samples_per_slot < 1:
        raise SlotMapError(f"samples_per_slot: {samples_per_slot} is below 1")
    per_period = phases * samples_per_slot
    if harmonic + delta >= per_period / 2:
        raise SlotMapError(f"harmonic: {harmonic} f_LO is above half the "
                           f"{per_period} samples per LO period")

    count = periods * per_period
    times = (np.arange(count) + 0.5) / per_period
    collected = buffer_weights(array, lo_order, times, weights)

    rf = np.cos(2 * np.pi * (harmonic + side * delta) * times)
    cycles = round(delta * periods)
    # midpoint samples: refer the bin to t = 0
    shift = np.exp(-1j * np.pi * cycles / count)

    responses = []
    for k, (positive, negative) in enumerate(pairs):
        output = (collected[positive] - collected[negative]) * rf
        phasor = 2 * np.fft.fft(output)[cycles] / count * shift
        responses.append(OutputResponse(f"BB{k}", positive, negative,
                                        complex(phasor)))
    return responses


def lags_deg(responses):
    """Phase by which each output lags the first, in (-180, 180]."""
    if not responses:
        raise SlotMapError("responses: empty")
    reference = responses[0].phasor
    if reference == 0:
        raise SlotMapError(f"{responses[0].name}: has no gain to refer to")
    return [wrap_deg(-math.degrees(np.angle(r.phasor / reference)))
            for r in responses]


def rejection_db(array, harmonic, lo_order=LO_ORDER_HRM8,
                 output_map=OUTPUT_MAP_HRM8, output=0, delta=0.1, side=+1,
                 periods=None, weights=None):
    """Harmonic rejection of one output: fundamental over harmonic gain."""
    harmonic = _integer("harmonic", harmonic)
    if harmonic < 2:
        raise SlotMapError(f"harmonic: {harmonic} is below 2")
    output = _integer("output", output)
    if not 0 <= output < len(_output_map(output_map, _phases(array))):
        raise SlotMapError(f"output: BB{output} is not in the output map")

    gains = []
    for order in (1, harmonic):
        responses = output_responses(array, lo_order, output_map, delta,
                                     side, order, periods, weights)
        gains.append(responses[output].gain)
    if gains[1] == 0:
        return math.inf
    return 20 * math.log10(gains[0] / gains[1])


def rotation(responses, in_phase=0, quadrature=2):
    """Sense of I + jQ (+1, -1 or 0) and its image ratio in dB."""
    if len(responses) <= max(in_phase, quadrature):
        raise SlotMapError(f"responses: {len(responses)} outputs, no "
                           f"BB{max(in_phase, quadrature)}")
    i = responses[in_phase].phasor
    q = responses[quadrature].phasor
    upper = abs(i + 1j * q) / 2
    lower = abs(np.conj(i) + 1j * np.conj(q)) / 2
    if upper == 0 and lower == 0:
        raise SlotMapError("responses: I and Q have no gain")

    if abs(upper - lower) <= 1e-9 * max(upper, lower):
        return 0, 0.0
    sense = +1 if upper > lower else -1
    larger, smaller = max(upper, lower), min(upper, lower)
    ratio = math.inf if smaller == 0 else 20 * math.log10(larger / smaller)
    return sense, ratio


# ---------------------------------------------------------------------------
# Output phase rule
# ---------------------------------------------------------------------------

def phase_failures(responses, step_deg,
                   gain_tolerance_db=GAIN_TOLERANCE_DB,
                   phase_tolerance_deg=PHASE_TOLERANCE_DEG):
    """Outputs whose gain or lag against the first breaks the rule."""
    if not responses:
        raise SlotMapError("responses: empty")
    for response in responses:
        if not isinstance(response, OutputResponse):
            raise SlotMapError(f"responses: {response!r} is no OutputResponse")
        if not np.isfinite(response.phasor):
            raise SlotMapError(f"{response.name}: phasor is not finite")

    reference = responses[0]
    if reference.gain == 0:
        return [f"{reference.name}: no gain"]

    failures = []
    for k, (response, lag) in enumerate(zip(responses, lags_deg(responses))):
        if k == 0:
            continue
        if response.gain == 0:
            failures.append(f"{response.name}: no gain")
            continue
        spread = response.gain_db - reference.gain_db
        if abs(spread) > gain_tolerance_db:
            failures.append(f"{response.name}: gain {spread:+.2f} dB from "
                            f"{reference.name}, limit "
                            f"{gain_tolerance_db} dB")
        error = wrap_deg(lag - k * step_deg)
        if abs(error) > phase_tolerance_deg:
            failures.append(f"{response.name}: lags {reference.name} by "
                            f"{lag:.2f} deg, expected {k * step_deg:g} deg")
    return failures


def check_output_phases(array, lo_order=LO_ORDER_HRM8,
                        output_map=OUTPUT_MAP_HRM8, delta=0.1, periods=None,
                        weights=None):
    """Failures of gain and signed phase for a tone above f_LO."""
    responses = output_responses(array, lo_order, output_map, delta,
                                 side=+1, periods=periods, weights=weights)
    return phase_failures(responses, 360.0 / _phases(array))
