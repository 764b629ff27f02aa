"""Tests of the model linearity record."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import linearity  # noqa: E402

UNIT_A = 1e-6
N_OFFSET = 0.02


def product_current(m, n):
    return UNIT_A * m * (n + N_OFFSET)


def table_text(skip=""):
    """A model log in table mode, less any line starting with skip."""
    lines = ["model: full scale at trim code 16"]
    lines += [f"product {m * n} {m} {n} {product_current(m, n):.9e}"
              for m in range(1, 8) for n in range(1, 16)]
    lines += [f"trim {code} {105e-6 * (1 + 0.01 * (code - 16)):.9e}" for code in range(32)]
    lines += [f"ncurve {code} {product_current(7, code):.9e}" for code in range(16)]
    lines += [f"mcurve {code} {product_current(code, 15):.9e}" for code in range(8)]
    lines += ["fs_model_ua = 105.14000", "dnl_n_lsb = 0.0000"]
    return "\n".join(line for line in lines if not (skip and line.startswith(skip))) + "\n"


def ideal_products(changes=None):
    """Every m·n product in amperes, with changes in LSB at chosen (m, n)."""
    changes = changes or {}
    return {(m, n): UNIT_A * (m * n + changes.get((m, n), 0.0))
            for m in range(1, 8) for n in range(1, 16)}


def curve_from_steps(steps, start=0.3e-6, lsb=15e-6):
    curve = [start]
    for step in steps:
        curve.append(curve[-1] + step * lsb)
    return curve


def trims_from_steps(steps_pct, nominal=105e-6):
    """Trim table from the 31 steps between neighbouring codes, in percent of code 16."""
    gains = [0.0]
    for step in steps_pct:
        gains.append(gains[-1] + step / 100.0)
    return {code: nominal * (1.0 + gains[code] - gains[16]) for code in range(32)}


# Reading the table

def test_read_table_known_values_keyed_by_m_then_n():
    products, trims, ncurve, mcurve = linearity.read_table(table_text())
    assert len(products) == 105
    assert products[(2, 3)] == pytest.approx(product_current(2, 3), rel=1e-8)
    assert products[(3, 2)] == pytest.approx(product_current(3, 2), rel=1e-8)
    assert products[(7, 15)] == pytest.approx(product_current(7, 15), rel=1e-8)
    assert trims[0] == pytest.approx(105e-6 * 0.84, rel=1e-8)
    assert trims[31] == pytest.approx(105e-6 * 1.15, rel=1e-8)
    assert ncurve == pytest.approx([product_current(7, code) for code in range(16)], rel=1e-8)
    assert mcurve == pytest.approx([product_current(code, 15) for code in range(8)], rel=1e-8)


@pytest.mark.parametrize("skip", ["product 105 7 15", "trim 16 ", "ncurve 0 ", "mcurve 7 "])
def test_read_table_incomplete_fails(skip):
    with pytest.raises(linearity.RecordError):
        linearity.read_table(table_text(skip))


def test_read_table_empty_fails():
    with pytest.raises(linearity.RecordError):
        linearity.read_table("")


def test_read_table_truncated_line_fails():
    text = table_text().replace("product 6 2 3 ", "product 6 2 ")
    with pytest.raises(linearity.RecordError):
        linearity.read_table(text)


def test_read_table_garbled_number_fails():
    text = table_text().replace("trim 5 ", "trim five ")
    with pytest.raises(ValueError):
        linearity.read_table(text)


# DAC curves

def test_curve_linearity_ideal_is_zero():
    dnl, inl = linearity.curve_linearity(curve_from_steps([1.0] * 15))
    assert dnl == pytest.approx(0.0, abs=1e-9)
    assert inl == pytest.approx(0.0, abs=1e-9)


def test_curve_linearity_missing_code_step():
    steps = [1.0] * 15
    steps[7] = 0.0
    dnl, inl = linearity.curve_linearity(curve_from_steps(steps))
    assert dnl == pytest.approx(1.0, abs=1e-9)
    assert inl == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("steps", [
    [1.0, 0.5, 1.0, 1.0, 1.0, 1.3, 1.2],
    [1.2, 1.3, 1.0, 1.0, 1.0, 0.5, 1.0],
])
def test_curve_linearity_worst_early_and_late(steps):
    dnl, inl = linearity.curve_linearity(curve_from_steps(steps))
    assert dnl == pytest.approx(0.5, abs=1e-9)
    assert inl == pytest.approx(0.5, abs=1e-9)


# Products

def test_product_linearity_ideal_is_zero_across_gaps():
    inl, dnl = linearity.product_linearity(ideal_products())
    assert max(abs(value) for value in inl.values()) == pytest.approx(0.0, abs=1e-9)
    # 53 is no product, so 52 to 54 is a step of two
    assert max(abs(value) for value in dnl) == pytest.approx(0.0, abs=1e-9)


def test_product_linearity_one_raised_product():
    inl, dnl = linearity.product_linearity(ideal_products({(3, 5): 0.5}))
    assert inl[(3, 5)] == pytest.approx(0.5)
    assert inl[(5, 3)] == pytest.approx(0.0, abs=1e-9)
    assert inl[(1, 15)] == pytest.approx(0.0, abs=1e-9)
    # three settings give 14, two give 16
    changed = sorted(round(value, 9) for value in dnl if abs(value) > 1e-9)
    assert changed == [-0.5, -0.5, 0.5, 0.5, 0.5]


@pytest.mark.parametrize("changes", [
    {(1, 2): 0.6, (6, 13): -0.25},
    {(1, 2): -0.25, (6, 13): 0.6},
])
def test_product_linearity_worst_early_and_late(changes):
    inl, dnl = linearity.product_linearity(ideal_products(changes))
    assert max(abs(value) for value in inl.values()) == pytest.approx(0.6)
    assert max(abs(value) for value in dnl) == pytest.approx(0.6)
    for key, change in changes.items():
        assert inl[key] == pytest.approx(change)


def test_product_linearity_leakage_offset_weighs_at_low_codes():
    products = {(m, n): product_current(m, n) for m in range(1, 8) for n in range(1, 16)}
    inl, _ = linearity.product_linearity(products)
    lsb = product_current(7, 15) / 105
    assert inl[(1, 1)] == pytest.approx(product_current(1, 1) / lsb - 1, rel=1e-9)
    assert inl[(7, 1)] > inl[(1, 1)] > 0
    assert inl[(7, 15)] == pytest.approx(0.0, abs=1e-9)


# Trim transfer

def test_trim_transfer_known_gain_per_code():
    gains, smallest, largest = linearity.trim_transfer(trims_from_steps([1.0] * 31))
    assert gains[16] == 1.0
    assert gains[0] == pytest.approx(0.84)
    assert gains[31] == pytest.approx(1.15)
    assert smallest == pytest.approx(1.0)
    assert largest == pytest.approx(1.0)


@pytest.mark.parametrize("small_at, large_at", [(3, 28), (28, 3)])
def test_trim_transfer_smallest_and_largest_in_either_order(small_at, large_at):
    steps = [1.0] * 31
    steps[small_at] = 0.6
    steps[large_at] = 1.5
    gains, smallest, largest = linearity.trim_transfer(trims_from_steps(steps))
    assert smallest == pytest.approx(0.6)
    assert largest == pytest.approx(1.5)
    assert gains[16] == 1.0


def test_trim_transfer_falling_table_gives_negative_steps():
    gains, smallest, largest = linearity.trim_transfer(trims_from_steps([-1.0] * 31))
    assert gains[0] == pytest.approx(1.16)
    assert smallest == pytest.approx(-1.0)
    assert largest == pytest.approx(-1.0)
