#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# views.py  writes symbols, schematics and SPICE netlists
# ---------------------------------------------------------------------------
import argparse
import os
from pathlib import Path
import subprocess
import sys

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from llaweave import design
from llaweave.gm_plan import RIGHT_PORTS
from llaweave.bias_plan import right_ports
from llaweave.netlist import (bias_cell_devices, bias_cell_ports,
                              cap_array_devices, cap_array_ports,
                              cascode_mirror_devices, cascode_mirror_ports,
                              cb_cell_devices, cb_cell_ports,
                              cg_pair_devices, cg_pair_ports,
                              gm_cell_devices, gm_cell_ports,
                              resistor_array_devices, resistor_array_ports,
                              switch_array_devices, switch_array_ports,
                              unit_array_devices, unit_array_ports)
from llaweave.params import (BiasCell, CapArray, CascodeMirror, CbCell,
                             CgPair, GmCell, ParamError, ResistorArray,
                             UnitArray)
from llaweave.xschem import (NetlistError, read_subckt, subckt_problems,
                             write_schematic, write_symbol)

XSCHEMRC       = Path("ihp-sg13g2") / "libs.tech" / "xschem" / "xschemrc"
COMMAND        = "python3 scripts/views.py"
RULE           = "* " + "-" * 75
PROBLEMS_SHOWN = 8


class ViewError(RuntimeError):
    """A view that could not be written or netlisted."""


# ---------------------------------------------------------------------------
# Netlisting
# ---------------------------------------------------------------------------

def netlist(schematic, spice_dir, program="xschem"):
    """Runs xschem on a schematic and returns the netlist it wrote."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ViewError("PDK_ROOT is not set")
    rcfile = Path(pdk_root) / XSCHEMRC
    if not rcfile.is_file():
        raise ViewError(f"{rcfile} does not exist")

    schematic = Path(schematic).resolve()
    named = Path(spice_dir) / (schematic.stem + ".spice")
    spice_dir = Path(spice_dir).resolve()
    spice_dir.mkdir(parents=True, exist_ok=True)
    output = spice_dir / named.name
    output.unlink(missing_ok=True)
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)

    command = [program, "--rcfile", str(rcfile), "-n", "-s", "-q", "-x",
               "--tcl", "set undo_type memory; set top_is_subckt 1",
               "-o", str(spice_dir), schematic.name]
    try:
        run = subprocess.run(command, cwd=schematic.parent, capture_output=True,
                             text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise ViewError(f"{program} cannot be run ({error.strerror})")
    if run.returncode:
        raise ViewError(f"{program} ended with code {run.returncode} on "
                        f"{schematic.name}\n{run.stderr.strip()}")
    if not output.is_file():
        raise ViewError(f"{program} wrote no {output}\n{run.stderr.strip()}")
    return named


def clean(path, generator):
    """Drops the schematic path lines and puts the banner on top."""
    lines = path.read_text().splitlines()
    kept = [line for line in lines if not line.startswith("** sch_path:")]
    banner = [RULE,
              f"* {path.name}  netlisted by xschem, run by {generator}",
              RULE,
              "* The schematic path lines that xschem writes are removed so "
              "that every",
              "* rebuild gives the same file."]
    path.write_text("\n".join(banner + kept) + "\n")


# ---------------------------------------------------------------------------
# Views of each cell
# ---------------------------------------------------------------------------

def write_cell_views(cell, out, program="xschem"):
    """Symbol, schematic and netlist of one array, below out."""
    out = Path(out)
    if isinstance(cell, UnitArray):
        ports = unit_array_ports(cell)
        devices = unit_array_devices(cell)
        right = {device.d for device in devices}
    elif isinstance(cell, CgPair):
        ports = cg_pair_ports(cell)
        devices = cg_pair_devices(cell)
        right = {device.d for device in devices}
    elif isinstance(cell, CascodeMirror):
        ports = cascode_mirror_ports(cell)
        devices = cascode_mirror_devices(cell)
        right = {port for port in ports if port.startswith("OUT")}
    elif isinstance(cell, CbCell):
        ports = cb_cell_ports(cell)
        devices = cb_cell_devices(cell)
        right = {port for port in ports if port.startswith("OUT")}
    elif isinstance(cell, GmCell):
        ports = gm_cell_ports(cell)
        devices = gm_cell_devices(cell)
        right = set(RIGHT_PORTS)
    elif isinstance(cell, BiasCell):
        ports = bias_cell_ports(cell)
        devices = bias_cell_devices(cell)
        right = set(right_ports(cell.sizes.buffers))
    elif isinstance(cell, ResistorArray):
        ports = resistor_array_ports(cell)
        devices = resistor_array_devices(cell)
        right = {minus for _, minus in cell.resistors}
    elif isinstance(cell, CapArray):
        ports = cap_array_ports(cell)
        devices = cap_array_devices(cell)
        right = ({minus for _, _, _, minus in cell.capacitors}
                 - {plus for _, _, plus, _ in cell.capacitors})
    else:
        ports = switch_array_ports(cell)
        devices = switch_array_devices(cell)
        right = None

    symbol = write_symbol(cell.name, ports,
                          out / "xschem" / f"{cell.name}.sym", COMMAND,
                          right)
    schematic = write_schematic(cell.name, ports, devices,
                                out / "xschem" / f"{cell.name}.sch", COMMAND)

    spice = netlist(schematic, out / "spice", program)
    clean(spice, COMMAND)
    try:
        subckt = read_subckt(spice, cell.name)
    except NetlistError as error:
        raise ViewError(str(error))
    problems = subckt_problems(subckt, cell.name, ports, devices)
    if problems:
        shown = problems[:PROBLEMS_SHOWN]
        if len(problems) > PROBLEMS_SHOWN:
            shown.append(f"and {len(problems) - PROBLEMS_SHOWN} more")
        raise ViewError(f"{spice} differs from the device list:\n  "
                        + "\n  ".join(shown))
    return [symbol, schematic, spice]


def write_views(out, program="xschem"):
    """Views of every cell of the design, below out."""
    written = []
    for cell in design.load().values():
        written += write_cell_views(cell, out, program)
    return written


def write_sweep_views(out, sweep_file, program="xschem"):
    """Views of every set of a sweep file, below out."""
    written = []
    for cell in design.load_sweep(sweep_file):
        written += write_cell_views(cell, out, program)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Writes the xschem views and SPICE netlists.")
    parser.add_argument("--out", default="build", type=Path)
    parser.add_argument("--xschem", default="xschem")
    parser.add_argument("--sweep", type=Path,
                        help="a sweep file whose sets are written instead")
    args = parser.parse_args(argv)
    try:
        if args.sweep:
            written = write_sweep_views(args.out, args.sweep, args.xschem)
        else:
            written = write_views(args.out, args.xschem)
    except (ViewError, ParamError) as error:
        print(f"views.py: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
