# ---------------------------------------------------------------------------
# test_gm_sizing.py  transconductor block netlist and unit figures
# ---------------------------------------------------------------------------
import copy
import sys
from pathlib import Path

import math

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import gm_op as op_bench  # noqa: E402
import gm_sizing as bench  # noqa: E402
from llaweave import corners, gm_block, gm_op, gm_sizing  # noqa: E402
from test_gm_op import PARAMS, TABLE, _text, _values  # noqa: E402


# ---------------------------------------------------------------------------
# Block parameters and netlist
# ---------------------------------------------------------------------------

def _table(**changes):
    table = copy.deepcopy(TABLE)
    for key, value in changes.items():
        if "." in key:
            outer, inner = key.split(".")
            table[outer][inner] = value
        else:
            table[key] = value
    return table


@pytest.mark.parametrize("changes, field", [
    ({"nmos.w_nm": 3000, "nmos.l_nm": 600}, "nmos: gate area 1.8"),
    ({"pmos.w_nm": 3900, "pmos.l_nm": 500}, "pmos: gate area 1.95"),
    ({"nmos.fingers": 3}, "nmos.fingers"),
    ({"units": [5, 7]}, "units"),
    ({"units": [5, 0, 5]}, "units"),
    ({"replica_units": 1.5}, "replica_units"),
    ({"ibias_ua": "20"}, "ibias_ua"),
    ({"well": "nokit"}, "well"),
])
def test_refused_sets_name_the_field(changes, field):
    with pytest.raises(gm_block.BlockError, match=field):
        gm_block.from_table(_table(**changes))


def test_missing_device_table_refused():
    table = _table()
    del table["source"]
    with pytest.raises(gm_block.BlockError, match="source: missing"):
        gm_block.from_table(table)


def test_design_file_has_whole_gate_areas_and_counts():
    params = gm_block.load()
    assert params.units == (5, 7, 5)
    assert params.replica_units == 7
    assert params.nmos.area_um2 >= 2 and params.pmos.area_um2 >= 2


def test_netlist_repeats_units_without_m():
    params = gm_block.load()
    text = gm_block.netlist(params)
    assert " m=" not in text
    units = [i for i in gm_block.instances(params) if i.role == "unit_n"]
    assert len(units) == 2 * (5 + 7 + 5) + 7
    sources = [i for i in gm_block.instances(params) if i.role == "source"]
    assert len(sources) == len(units)

    # the two sides of one transconductor share one source node
    nodes = {i.side: i.source for i in gm_block.instances(params)
             if i.role == "unit_p"}
    assert nodes["T2P"] == nodes["T2N"] == "SP2"
    assert len({nodes["T1P"], nodes["T2P"], nodes["T3P"], nodes["REP"]}) == 4
    assert text.count(" rppd ") == 2


# ---------------------------------------------------------------------------
# Reading the unit bench
# ---------------------------------------------------------------------------

def _ac_text(gm_s=0.6e-3, gout_s=1 / 56e3, units=2, c_unit_f=17e-15):
    lines = []
    for frequency in (gm_sizing.F_LOW_HZ,) + gm_sizing.F_RF_HZ:
        for pair in gm_sizing.PAIRS:
            count = PARAMS.units[pair - 1]
            lines.append(f"gm_pair{pair}_{frequency:g} = "
                         f"{gm_s * count:.6e} 1e-6")
        lines.append(f"yin_{frequency:g} = 1e-6 2e-3")
    for pair in gm_sizing.PAIRS:
        count = PARAMS.units[pair - 1]
        lines.append(f"gout_pair{pair} = {gout_s * count:.6e}")
        susceptance = 2 * math.pi * gm_sizing.F_LOW_HZ * c_unit_f * count
        lines.append(f"bout_pair{pair} = {susceptance:.6e}")
    return "\n".join(lines)


def test_unit_figures_hand_values():
    text = _text(_values()) + "\nfeed_ohm = 1.2e4\n" + _ac_text()
    figure = gm_sizing.unit_figures(text, PARAMS, "tt", pair=2)
    assert figure.units == 2
    assert figure.gm_low_s == pytest.approx(0.6e-3, rel=1e-4)
    assert figure.r_unit_ohm == pytest.approx(56e3, rel=1e-4)
    assert figure.c_unit_f == pytest.approx(17e-15, rel=1e-4)
    assert figure.gm_per_id == pytest.approx(30, rel=1e-3)
    assert figure.op_gm_s == pytest.approx(6e-4)
    assert figure.op_r_unit_ohm == pytest.approx(5e4)


