# ---------------------------------------------------------------------------
# cb_scan.py  sink-unit and buffer size scans over temperature
# ---------------------------------------------------------------------------
# Run as: python3 scripts/cb_scan.py --out DIR [--jobs 3]
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from llaweave import cb_scan  # noqa: E402
from llaweave.gm_block import Device  # noqa: E402
from llaweave.ngspice import (NgspiceError, check_errors,  # noqa: E402
                              fill_template, run_batch)

TEMPLATES  = {"sink":   ROOT / "benches" / "cb_scan_sink.sp",
              "buffer": ROOT / "benches" / "cb_scan_buffer.sp"}
JOBS_MAX   = 3
PROCESSES  = ("tt", "ss", "ff")
TEMPS      = (-40, 27, 85)
CHOSEN     = {"sink":   Device(5000, 800, 1),
              "buffer": Device(125000, 500, 25)}
SHORT      = Device(3000, 1000, 1)
LONG       = Device(6000, 2000, 1)
SHORT_NAME = cb_scan.size_name(SHORT)
LONG_NAME  = cb_scan.size_name(LONG)


class BenchError(NgspiceError):
    """A run that failed or left no usable output."""


@dataclass(frozen=True)
class Run:
    kind: str           # sink or buffer
    process: str
    temp: float

    @property
    def label(self):
        temp = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.process}_{temp}"


def runs():
    return [Run(kind, process, temp) for kind in ("sink", "buffer")
            for process in PROCESSES for temp in TEMPS]


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def write_deck(run, folder):
    folder.mkdir(parents=True, exist_ok=True)
    fields = {"MOS": f"mos_{run.process}", "TEMP": f"{run.temp:g}"}
    if run.kind == "sink":
        count = len(cb_scan.SINK_UNITS)
        fields.update(VDS=f"{cb_scan.SINK_VDS_V:g}",
                      UNITS=cb_scan.sink_lines())
    else:
        count = len(cb_scan.BUFFERS)
        fields.update(VDD=f"{cb_scan.VDD_V:g}",
                      VS=f"{cb_scan.BUFFER_SOURCE_V:g}",
                      BUFFERS=cb_scan.buffer_lines())
    fields.update(PRINTS=cb_scan.print_lines(run.kind, count),
                  AC=cb_scan.ac_lines(run.kind, count))
    deck = f"cb_scan_{run.kind}.sp"
    (folder / deck).write_text(
        fill_template(TEMPLATES[run.kind], fields, BenchError))
    return deck


def run_one(run, out):
    """One ngspice run in its own folder, read into figures."""
    folder = out / run.kind / run.label
    deck = write_deck(run, folder)
    log, status, _, _ = run_batch(folder, deck, BenchError)
    check_errors(log, BenchError)
    if status != 0:
        raise BenchError(f"ngspice failed in {folder}, see ngspice.log")
    try:
        values = cb_scan.parse(log)
        if run.kind == "sink":
            return cb_scan.sink_figures(values, run.label)
        return cb_scan.buffer_figures(values, run.label)
    except cb_scan.ScanError as error:
        raise BenchError(f"{folder}: {error}")


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def sink_lines(figures):
    lines = []
    for f in figures:
        key = f"sink.{f.label}.{f.name}"
        lines.append(f"{key} = vdsat {f.vdss * 1e3:.1f} mV, vgs "
                     f"{f.vgs * 1e3:.1f} mV, vds {f.vds * 1e3:.1f} mV, "
                     f"ids {f.ids * 1e6:.3f} uA, r_ds "
                     f"{f.rds_ohm / 1e3:.1f} kohm "
                     f"(ac {f.rout_ac_ohm / 1e3:.1f})")
    label = figures[0].label
    low, low_v = cb_scan.least(figures, lambda f: f.vdss)
    high, high_v = cb_scan.greatest(figures, lambda f: f.vdss)
    lines.append(f"sink.{label}.vdsat_range_mv = {low_v * 1e3:.1f} "
                 f"({low.name}) {high_v * 1e3:.1f} ({high.name})")
    short = cb_scan.by_size(figures, SHORT)
    long = cb_scan.by_size(figures, LONG)
    lines.append(f"sink.{label}.rds_{long.name}_over_{short.name} = "
                 f"{long.rds_ohm / short.rds_ohm:.3f}")
    return lines


def buffer_lines(figures):
    lines = []
    chosen = cb_scan.by_size(figures, CHOSEN["buffer"])
    for f in figures:
        key = f"buffer.{f.label}.{f.name}"
        change = cb_scan.agreement(f.input_ohm(), chosen.input_ohm())
        lines.append(f"{key} = gm {f.gm * 1e3:.3f} mS, gm/Id "
                     f"{f.gm_per_id:.2f}, r_ds {f.rds_ohm / 1e3:.2f} kohm, "
                     f"r_in {f.input_ohm():.1f} ohm (ac "
                     f"{f.input_ac_ohm:.1f}, {change * 100:+.1f}%), area "
                     f"{f.area_um2:.1f} um2 "
                     f"(x{f.area_um2 / chosen.area_um2:.2f})")
    return lines


