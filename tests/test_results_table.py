"""Tests of the results table made from a signoff report."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import results_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def lines():
    report = json.loads((CASES / "report_small.json").read_text())
    return results_table.table(report, results_table.rows_of(results_table.CONFIG))


def test_known_rows():
    text = lines()
    assert text[2].startswith("| full-scale error against 105 I_ref")
    assert "| ≥ -4, ≤ 4 % | -0.8205 % (fast temp=85 vdd=3.0 vddl=1.08 sample 5) | -0.8205 to 0.6855 |" in text[2]
    assert text[3].endswith("| 56.96565 uA (tt) |  | extracted core, other blocks schematic | met |")
    assert text[4].endswith("| 1.6518 to 3.9691 | extracted core, other blocks schematic | missed (stretch) |")
    assert text[5].endswith("| logic | met |")


def test_unreadable_line_fails():
    report = {"checks": {"spec": {"items": [{"name": "supply_current", "status": "error",
                                              "text": "1 of 1 runs gave no value"}]}}}
    with pytest.raises(results_table.TableError):
        results_table.table(report, results_table.rows_of(results_table.CONFIG))


def test_unknown_row_fails():
    report = {"checks": {"spec": {"items": [{"name": "no_such_row", "status": "pass",
                                              "text": "1 (at most 2) at tt"}]}}}
    with pytest.raises(results_table.TableError):
        results_table.table(report, results_table.rows_of(results_table.CONFIG))