@pytest.mark.parametrize("drop", ["gm_pair2_2.2e+08", "gout_pair2",
                                  "bout_pair2", "yin_2.2e+08"])
def test_missing_ac_value_fails(drop):
    text = "\n".join(line for line in _ac_text().splitlines()
                     if not line.startswith(drop + " "))
    with pytest.raises(gm_sizing.SizingError, match="missing"):
        gm_sizing.unit_figures(_text(_values()) + "\nfeed_ohm = 1.2e4\n"
                               + text, PARAMS, "tt")


def test_garbled_ac_value_fails():
    text = _ac_text().replace("gout_pair2 = ", "gout_pair2 = x")
    with pytest.raises(gm_sizing.SizingError, match="garbled"):
        gm_sizing.parse_ac(text)


def test_missing_feed_fails():
    with pytest.raises(gm_sizing.SizingError, match="feed_ohm"):
        gm_sizing.unit_figures(_text(_values()) + "\n" + _ac_text(),
                               PARAMS, "tt")


def test_missing_operating_point_fails():
    with pytest.raises(gm_sizing.SizingError, match="missing"):
        gm_sizing.unit_figures(_ac_text(), PARAMS, "tt")


# ---------------------------------------------------------------------------
# Budgets
# ---------------------------------------------------------------------------

def _figure(label="tt", gm_rf=0.6e-3, gm_per_id=30.0, r_unit=56e3,
            feed=12e3):
    return gm_sizing.UnitFigures(
        label=label, pair=2, units=7, unit_current_a=20e-6,
        gm_low_s=gm_per_id * 20e-6, gm_rf_s=(gm_rf, gm_rf, gm_rf),
        r_unit_ohm=r_unit, c_unit_f=17e-15, op_gm_s=0.6e-3,
        op_r_unit_ohm=r_unit,
        cin_f=1.8e-12, bias_a=20e-6, feed_ohm=feed)


@pytest.mark.parametrize("changes, fails", [
    ({"r_unit": 39.9e3}, True), ({"r_unit": 40.1e3}, False),
    ({"gm_rf": 0.499e-3}, True), ({"gm_rf": 0.501e-3}, False),
    ({"gm_per_id": 24.9}, True), ({"gm_per_id": 25.1}, False),
    ({"feed": 9.9e3}, True), ({"feed": 10.1e3}, False),
])
def test_budget_bounds(changes, fails):
    assert bool(gm_sizing.budget_failures([_figure(**changes)])) == fails


def test_resistance_binds_at_every_corner_gm_at_tt():
    figures = [_figure("ss_hot", gm_rf=0.4e-3, gm_per_id=22),
               _figure("ff_cold", r_unit=39e3)]
    found = gm_sizing.budget_failures(figures)
    assert len(found) == 1 and "ff_cold" in found[0]


@pytest.mark.parametrize("order", [1, -1])
def test_least_both_orders(order):
    figures = [_figure("a", r_unit=50e3), _figure("b", r_unit=45e3)]
    label, value = gm_sizing.least(figures[::order], lambda f: f.r_unit_ohm)
    assert (label, value) == ("b", 45e3)


def test_unknown_candidate_refused():
    with pytest.raises(bench.BenchError, match="nokit"):
        bench.candidate("nokit")


# ---------------------------------------------------------------------------
# One run of the kit against a hand calculation
# ---------------------------------------------------------------------------

def test_tt_run_against_hand_values(tmp_path):
    params = gm_block.load()
    corner = corners.load()["tt"]
    figures = bench.run_corner(corner, params, tmp_path / "unit")
    figure = next(f for f in figures if f.pair == 2)

    # bias: one source per unit mirrors IBIAS 1:1
    assert figure.unit_current_a == pytest.approx(20e-6, rel=0.03)

    # gm at 1 MHz and 220 MHz against IBIAS times the devices' gm/Id
    assert figure.gm_low_s == pytest.approx(figure.hand_gm_s, rel=0.02)
    assert figure.gm_rf_s[0] == pytest.approx(figure.hand_gm_s, rel=0.03)

    # output resistance against the devices' own gds
    assert figure.r_unit_ohm == pytest.approx(figure.op_r_unit_ohm, rel=0.02)
    assert gm_sizing.budget_failures([figure]) == []

    # side outputs sit at the replica's voltage
    point = op_bench.run_case(op_bench.Case("tt", "corner", "mos_tt",
                                            "res_typ", 27, 1.2),
                              params, tmp_path / "op")
    replica = point.nodes["REP"]
    for side in point.sides:
        assert side.output_v == pytest.approx(replica, abs=0.005)
    assert gm_op.failures(point, point) == []