def summary_lines(results):
    """Least and greatest figures over every run of a scan."""
    sinks = [f for run, group in results if run.kind == "sink"
             for f in group]
    buffers = [f for run, group in results if run.kind == "buffer"
               for f in group]
    lines = []
    for temp in TEMPS:
        group = [f for run, figures in results
                 if run.kind == "sink" and run.temp == temp
                 for f in figures]
        low, low_v = cb_scan.least(group, lambda f: f.vdss)
        high, high_v = cb_scan.greatest(group, lambda f: f.vdss)
        lines.append(f"sink.all_{temp:g}c.vdsat_range_mv = "
                     f"{low_v * 1e3:.1f} ({low.name} {low.label}) "
                     f"{high_v * 1e3:.1f} ({high.name} {high.label})")
    short = {f.label: f for f in sinks if f.size == SHORT}
    group = [f for f in sinks if f.size == LONG]
    ratio = lambda f: f.rds_ohm / short[f.label].rds_ohm  # noqa: E731
    low, low_v = cb_scan.least(group, ratio)
    high, high_v = cb_scan.greatest(group, ratio)
    lines.append(f"sink.all.rds_{LONG_NAME}_over_{SHORT_NAME} = "
                 f"{low_v:.3f} ({low.label}) {high_v:.3f} ({high.label})")

    chosen = {f.label: f for f in buffers if f.size == CHOSEN["buffer"]}
    for device in cb_scan.BUFFERS:
        if device == CHOSEN["buffer"]:
            continue
        group = [f for f in buffers if f.size == device]
        change = lambda f: cb_scan.agreement(  # noqa: E731
            f.input_ohm(), chosen[f.label].input_ohm())
        low, low_v = cb_scan.least(group, change)
        high, high_v = cb_scan.greatest(group, change)
        lines.append(f"buffer.all.{cb_scan.size_name(device)}.r_in_change_pct"
                     f" = {low_v * 100:+.1f} ({low.label}) "
                     f"{high_v * 100:+.1f} ({high.label})")
    group = list(chosen.values())
    low, low_v = cb_scan.least(group, lambda f: f.gm_per_id)
    high, high_v = cb_scan.greatest(group, lambda f: f.gm_per_id)
    lines.append(f"buffer.all.{low.name}.gm_per_id = {low_v:.2f} "
                 f"({low.label}) {high_v:.2f} ({high.label})")
    return lines


def hand_lines(sinks, buffers):
    """One figure of each kind by hand from the printed values."""
    s = cb_scan.by_size(sinks, CHOSEN["sink"])
    b = cb_scan.by_size(buffers, CHOSEN["buffer"])
    g = b.gm + b.gmb + b.gds
    return [
        f"hand.{s.label}.{s.name}.r_ds_kohm = 1/{s.gds:.4e} S = "
        f"{1 / s.gds / 1e3:.2f}, AC probe {s.rout_ac_ohm / 1e3:.2f}",
        f"hand.{b.label}.{b.name}.gm_per_id = {b.gm:.4e} / {b.ids:.4e} = "
        f"{b.gm / b.ids:.2f}",
        f"hand.{b.label}.{b.name}.r_in_ohm = (1 + {b.gds:.4e} x "
        f"{cb_scan.LOAD_OHM:g}) / {g:.4e} = "
        f"{(1 + b.gds * cb_scan.LOAD_OHM) / g:.1f}, AC probe "
        f"{b.input_ac_ohm:.1f}",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=JOBS_MAX)
    arguments = parser.parse_args(argv)
    out = Path(arguments.out).resolve()
    if not 1 <= arguments.jobs <= JOBS_MAX:
        print(f"cb_scan.py: jobs {arguments.jobs} is outside 1 to "
              f"{JOBS_MAX}", file=sys.stderr)
        return 1
    selected = runs()
    try:
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = [pool.submit(run_one, run, out) for run in selected]
            results = [future.result() for future in futures]
    except BenchError as error:
        print(f"cb_scan.py: {error}", file=sys.stderr)
        return 1
    lines, found, by_label = [], [], {}
    try:
        for run, figures in zip(selected, results):
            found += cb_scan.bias_failures(figures)
            found += cb_scan.agreement_failures(figures)
            lines += (sink_lines(figures) if run.kind == "sink"
                      else buffer_lines(figures))
            by_label[(run.kind, run.label)] = figures
        lines += summary_lines(list(zip(selected, results)))
        lines += hand_lines(by_label[("sink", "tt_27")],
                            by_label[("buffer", "tt_27")])
    except cb_scan.ScanError as error:
        print(f"cb_scan.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for failure in found:
        print(f"cb_scan.py: FAIL {failure}", file=sys.stderr)
    if found:
        return 1
    print(f"cb_scan.py: PASS {len(selected)} runs, every loop within "
          f"{cb_scan.BIAS_CURRENT_LIM * 100:g}% and "
          f"{cb_scan.BIAS_VOLTAGE_LIM * 1e3:g} mV of its bias, every "
          f"operating-point figure within "
          f"{cb_scan.AGREEMENT_LIMIT * 100:g}% of its AC probe")
    return 0


if __name__ == "__main__":
    sys.exit(main())
