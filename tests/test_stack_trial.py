# ---------------------------------------------------------------------------
# test_stack_trial.py  floorplan trial of one cell over another
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import stack_trial  # noqa: E402


def test_schematic_keeps_the_upper_cells_nets_apart():
    text = stack_trial.schematic("hrm8_cb", "hrm8_cbb", "stack",
                                 ROOT / "spice")
    header = [line for line in text.splitlines()
              if line.startswith(".subckt stack")][0].split()
    assert "OUT0" in header and "O_OUT0" in header
    assert len(header) == len(set(header))
    assert "xover O_OUT0" in text


def test_labels_of_the_upper_cell_get_the_prefix():
    layout = db.Layout()
    cell = layout.create_cell("upper")
    layer = layout.layer(67, 25)
    cell.shapes(layer).insert(db.Text("IN0", db.Trans()))
    stack_trial.prefix_labels(layout, cell)
    texts = [s.text.string for s in cell.shapes(layer).each()]
    assert texts == ["O_IN0"]


def test_missing_gds_fails(tmp_path):
    with pytest.raises(stack_trial.StackError, match="no GDS"):
        stack_trial.stack(tmp_path / "a.gds", tmp_path / "b.gds", "a", "b",
                          "stack")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(stack_trial.StackError):
        stack_trial.schematic("hrm8_cb", "nokit", "stack", ROOT / "spice")
