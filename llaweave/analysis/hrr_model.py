# ---------------------------------------------------------------------------
# hrr_model.py  behavioural harmonic rejection of the switch core
# ---------------------------------------------------------------------------
"""Behavioural model of the switch core between transconductors and buffers.

Each built path i is a current source s_i w_i g_u v_RF with w_i (1/R_unit +
s C_unit) to AC ground. Each buffer input is 1/g_m,cb to AC ground, with
C_pair across BUF j and BUF j + N/2 and optionally C_node to ground. The
switches are ideal, so in slot m every path node is merged with the buffer
that S(i, j) of slot m joins it to, and the circuit is a linear network of
N nodes that changes at every slot edge.

The response is solved exactly, with no time step and no truncated harmonic
series. For the input exp(j w t) the steady state is exp(j w t) times a
function of period T_LO. Inside a slot, the nodes without capacitance are
eliminated, and a congruence transform turns the remaining equations into
independent first-order modes, which are integrated in closed form. At a
slot edge the charge of every new node is the sum of the charges its
capacitor terminals held, so a path capacitance shares its charge with the
buffer it joins. One period of slots then gives an affine map of the mode
amplitudes whose fixed point is the steady state, and the IF phasor of each
output is the closed-form Fourier integral of its buffer currents over the
period.
"""

from dataclasses import dataclass, field, replace
import math
from numbers import Integral, Real

import numpy as np

from .. import design
from ..slotmap import (LO_ORDER_HRM8, OUTPUT_MAP_HRM8, OutputResponse,
                       SlotMapError, _output_map, signed_weights, slot_pulses)

# ---------------------------------------------------------------------------
# Constants
# ---------------------------------------------------------------------------

F_LO_HZ = 200e6
F_IF_HZ = 20e6

# unit transconductance of the second prototype, pMOS counted
G_UNIT_PROTOTYPE_S = ((220e6,  0.529e-3),
                      (620e6,  0.543e-3),
                      (1020e6, 0.558e-3))

HARMONICS      = (1, 3, 5)
REJECTED       = (3, 5)
WORST_OUTPUTS  = ("BB0", "BB2")
FREQUENCY_TOL  = 1.0
RANK_TOL       = 1e-9


class HrrModelError(ValueError):
    """A parameter of the behavioural model that is missing or garbled."""


# ---------------------------------------------------------------------------
# Operating point
# ---------------------------------------------------------------------------

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise HrrModelError(f"{name}: must be a number, got {value!r}")
    value = float(value)
    if math.isnan(value):
        raise HrrModelError(f"{name}: is not a number")
    return value


def _positive(name, value, infinite=False):
    value = _number(name, value)
    if value <= 0 or (math.isinf(value) and not infinite):
        raise HrrModelError(f"{name}: {value:g} must be positive and finite"
                            + (" or infinite" if infinite else ""))
    return value


def _not_negative(name, value):
    value = _number(name, value)
    if value < 0 or math.isinf(value):
        raise HrrModelError(f"{name}: {value:g} must be 0 or more and finite")
    return value


@dataclass(frozen=True)
class CorePoint:
    """Element values of one model run, in SI units."""

    r_unit_ohm: float = 40e3
    c_pair_f:   float = 4e-12
    c_unit_f:   float = 0.0
    r_cb_ohm:   float = 200.0
    c_node_f:   float = 0.0
    g_unit_s:   tuple = field(default=G_UNIT_PROTOTYPE_S)
    f_lo_hz:    float = F_LO_HZ
    f_if_hz:    float = F_IF_HZ

    def __post_init__(self):
        _positive("r_unit_ohm", self.r_unit_ohm, infinite=True)
        _positive("r_cb_ohm", self.r_cb_ohm)
        _positive("f_lo_hz", self.f_lo_hz)
        _positive("f_if_hz", self.f_if_hz)
        for name in ("c_pair_f", "c_unit_f", "c_node_f"):
            _not_negative(name, getattr(self, name))
        if not self.f_if_hz < self.f_lo_hz / 2:
            raise HrrModelError(f"f_if_hz: {self.f_if_hz:g} is not under "
                                f"half of f_lo_hz")
        table = self.g_unit_s
        if isinstance(table, (str, bytes)) or not hasattr(table, "__len__"):
            raise HrrModelError(f"g_unit_s: must be (frequency, siemens) "
                                f"pairs, got {table!r}")
        if len(table) == 0:
            raise HrrModelError("g_unit_s: is empty")
        for k, pair in enumerate(table):
            if (isinstance(pair, (str, bytes)) or not hasattr(pair, "__len__")
                    or len(pair) != 2):
                raise HrrModelError(f"g_unit_s[{k}]: must be a (frequency, "
                                    f"siemens) pair, got {pair!r}")
            _positive(f"g_unit_s[{k}] frequency", pair[0])
            _positive(f"g_unit_s[{k}] siemens", pair[1])

    def transconductance(self, f_rf_hz):
        """g_u at the RF frequency, which must be one of the table's."""
        for frequency, siemens in self.g_unit_s:
            if abs(frequency - f_rf_hz) <= FREQUENCY_TOL:
                return float(siemens)
        listed = ", ".join(f"{f / 1e6:g}" for f, _ in self.g_unit_s)
        raise HrrModelError(f"g_unit_s: no value at {f_rf_hz / 1e6:g} MHz "
                            f"(listed: {listed} MHz)")


