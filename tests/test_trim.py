"""Tests of the trim measurement and search."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import trim  # noqa: E402

UNIT_A = 1e-6


def sink_current(gain_pct):
    """Full-scale current of a channel whose untrimmed gain is off by gain_pct, as a function of code."""
    def measure(code):
        return trim.FULL_SCALE_A * (1 + gain_pct / 100) * (0.84 + 0.01 * code)
    return measure


def test_read_figure_known_value():
    text = "No. of Data Rows : 1\nisink = 1.049816e-04\n"
    assert trim.read_figure(text, "isink") == pytest.approx(104.9816e-6, rel=1e-9)


def test_read_figure_takes_last_print():
    text = "isink = 1.0e-04\nisink = 2.0e-04\n"
    assert trim.read_figure(text, "isink") == pytest.approx(2.0e-4)


def test_read_figure_missing_fails():
    with pytest.raises(trim.MeasurementError):
        trim.read_figure("Error: no such vector isink\n", "isink")


def test_read_figure_garbled_fails():
    with pytest.raises(trim.MeasurementError):
        trim.read_figure("isink = 1.04e-0x4\n", "isink")


def test_read_figure_not_finite_fails():
    with pytest.raises(trim.MeasurementError):
        trim.read_figure("isink = nan\n", "isink")


def test_error_pct_sign_and_scale():
    assert trim.error_pct(107.1e-6) == pytest.approx(2.0)
    assert trim.error_pct(102.9e-6) == pytest.approx(-2.0)
    assert trim.error_pct(52.5e-6) == pytest.approx(-50.0)


@pytest.mark.parametrize("gain_pct, code", [(0, 16), (5, 11), (-5, 21), (10, 7), (-12, 30)])
def test_search_finds_nearest_code(gain_pct, code):
    assert trim.search_code(sink_current(gain_pct)) == code


def test_search_clips_at_the_ends():
    assert trim.search_code(sink_current(30)) == 0
    assert trim.search_code(sink_current(-30)) == 31


def test_search_picks_nearer_of_two_codes_both_orders():
    # code 9 lies 0.2 uA under the target and code 10 lies 0.7 uA over it: pick 9
    below = {9: trim.FULL_SCALE_A - 0.2 * UNIT_A, 10: trim.FULL_SCALE_A + 0.7 * UNIT_A}
    # code 9 lies 0.7 uA under the target and code 10 lies 0.2 uA over it: pick 10
    above = {9: trim.FULL_SCALE_A - 0.7 * UNIT_A, 10: trim.FULL_SCALE_A + 0.2 * UNIT_A}
    for table, expected in ((below, 9), (above, 10)):
        def measure(code, table=table):
            if code in table:
                return table[code]
            return trim.FULL_SCALE_A + (code - 9.5) * UNIT_A
        assert trim.search_code(measure) == expected


def test_search_rejects_a_failed_measurement():
    def measure(code):
        raise trim.MeasurementError("isink: not printed")
    with pytest.raises(trim.MeasurementError):
        trim.search_code(measure)


def test_deck_sets_trim_pins():
    text = trim.deck(0b10110, "header.spice", "cells.spice", 27, 3.3, 1.2)
    assert "Rt0 t0 0 1k" in text
    assert "Rt1 t1 vddl 1k" in text
    assert "Rt2 t2 vddl 1k" in text
    assert "Rt3 t3 0 1k" in text
    assert "Rt4 t4 vddl 1k" in text
    assert ".temp 27" in text and ".param vdd=3.3" in text


def test_simulate_fails_on_garbled_deck(tmp_path):
    with pytest.raises(trim.MeasurementError):
        trim.simulate("* garbled\nXbad 1 2 nosuchcell\n.control\nop\n.endc\n.end\n", tmp_path, "bad")


def test_node_voltages_known_answer():
    text = "isink = 1.05e-04\nxdut.vf = 2.6\nvsink#branch = -1.0e-4\nvgh = 2.7e+00\nnot a line\n"
    assert trim.node_voltages(text) == {"xdut.vf": 2.6, "vgh": 2.7}


def test_nodeset_lines_cover_every_node():
    guess = {f"n{index}": index * 0.1 for index in range(8)}
    lines = trim.nodeset(guess)
    assert len(lines) == 2
    assert all(line.startswith(".nodeset ") for line in lines)
    assert sum(line.count("=") for line in lines) == 8


def test_settling_deck_starts_from_the_guess():
    guess = {"vgh": 2.6, "xdut.vf": 2.7}
    text = trim.deck(16, "header.spice", "cells.spice", 0, 3.6, 1.08, guess, settle=True)
    assert ".ic v(vgh)=2.6 v(xdut.vf)=2.7" in text
    assert ".nodeset" not in text and "uic" in text and "optran" not in text
    assert "from=1.8e-05 to=2e-05" in text


def test_settling_deck_needs_a_guess():
    with pytest.raises(trim.MeasurementError):
        trim.deck(16, "header.spice", "cells.spice", 0, 3.6, 1.08, settle=True)


HEADER = """* fast temp=85 vdd=3.6 vddl=1.32 sample 1
.lib models/cornerMOSlv.lib mos_ff_mismatch
.option seed=1 method=gear reltol=1e-4
.temp 85
.param vdd=3.6
.param vddl=1.32
"""


def test_die_key_ignores_temperature_supplies_and_title():
    other = HEADER.replace("85", "0").replace("3.6", "3.0").replace("1.32", "1.08")
    assert trim.die_key(HEADER, "netlist") == trim.die_key(other, "netlist")


def test_die_key_follows_seed_process_and_netlist():
    key = trim.die_key(HEADER, "netlist")
    assert trim.die_key(HEADER.replace("seed=1", "seed=2"), "netlist") != key
    assert trim.die_key(HEADER.replace("mos_ff", "mos_ss"), "netlist") != key
    assert trim.die_key(HEADER, "netlist with one more device") != key


def test_shared_search_runs_once_per_key(tmp_path):
    calls = []

    def search():
        calls.append(1)
        return 14, {"vgh": 2.5}

    first = trim.shared_search(tmp_path, "die1", search)
    second = trim.shared_search(tmp_path, "die1", search)
    third = trim.shared_search(tmp_path, "die2", search)
    assert first == (14, {"vgh": 2.5}, False)
    assert second == (14, {"vgh": 2.5}, True)
    assert third[2] is False
    assert len(calls) == 2


def test_shared_search_keeps_nothing_after_a_failure(tmp_path):
    def failing():
        raise trim.MeasurementError("isink: not printed")

    with pytest.raises(trim.MeasurementError):
        trim.shared_search(tmp_path, "die1", failing)
    assert not (tmp_path / "die1.json").exists()
