# ---------------------------------------------------------------------------
# test_checks.py  guard-ring, ratio, centroid, sine-law and space checks
# ---------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from llaweave import checks, design, kit
from llaweave.checks import CheckError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases" / "checks"))

import make_layout  # noqa: E402

# a ring box around a row of eight units at a 2 um pitch
RING = db.Box(-1000, -1200, 16200, 3600)
A, B = ("G", ("OUTA", "VSS")), ("G", ("OUTB", "VSS"))


def common_centroid(order="ABBAABBA", mirrored=True, shift=None):
    pairs = [("OUTA", "VSS") if c == "A" else ("OUTB", "VSS") for c in order]
    return make_layout.row(["G"] * len(order), pairs, mirrored=mirrored,
                           shift=shift)


def groups_of(tmp_path, units, **ring):
    gds = make_layout.write(tmp_path / "a.gds", units, **ring)
    return checks.device_groups(*checks.read_cell(gds, "array"))


def ring_problems(tmp_path, units, **ring):
    gds = make_layout.write(tmp_path / "a.gds", units, **ring)
    return checks.guard_ring_problems(*checks.read_cell(gds, "array"))


# ---------------------------------------------------------------------------
# Guard ring
# ---------------------------------------------------------------------------

def test_closed_ring_passes(tmp_path):
    assert ring_problems(tmp_path, common_centroid(), ring_box=RING) == []


@pytest.mark.parametrize("gap", [5, 200])
def test_ring_gap_fails(tmp_path, gap):
    problems = ring_problems(tmp_path, common_centroid(), ring_box=RING,
                             gap=gap)
    assert problems and "open" in problems[0]


def test_missing_ring_fails(tmp_path):
    problems = ring_problems(tmp_path, common_centroid())
    assert problems and "no p-tap" in problems[0]


def test_gate_outside_ring_fails(tmp_path):
    units = common_centroid() + make_layout.row(
        ["G"], [("OUTA", "VSS")], y=6000)
    problems = ring_problems(tmp_path, units, ring_box=RING)
    assert problems and "outside the ring" in problems[0]


def test_cell_without_gates_fails(tmp_path):
    problems = ring_problems(tmp_path, [], ring_box=RING)
    assert problems and "no gate" in problems[0]


def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="no such GDS"):
        checks.read_cell(tmp_path / "absent.gds", "array")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    with pytest.raises(CheckError):
        checks.read_cell(path, "array")


def test_missing_cell_fails(tmp_path):
    gds = make_layout.write(tmp_path / "a.gds", common_centroid())
    with pytest.raises(CheckError, match="no cell 'other'"):
        checks.read_cell(gds, "other")


# ---------------------------------------------------------------------------
# Unit ratio
# ---------------------------------------------------------------------------

FINGER = (2000, 130)


def test_mirrored_units_group_by_unordered_pair(tmp_path):
    groups = groups_of(tmp_path, common_centroid(mirrored=True))
    assert set(groups) == {A, B}
    assert checks.ratio_problems(groups, {A: 4, B: 4}, FINGER, 1) == []


@pytest.mark.parametrize("order", ["AAABBBBB", "BBBBBAAA"])
def test_unequal_groups_in_both_orders(tmp_path, order):
    groups = groups_of(tmp_path, common_centroid(order))
    assert checks.ratio_problems(groups, {A: 3, B: 5}, FINGER, 1) == []
    assert checks.ratio_problems(groups, {A: 5, B: 3}, FINGER, 1) != []


@pytest.mark.parametrize("order", ["ABBBBBBA", "BAAAAAAB"])
def test_unit_moved_between_groups_fails(tmp_path, order):
    # one unit moved from the A group to B, and the other way round
    groups = groups_of(tmp_path, common_centroid(order))
    problems = checks.ratio_problems(groups, {A: 3, B: 5} if order[1] == "B"
                                     else {A: 5, B: 3}, FINGER, 1)
    assert len(problems) == 2


def test_units_of_two_fingers(tmp_path):
    # expectations are in fingers, messages in units
    groups = groups_of(tmp_path, common_centroid())
    assert checks.ratio_problems(groups, {A: 4, B: 4}, FINGER, 2) == []
    assert checks.ratio_problems(groups, {A: 6, B: 4}, FINGER, 2) == [
        "gate G, OUTA/VSS: 2 units drawn, 3 expected"]


def test_group_not_drawn_fails(tmp_path):
    groups = groups_of(tmp_path, common_centroid("AAAAAAAA"))
    problems = checks.ratio_problems(groups, {A: 8, B: 1}, FINGER, 1)
    assert problems == ["gate G, OUTB/VSS: not drawn, 1 units expected"]


def test_finger_of_other_size_fails(tmp_path):
    groups = groups_of(tmp_path, common_centroid())
    problems = checks.ratio_problems(groups, {A: 4, B: 4}, (2000, 150), 1)
    assert len(problems) == 2 and "expected" in problems[0]