def flat_transconductance(siemens, point=CorePoint()):
    """A table with one g_u at every RF frequency the model uses."""
    return tuple((h * point.f_lo_hz + point.f_if_hz, siemens)
                 for h in HARMONICS)


# ---------------------------------------------------------------------------
# Network of one slot
# ---------------------------------------------------------------------------

@dataclass
class _Slot:
    """Modes of the network in one slot, per unit of g_u v_RF."""

    merge:   np.ndarray       # full node voltages from buffer voltages
    decay:   np.ndarray       # mode rates
    source:  np.ndarray       # mode drive
    voltage: np.ndarray       # buffer voltages from mode amplitudes
    direct:  np.ndarray       # buffer voltages from the drive alone
    charge:  np.ndarray       # mode amplitudes from new-node charges


def _full_network(point, signed):
    """Capacitance, conductance and drive of buffers then paths."""
    phases = len(signed)
    size = 2 * phases
    capacitance = np.zeros((size, size))
    conductance = np.zeros((size, size))
    drive = np.zeros(size)

    # buffer inputs
    for j in range(phases):
        conductance[j, j] += 1.0 / point.r_cb_ohm
        capacitance[j, j] += point.c_node_f
    for j in range(phases // 2):
        other = j + phases // 2
        capacitance[j, j]         += point.c_pair_f
        capacitance[other, other] += point.c_pair_f
        capacitance[j, other]     -= point.c_pair_f
        capacitance[other, j]     -= point.c_pair_f

    # transconductor paths
    for i, weight in enumerate(signed):
        node = phases + i
        conductance[node, node] += abs(weight) / point.r_unit_ohm
        capacitance[node, node] += abs(weight) * point.c_unit_f
        drive[node] = weight
    return capacitance, conductance, drive


def _merge(array, signed, slot):
    """Full node voltages from the buffer voltages in one slot."""
    phases = len(signed)
    merge = np.zeros((2 * phases, phases))
    merge[:phases] = np.eye(phases)
    for i, weight in enumerate(signed):
        if weight == 0:
            continue
        joined = [j for j in range(phases) if array.slot(i, j) == slot]
        if len(joined) != 1:
            raise HrrModelError(f"array.slot: path {i} is joined to "
                                f"{len(joined)} buffers in slot {slot}")
        merge[phases + i, joined[0]] = 1.0
    return merge


def _slot_modes(network, merge):
    capacitance, conductance, drive = network
    c_reduced = merge.T @ capacitance @ merge
    g_reduced = merge.T @ conductance @ merge
    b_reduced = merge.T @ drive

    # capacitive and algebraic directions
    values, vectors = np.linalg.eigh(c_reduced)
    largest = max(values.max(), 0.0)
    held = values > RANK_TOL * largest if largest > 0 else values > np.inf
    stored, free = vectors[:, held], vectors[:, ~held]
    stiffness = values[held]

    # eliminate the nodes without capacitance
    g_ss = stored.T @ g_reduced @ stored
    g_sf = stored.T @ g_reduced @ free
    g_ff = free.T @ g_reduced @ free
    if free.shape[1]:
        follow  = np.linalg.solve(g_ff, g_sf.T)
        forward = np.linalg.solve(g_ff, free.T @ b_reduced)
    else:
        follow  = np.zeros((0, stored.shape[1]))
        forward = np.zeros(0)
    g_eff = g_ss - g_sf @ follow
    b_eff = stored.T @ b_reduced - g_sf @ forward

    # independent modes
    scale = 1.0 / np.sqrt(stiffness)
    symmetric = scale[:, None] * g_eff * scale[None, :]
    decay, rotation = np.linalg.eigh((symmetric + symmetric.T) / 2)
    to_state = scale[:, None] * rotation
    return _Slot(merge=merge,
                 decay=np.clip(decay, 0.0, None),
                 source=rotation.T @ (scale * b_eff),
                 voltage=(stored - free @ follow) @ to_state,
                 direct=free @ forward,
                 charge=(rotation.T * scale[None, :]) @ stored.T)


def active_slots(phases, lo_order):
    """The slot whose pulse is high in each interval of the LO period."""
    try:
        times = (np.arange(phases) + 0.5) / phases
        pulses = slot_pulses(phases, lo_order, times)
    except SlotMapError as error:
        raise HrrModelError(str(error))
    slots = []
    for n in range(phases):
        high = np.flatnonzero(pulses[:, n])
        if len(high) != 1:
            raise HrrModelError(f"lo_order: {len(high)} slot pulses high in "
                                f"interval {n}")
        slots.append(int(high[0]))
    return slots


# ---------------------------------------------------------------------------
# Steady state and IF phasors
# ---------------------------------------------------------------------------

def _integral(rate, duration):
    """Integral of exp(-rate t) from 0 to duration, rate complex."""
    rate = np.asarray(rate, dtype=complex)
    tiny = np.abs(rate * duration) < 1e-12
    safe = np.where(tiny, 1.0, rate)
    return np.where(tiny, duration, (1 - np.exp(-safe * duration)) / safe)


def output_responses(point=CorePoint(), harmonic=1, array=None,
                     weights=None, lo_order=LO_ORDER_HRM8,
                     output_map=OUTPUT_MAP_HRM8):
    """IF phasor of each output, in A per V of RF amplitude, for an RF tone
    cos(2 pi f t) at f = harmonic f_LO + f_IF, IF(t) = Re(A exp(j 2 pi f_IF
    t))."""
    if not isinstance(point, CorePoint):
        raise HrrModelError(f"point: must be a CorePoint, got {point!r}")
    if isinstance(harmonic, bool) or not isinstance(harmonic, Integral):
        raise HrrModelError(f"harmonic: must be an integer, got "
                            f"{harmonic!r}")
    if harmonic < 1:
        raise HrrModelError(f"harmonic: {harmonic} is below 1")
    array = design.load()["switch_array"] if array is None else array
    try:
        signed = signed_weights(array, weights)
        pairs = _output_map(output_map, len(signed))
    except SlotMapError as error:
        raise HrrModelError(str(error))
    phases = len(signed)

    f_rf = harmonic * point.f_lo_hz + point.f_if_hz
    g_unit = point.transconductance(f_rf)
    omega = 2 * np.pi * f_rf
    omega_if = 2 * np.pi * point.f_if_hz
    period = 1.0 / point.f_lo_hz
    step = period / phases

    # modes of every slot
    network = _full_network(point, signed)
    order = active_slots(phases, lo_order)
    modes = {m: _slot_modes(network, _merge(array, signed, m))
             for m in set(order)}
    slots = [modes[m] for m in order]
    capacitance = network[0]

    # one period: a(n+1) = jump (hold a(n) + drive) + kick
    hold, drive, jump, kick = [], [], [], []
    rotate = np.exp(-1j * omega * step)
    for n, slot in enumerate(slots):
        after = slots[(n + 1) % phases]
        shared = after.merge.T @ capacitance @ slot.merge
        hold.append(np.exp(-slot.decay * step))
        drive.append(g_unit * slot.source
                     * (np.exp(1j * omega * step) - hold[-1])
                     / (1j * omega + slot.decay))
        jump.append(rotate * after.charge @ shared @ slot.voltage)
        kick.append(g_unit * after.charge @ shared @ slot.direct)

    linear = np.eye(len(slots[0].decay), dtype=complex)
    offset = np.zeros(len(slots[0].decay), dtype=complex)
    for n in range(phases):
        linear = jump[n] @ (hold[n][:, None] * linear)
        offset = jump[n] @ (hold[n] * offset + drive[n]) + kick[n]
    amplitude = np.linalg.solve(np.eye(len(offset)) - linear, offset)

    # Fourier integral of the buffer voltages at f_IF
    mixed = np.exp(2j * np.pi * harmonic / phases)
    held_term = (mixed - 1) / (1j * harmonic * 2 * np.pi * point.f_lo_hz)
    voltages = np.zeros(phases, dtype=complex)
    for n, slot in enumerate(slots):
        natural = _integral(slot.decay + 1j * omega_if, step)
        forced = (g_unit * slot.source * (held_term - natural)
                  / (1j * omega + slot.decay))
        voltages += mixed ** n * (slot.voltage @ (natural * amplitude + forced)
                                  + slot.direct * g_unit * held_term)
        amplitude = jump[n] @ (hold[n] * amplitude + drive[n]) + kick[n]
    voltages /= period

    return [OutputResponse(f"BB{k}", positive, negative,
                           complex((voltages[positive] - voltages[negative])
                                   / point.r_cb_ohm))
            for k, (positive, negative) in enumerate(pairs)]


# ---------------------------------------------------------------------------
# Harmonic rejection
# ---------------------------------------------------------------------------

def worst_rejection_db(fundamental, other, outputs=WORST_OUTPUTS):
    """Least fundamental-over-harmonic ratio among the named outputs."""
    ratios = []
    for name in outputs:
        found = [(a, b) for a in fundamental for b in other
                 if a.name == name and b.name == name]
        if len(found) != 1:
            raise HrrModelError(f"{name}: not exactly once in both responses")
        first, second = found[0]
        for response in (first, second):
            if not np.isfinite(response.phasor):
                raise HrrModelError(f"{name}: phasor is not finite")
        if first.gain == 0:
            raise HrrModelError(f"{name}: no response at the fundamental")
        ratios.append(math.inf if second.gain == 0
                      else 20 * math.log10(first.gain / second.gain))
    if not ratios:
        raise HrrModelError("outputs: none named")
    return min(ratios)


def rejections(point=CorePoint(), **options):
    """Responses at the three tones, and HRR3 and HRR5 in dB."""
    responses = {h: output_responses(point, h, **options) for h in HARMONICS}
    hrr = {h: worst_rejection_db(responses[1], responses[h])
           for h in REJECTED}
    return responses, hrr


# ---------------------------------------------------------------------------
# Error term of the plan
# ---------------------------------------------------------------------------

def load_ripple_units(weights, order=2):
    """Complex Fourier coefficient of the held |weight| staircase at
    order f_LO, in units (1.58 for 0, 5, 7, 5, 0, 5, 7, 5 at order 2)."""
    magnitudes = np.abs(np.asarray(weights, dtype=float))
    phases = len(magnitudes)
    if phases < 2 or not np.all(np.isfinite(magnitudes)):
        raise HrrModelError(f"weights: garbled, got {weights!r}")
    angle = np.pi * order / phases
    hold = math.sin(angle) / angle
    coefficient = np.sum(magnitudes
                         * np.exp(-2j * np.pi * order * np.arange(phases)
                                  / phases)) / phases
    return abs(coefficient) * hold


def buffer_impedance_ohm(point, frequency_hz):
    """|Z_cb| of one buffer input to a differential signal: 1/g_m,cb with
    twice the pair capacitance and its own to ground."""
    omega = 2 * np.pi * frequency_hz
    admittance = (1 / point.r_cb_ohm
                  + 1j * omega * (2 * point.c_pair_f + point.c_node_f))
    return abs(1 / admittance)


def plan_error(point=CorePoint(), weights=None):
    """Y_u times the load ripple times |Z_cb(2 f_LO)|, as a fraction."""
    if weights is None:
        weights = design.load()["switch_array"].weights
    ripple = load_ripple_units(weights)
    return (ripple / point.r_unit_ohm
            * buffer_impedance_ohm(point, 2 * point.f_lo_hz))


def model_error(point=CorePoint(), harmonic=3, **options):
    """Change of the harmonic-to-fundamental ratio of BB0 from the same
    network with no output admittance, as a fraction."""
    ideal = replace(point, r_unit_ohm=math.inf, c_unit_f=0.0)
    ratios = []
    for case in (point, ideal):
        first = output_responses(case, 1, **options)[0].phasor
        other = output_responses(case, harmonic, **options)[0].phasor
        ratios.append(other / first)
    return abs(ratios[0] - ratios[1])
