# ---------------------------------------------------------------------------
# test_xschem.py  symbol, schematic and netlist of the switch array
# ---------------------------------------------------------------------------
import dataclasses
import importlib.util
import os
from pathlib import Path
import re
import shutil

import pytest

from llaweave import design
from llaweave.netlist import (Device, switch_array_devices,
                              switch_array_ports)
from llaweave.params import ParamError
from llaweave.xschem import (KIT_SYMBOLS, NetlistError, Subckt,
                             micrometres, nanometres, read_subckt,
                             subckt_problems, write_schematic, write_symbol)

ROOT = Path(__file__).resolve().parent.parent

SPEC = importlib.util.spec_from_file_location("views",
                                              ROOT / "scripts" / "views.py")
views = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(views)

SWITCH  = design.load()["switch_array"]
PORTS   = switch_array_ports(SWITCH)
DEVICES = switch_array_devices(SWITCH)

GOOD_NETLIST = """\
* comment
.subckt cell A B
+ VSS
XM1 A G B VSS sg13_lv_nmos w=10u l=0.13u
+ ng=5 m=1
.ends
"""


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def netlist_file(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Views of the design written twice, by xschem, into two folders."""
    assert shutil.which("xschem"), "xschem is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    outs = [tmp_path_factory.mktemp(f"views{k}") for k in range(2)]
    for out in outs:
        assert views.main(["--out", str(out)]) == 0
    return outs


@pytest.fixture(scope="module")
def subckt(built):
    return read_subckt(built[0] / "spice" / f"{SWITCH.name}.spice",
                       SWITCH.name)


# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("nm, text", [(130, "0.13u"), (10000, "10u"),
                                      (2005, "2.005u"), (150, "0.15u"),
                                      (1, "0.001u")])
def test_micrometres(nm, text):
    assert micrometres(nm) == text
    assert nanometres(text) == nm


@pytest.mark.parametrize("nm", [0, -5, 1.5, True, "130"])
def test_micrometres_refuses(nm):
    with pytest.raises(ParamError, match="Device.size"):
        micrometres(nm)


@pytest.mark.parametrize("text, nm", [("10000n", 10000), ("1e-5", 10000),
                                      ("130N", 130), ("0.00001", 10000),
                                      ("1.3e-7", 130)])
def test_nanometres(text, nm):
    assert nanometres(text) == nm


@pytest.mark.parametrize("text", ["10uu", "abc", "", "0.1305u", "-1u",
                                  "0", "1e-10", "10 u"])
def test_nanometres_refuses(text):
    with pytest.raises(ValueError):
        nanometres(text)


# ---------------------------------------------------------------------------
# Writers
# ---------------------------------------------------------------------------

def test_refuses_unknown_model(tmp_path):
    devices = [dataclasses.replace(DEVICES[0], model="nokit")] + DEVICES[1:]
    path = tmp_path / "cell.sch"
    with pytest.raises(ParamError, match="nokit") as error:
        write_schematic(SWITCH.name, PORTS, devices, path)
    assert error.value.field == "Device.model"
    assert not path.exists()


@pytest.mark.parametrize("cell, ports, field", [
    ("hrm8 sw", PORTS,                   "cell"),
    ("hrm8_sw", PORTS + ["VSS"],         "ports"),
    ("hrm8_sw", ["PATH{1}"] + PORTS[1:], "ports"),
    ("hrm8_sw", [],                      "ports"),
])
def test_refuses_bad_cell(tmp_path, cell, ports, field):
    with pytest.raises(ParamError) as error:
        write_symbol(cell, ports, tmp_path / "cell.sym")
    assert error.value.field == field


@pytest.mark.parametrize("change, field", [
    ({"name": "S1 0"},  "Device.name"),
    ({"g": "P 1"},      "Device.g"),
    ({"ng": 0},         "Device.ng"),
    ({"w_nm": 0},       "Device.size"),
    ({"l_nm": 130.5},   "Device.size"),
])
def test_refuses_bad_device(tmp_path, change, field):
    devices = [dataclasses.replace(DEVICES[0], **change)] + DEVICES[1:]
    with pytest.raises(ParamError) as error:
        write_schematic(SWITCH.name, PORTS, devices, tmp_path / "cell.sch")
    assert error.value.field == field


def test_refuses_twice_named_device(tmp_path):
    with pytest.raises(ParamError, match="twice"):
        write_schematic(SWITCH.name, PORTS, DEVICES + DEVICES[:1],
                        tmp_path / "cell.sch")


def test_symbol_pins_in_port_order(tmp_path):
    path = write_symbol(SWITCH.name, PORTS, tmp_path / "cell.sym")
    text = path.read_text()
    assert text.startswith("v {xschem version=")
    assert "generated by python3 scripts/views.py" in text
    assert "type=subcircuit" in text
    assert 'format="@name @pinlist @symname"' in text
    assert re.findall(r"^B 5 .*\{name=(\w+) dir=inout\}$", text, re.M) == PORTS


def test_schematic_labels_on_pins(tmp_path):
    path = write_schematic(SWITCH.name, PORTS, DEVICES, tmp_path / "cell.sch")
    text = path.read_text()
    assert "generated by python3 scripts/views.py" in text
    ports = re.findall(r"^C \{devices/iopin.sym\} .*lab=(\w+)\}$", text, re.M)
    assert ports == PORTS

    labels = {}
    for x, y, net in re.findall(r"^C \{devices/lab_pin.sym\} (-?\d+) (-?\d+) "
                                r"0 [01] \{name=l\d+ lab=(\w+)\}$", text, re.M):
        labels.setdefault((int(x), int(y)), []).append(net)
    assert sum(len(nets) for nets in labels.values()) == 4 * len(DEVICES)

    placed = re.findall(r"^C \{(sg13g2_pr/\w+.sym)\} (-?\d+) (-?\d+) 0 0 "
                        r"\{name=(\w+)$", text, re.M)
    assert len(placed) == len(DEVICES)
    for (symbol, x, y, name), device in zip(placed, DEVICES):
        assert name == device.name
        assert symbol == KIT_SYMBOLS[device.model][0]
        for terminal, (dx, dy) in KIT_SYMBOLS[device.model][1].items():
            at = (int(x) + dx, int(y) + dy)
            assert labels[at] == [getattr(device, terminal)]


def test_schematic_label_names_follow_devices(tmp_path):
    # l1 to l4 on the first device's d, g, s and b, and so on; xschem keeps
    # the names, so an offset would change every committed schematic
    path = write_schematic(SWITCH.name, PORTS, DEVICES, tmp_path / "cell.sch")
    names = re.findall(r"^C \{devices/lab_pin.sym\} .*\{name=(l\d+) lab=",
                       path.read_text(), re.M)
    assert names == [f"l{k}" for k in range(1, 4 * len(DEVICES) + 1)]


def test_writers_repeat_bytes(tmp_path):
    first = write_schematic(SWITCH.name, PORTS, DEVICES,
                            tmp_path / "a" / "cell.sch")
    second = write_schematic(SWITCH.name, PORTS, DEVICES,
                             tmp_path / "b" / "cell.sch")
    assert first.read_bytes() == second.read_bytes()


# ---------------------------------------------------------------------------
# Netlist reader
# ---------------------------------------------------------------------------

def test_reads_continued_lines(tmp_path):
    subckt = read_subckt(netlist_file(tmp_path, GOOD_NETLIST))
    assert subckt.name == "cell"
    assert subckt.ports == ("A", "B", "VSS")
    assert subckt.devices == (Device("M1", "sg13_lv_nmos", 10000, 130, 5,
                                     "A", "G", "B", "VSS"),)


@pytest.mark.parametrize("old, new", [
    (".ends\n",       ""),
    (".subckt cell",  "subckt cell"),
    ("m=1",           "m=2"),
    ("w=10u ",        ""),
    ("w=10u",         "w=10q"),
    ("ng=5",          "ng=2.5"),
    ("ng=5",          "ng=5 as=0"),
    ("XM1",           "R1 A B 1k\nXM1"),
    ("VSS sg13_lv",   "sg13_lv"),
    ("* comment\n",   "+ VSS\n"),
    (".subckt cell A B", ".subckt cell A B x=1"),
])
def test_garbled_netlist_raises(tmp_path, old, new):
    assert old in GOOD_NETLIST
    with pytest.raises(NetlistError):
        read_subckt(netlist_file(tmp_path, GOOD_NETLIST.replace(old, new)))


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(NetlistError, match="cannot be read"):
        read_subckt(tmp_path / "absent.spice")


def test_binary_netlist_raises(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_bytes(b"\xff\xfe\x00.subckt")
    with pytest.raises(NetlistError):
        read_subckt(path)


def test_picks_named_subckt(tmp_path):
    text = GOOD_NETLIST + GOOD_NETLIST.replace("cell", "other")
    path = netlist_file(tmp_path, text)
    assert read_subckt(path, "other").name == "other"
    with pytest.raises(NetlistError, match="2 subcircuits"):
        read_subckt(path)
    with pytest.raises(NetlistError, match="named absent"):
        read_subckt(path, "absent")


def test_problems_found():
    subckt = Subckt(SWITCH.name, tuple(PORTS), tuple(DEVICES))
    assert subckt_problems(subckt, SWITCH.name, PORTS, DEVICES) == []

    swapped = PORTS[1:2] + PORTS[:1] + PORTS[2:]
    assert subckt_problems(subckt, SWITCH.name, swapped, DEVICES)
    assert subckt_problems(subckt, "nokit", PORTS, DEVICES)
    assert subckt_problems(subckt, SWITCH.name, PORTS, DEVICES[1:])
    changed = [dataclasses.replace(DEVICES[0], g="P0")] + DEVICES[1:]
    assert subckt_problems(subckt, SWITCH.name, PORTS, changed)
    shorter = Subckt(SWITCH.name, tuple(PORTS), tuple(DEVICES[1:]))
    assert subckt_problems(shorter, SWITCH.name, PORTS, DEVICES)
    twice = Subckt(SWITCH.name, tuple(PORTS), tuple(DEVICES + DEVICES[:1]))
    assert subckt_problems(twice, SWITCH.name, PORTS, DEVICES)


# ---------------------------------------------------------------------------
# Netlist from xschem
# ---------------------------------------------------------------------------

def test_switch_of_two_fingers_a_unit():
    table = dataclasses.replace(SWITCH, fingers=2)
    devices = {d.name: d for d in switch_array_devices(table)}
    assert (devices["S2_0"].ng, devices["S2_0"].w_nm) == (14, 14 * 2000)
    assert (devices["S1_3"].ng, devices["S1_3"].w_nm) == (10, 10 * 2000)


def test_netlist_counts(subckt):
    assert len(subckt.devices) == 48
    assert sum(device.ng for device in subckt.devices) == 272
    for m in range(8):
        assert sum(device.ng for device in subckt.devices
                   if device.g == f"P{m}") == 34


def test_netlist_ports(subckt):
    assert list(subckt.ports) == PORTS


def test_netlist_terminals(subckt):
    devices = {device.name: device for device in subckt.devices}
    for i, weight in SWITCH.paths:
        for j in range(8):
            device = devices[f"S{i}_{j}"]
            assert (device.d, device.s, device.g, device.b) == \
                   (f"BUF{j}", f"PATH{i}", f"P{(j - i) % 8}", "VSS")
            assert device.ng == weight
            assert device.w_nm == weight * 2000
            assert device.l_nm == 130


def test_netlist_equals_device_list(subckt):
    assert set(subckt.devices) == set(DEVICES)


def test_rebuild_repeats_bytes(built):
    for view in ("xschem/hrm8_sw.sym", "xschem/hrm8_sw.sch",
                 "spice/hrm8_sw.spice"):
        assert (built[0] / view).read_bytes() == (built[1] / view).read_bytes()
    text = (built[0] / "spice/hrm8_sw.spice").read_text()
    assert "sch_path" not in text
    assert str(built[0]) not in text
    assert text.startswith("* ---")
    assert "run by python3 scripts/views.py" in text


@pytest.mark.parametrize("program", ["nokit-xschem", "true"])
def test_views_fails_without_netlist(tmp_path, capsys, program):
    assert views.main(["--out", str(tmp_path), "--xschem", program]) == 1
    assert "views.py:" in capsys.readouterr().err