# ---------------------------------------------------------------------------
# Centroid
# ---------------------------------------------------------------------------

def test_common_centroid_passes(tmp_path):
    groups = groups_of(tmp_path, common_centroid("ABBAABBA"))
    assert checks.centroid_problems(groups, [A, B]) == []


def test_side_by_side_groups_fail(tmp_path):
    groups = groups_of(tmp_path, common_centroid("AAAABBBB"))
    assert len(checks.centroid_problems(groups, [A, B])) == 2


# moving both B units at one end by d moves B's centroid by d/2 and A's
# the other way, so each lies d/4 from the array's centroid
@pytest.mark.parametrize("move_nm, fails", [(20, False), (40, True)])
def test_centroid_limit(tmp_path, move_nm, fails):
    shift = {1: move_nm, 2: move_nm}
    groups = groups_of(tmp_path, common_centroid("ABBAABBA", shift=shift))
    offset = abs(groups[B].centroid[0] - groups[A].centroid[0]) / 2
    assert offset == pytest.approx(move_nm / 4)
    assert bool(checks.centroid_problems(groups, [A, B])) == fails


def test_centroid_of_missing_group_fails(tmp_path):
    groups = groups_of(tmp_path, common_centroid("AAAAAAAA"))
    assert checks.centroid_problems(groups, [A, B]) == [
        "gate G, OUTB/VSS: not drawn"]


# ---------------------------------------------------------------------------
# Sine law
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("weights, fails", [
    ([0, 5, 7, 5, 0, 5, 7, 5], False),
    ([0, 5, 5, 5, 0, 5, 7, 5], True),
    ([0, 5, 7, 5, 0, 5, 5, 5], True),
    ([0, 7, 10, 7, 0, 7, 10, 7], False),
    ([1, 5, 7, 5, 0, 5, 7, 5], True),
])
def test_sine_law_of_eight_phases(weights, fails):
    assert bool(checks.sine_law_problems(weights, 8, 0)) == fails


def test_sine_law_just_past_half_a_unit():
    # 4.5 and 5.5 against a law of 1 and 1: a scale of 5 leaves each
    # exactly half a unit off, and 4.49 with 5.52 leave no scale
    assert checks.sine_law_problems([0, 4.5, 0, 5.5], 4, 0) == []
    assert checks.sine_law_problems([0, 5.5, 0, 4.5], 4, 0) == []
    assert checks.sine_law_problems([0, 4.49, 0, 5.52], 4, 0) != []
    assert checks.sine_law_problems([0, 5.52, 0, 4.49], 4, 0) != []


def test_sine_law_with_phase_offset():
    weights = [round(9 * abs(math.sin(2 * math.pi * i / 12
                                      + math.radians(15)))) for i in range(12)]
    assert checks.sine_law_problems(weights, 12, 15) == []
    assert checks.sine_law_problems(weights, 12, 0) != []


def test_sine_law_refuses_wrong_count():
    with pytest.raises(CheckError):
        checks.sine_law_problems([0, 5, 7], 8, 0)


# ---------------------------------------------------------------------------
# Space beside wide lines
# ---------------------------------------------------------------------------

