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


def test_iip3_record_reads_every_corner(tmp_path):
    record = tmp_path / "twotone.txt"
    rows = ["| Corner | Centre, GHz | Transistors | Model | Model less transistors, dB | Memoryless model |",
            "|---|---:|---:|---:|---:|---:|"]
    for corner in plots.TWOTONE_CORNERS:
        rows += [f"| {corner} | 0.9 | 1.00 | 1.20 | +0.20 | 3.00 |",
                 f"| {corner} | 1.8 | -1.00 | -0.90 | +0.10 | 3.00 |"]
    record.write_text("\n".join(rows) + "\n")
    points = plots.read_iip3_record(record)
    assert points["fast_cold"][0].tolist() == [0.9e9, 1.8e9]
    assert points["tt"][1].tolist() == [1.0, -1.0]


def test_iip3_record_needs_every_corner(tmp_path):
    record = tmp_path / "twotone.txt"
    record.write_text("| tt | 1.8 | -1.00 | -0.90 | +0.10 | 3.00 |\n")
    with pytest.raises(plots.PlotError):
        plots.read_iip3_record(record)
