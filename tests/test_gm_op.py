# ---------------------------------------------------------------------------
# test_gm_op.py  transconductor operating-point checks and their reading
# ---------------------------------------------------------------------------
import dataclasses
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import gm_op as bench  # noqa: E402
from llaweave import gm_block, gm_op  # noqa: E402

TABLE = {
    "units": [1, 2, 1], "replica_units": 2, "ibias_ua": 20,
    "mirror_units": 1,
    "nmos":   {"w_nm": 8000, "l_nm": 600, "fingers": 2},
    "pmos":   {"w_nm": 20000, "l_nm": 500, "fingers": 4},
    "source": {"w_nm": 28000, "l_nm": 1400, "fingers": 4},
    "mirror": {"w_nm": 4000, "l_nm": 8000, "fingers": 1},
    "feed":   {"w_nm": 500, "l_nm": 24000},
}
PARAMS = gm_block.from_table(TABLE)

NODES = {"RFP": 0.34, "RFN": 0.34, "IBIAS": 0.5, "PB": 0.75,
         "SP1": 0.84, "SP2": 0.84, "SP3": 0.84, "SPR": 0.84}
DEVICE = {
    "unit_n":   {"ids": 20e-6, "vds": 0.34, "vdss": 0.14},
    "unit_p":   {"ids": 20e-6, "vds": 0.50, "vdss": 0.15},
    "source":   {"ids": 20e-6, "vds": 0.36, "vdss": 0.15},
    "diode_p":  {"ids": 20e-6, "vds": 0.45, "vdss": 0.15},
    "mirror_n": {"ids": 20e-6, "vds": 0.50, "vdss": 0.10},
}


# ---------------------------------------------------------------------------
# Synthetic ngspice output
# ---------------------------------------------------------------------------

def _values(changes=None):
    """Every printed value of a passing block, then the given changes."""
    values = {}
    for name, _, _, _ in gm_block.sides(PARAMS):
        values[gm_op.node(name)] = 0.34
    for name, voltage in NODES.items():
        values[gm_op.node(name)] = voltage
    for instance in gm_block.instances(PARAMS):
        fields = dict(DEVICE[instance.role], gm=3e-4, gds=1e-5)
        for field, value in fields.items():
            values[gm_op.vector(instance, field)] = value
    values.update(changes or {})
    return values


def _text(values):
    return "\n".join(f"{name} = {value:.6e}" for name, value in
                     values.items())


def _point(label="tt", changes=None):
    values = gm_op.parse_values(_text(_values(changes)))
    return gm_op.operating_point(values, PARAMS, label)


def _instance(name):
    return next(i for i in gm_block.instances(PARAMS) if i.name == name)


def _side_current(side, ua):
    """Changes that give every nMOS unit of a side the current ua."""
    return {gm_op.vector(i, "ids"): ua * 1e-6
            for i in gm_block.instances(PARAMS)
            if i.side == side and i.role == "unit_n"}


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def test_passing_block_has_no_failures():
    point = _point()
    assert gm_op.failures(point, point) == []
    assert point.side("T2P").unit_current_a == pytest.approx(20e-6)
    assert point.side("T2P").low_v == pytest.approx(0.19)
    assert point.side("T2P").high_v == pytest.approx(0.84 - 0.15 - 0.05)


def test_missing_value_fails():
    values = _values()
    del values[gm_op.vector(_instance("t2nu2p"), "vdss")]
    with pytest.raises(gm_op.OperatingPointError, match="t2nu2p"):
        gm_op.operating_point(gm_op.parse_values(_text(values)), PARAMS, "tt")


def test_missing_node_fails():
    values = _values()
    del values[gm_op.node("SP2")]
    with pytest.raises(gm_op.OperatingPointError, match="sp2"):
        gm_op.operating_point(gm_op.parse_values(_text(values)), PARAMS, "tt")


def test_garbled_value_fails():
    text = _text(_values()) + "\nv(t1p) = 3.4e-0x1\n"
    with pytest.raises(gm_op.OperatingPointError, match="garbled"):
        gm_op.parse_values(text)


def test_non_finite_value_fails():
    with pytest.raises(gm_op.OperatingPointError, match="finite"):
        gm_op.parse_values("v(t1p) = nan\n")