def space_problems(tmp_path, boxes, layer=kit.METAL2):
    """Problems of a cell of boxes (left, bottom, right, top, nm)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lines")
    index = layout.layer(*layer)
    for box in boxes:
        top.shapes(index).insert(db.Box(*box))
    gds = tmp_path / "lines.gds"
    layout.write(str(gds))
    return checks.wide_space_problems(*checks.read_cell(gds, "lines"))


def pair(width, space, run=5000, other=None):
    """A line of width and a second line at space beside it."""
    other = width if other is None else other
    return [(0, 0, width, 5000),
            (width + space, 0, width + space + other, run)]


@pytest.mark.parametrize("space, fails", [(235, True), (240, False)])
def test_space_beside_wide_line_limit(tmp_path, space, fails):
    problems = space_problems(tmp_path, pair(400, space))
    assert bool(problems) == fails
    if fails:
        assert problems[0].startswith("M2.e: 1 space under 0.24 um")


@pytest.mark.parametrize("width, fails", [(390, False), (400, True)])
def test_width_limit(tmp_path, width, fails):
    assert bool(space_problems(tmp_path, pair(width, 230))) == fails


@pytest.mark.parametrize("run, fails", [(1000, False), (1010, True)])
def test_run_limit(tmp_path, run, fails):
    # a narrow line beside a wide one is enough
    boxes = pair(400, 220, run=run, other=200)
    assert bool(space_problems(tmp_path, boxes)) == fails


@pytest.mark.parametrize("gaps", [(210, 230), (230, 210)])
def test_least_space_in_both_orders(tmp_path, gaps):
    left, right = gaps
    boxes = [(0, 0, 400, 5000), (400 + left, 0, 800 + left, 5000),
             (800 + left + right, 0, 1200 + left + right, 5000)]
    problems = space_problems(tmp_path, boxes)
    assert len(problems) == 1
    assert "M2.e: 2 spaces" in problems[0]
    assert "least 0.21 um" in problems[0]


def test_place_and_space_by_hand(tmp_path):
    # lines 0 to 0.4 and 0.61 to 1.01 um, 5 um high: the space is 0.21 um
    # and its centre lies at (0.505, 2.5) um
    problems = space_problems(tmp_path, pair(400, 210))
    assert problems == [
        "M2.e: 1 space under 0.24 um beside a line wider than 0.39 um over "
        "a run of more than 1 um, least 0.21 um, at (0.505, 2.500)"]


def test_notch_of_one_line_fails(tmp_path):
    # one U-shaped line whose two wide arms stand 0.22 um apart
    boxes = [(0, 0, 1020, 400), (0, 0, 400, 5000), (620, 0, 1020, 5000)]
    problems = space_problems(tmp_path, boxes)
    assert problems and problems[0].startswith("M2.e: 1 space")


def test_metal1_values(tmp_path):
    assert space_problems(tmp_path, pair(310, 215), kit.METAL1)[0] \
        .startswith("M1.e:")
    assert space_problems(tmp_path, pair(310, 220), kit.METAL1) == []
    assert space_problems(tmp_path, pair(300, 200), kit.METAL1) == []


@pytest.mark.parametrize("layer, rule, width, space", [
    (kit.METAL5, "M5.f", 10010, 600),
    (kit.TOPMETAL2, "TM2.bR", 5010, 5000)])
def test_rules_beside_lines_of_many_um(tmp_path, layer, rule, width, space):
    for gap, fails in ((space - 10, True), (space, False)):
        boxes = [(0, 0, width, 60000),
                 (width + gap, 0, 2 * width + gap, 60000)]
        problems = space_problems(tmp_path, boxes, layer)
        assert bool(problems) == fails
        if fails:
            assert len(problems) == 1 and problems[0].startswith(rule)


def test_one_space_for_each_rule(tmp_path):
    import make_wide_space
    gds = make_wide_space.write(tmp_path / "pairs.gds")
    problems = checks.wide_space_problems(*checks.read_cell(gds, "pairs"))
    names = [problem.split(":")[0] for problem in problems]
    assert names == [rule[0] for rule in kit.WIDE_SPACE_RULES]
    assert all(" 1 space under " in problem for problem in problems)


def own_space_check(gds_dir):
    return subprocess.run([sys.executable, "scripts/own_checks.py",
                           "--only", "space", "--gds-dir", str(gds_dir),
                           "--no-sweep"],
                          cwd=ROOT, capture_output=True, text=True)


def test_space_check_fails_on_missing_gds(tmp_path):
    run = own_space_check(tmp_path)
    assert run.returncode == 1
    assert "FAIL hrm8_sw: " in run.stdout and "no such GDS" in run.stdout


def test_space_check_fails_on_garbled_gds(tmp_path):
    (tmp_path / "hrm8_sw.gds").write_bytes(b"not a GDS file")
    run = own_space_check(tmp_path)
    assert run.returncode == 1
    assert "FAIL hrm8_sw: " in run.stdout and "cannot be read" in run.stdout


# ---------------------------------------------------------------------------
# The drawn cells
# ---------------------------------------------------------------------------

def test_every_drawn_cell_passes(tmp_path):
    from test_layout import klayout
    result = klayout("scripts/draw.py", "-rd", f"out={tmp_path}")
    assert result.returncode == 0, result.stderr
    run = subprocess.run([sys.executable, "scripts/own_checks.py",
                          "--gds-dir", str(tmp_path), "--no-sweep"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "PASS hrm8_sw sine" in run.stdout


def test_own_checks_fail_on_missing_gds(tmp_path):
    run = subprocess.run([sys.executable, "scripts/own_checks.py",
                          "--gds-dir", str(tmp_path), "--no-sweep"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert "FAIL hrm8_sw: " in run.stdout and "no such GDS" in run.stdout


def test_sine_weights_read_from_layout():
    p = design.load()["switch_array"]
    from llaweave.netlist import buffer_net, path_net
    groups = {("P0", ("BUF1", "PATH1")): checks.Group(
                  "P0", ("BUF1", "PATH1"), 5, 1, (0, 0), frozenset()),
              ("P1", ("BUF3", "PATH2")): checks.Group(
                  "P1", ("BUF3", "PATH2"), 7, 1, (0, 0), frozenset())}
    weights = checks.path_weights(groups, p.phases, 1, path_net, buffer_net)
    assert weights == [0, 5, 7, 0, 0, 0, 0, 0]
    groups[("P2", ("BUF4", "PATH2"))] = checks.Group(
        "P2", ("BUF4", "PATH2"), 5, 1, (0, 0), frozenset())
    with pytest.raises(CheckError, match="PATH2"):
        checks.path_weights(groups, p.phases, 1, path_net, buffer_net)
