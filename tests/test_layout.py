# ---------------------------------------------------------------------------
# test_layout.py  drawing, PCell checks and pins of switch arrays
# ---------------------------------------------------------------------------
import json
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from llaweave import kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


def klayout(*arguments):
    """Run a KLayout script; a missing klayout fails the test."""
    assert shutil.which("klayout"), "klayout is not on PATH"
    environment = dict(os.environ,
                       KLAYOUT_PATH=f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout")
    return subprocess.run(["klayout", "-zz", "-r", *arguments],
                          capture_output=True, text=True, cwd=ROOT,
                          env=environment, timeout=600)


# ---------------------------------------------------------------------------
# PCell strings
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("value, text", [(2000, "2000n"), (130, "130n"),
                                         (5, "5n")])
def test_size_string_from_nanometres(value, text):
    assert kit.pcell_size(value) == text


@pytest.mark.parametrize("value", [0, -1000, 2.0, "2u", "2uu", True, None])
def test_size_string_refuses_garbage(value):
    with pytest.raises(ValueError):
        kit.pcell_size(value)


@pytest.fixture(scope="module")
def probes():
    result = klayout(str(CASES / "pcell" / "probe_pcell.py"),
                     "-rd", f"cases={CASES / 'pcell' / 'r5_strings.toml'}",
                     "-rd", f"root={ROOT}")
    assert result.returncode == 0, result.stderr
    lines = [json.loads(line[6:]) for line in result.stdout.splitlines()
             if line.startswith("probe ")]
    return {line["name"]: line for line in lines}


def _cases():
    with open(CASES / "pcell" / "r5_strings.toml", "rb") as handle:
        return tomllib.load(handle)["case"]


@pytest.mark.parametrize("case", _cases(), ids=lambda case: case["name"])
def test_drawn_cell_check(probes, case):
    outcome = probes[case["name"]]
    if case["refused"]:
        assert outcome["refused"], case["name"]
        assert case["refused"] in outcome["message"]
    else:
        assert not outcome["refused"], outcome["message"]


def test_every_case_probed(probes):
    assert set(probes) == {case["name"] for case in _cases()}


# ---------------------------------------------------------------------------
# Draw script
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, field", [
    ("r5_width_abc.toml",       "unit_w_nm"),
    ("r5_width_0285u.toml",     "unit_w_nm"),
    ("r5_width_2uu.toml",       "unit_w_nm"),
    ("r5_width_minus_1u.toml",  "unit_w_nm"),
    ("r5_length_005u.toml",     "unit_l_nm"),
    ("garbled.toml",            "garbled.toml"),
])
def test_draw_refuses_bad_design(tmp_path, case, field):
    result = klayout("scripts/draw.py", "-rd", f"out={tmp_path}",
                     "-rd", f"design_file={CASES / 'params' / case}")
    assert result.returncode != 0
    assert field in result.stderr
    assert not list(tmp_path.glob("*.gds"))


def test_draw_refuses_missing_design(tmp_path):
    result = klayout("scripts/draw.py", "-rd", f"out={tmp_path}",
                     "-rd", f"design_file={tmp_path / 'none.toml'}")
    assert result.returncode != 0
    assert "none.toml" in result.stderr


def test_draw_refuses_short_finger(tmp_path):
    text = (ROOT / "design" / "hrm8.toml").read_text()
    case = tmp_path / "short.toml"
    case.write_text(text.replace("unit_w_nm = 2000", "unit_w_nm = 875"))
    result = klayout("scripts/draw.py", "-rd", f"out={tmp_path}",
                     "-rd", f"design_file={case}")
    assert result.returncode != 0
    assert "SwitchArray.unit_w_nm" in result.stderr


# ---------------------------------------------------------------------------
# Drawn switch array
# ---------------------------------------------------------------------------

def _draw_and_read(out, design_file=None):
    arguments = ["scripts/draw.py", "-rd", f"out={out}"]
    if design_file:
        arguments += ["-rd", f"design_file={design_file}"]
    result = klayout(*arguments)
    assert result.returncode == 0, result.stderr
    report = klayout(str(CASES / "pcell" / "read_pins.py"),
                     "-rd", f"gds={out / 'hrm8_sw.gds'}")
    assert report.returncode == 0, report.stderr
    return json.loads(report.stdout.splitlines()[-1])


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return _draw_and_read(tmp_path_factory.mktemp("gds"))


def test_pins_on_metal(drawn):
    from llaweave.design import load
    from llaweave.netlist import switch_array_ports
    ports = switch_array_ports(load()["switch_array"])
    assert sorted(drawn["pins"]) == sorted(ports)
    layers = {"PATH": 10, "BUF": 30, "P": 67, "VSS": 8}
    for name, layer in drawn["pins"].items():
        prefix = name.rstrip("0123456789")
        assert layer == layers[prefix], name


def test_device_count(drawn):
    # 48 switches and one dummy at each end of the six rows
    assert drawn["devices"] == 60
    assert drawn["gates"] == 272 + 12 * 2


def test_dummies_tied_to_ring(drawn):
    assert drawn["dummies"] == 12
    assert drawn["tied"] == 12


# a 9-finger middle weight widens the columns to an odd half pitch, and a
# one-finger switch needs its Metal1 gate bar stretched to the stub; the
# dummies must still be tied to the ring in both
@pytest.mark.parametrize("weights, fingers", [
    ("[0, 5, 9, 5, 0, 5, 9, 5]", 8 * (5 + 9 + 5) * 2),
    ("[0, 1, 1, 1, 0, 1, 1, 1]", 48),
])
def test_other_weights_keep_dummies_tied(tmp_path, weights, fingers):
    case = tmp_path / "weights.toml"
    case.write_text((ROOT / "design" / "hrm8.toml").read_text().replace(
        "weights   = [0, 5, 7, 5, 0, 5, 7, 5]", f"weights   = {weights}"))
    drawn = _draw_and_read(tmp_path, case)
    assert drawn["devices"] == 60
    assert drawn["gates"] == fingers + 12 * 2
    assert (drawn["dummies"], drawn["tied"]) == (12, 12)


def test_pcell_off_the_plan_refused(tmp_path):
    result = klayout(str(CASES / "pcell" / "off_plan.py"), "-rd",
                     f"root={ROOT}")
    assert result.returncode == 0, result.stderr
    assert "refused: the 2-finger PCell at l=130 nm" in result.stdout
    assert "as planned" in result.stdout


def test_draw_refuses_pmos_switches(tmp_path):
    case = tmp_path / "ntap.toml"
    text = (ROOT / "design" / "hrm8.toml").read_text()
    case.write_text(text.replace('device    = "sg13_lv_nmos"',
                                 'device    = "sg13_lv_pmos"')
                        .replace('kind             = "ptap"',
                                 'kind             = "ntap"'))
    result = klayout("scripts/draw.py", "-rd", f"out={tmp_path}",
                     "-rd", f"design_file={case}")
    assert result.returncode != 0
    assert "SwitchArray.device" in result.stderr
