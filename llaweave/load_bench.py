# ---------------------------------------------------------------------------
# load_bench.py  DC value and mismatch of the load resistors
# ---------------------------------------------------------------------------
"""Deck text, output reading and statistics; the runs are in the script."""

import math
import re

from .ngspice import NgspiceError

VDD_V          = 1.2
DROP_V         = 0.4            # the budget's DC drop across one load
HEAD_OHM_M     = 70e-6          # both heads of one segment, ohm m
SHEET_OHM      = 260.0
WIDTH_GROWTH_M = 12e-9          # subcircuit's 6 nm and the card's xw

CURRENT = re.compile(r"^i\((vout\d+)\)\s*=\s*(\S+)\s*$", re.I)


class LoadError(NgspiceError):
    """A run whose currents are missing, garbled or not positive."""


# ---------------------------------------------------------------------------
# Hand value
# ---------------------------------------------------------------------------

def hand_ohm(p):
    """One resistor from the sheet resistance and the head term at tt."""
    w = p.w_nm * 1e-9
    l = p.l_nm * 1e-9
    segment = HEAD_OHM_M / w + SHEET_OHM * l / (w + WIDTH_GROWTH_M)
    return p.segments * segment


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def deck(p, netlist, seed=None):
    """One operating point: VDD at 1.2 V, every minus end held 0.4 V below."""
    minus = [m for _, m in p.resistors]
    library = "res_typ" if seed is None else "res_typ_mismatch"
    lines = [f"* {p.name} load value at tt, seed {seed}",
             f".lib cornerRES.lib {library}",
             f".include {netlist}",
             ".temp 27"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f"VVDD VDD 0 {VDD_V}", "VVSS VSS 0 0"]
    lines += [f"VOUT{k} {net} 0 {VDD_V - DROP_V}"
              for k, net in enumerate(minus)]
    from .resistor_plan import ports
    lines += [f"X1 {' '.join(ports(p))} {p.name}",
              ".op", ".control", "run"]
    lines += [f"print i(VOUT{k})" for k in range(len(minus))]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_ohms(text, count):
    """Resistance of every load from the printed source currents."""
    found = {}
    for line in text.splitlines():
        match = CURRENT.match(line.strip())
        if not match:
            continue
        name = match.group(1).lower()
        if name in found:
            raise LoadError(f"{name} printed twice")
        try:
            current = float(match.group(2))
        except ValueError:
            raise LoadError(f"{name}: {match.group(2)!r} is no number")
        if not math.isfinite(current) or current <= 0:
            raise LoadError(f"{name}: current {current!r} A does not flow "
                            f"from VDD into the load")
        found[name] = DROP_V / current
    missing = [f"vout{k}" for k in range(count) if f"vout{k}" not in found]
    if missing:
        raise LoadError(f"no current printed for {', '.join(missing)}")
    return [found[f"vout{k}"] for k in range(count)]


# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------

def _sigma(values):
    if len(values) < 2:
        raise LoadError("a spread needs at least two samples")
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values)
                     / (len(values) - 1))


def spread(samples, pairs):
    """Relative sigma of one load and of each pair's difference, in %.

    samples holds one list of load values per seed. Each load's deviation
    is taken from its own mean over the seeds, so a systematic offset
    between loads does not count as mismatch.
    """
    if len(samples) < 2:
        raise LoadError(f"{len(samples)} seeds, a spread needs two or more")
    count = len(samples[0])
    if any(len(sample) != count for sample in samples):
        raise LoadError("samples of unequal length")
    means = [sum(s[k] for s in samples) / len(samples) for k in range(count)]
    load = [s[k] / means[k] - 1 for s in samples for k in range(count)]
    single = 100 * _sigma(load)
    pair_sigmas = {}
    for a, b in pairs:
        scale = (means[a] + means[b]) / 2
        pair_sigmas[(a, b)] = 100 * _sigma([(s[a] - s[b]) / scale
                                            for s in samples])
    worst = max(pair_sigmas, key=pair_sigmas.get) if pair_sigmas else None
    return single, pair_sigmas, worst
