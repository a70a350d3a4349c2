import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

specification = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)

CASE = ROOT / "tests" / "cases" / "twotone_lines.txt"


def test_worst_corner_takes_largest_error():
    errors = {"tt": 0.02, "slow_hot": 0.03, "fast_hot": 0.01}
    assert plots.worst_corner(errors) == "slow_hot"


def test_worst_corner_tie_goes_to_first_listed():
    assert plots.worst_corner({"tt": 0.02, "fast_hot": 0.02}) == "tt"


def test_worst_corner_needs_a_corner():
    with pytest.raises(plots.PlotError):
        plots.worst_corner({})


def test_model_error_counts_band_only():
    frequency = np.array([0.3e9, 0.7e9, 1.8e9, 2.7e9, 4e9])
    model_nf = np.array([9.0, 3.1, 3.0, 3.4, 9.0])
    transistor_nf = np.array([3.0, 3.0, 3.1, 3.2, 3.0])
    assert plots.model_error(frequency, model_nf, transistor_nf) == pytest.approx(0.2)


def test_model_error_without_band_fails():
    frequency = np.array([3e9, 4e9])
    with pytest.raises(plots.PlotError):
        plots.model_error(frequency, np.zeros(2), np.zeros(2))


def test_twotone_reads_case(monkeypatch, tmp_path):
    monkeypatch.setattr(plots, "TWOTONE", CASE)
    frequency, level = plots.read_twotone(plots.TWOTONE)
    assert frequency.tolist() == [1.7925e9, 1.7975e9, 1.8025e9, 1.8075e9]
    assert level.tolist() == [-94.0, -16.0, -16.0, -94.0]

    target = plots.draw_twotone(tmp_path / "twotone.png")
    assert target.stat().st_size > 0


def test_twotone_missing_names_make_target(monkeypatch, tmp_path):
    monkeypatch.setattr(plots, "TWOTONE", tmp_path / "lines.txt")
    with pytest.raises(plots.PlotError, match="make twotone"):
        plots.draw_twotone(tmp_path / "twotone.png")
    assert not (tmp_path / "twotone.png").exists()


def test_twotone_unparsed_line_fails(tmp_path):
    path = tmp_path / "lines.txt"
    path.write_text("frequency level_dbv\n1.7975e9 -16.0\n1.8025e9 low\n")
    with pytest.raises(plots.MeasureError):
        plots.read_twotone(path)
