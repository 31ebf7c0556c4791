#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flicker_report.py  writes the flicker-study datasheet
# ---------------------------------------------------------------------------
# Run as: python3 scripts/flicker_report.py > doc/flicker_study.rst
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from llaweave.analysis import buffer_noise, switch_noise  # noqa: E402

COMMAND = "python3 scripts/flicker_report.py > doc/flicker_study.rst"
HEADINGS = ("Quantity", "Paper", "Ours", "Difference")

INTRODUCTION = """\
The flicker-noise study (Flicker Noise in Harmonic Rejecting Current
Commutating Passive FET Mixers) gives closed forms for the flicker noise that
the switches and the common-gate buffers of a current-commutating passive
harmonic-rejection mixer bring to its output. llaweave writes them in sympy
(``llaweave/analysis``) and rebuilds each expectation as a sum over single
devices, so that one device's offset has a closed form of its own. This
datasheet sets the paper's figures beside the recomputed ones. The tables are
comparisons, never pass marks.

Every table below was written by the following command, which generates
this whole file, so a change goes into the command and its modules, not into
this file.

.. code-block:: sh

   {command}
"""


def _plain(text):
    """Text of the modules with reStructuredText's markup characters escaped."""
    text = str(text).replace("\\", "\\\\")
    text = re.sub(r"([|*`])", r"\\\1", text)
    return re.sub(r"_(?![A-Za-z0-9])", r"\\_", text)


def _rule(text, mark):
    return [text, mark * len(text), ""]


def _table(table):
    lines = [_plain(table.sentence), "", ".. list-table::",
             "   :header-rows: 1",
             "   :widths: 34 22 22 22", ""]
    for cells in (HEADINGS,) + tuple(
            (row.quantity, row.paper, row.ours, row.difference)
            for row in table.rows):
        lines.append(f"   * - {_plain(cells[0])}")
        lines += [f"     - {_plain(cell)}" for cell in cells[1:]]
    lines.append("")
    for note in table.notes:
        lines += [_plain(note), ""]
    return lines


def document():
    rule = ".. " + "-" * 75
    lines = [rule, ".. flicker_study.rst  flicker-noise closed forms against "
             "the paper", rule, ""]
    lines += ["=" * 30, "hrm8 flicker-noise study", "=" * 30, ""]
    lines += _rule("1 Method", "=")
    lines += INTRODUCTION.format(command=COMMAND).splitlines() + [""]
    sections = (("2 Switch noise", switch_noise.tables()),
                ("3 Buffer noise", buffer_noise.tables()))
    for heading, tables in sections:
        lines += _rule(heading, "=")
        number = heading.split()[0]
        for index, table in enumerate(tables, 1):
            lines += _rule(f"{number}.{index} {_plain(table.title)}", "-")
            lines += _table(table)
    return "\n".join(lines).rstrip() + "\n"


if __name__ == "__main__":
    sys.stdout.write(document())
