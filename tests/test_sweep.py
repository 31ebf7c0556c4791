# ---------------------------------------------------------------------------
# test_sweep.py  the switch-array sweep list and its drawn outlines
# ---------------------------------------------------------------------------
import json
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from llaweave import design, params
from llaweave.grid import contact_centres
from llaweave.params import ParamError, ideal_weights
from llaweave.switch_plan import outline_nm

from test_layout import klayout

ROOT = Path(__file__).resolve().parent.parent
SWEEP = ROOT / "tests" / "cases" / "sweep"
SWEEP_FILE = SWEEP / "switch_array.toml"


@pytest.fixture(scope="module")
def sets():
    return design.load_sweep(SWEEP_FILE)


# ---------------------------------------------------------------------------
# The list
# ---------------------------------------------------------------------------

def test_sweep_file_is_generated():
    result = subprocess.run([sys.executable,
                             str(SWEEP / "make_switch_array.py")],
                            capture_output=True, text=True, check=True)
    assert result.stdout == SWEEP_FILE.read_text()


def test_signoff_signs_off_every_set(sets):
    with open(ROOT / "signoff" / "hrm8.toml", "rb") as handle:
        library = tomllib.load(handle)["library"]
    assert library["cells"] == [p.name for p in sets]
    assert library["layout"] == "build/gds/sweep_switch_array.gds"
    assert library["schematic"] == "build/sweep/spice/{cell}.spice"


def _values(sets, name):
    return {getattr(p, name) for p in sets}


@pytest.mark.parametrize("name, least, greatest", [
    ("unit_w_nm", params.SWITCH_W_MIN_NM, params.FINGER_W_MAX_NM),
    ("unit_l_nm", 130, params.LENGTH_MAX_NM),
    ("phi0_deg",  0, 359),
])
def test_sweep_spans_size_fields(sets, name, least, greatest):
    values = _values(sets, name)
    assert least in values and greatest in values
    assert any(least < v < greatest for v in values)


@pytest.mark.parametrize("name, every", [
    ("fingers", range(1, 9)),
    ("dummies", range(0, params.DUMMIES_MAX + 1)),
])
def test_sweep_takes_every_count(sets, name, every):
    assert set(every) <= _values(sets, name)


def test_sweep_spans_phases(sets):
    assert {4, 6, 8, 12, 16, params.PHASES_MAX} <= _values(sets, "phases")


def test_sweep_spans_weights(sets):
    weights = {w for p in sets for w in p.weights}
    assert {0, 1, params.WEIGHT_MAX} <= weights
    assert any(1 < w < params.WEIGHT_MAX for w in weights)


@pytest.mark.parametrize("name, least, greatest", [
    ("width_nm",         params.RING_W_MIN_NM, params.RING_W_MAX_NM),
    ("contact_pitch_nm", params.PITCH_MIN_NM, params.PITCH_MAX_NM),
])
def test_sweep_spans_ring(sets, name, least, greatest):
    values = {getattr(p.guard, name) for p in sets}
    assert least in values and greatest in values
    assert any(least < v < greatest for v in values)


@pytest.mark.parametrize("phases", [4, 6, 8, 12, 16])
def test_sweep_has_sine_law_at_two_scales(sets, phases):
    scales = set()
    for p in sets:
        if p.phases != phases:
            continue
        ideal = ideal_weights(phases, p.phi0_deg)
        for scale in range(1, params.WEIGHT_MAX + 1):
            if list(p.weights) == [round(scale * w) for w in ideal]:
                scales.add(scale)
    assert len(scales) >= 2, scales


# design review finding H1: the four sets of the first random draw
@pytest.mark.parametrize("name, fields", [
    ("h1_set1", (2500, 130, 1, 6, (0, 6, 6, 0, 6, 6), 0, 300)),
    ("h1_set2", (2000, 150, 1, 6, (0, 7, 7, 0, 7, 7), 2, 300)),
    ("h1_set3", (2500, 200, 2, 12, (0, 3, 6, 7, 6, 3, 0, 3, 6, 7, 6, 4), 0,
                 1000)),
    ("h1_set4", (1500, 300, 1, 8, (0, 7, 10, 7, 0, 7, 10, 7), 2, 1000)),
])
def test_sweep_holds_first_draw(sets, name, fields):
    p = {p.name: p for p in sets}[name]
    assert (p.unit_w_nm, p.unit_l_nm, p.fingers, p.phases, p.weights,
            p.dummies, p.guard.width_nm) == fields


# ---------------------------------------------------------------------------
# Reading sweep files
# ---------------------------------------------------------------------------

def test_sweep_name_twice_refused(tmp_path):
    text = SWEEP_FILE.read_text()
    path = tmp_path / "twice.toml"
    path.write_text(text.replace('name      = "h1_set2"',
                                 'name      = "h1_set1"'))
    with pytest.raises(ParamError) as caught:
        design.load_sweep(path)
    assert "h1_set1 is named twice" in str(caught.value)


@pytest.mark.parametrize("text", ["", "[set]\nname = 1\n", "set = 5\n"])
def test_sweep_without_sets_refused(tmp_path, text):
    path = tmp_path / "none.toml"
    path.write_text(text)
    with pytest.raises(ParamError):
        design.load_sweep(path)


def test_sweep_garbled_or_missing_refused(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[[set]\nname = ")
    with pytest.raises(ParamError, match="not TOML"):
        design.load_sweep(path)
    with pytest.raises(ParamError, match="cannot be read"):
        design.load_sweep(tmp_path / "absent.toml")


def test_sweep_bad_set_names_its_field(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text(SWEEP_FILE.read_text().replace("unit_w_nm = 880",
                                                   "unit_w_nm = 875", 1))
    with pytest.raises(ParamError) as caught:
        design.load_sweep(path)
    assert caught.value.field == "SwitchArray.unit_w_nm"


# ---------------------------------------------------------------------------
# Ring contacts
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("length, pitch", [
    (340, 340), (675, 340), (680, 340), (685, 340), (1025, 340),
    (43565, 340), (44785, 500), (2005, 2000), (1995, 2000), (5, 340),
    (0, 500),
])
def test_contacts_keep_pitch_and_grid(length, pitch):
    start = 1005
    centres = contact_centres(start, start + length, pitch)
    assert centres[0] == start and centres[-1] == start + length
    gaps = [b - a for a, b in zip(centres, centres[1:])]
    assert all(gap >= pitch for gap in gaps) or len(centres) == 2
    assert all(x % 5 == 0 for x in centres)


def test_contacts_backwards_refused():
    with pytest.raises(ValueError):
        contact_centres(1000, 995, 340)


# ---------------------------------------------------------------------------
# Drawn outlines against the plan
# ---------------------------------------------------------------------------

def test_drawn_outline_is_planned(tmp_path, sets):
    result = klayout("scripts/draw.py", "-rd", f"out={tmp_path}",
                     "-rd", f"sweep={SWEEP_FILE}")
    assert result.returncode == 0, result.stderr
    gds = tmp_path / "sweep_switch_array.gds"
    report = klayout(str(SWEEP / "read_outlines.py"), "-rd", f"gds={gds}")
    assert report.returncode == 0, report.stderr
    drawn = json.loads(report.stdout.splitlines()[-1])
    assert set(drawn) == {p.name for p in sets}
    for p in sets:
        assert tuple(drawn[p.name][:2]) == outline_nm(p), p.name
        assert drawn[p.name][2] == 0, f"{p.name}: shapes off the 5 nm grid"
