# ---------------------------------------------------------------------------
# gm_sizing.py  unit transconductance figures from the gm_unit bench
# ---------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass

from .gm_op import OperatingPointError, operating_point, parse_values

F_LOW_HZ    = 1e6
F_RF_HZ     = (220e6, 620e6, 1020e6)
PAIRS       = (1, 2, 3)
PAIR_RE     = re.compile(r"^\s*(gm_pair[123]|yin)_(\S+)\s+=\s+(\S+)\s+(\S+)"
                         r"\s*$")
OUTPUT_RE   = re.compile(r"^\s*([gb])out_pair([123])\s+=\s+(\S+)\s*$")

GM_RF_LEAST_S    = 0.5e-3
FEED_LEAST_OHM   = 10e3
GM_PER_ID_LEAST  = 25.0
R_UNIT_LEAST_OHM = 40e3


class SizingError(ValueError):
    """A gm_unit output that is missing or garbled."""


def _number(word, name):
    try:
        number = float(word)
    except ValueError:
        raise SizingError(f"garbled value {word!r} of {name}")
    if not math.isfinite(number):
        raise SizingError(f"value {word!r} of {name} is not finite")
    return number


def parse_ac(text):
    """Complex pair and input admittances by (name, Hz), output by pair."""
    admittances, outputs = {}, {}
    for line in text.splitlines():
        match = PAIR_RE.match(line)
        if match:
            name, frequency, real, imaginary = match.groups()
            key = (name, _number(frequency, name))
            admittances[key] = complex(_number(real, name),
                                       _number(imaginary, name))
            continue
        match = OUTPUT_RE.match(line)
        if match:
            part, pair, value = match.groups()
            name = f"{part}out_pair{pair}"
            outputs[name] = _number(value, name)
    return admittances, outputs


def _admittance(admittances, name, frequency, label):
    for (found, hz), value in admittances.items():
        if found == name and math.isclose(hz, frequency, rel_tol=1e-9):
            return value
    raise SizingError(f"{label}: {name} at {frequency:g} Hz is missing")


# ---------------------------------------------------------------------------
# Figures of one run
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class UnitFigures:
    label: str
    pair: int
    units: int
    unit_current_a: float
    gm_low_s: float
    gm_rf_s: tuple          # magnitude at each of F_RF_HZ
    r_unit_ohm: float
    c_unit_f: float         # output capacitance per unit, at F_LOW_HZ
    op_gm_s: float          # sum of device gm per unit, operating point
    op_r_unit_ohm: float    # 1 / (gds_n + gds_p) per unit, operating point
    cin_f: float            # RF pin capacitance at the first RF frequency
    bias_a: float           # IBIAS, which each source unit mirrors 1:1
    feed_ohm: float         # one rppd feed resistor

    @property
    def gm_per_id(self):
        return self.gm_low_s / self.unit_current_a

    @property
    def hand_gm_s(self):
        """Design bias current times the devices' own gm/Id."""
        return self.bias_a * self.op_gm_s / self.unit_current_a

    @property
    def tilt(self):
        return self.gm_rf_s[-1] / self.gm_rf_s[0] - 1


def unit_figures(text, params, label, pair=2):
    """Figures of one transconductor pair from one run's output."""
    try:
        values = parse_values(text)
        point = operating_point(values, params, label)
    except OperatingPointError as error:
        raise SizingError(str(error))
    if "feed_ohm" not in values:
        raise SizingError(f"{label}: feed_ohm is missing")
    admittances, outputs = parse_ac(text)
    side = point.side(f"T{pair}P")
    units = side.units
    devices = [d for d in point.devices if d.side == side.side
               and d.role in ("unit_n", "unit_p")]
    gm_sum = sum(d.gm for d in devices)
    gds_sum = sum(d.gds for d in devices)
    for part in "gb":
        if f"{part}out_pair{pair}" not in outputs:
            raise SizingError(f"{label}: {part}out_pair{pair} is missing")
    conductance = outputs[f"gout_pair{pair}"]
    susceptance = outputs[f"bout_pair{pair}"]
    if conductance <= 0 or gds_sum <= 0:
        raise SizingError(f"{label}: output conductance is not positive")
    name = f"gm_pair{pair}"
    low = _admittance(admittances, name, F_LOW_HZ, label)
    rf = tuple(abs(_admittance(admittances, name, f, label)) / units
               for f in F_RF_HZ)
    yin = _admittance(admittances, "yin", F_RF_HZ[0], label)
    return UnitFigures(
        label=label, pair=pair, units=units,
        unit_current_a=side.unit_current_a,
        gm_low_s=abs(low) / units,
        gm_rf_s=rf,
        r_unit_ohm=units / conductance,
        c_unit_f=susceptance / (2 * math.pi * F_LOW_HZ) / units,
        op_gm_s=gm_sum / units,
        op_r_unit_ohm=units / gds_sum,
        cin_f=yin.imag / (2 * math.pi * F_RF_HZ[0]),
        bias_a=params.ibias_ua * 1e-6,
        feed_ohm=values["feed_ohm"])


# ---------------------------------------------------------------------------
# Budgets
# ---------------------------------------------------------------------------

def budget_failures(figures, typical_label="tt"):
    """Misses of the unit budgets: r at every corner, gm and gm/Id at tt."""
    found = []
    for figure in figures:
        if figure.feed_ohm < FEED_LEAST_OHM:
            found.append(f"{figure.label}: feed resistor "
                         f"{figure.feed_ohm / 1e3:.2f} kohm is under "
                         f"{FEED_LEAST_OHM / 1e3:.0f} kohm")
        if figure.r_unit_ohm < R_UNIT_LEAST_OHM:
            found.append(f"{figure.label}: output resistance "
                         f"{figure.r_unit_ohm / 1e3:.2f} kohm per unit is "
                         f"under {R_UNIT_LEAST_OHM / 1e3:.0f} kohm")
        if figure.label != typical_label:
            continue
        if figure.gm_rf_s[0] < GM_RF_LEAST_S:
            found.append(f"{figure.label}: unit gm {figure.gm_rf_s[0] * 1e3:.4f}"
                         f" mS at {F_RF_HZ[0] / 1e6:.0f} MHz is under "
                         f"{GM_RF_LEAST_S * 1e3:.1f} mS")
        if figure.gm_per_id < GM_PER_ID_LEAST:
            found.append(f"{figure.label}: gm/Id {figure.gm_per_id:.2f} per V"
                         f" is under {GM_PER_ID_LEAST:.0f}")
    return found


def least(figures, key):
    """(label, value) of the least value of key over runs."""
    best = None
    for figure in figures:
        value = key(figure)
        if best is None or value < best[1]:
            best = (figure.label, value)
    if best is None:
        raise SizingError("no run to pick a least value from")
    return best
