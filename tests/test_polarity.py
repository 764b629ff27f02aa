"""Tests of the polarity record."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import polarity  # noqa: E402
import trim  # noqa: E402


def test_difference_known_answer_in_either_order():
    assert polarity.difference(5.0, 4.0) == pytest.approx(20.0)
    assert polarity.difference(4.0, 5.0) == pytest.approx(20.0)
    assert polarity.difference(0.0, 0.0) == 0.0
    assert polarity.difference(-1.0, 1.0) == pytest.approx(200.0)


def test_figures_reads_every_name(tmp_path):
    (tmp_path / "run.log").write_text("q_cath_nc = 5.2557\nnet_pc = 1.5e-01\n")
    assert polarity.figures(tmp_path, ("q_cath_nc", "net_pc")) == {"q_cath_nc": 5.2557,
                                                                  "net_pc": 0.15}


def test_figures_missing_name_fails(tmp_path):
    (tmp_path / "run.log").write_text("q_cath_nc = 5.2557\n")
    with pytest.raises(trim.MeasurementError):
        polarity.figures(tmp_path, ("q_cath_nc", "net_pc"))


def test_figures_missing_log_fails(tmp_path):
    with pytest.raises(trim.MeasurementError):
        polarity.figures(tmp_path, ("q_cath_nc",))


def test_run_folder_picks_one_polarity(tmp_path):
    for name in ("tt_anodic_0.0", "tt_anodic_1.0", "tt_anodic_0.0_sample_1"):
        (tmp_path / "spec" / "pulse" / name).mkdir(parents=True)
    assert polarity.run_folder(tmp_path, "pulse", "tt", 0).name == "tt_anodic_0.0"
    assert polarity.run_folder(tmp_path, "pulse", "tt", 1).name == "tt_anodic_1.0"
    with pytest.raises(trim.MeasurementError):
        polarity.run_folder(tmp_path, "pulse", "slow", 0)
