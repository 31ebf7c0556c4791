# ---------------------------------------------------------------------------
# test_merged.py  merging the parallel fingers of extracted netlists
# ---------------------------------------------------------------------------
from collections import Counter
from decimal import Decimal
from pathlib import Path
import subprocess
import sys

import pytest

from llaweave.merged import (MergeError, merge_file, merge_fingers,
                             number_text, read_netlist)
from llaweave.xschem import spice_number

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "merged"
EXTRACTED = ROOT / "build" / "extracted" / "hrm8_sw.spice"
SCHEMATIC = ROOT / "spice" / "hrm8_sw.spice"

# drain D: ad 0.38 + 0.25 (X1 mirrored, its as) + 0.1 = 0.73p,
#          pd 2.38 + 1.5 + 1 = 4.88u
# source S: as 0.68 + 0.5 (X1 mirrored, its ad) + 0.2 = 1.38p,
#           ps 4.68 + 3 + 2 = 9.68u
# X3 alone: 0.13853n = 138.53p, 0.97484m = 974.84u
FINGERS_MERGED = """\
* ---------------------------------------------------------------------------
* out.spice  written by scripts/merge_extracted.py from fingers.spice
* ---------------------------------------------------------------------------
.subckt cell D G S B
+ OUT
X0 D G S B sg13_lv_nmos ad=0.73p pd=4.88u as=1.38p ps=9.68u w=6u l=0.13u ng=3 pre_layout=0
X3 OUT D B B sg13_lv_pmos ad=138.53p pd=974.84u as=0.34p ps=2.68u w=1.5u l=0.5u ng=1 pre_layout=0
Cw0 D G 1.5e-16
Cw1 S OUT
+ 2f
R0 OUT B 1meg
.ends cell
"""

# 0.38 + 0.1 + 0.68 + 0 = 1.16p, 2.38 + 1 + 4.68 + 0 = 8.06u
DUMMY_MERGED = ("X0 B B B B sg13_lv_nmos ad=1.16p pd=8.06u as=0 ps=0 "
                "w=4u l=0.13u ng=2")


# X1 mirrored: D takes 0.38 + 0.25 = 0.63p, 2.38 + 1.5 = 3.88u;
#              S takes 0.38 + 0.5 = 0.88p, 2.38 + 3 = 5.38u
# dropped inside VSS: Rw0, Rw1 and Cw0
PIECES_MERGED = """\
* ---------------------------------------------------------------------------
* out.spice  written by scripts/merge_extracted.py from pieces.spice
* ---------------------------------------------------------------------------
.subckt cell D G S VSS
X0 D G__n1 S VSS sg13_lv_nmos ad=0.63p pd=3.88u as=0.88p ps=5.38u w=4u l=0.13u ng=2 pre_layout=0
Rw2 G G__n1 20
Rw3 D VSS 1e15
Cw1 G__n1 VSS 2f
.ends cell
"""


def _run(*arguments):
    return subprocess.run([sys.executable, "scripts/merge_extracted.py",
                           *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def _device_lines(path):
    return [line for line in path.read_text().splitlines()
            if line.startswith("X")]


def _diffusion(path):
    """Area and perimeter per net: ad, pd on drain and as, ps on source."""
    totals = {}
    for line in _device_lines(path):
        words = line.split()
        values = dict(word.split("=", 1) for word in words[6:])
        for net, area, perimeter in ((words[1], "ad", "pd"),
                                     (words[3], "as", "ps")):
            before = totals.get(net, (Decimal(0), Decimal(0)))
            totals[net] = (before[0] + spice_number(values[area]),
                           before[1] + spice_number(values[perimeter]))
    return totals


def _canonical(path):
    """Merged devices without drain and source order or names."""
    devices = {}
    for finger in read_netlist(path).fingers:
        diffusion = {finger.drain: (finger.sizes["ad"], finger.sizes["pd"]),
                     finger.source: (finger.sizes["as"], finger.sizes["ps"])}
        if finger.drain == finger.source:
            diffusion = {finger.drain: (
                finger.sizes["ad"] + finger.sizes["as"],
                finger.sizes["pd"] + finger.sizes["ps"])}
        key = (finger.model, finger.gate, finger.bulk,
               frozenset((finger.drain, finger.source)), finger.sizes["w"],
               finger.sizes["l"], finger.fingers,
               tuple(sorted(finger.others.items())))
        devices[key] = diffusion
    return devices


# ---------------------------------------------------------------------------
# Numbers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("value, suffix, text", [
    (Decimal("2e-6") * 7, "u", "14u"),
    (spice_number("0.97484m"), "u", "974.84u"),
    (spice_number("0.13853n") + spice_number("0.38p"), "p", "138.91p"),
    (Decimal(0), "p", "0"),
    (Decimal("1e-18"), "p", "0.000001p"),
    (Decimal("1.3e-7"), "u", "0.13u"),
])
def test_number_text_exact(value, suffix, text):
    assert number_text(value, suffix) == text
    assert spice_number(text) == value


