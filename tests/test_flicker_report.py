# ---------------------------------------------------------------------------
# test_flicker_report.py  the committed flicker datasheet is current
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location(
    "flicker_report", ROOT / "scripts" / "flicker_report.py")
report = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(report)


def test_datasheet_is_the_generated_one():
    committed = (ROOT / "doc" / "flicker_study.rst").read_text()
    assert committed == report.document()


def test_every_table_has_rows_and_a_sentence():
    text = report.document()
    assert text.count(".. list-table::") >= 11
    assert "about 70 dB" in text and "about 4 dB" in text
    assert "about 1 dB" in text
