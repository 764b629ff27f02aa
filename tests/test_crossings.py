"""Tests of the crossings record."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import crossings  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def row(about, status):
    return f"| {about} | at least 4 | 1.1 | MOhm | fast | 1.1 | 3.3 | {status} |\n"


def test_misses_splits_locked_and_stretch_rows():
    table = HEADER + row("sink from 0.3 V", "missed on the schematic") + \
        row("sink from 0.2 V", "missed on the schematic (stretch)") + row("tau", "met on the schematic")
    assert crossings.misses(table) == (["sink from 0.3 V"], ["sink from 0.2 V"])


def test_misses_in_either_order():
    table = HEADER + row("sink from 0.2 V", "missed on the schematic (stretch)") + \
        row("sink from 0.3 V", "missed on the schematic")
    assert crossings.misses(table) == (["sink from 0.3 V"], ["sink from 0.2 V"])


def test_misses_none_when_all_met():
    table = HEADER + row("tau", "met on the schematic") + row("margin", "met on the schematic")
    assert crossings.misses(table) == ([], [])


def test_misses_ignores_a_garbled_line():
    table = HEADER + "| missed | only three |\n" + row("tau", "met on the schematic")
    assert crossings.misses(table) == ([], [])
