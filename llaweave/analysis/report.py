# ---------------------------------------------------------------------------
# report.py  comparison tables of the flicker study
# ---------------------------------------------------------------------------
from dataclasses import dataclass


@dataclass(frozen=True)
class Comparison:
    """One figure of the paper set beside ours; never a pass mark."""
    quantity: str
    paper: str
    ours: str
    difference: str


@dataclass(frozen=True)
class Table:
    """A titled table with the sentence that introduces it."""
    title: str
    sentence: str
    rows: tuple
    notes: tuple = ()