def test_empty_output_fails():
    with pytest.raises(gm_op.OperatingPointError, match="missing"):
        gm_op.operating_point(gm_op.parse_values(""), PARAMS, "tt")


def test_print_lines_name_every_value():
    text = gm_op.print_lines(PARAMS)
    for instance in gm_block.instances(PARAMS):
        for field in gm_op.DEVICE_FIELDS:
            assert gm_op.vector(instance, field) in text
    assert "v(xblk.sp2)" in text and "v(t3n)" in text


# ---------------------------------------------------------------------------
# Bounds
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("margin_mv, fails", [(49, True), (51, False)])
@pytest.mark.parametrize("name", ["t2pu1n", "t2pu1p", "mst2p1", "mpd",
                                  "mno1"])
def test_device_margin_bound(name, margin_mv, fails):
    instance = _instance(name)
    vdss = DEVICE[instance.role]["vdss"]
    changes = {gm_op.vector(instance, "vds"): vdss + margin_mv * 1e-3}
    point = _point(changes=changes)
    found = gm_op.device_failures(point)
    assert bool(found) == fails
    if fails:
        assert name in found[0]


@pytest.mark.parametrize("move, fails", [(0.051, True), (0.049, False),
                                         (-0.051, True), (-0.049, False)])
def test_current_bound(move, fails):
    typical = _point()
    point = _point("ss_cold", _side_current("T3N", 20 * (1 + move)))
    found = gm_op.current_failures(point, typical)
    assert bool(found) == fails
    if fails:
        assert "T3N" in found[0]


@pytest.mark.parametrize("name", ["t2pu2n", "t2pu2p"])
@pytest.mark.parametrize("move, fails", [(0.051, True), (0.049, False),
                                         (-0.051, True), (-0.049, False)])
def test_single_unit_bound(name, move, fails):
    # one unit moves while its side's sum stays within the bound
    typical = _point()
    reference = next(d.ids for d in typical.devices if d.name == name)
    point = _point("mc12", {gm_op.vector(_instance(name), "ids"):
                            reference * (1 + move)})
    assert gm_op.current_failures(point, typical) == []
    found = gm_op.unit_failures(point, typical)
    assert bool(found) == fails
    if fails:
        assert f"unit {name} current" in found[0]
        assert found[0] in gm_op.failures(point, typical)


def test_unit_without_typical_current_fails():
    typical = _point(changes={gm_op.vector(_instance("t1nu1n"), "ids"): 0.0})
    with pytest.raises(gm_op.OperatingPointError):
        gm_op.unit_failures(_point(), typical)


@pytest.mark.parametrize("output_v, fails", [
    (0.19 - 1e-4, True), (0.19 + 1e-4, False),
    (0.64 + 1e-4, True), (0.64 - 1e-4, False)])
def test_window_edges(output_v, fails):
    point = _point(changes={gm_op.node("T1N"): output_v})
    found = gm_op.window_failures(point)
    assert bool(found) == fails
    if fails:
        assert "T1N" in found[0]


def test_typical_without_current_fails():
    typical = _point(changes=_side_current("T1P", 0))
    with pytest.raises(gm_op.OperatingPointError, match="no current"):
        gm_op.current_failures(_point(), typical)


# ---------------------------------------------------------------------------
# Worst picks, unequal values in both orders
# ---------------------------------------------------------------------------

def _low_margin(label, name, margin_mv):
    instance = _instance(name)
    vdss = DEVICE[instance.role]["vdss"]
    return _point(label, {gm_op.vector(instance, "vds"):
                          vdss + margin_mv * 1e-3})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_margin_both_orders(order):
    points = [_low_margin("a", "t1pu1n", 80), _low_margin("b", "mst2n2", 60)]
    label, device = gm_op.worst_margin(points[::order])
    assert (label, device.name) == ("b", "mst2n2")
    assert device.margin == pytest.approx(0.060)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_window_both_orders(order):
    points = [_point("a", {gm_op.node("T2P"): 0.25}),
              _point("b", {gm_op.node("T3P"): 0.60})]
    label, side = gm_op.worst_window(points[::order])
    assert (label, side.side) == ("b", "T3P")
    assert side.window_margin_v == pytest.approx(0.04)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_current_both_orders(order):
    typical = _point()
    points = [_point("a", _side_current("T1P", 20.6)),
              _point("b", _side_current("REP", 19.2))]
    label, side, move = gm_op.worst_current(points[::order], typical)
    assert (label, side.side) == ("b", "REP")
    assert move == pytest.approx(-0.04)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_unit_spread_both_orders(order):
    typical = _point()
    points = [_point("a", {gm_op.vector(_instance("t2pu2n"), "ids"): 21e-6}),
              _point("b", {gm_op.vector(_instance("t1nu1n"), "ids"): 18e-6})]
    label, device, move = gm_op.worst_unit_spread(points[::order], typical)
    assert (label, device.name) == ("b", "t1nu1n")
    assert move == pytest.approx(-0.10)


