"""Tests of the HV range record."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import hv_range  # noqa: E402

RUN_LOG = "v_peak = 5.5911e-01\nvdl_max = 5.5854e-01\n"
POST_LOG = ("HV devices checked: 615 in 1 runs from 0 us, worst vgs of xdut.xsw.xsdu.xl1 in hv.raw\n"
            "hv_vmax = 2.7495\n")


def make_run(folder, name, run_log=RUN_LOG, post_log=POST_LOG):
    path = folder / name
    path.mkdir()
    (path / "run.log").write_text(run_log)
    (path / "post.log").write_text(post_log)
    return path


def test_read_run_known_answer(tmp_path):
    run = hv_range.read_run(make_run(tmp_path, "slow_temp_85.0_vdd_3.6_vddl_1.32"))
    assert run["hv_vmax"] == 2.7495 and run["v_peak"] == 0.55911 and run["vdl_max"] == 0.55854
    assert (run["temp"], run["vdd"], run["vddl"]) == (85.0, 3.6, 1.32)
    assert run["pair"] == "vgs" and run["device"] == "xdut.xsw.xsdu.xl1"


def test_read_run_missing_figure_fails(tmp_path):
    with pytest.raises(hv_range.RecordError):
        hv_range.read_run(make_run(tmp_path, "tt_temp_0_vdd_3.0_vddl_1.08", run_log="v_peak = 0.5\n"))


def test_read_run_garbled_value_fails(tmp_path):
    with pytest.raises(hv_range.RecordError):
        hv_range.read_run(make_run(tmp_path, "tt_temp_0_vdd_3.0_vddl_1.08",
                                   post_log=POST_LOG.replace("2.7495", "2.7.4")))


def test_read_run_without_conditions_fails(tmp_path):
    with pytest.raises(hv_range.RecordError):
        hv_range.read_run(make_run(tmp_path, "tt"))


def test_read_run_missing_log_fails(tmp_path):
    path = make_run(tmp_path, "tt_temp_0_vdd_3.0_vddl_1.08")
    (path / "post.log").unlink()
    with pytest.raises(hv_range.RecordError):
        hv_range.read_run(path)


@pytest.mark.parametrize("order", [(2.80, 2.95), (2.95, 2.80)])
def test_table_puts_the_worst_first_in_either_order(order):
    runs = [("fast", {"hv_vmax": value, "temp": 0.0, "vdd": 3.6, "vddl": 1.32, "pair": "vds",
                      "device": f"x{index}", "v_peak": 0.55, "vdl_max": 0.55})
            for index, value in enumerate(order)]
    lines = hv_range.table(runs).splitlines()
    assert "2.9500" in lines[2] and "2.8000" in lines[3]


def test_read_run_without_extra_figures(tmp_path):
    run = hv_range.read_run(make_run(tmp_path, "fast_temp_0_vdd_3.6_vddl_1.32", run_log=""), ())
    assert run["hv_vmax"] == 2.7495 and "v_peak" not in run


def test_table_without_extra_columns():
    runs = [("fast", {"hv_vmax": 2.8, "temp": 0.0, "vdd": 3.6, "vddl": 1.32, "pair": "vds",
                      "device": "x1"})]
    lines = hv_range.table(runs, ()).splitlines()
    assert lines[0].count("|") == 7 and "2.8000" in lines[2]