# ---------------------------------------------------------------------------
# Hand cases
# ---------------------------------------------------------------------------

def test_fingers_hand_merged(tmp_path):
    target = tmp_path / "out.spice"
    result = _run(CASES / "fingers.spice", target)
    assert result.returncode == 0, result.stderr
    assert target.read_text() == FINGERS_MERGED
    assert "4 devices in, 2 devices out, 2 capacitors" in result.stdout


def test_fingers_summary(tmp_path):
    summary = merge_file(CASES / "fingers.spice", tmp_path / "out.spice")
    assert (summary.cell, summary.devices_in, summary.devices_out,
            summary.capacitors, summary.resistors) == ("cell", 4, 2, 2, 1)


def test_other_order_same_devices(tmp_path):
    first, second = tmp_path / "first.spice", tmp_path / "second.spice"
    merge_file(CASES / "fingers.spice", first)
    merge_file(CASES / "reordered.spice", second)
    assert _canonical(first) == _canonical(second)
    assert len(_canonical(first)) == 2
    # mirrored X1 comes first, so S is the drain
    assert ("X1 S G D B sg13_lv_nmos ad=1.38p pd=9.68u as=0.73p ps=4.88u "
            "w=6u l=0.13u ng=3 pre_layout=0") in _device_lines(second)
    assert _diffusion(first) == _diffusion(second)


def test_dummy_on_one_net(tmp_path):
    target = tmp_path / "out.spice"
    merge_file(CASES / "dummy.spice", target)
    assert _device_lines(target) == [DUMMY_MERGED]
    assert _diffusion(target) == _diffusion(CASES / "dummy.spice")


def test_merged_again_unchanged(tmp_path):
    once, twice = tmp_path / "once.spice", tmp_path / "twice.spice"
    merge_file(CASES / "fingers.spice", once)
    merge_file(once, twice)
    assert _device_lines(once) == _device_lines(twice)


@pytest.mark.parametrize("case", ["apart_length.spice", "apart_net.spice",
                                  "apart_gate.spice", "apart_bulk.spice"])
def test_apart_not_merged(tmp_path, case):
    # X2 mirrors X0 and merges with it; X1 stays apart
    target = tmp_path / "out.spice"
    summary = merge_file(CASES / case, target)
    assert (summary.devices_in, summary.devices_out) == (3, 2)
    names = [line.split()[0] for line in _device_lines(target)]
    assert names == ["X0", "X1"]
    counts = [line.split("ng=")[1].split()[0]
              for line in _device_lines(target)]
    assert counts == ["2", "1"]


def test_differing_parameter_names_both_lines(tmp_path):
    target = tmp_path / "out.spice"
    result = _run(CASES / "differing.spice", target)
    assert result.returncode == 1
    assert "pre_layout" in result.stderr
    assert "line 6: X0 A G B S" in result.stderr
    assert "line 7: X1 B G A S" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_merge_fingers_direct():
    netlist = read_netlist(CASES / "fingers.spice")
    devices = merge_fingers(netlist.fingers)
    assert [(device.name, device.fingers, device.width)
            for device in devices] == \
        [("X0", 3, Decimal("6e-6")), ("X3", 1, Decimal("1.5e-6"))]


# ---------------------------------------------------------------------------
# Shorting the resistance inside a net
# ---------------------------------------------------------------------------

def test_pieces_hand_shorted(tmp_path):
    target = tmp_path / "out.spice"
    result = _run(CASES / "pieces.spice", target, "--short", "VSS")
    assert result.returncode == 0, result.stderr
    assert target.read_text() == PIECES_MERGED
    assert ("2 devices in, 1 devices out, 1 capacitors and 2 resistors "
            "kept, 3 elements inside VSS dropped") in result.stdout


def test_pieces_apart_without_short(tmp_path):
    summary = merge_file(CASES / "pieces.spice", tmp_path / "out.spice")
    assert (summary.devices_out, summary.resistors, summary.shorted) == \
        (2, 4, 0)


def test_pieces_two_nets_shorted(tmp_path):
    target = tmp_path / "out.spice"
    summary = merge_file(CASES / "pieces.spice", target, short=("G", "VSS"))
    assert summary.shorted == 4
    assert _device_lines(target)[0].split()[1:5] == ["D", "G", "S", "VSS"]
    assert "Cw1 G VSS 2f" in target.read_text()