def test_worst_pick_of_nothing_fails():
    with pytest.raises(gm_op.OperatingPointError):
        gm_op.worst_margin([])


# ---------------------------------------------------------------------------
# Bench runs that fail
# ---------------------------------------------------------------------------

CASE = bench.Case("tt", "corner", "mos_tt", "res_typ", 27, 1.2)


def _fake_run(log, status=0):
    def run(folder, deck, error):
        return log, status, 0.1, 0.1
    return run


@pytest.mark.parametrize("log, status, message", [
    ("", 0, "missing"),
    ("Error: unknown subckt: sg13_lv_nmos\n", 1, "ngspice reported"),
    ("v(t1p) = 3.4e-0x1\n", 0, "garbled"),
    ("all fine\n", 1, "ngspice failed"),
])
def test_failed_run_fails(tmp_path, monkeypatch, log, status, message):
    monkeypatch.setattr(bench, "run_batch", _fake_run(log, status))
    with pytest.raises(bench.BenchError, match=message):
        bench.run_case(CASE, PARAMS, tmp_path)


def test_complete_run_reads(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "run_batch", _fake_run(_text(_values())))
    point = bench.run_case(CASE, PARAMS, tmp_path)
    assert point.label == "tt"
    assert "@n.xblk.xt2pu1n.nsg13_lv_nmos[vdss]" in (
        tmp_path / "tt" / "gm_op.sp").read_text()


def test_cases_cover_corners_crossings_and_samples():
    found = bench.cases(samples=40)
    kinds = [case.kind for case in found]
    assert kinds.count("corner") == 5
    assert kinds.count("crossing") == 4
    assert kinds.count("sample") == 40
    assert found[0].label == "tt"
    seeds = [case.seed for case in found if case.kind == "sample"]
    assert seeds == list(range(1, 41))
    assert {c.mos for c in found if c.kind == "sample"} == {"mos_tt_mismatch"}


def test_more_than_three_jobs_refused(tmp_path):
    with pytest.raises(bench.BenchError, match="jobs"):
        bench.run_all([CASE], PARAMS, tmp_path, 4)


def test_pair_differences():
    point = _point("mc07", {gm_op.node("T2P"): 0.36,
                            gm_op.node("T2N"): 0.33})
    found = bench.pair_differences([point])
    assert ("mc07", 2, pytest.approx(0.03)) in found


def test_unit_moves_of_one_role():
    typical = _point()
    point = _point("mc02", {gm_op.vector(_instance("t2pu1p"), "ids"): 22e-6,
                            gm_op.vector(_instance("t2pu2n"), "ids"): 19e-6})
    moves = gm_op.unit_moves([point], typical, "unit_p")
    assert len(moves) == 10
    assert sorted(moves)[-1] == pytest.approx(0.10)
    assert sum(abs(move) for move in moves) == pytest.approx(0.10)
    with pytest.raises(gm_op.OperatingPointError, match="no nobody"):
        gm_op.unit_moves([point], typical, "nobody")


def test_summary_counts_units_over_the_bound():
    typical = _point()
    points = [_point("mc01", {gm_op.vector(_instance("t1pu1n"), "ids"):
                              21.2e-6}),
              _point("mc02", {gm_op.vector(_instance("t1nu1n"), "ids"):
                              20.8e-6})]
    lines = bench.summary_lines(points, typical, "sample")
    line = next(l for l in lines if l.startswith("sample.unit_n_move_rms"))
    # 10 nMOS units in each of 2 runs, moves of 6% and 4%
    assert line == "sample.unit_n_move_rms_pct = 1.61 (1 of 20 over 5%)"
