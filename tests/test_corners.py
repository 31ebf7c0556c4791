# ---------------------------------------------------------------------------
# test_corners.py  corners from the specification and from signoff
# ---------------------------------------------------------------------------
import re
import sys
import tomllib
from pathlib import Path

import pytest

from llaweave import corners
from llaweave.corners import CornerError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import switch_phase as bench  # noqa: E402

SCHEMATIC = ROOT / "spice" / "hrm8_sw.spice"
LIMITS = ROOT / "signoff" / "hrm8.limits.toml"

with open(LIMITS, "rb") as handle:
    SPEC_CORNERS = tomllib.load(handle)["corner"]

SIGNOFF_SS = {"SIGNOFF_CORNER": "ss_hot", "SIGNOFF_PROCESS": "ss",
              "SIGNOFF_VDD": "1.14", "SIGNOFF_TEMP": "125"}


@pytest.fixture(autouse=True)
def outside_signoff(monkeypatch):
    for key in ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD",
                "SIGNOFF_TEMP", "SIGNOFF_RES", "SIGNOFF_CAP"):
        monkeypatch.delenv(key, raising=False)


def deck(tmp_path, corner="tt"):
    bench.write_deck(SCHEMATIC, tmp_path, 1, corner, 10)
    return (tmp_path / "switch_phase.sp").read_text()


def deck_corner(text):
    library = re.search(r"^\.lib cornerMOSlv\.lib (\S+)$", text, re.M)
    temp = re.search(r"^\.temp (\S+)$", text, re.M)
    vdd = re.search(r"^\.param vlo\s*=\s*(\S+)$", text, re.M)
    return library.group(1), float(temp.group(1)), float(vdd.group(1))


# ---------------------------------------------------------------------------
# The specification's corners
# ---------------------------------------------------------------------------

def test_every_specification_corner_loaded():
    loaded = corners.load()
    assert list(loaded) == [entry["name"] for entry in SPEC_CORNERS]
    for entry in SPEC_CORNERS:
        corner = loaded[entry["name"]]
        assert (corner.process, corner.vdd, corner.temp) == (
            entry["process"], entry["vdd"], entry["temp"])
        assert (corner.res, corner.cap) == (entry.get("res", "typ"),
                                            entry.get("cap", "typ"))


@pytest.mark.parametrize("entry", SPEC_CORNERS, ids=lambda e: e["name"])
def test_phase_deck_at_each_specification_corner(tmp_path, entry):
    assert deck_corner(deck(tmp_path, entry["name"])) == (
        f"mos_{entry['process']}", entry["temp"], entry["vdd"])


def test_phase_deck_defaults_to_typical(tmp_path):
    bench.write_deck(SCHEMATIC, tmp_path, 1, None, 10)
    text = (tmp_path / "switch_phase.sp").read_text()
    assert deck_corner(text) == ("mos_tt", 27.0, 1.2)


def test_timing_deck_takes_typical_from_specification():
    import importlib.util
    spec = importlib.util.spec_from_file_location(
        "time_switch_core", ROOT / "scripts" / "time_switch_core.py")
    tsc = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(tsc)
    from llaweave import design
    from llaweave.netlist import switch_array_ports
    p = design.load()["switch_array"]
    text = tsc.deck_text(ROOT / "n.spice", switch_array_ports(p), "hrm8_sw",
                         20.0, p)
    typical = next(e for e in SPEC_CORNERS if e["name"] == "tt")
    assert deck_corner(text) == ("mos_tt", typical["temp"], typical["vdd"])


# ---------------------------------------------------------------------------
# signoff's corner
# ---------------------------------------------------------------------------

def test_signoff_corner_wins(tmp_path, monkeypatch):
    for key, value in SIGNOFF_SS.items():
        monkeypatch.setenv(key, value)
    assert deck_corner(deck(tmp_path, None)) == ("mos_ss", 125.0, 1.14)


def test_signoff_corner_with_other_name_refused(tmp_path, monkeypatch):
    for key, value in SIGNOFF_SS.items():
        monkeypatch.setenv(key, value)
    with pytest.raises(bench.BenchError, match="signoff runs 'ss_hot'"):
        deck(tmp_path, "tt")


@pytest.mark.parametrize("key", ["SIGNOFF_PROCESS", "SIGNOFF_VDD",
                                 "SIGNOFF_TEMP"])
def test_signoff_corner_missing_field_refused(key):
    environ = dict(SIGNOFF_SS)
    del environ[key]
    with pytest.raises(CornerError, match=key):
        corners.from_environment(environ)


@pytest.mark.parametrize("key, value", [
    ("SIGNOFF_TEMP", "hot"), ("SIGNOFF_TEMP", "nan"), ("SIGNOFF_VDD", ""),
    ("SIGNOFF_PROCESS", "nokit"), ("SIGNOFF_PROCESS", "TT")])
def test_signoff_corner_garbled_refused(key, value):
    environ = dict(SIGNOFF_SS, **{key: value})
    with pytest.raises(CornerError):
        corners.from_environment(environ)


def test_no_signoff_corner_outside_signoff():
    assert corners.from_environment({}) is None


# ---------------------------------------------------------------------------
# Missing and garbled limits files
# ---------------------------------------------------------------------------

def test_unknown_corner_refused(tmp_path):
    with pytest.raises(bench.BenchError, match="nokit"):
        deck(tmp_path, "nokit")


def test_missing_limits_file_refused(tmp_path):
    with pytest.raises(CornerError, match="cannot be read"):
        corners.select("tt", environ={}, path=tmp_path / "absent.toml")


@pytest.mark.parametrize("text, message", [
    ("[[corner]\nname = ", "not TOML"),
    ("kind = 'analog'\n", "no \\[\\[corner\\]\\]"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 1.2\n", "temp"),
    ("[[corner]]\nname = 'tt'\nprocess = 'nokit'\nvdd = 1.2\ntemp = 27\n",
     "process"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = true\ntemp = 27\n",
     "vdd"),
])
def test_garbled_limits_file_refused(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CornerError, match=message):
        corners.select("tt", environ={}, path=path)