def test_short_of_absent_net_refused(tmp_path):
    result = _run(CASES / "pieces.spice", tmp_path / "out.spice",
                  "--short", "VDD")
    assert result.returncode == 1
    assert "net VDD to be shorted is not in subcircuit cell" in result.stderr
    assert list(tmp_path.iterdir()) == []


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, number, text", [
    ("garbled.spice", 7, "w=2x5u"),
    ("unknown_element.spice", 7, "L0 A B 1n"),
    ("nokit.spice", 7, "X1 A G B S nokit"),
    ("no_ad.spice", 7, "X1 A G B S sg13_lv_nmos pd=2.38u"),
    ("unended.spice", 5, ".subckt cell A G B S"),
    ("no_subckt.spice", 5, "X0 A G B S"),
])
def test_refused_without_output(tmp_path, case, number, text):
    target = tmp_path / "out.spice"
    result = _run(CASES / case, target)
    assert result.returncode == 1
    assert f"{case}:{number}:" in result.stderr
    assert text in result.stderr
    assert result.stdout == ""
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("text, message", [("", "is empty"),
                                           ("* only a comment\n",
                                            "no .subckt")])
def test_refused_empty(tmp_path, text, message):
    source = tmp_path / "in.spice"
    source.write_text(text)
    result = _run(source, tmp_path / "out.spice")
    assert result.returncode == 1
    assert message in result.stderr
    assert [path.name for path in tmp_path.iterdir()] == ["in.spice"]


def test_refused_missing_file(tmp_path):
    result = _run(tmp_path / "none.spice", tmp_path / "out.spice")
    assert result.returncode == 1
    assert "none.spice" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_module_raises(tmp_path):
    with pytest.raises(MergeError):
        merge_file(CASES / "nokit.spice", tmp_path / "out.spice")
    assert list(tmp_path.iterdir()) == []


# ---------------------------------------------------------------------------
# Extracted switch core
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def extracted():
    # make writes it with signoff extract, before the tests run
    assert EXTRACTED.exists(), f"{EXTRACTED} is missing: run make first"
    return EXTRACTED


def _net(node):
    """The net of a node; signoff names the pieces of a net NET__piece."""
    return node.split("__", 1)[0]


def _schematic_switches():
    switches = Counter()
    for line in SCHEMATIC.read_text().splitlines():
        if line.startswith("X"):
            words = line.split()
            values = dict(word.split("=", 1) for word in words[6:])
            key = (words[2], frozenset((words[1], words[3])), words[4])
            switches[key, "w"] += spice_number(values["w"])
            switches[key, "ng"] += int(values["ng"])
    return switches


def test_extracted_switch_core(extracted, tmp_path):
    # hrm8_sw is extracted with wire resistance: the fingers of one switch
    # sit on separate pieces of its path and buffer nets, so they merge only
    # in part, but every finger is still counted once per switch
    target = tmp_path / "hrm8_sw_merged.spice"
    result = _run(extracted, target, "--short", "VSS")
    assert result.returncode == 0, result.stderr
    fingers = _device_lines(extracted)
    devices = _device_lines(target)
    switches, dummies = Counter(), 0
    for line in devices:
        words = line.split()
        values = dict(word.split("=", 1) for word in words[6:])
        if set(words[1:5]) == {"VSS"}:
            dummies += int(values["ng"])
            continue
        key = (_net(words[2]), frozenset((_net(words[1]), _net(words[3]))),
               words[4])
        switches[key, "w"] += spice_number(values["w"])
        switches[key, "ng"] += int(values["ng"])
    assert len(switches) == 2 * 48
    assert switches == _schematic_switches()
    assert dummies
    assert dummies + sum(count for (_, part), count in switches.items()
                         if part == "ng") == len(fingers)
    assert f"{len(fingers)} devices in, {len(devices)} devices out" in \
        result.stdout
    assert len(devices) < len(fingers)


def test_extracted_rest_unchanged(extracted, tmp_path):
    target = tmp_path / "hrm8_sw_merged.spice"
    merge_file(extracted, target, short=("VSS",))
    source_lines = extracted.read_text().splitlines()
    target_lines = target.read_text().splitlines()
    assert target_lines[0].startswith("* ---")
    assert "written by scripts/merge_extracted.py from hrm8_sw.spice" in \
        target_lines[1]

    def elements(lines, letter):
        return [line for line in lines if line.startswith(letter)]

    def outside_vss(lines):
        return [line for line in lines
                if not all(_net(node) == "VSS" for node in line.split()[1:3])]

    def plain_vss(line):
        return " ".join("VSS" if _net(word) == "VSS" else word
                        for word in line.split())

    for letter in "CR":
        assert elements(target_lines, letter) == \
            [plain_vss(line) for line in
             outside_vss(elements(source_lines, letter))]
    assert elements(source_lines, "C") and elements(source_lines, "R")

    def subcircuit(lines):
        return [line for line in lines if line.startswith((".subckt",
                                                           ".ends"))]

    assert subcircuit(target_lines) == subcircuit(source_lines)
    assert _diffusion(target) == {
        net: area for net, area in _diffusion(extracted).items()
        if _net(net) != "VSS"} | {"VSS": tuple(
            map(sum, zip(*(area for net, area in _diffusion(extracted).items()
                           if _net(net) == "VSS"))))}
