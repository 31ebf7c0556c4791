# ---------------------------------------------------------------------------
# test_rc_pieces.py  terminal capacitance pieces moved or spread
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from llaweave.rc_pieces import (PiecesError, net_capacitance, placed,
                                write_placed)

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "rc" / "pieces.spice"
SPEC = importlib.util.spec_from_file_location(
    "rc_study", ROOT / "scripts" / "rc_study.py")
rc_study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rc_study)


def _capacitors(lines):
    return [line for line in lines if line.startswith("C")]


def test_moved_by_hand():
    lines, count = placed(CASE, "moved")
    assert count == 2
    assert _capacitors(lines) == ["Cw0 A__n1 VSS 3f", "Cw1 A VSS 6f",
                                  "Cw2 A B 2f", "Cw3 A B 1f"]


def test_spread_by_hand():
    # A has wire nodes A and A__n1 (A__t2 is a gate) and B has B alone
    # (B__t4 is a drain): Cw1 goes as two 3 fF pieces, Cw2 as two pieces
    # of 1 fF with B's one node in turn
    lines, count = placed(CASE, "spread")
    assert count == 2
    capacitors = _capacitors(lines)
    assert capacitors[:3] == ["Cw0 A__n1 VSS 3f", "Cw1s0 A VSS 3e-15",
                              "Cw1s1 A__n1 VSS 3e-15"]
    two = [line.split()[1:] for line in capacitors
           if line.startswith("Cw2s")]
    assert two == [["A", "B", "1e-15"], ["A__n1", "B", "1e-15"]]
    assert capacitors[-1] == "Cw3 A B 1f"


@pytest.mark.parametrize("how", ["moved", "spread"])
def test_net_capacitance_kept(how, tmp_path):
    target = tmp_path / "out.spice"
    assert write_placed(CASE, target, how) == 2
    before = net_capacitance(CASE.read_text().splitlines())
    after = net_capacitance(target.read_text().splitlines())
    assert before == pytest.approx(after)
    assert float(after["A"]) == pytest.approx(12e-15)
    assert target.read_text().startswith("* out.spice  written by")


def test_devices_and_resistors_untouched():
    lines, _ = placed(CASE, "spread")
    assert [line for line in lines if line[0] in "XR"] == \
        [line for line in CASE.read_text().splitlines() if line[:1] in "XR"]


@pytest.mark.parametrize("text, message", [
    ("Cw1 A__t2 VSS 6x\n", "is not a SPICE number"),
    ("L1 A B 1n\n", "unknown element kind L"),
    ("Cw1 A__t2 VSS\n", "cannot be parsed"),
])
def test_garbled_refused(tmp_path, text, message):
    source = tmp_path / "in.spice"
    source.write_text(CASE.read_text().replace(".ends cell",
                                               text + ".ends cell"))
    with pytest.raises(PiecesError, match=message):
        placed(source, "moved")


def test_missing_file_refused(tmp_path):
    with pytest.raises(PiecesError, match="cannot be read"):
        placed(tmp_path / "none.spice", "moved")


def test_no_own_node_refused(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(CASE.read_text().replace("Rw0 A A__n1 10",
                                               "Rw0 VSS A__n1 10")
                      .replace("Cw3 A B 1f", "Cw3 A__n1 B 1f"))
    with pytest.raises(PiecesError, match="no node of its own name"):
        placed(source, "moved")


def test_unknown_placement_refused():
    with pytest.raises(PiecesError):
        placed(CASE, "lumped")


# ---------------------------------------------------------------------------
# Study rows
# ---------------------------------------------------------------------------

def _figures(h1, h3, h5, cpu=1.0):
    runs = {}
    for harmonic, ua in ((1, h1), (3, h3), (5, h5)):
        runs[harmonic] = {f"bb{k}_ua": ua[k] for k in range(4)}
        runs[harmonic].update(cpu_s=cpu, image_db=60.0)
    return runs


def _runs(**netlists):
    runs = {}
    for name, (h3, h5) in netlists.items():
        for harmonic, figures in _figures([64.0] * 4, [h3, 0.4, h3, 0.4],
                                          [h5, 0.2, h5, 0.2]).items():
            runs[(name, 10, harmonic)] = figures
    return runs


def db(x):
    return 10 ** (x / 20)


@pytest.mark.parametrize("change_db, within", [(0.29, True), (0.31, False),
                                               (-0.31, False)])
def test_agreement_limit_hrr3(change_db, within):
    runs = _runs(c=(0.45, 0.23), rc=(0.45 * db(change_db), 0.23))
    _, verdicts = rc_study.rows(runs, ("c", "rc"), 10)
    assert verdicts["rc"] == within


@pytest.mark.parametrize("change_db, within", [(0.29, True), (-0.31, False)])
def test_agreement_limit_hrr5(change_db, within):
    runs = _runs(c=(0.45, 0.23), rc=(0.45, 0.23 * db(change_db)))
    assert rc_study.rows(runs, ("c", "rc"), 10)[1]["rc"] == within


def test_rows_take_the_worse_output_in_both_orders():
    # 64 / 0.64 = 40 dB against 64 / 0.32 = 46 dB
    for pair in ((0.64, 0.32), (0.32, 0.64)):
        runs = _runs(c=(0.64, 0.23))
        for harmonic, figures in _figures([64.0] * 4,
                                          [pair[0], 0.4, pair[1], 0.4],
                                          [0.23, 0.2, 0.23, 0.2]).items():
            runs[("rc", 10, harmonic)] = figures
        lines, verdicts = rc_study.rows(runs, ("c", "rc"), 10)
        assert "hrr3 40.00 dB (+0.00)" in lines[1]
        assert verdicts["rc"]


def test_missing_run_refused():
    runs = _runs(c=(0.45, 0.23))
    with pytest.raises(KeyError):
        rc_study.rows(runs, ("c", "rc"), 10)
