# ---------------------------------------------------------------------------
# test_cb_scan.py  sink-unit and buffer scans, reading and picking
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cb_scan"
sys.path.insert(0, str(ROOT / "scripts"))

import cb_scan as bench  # noqa: E402
from llaweave import cb_scan  # noqa: E402
from llaweave.gm_block import Device  # noqa: E402


def read(name):
    return cb_scan.parse((CASES / name).read_text())


def sink(label="tt_27", size=Device(5000, 800, 1), vdss=0.14, gds=7e-6,
         ids=10e-6, vds=0.30, z=None):
    return cb_scan.SinkFigure(label, size, ids, 0.33, vds, vdss, gds,
                              complex(1 / gds if z is None else z, 0))


def buffer(label="tt_27", size=Device(125000, 500, 25), gm=4.36e-3,
           gmb=4.67e-4, gds=2.08e-4, ids=250e-6, source=0.33, z=None):
    figure = cb_scan.BufferFigure(label, size, ids, 0.36, 0.47, 0.13, gm,
                                  gmb, gds, source, 0j)
    z = figure.input_ohm() if z is None else z
    return cb_scan.BufferFigure(label, size, ids, 0.36, 0.47, 0.13, gm,
                                gmb, gds, source, complex(z, 0))


# ---------------------------------------------------------------------------
# Reading a run
# ---------------------------------------------------------------------------

def test_sink_run_reads_every_unit():
    figures = cb_scan.sink_figures(read("sink_tt_27.txt"), "tt_27")
    assert [f.name for f in figures] == ["2/0.5", "3/0.5", "3/1", "5/0.8",
                                         "6/1", "6/2"]
    assert cb_scan.bias_failures(figures) == []
    assert cb_scan.agreement_failures(figures) == []


def test_sink_output_resistance_against_hand_figure():
    unit = cb_scan.by_size(
        cb_scan.sink_figures(read("sink_tt_27.txt"), "tt_27"),
        Device(5000, 800, 1))

    # 1 / 6.912395e-06 S from the printed gds
    assert unit.rds_ohm == pytest.approx(144667.66, rel=1e-6)
    assert unit.rout_ac_ohm == pytest.approx(144667.7, rel=1e-6)
    assert unit.vdss == pytest.approx(0.1416029)


def test_buffer_figures_against_hand_calculation():
    figures = cb_scan.buffer_figures(read("buffer_tt_27.txt"), "tt_27")
    chosen = cb_scan.by_size(figures, Device(125000, 500, 25))

    # 4.359701e-03 S / 250 uA, and (1 + g_ds R_L)/(g_m + g_mb + g_ds)
    assert chosen.gm_per_id == pytest.approx(17.438804, rel=1e-6)
    assert chosen.input_ohm() == pytest.approx(264.7723, rel=1e-6)
    assert chosen.input_ac_ohm == pytest.approx(264.7723, rel=1e-5)
    assert chosen.rds_ohm == pytest.approx(4805.36, rel=1e-5)
    assert chosen.area_um2 == pytest.approx(62.5)
    assert cb_scan.bias_failures(figures) == []
    assert cb_scan.agreement_failures(figures) == []


def test_garbled_value_fails():
    text = (CASES / "sink_tt_27.txt").read_text().replace(
        "= 6.912395e-06", "= 6.91x395e-06")
    with pytest.raises(cb_scan.ScanError, match="garbled"):
        cb_scan.parse(text)


def test_missing_value_fails():
    text = "\n".join(line for line in
                     (CASES / "buffer_tt_27.txt").read_text().splitlines()
                     if not line.startswith("@n.xb2.nsg13_lv_nmos[gmb]"))
    with pytest.raises(cb_scan.ScanError, match=r"xb2.*gmb.*missing"):
        cb_scan.buffer_figures(cb_scan.parse(text), "tt_27")


def test_missing_probe_fails():
    text = "\n".join(line for line in
                     (CASES / "sink_tt_27.txt").read_text().splitlines()
                     if not line.startswith("zi_d5"))
    with pytest.raises(cb_scan.ScanError, match="zi_d5_1000hz"):
        cb_scan.sink_figures(cb_scan.parse(text), "tt_27")


def test_empty_output_fails():
    with pytest.raises(cb_scan.ScanError, match="missing"):
        cb_scan.sink_figures(cb_scan.parse(""), "tt_27")


# ---------------------------------------------------------------------------
# Least and greatest
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0.12, 0.15), (0.15, 0.12)])
def test_least_and_greatest_in_both_orders(order):
    figures = [sink(label=f"run{k}", vdss=v) for k, v in enumerate(order)]
    low, low_v = cb_scan.least(figures, lambda f: f.vdss)
    high, high_v = cb_scan.greatest(figures, lambda f: f.vdss)
    assert (low_v, high_v) == (0.12, 0.15)
    assert low.label == f"run{order.index(0.12)}"
    assert high.label == f"run{order.index(0.15)}"


def test_tie_gives_first_met():
    figures = [sink(label="a"), sink(label="b")]
    assert cb_scan.least(figures, lambda f: f.vdss)[0].label == "a"
    assert cb_scan.greatest(figures, lambda f: f.vdss)[0].label == "a"


def test_pick_from_nothing_fails():
    with pytest.raises(cb_scan.ScanError, match="no figure"):
        cb_scan.least([], lambda f: f.vdss)


def test_pick_of_non_finite_value_fails():
    with pytest.raises(cb_scan.ScanError, match="not finite"):
        cb_scan.greatest([sink(), sink(vdss=math.nan)], lambda f: f.vdss)


def test_size_missing_or_repeated_fails():
    with pytest.raises(cb_scan.ScanError, match="0 figures of 6/2"):
        cb_scan.by_size([sink()], Device(6000, 2000, 1))
    with pytest.raises(cb_scan.ScanError, match="2 figures of 5/0.8"):
        cb_scan.by_size([sink(), sink()], Device(5000, 800, 1))


# ---------------------------------------------------------------------------
# Bias and agreement checks
# ---------------------------------------------------------------------------

def test_sink_current_just_past_limit_fails():
    assert cb_scan.bias_failures([sink(ids=10.009e-6)]) == []
    found = cb_scan.bias_failures([sink(ids=10.011e-6)])
    assert len(found) == 1 and "10.0110 uA" in found[0]


def test_sink_drain_voltage_just_past_limit_fails():
    assert cb_scan.bias_failures([sink(vds=0.3009)]) == []
    found = cb_scan.bias_failures([sink(vds=0.2989)])
    assert len(found) == 1 and "V_DS is 0.2989 V" in found[0]


def test_buffer_source_just_past_limit_fails():
    assert cb_scan.bias_failures([buffer(source=0.3309)]) == []
    found = cb_scan.bias_failures([buffer(source=0.3311)])
    assert len(found) == 1 and "source is 0.3311 V" in found[0]


def test_probe_just_past_agreement_fails():
    assert cb_scan.agreement_failures([sink(z=1 / 7e-6 / 1.049)]) == []
    assert len(cb_scan.agreement_failures([sink(z=1 / 7e-6 / 1.051)])) == 1
    base = buffer().input_ohm()
    assert cb_scan.agreement_failures([buffer(z=base / 1.049)]) == []
    assert len(cb_scan.agreement_failures([buffer(z=base / 1.051)])) == 1


def test_probe_at_twice_fails():
    assert cb_scan.agreement_failures([sink(z=2 / 7e-6)])
    assert cb_scan.agreement_failures([buffer(z=2 * buffer().input_ohm())])


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def test_gate_loops_have_negative_feedback():
    # a high drain must raise a sink's gate, a low source a buffer's gate
    assert "(v(d0) - v(target))" in cb_scan.sink_lines()
    assert "(v(target) - v(s0))" in cb_scan.buffer_lines()


def test_decks_fill_every_field(tmp_path):
    for run in bench.runs()[:1] + bench.runs()[-1:]:
        deck = bench.write_deck(run, tmp_path / run.kind)
        text = (tmp_path / run.kind / deck).read_text()
        assert "@" not in text.replace("@n.", "")
        assert " m=" not in text


def test_run_labels_and_count():
    runs = bench.runs()
    assert len(runs) == 18
    assert {r.label for r in runs} >= {"tt_m40", "ss_27", "ff_85"}
