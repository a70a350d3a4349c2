import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

from measure import MeasureError
from measure.constants import PAD_LOSS_DB, SOURCE_RESISTANCE, T0
from measure.noise import deembed_pad, noise_factor, noise_figure_db
from measure.readers import read_table

CASES = Path(__file__).resolve().parent / "cases"


def run_deck(deck, folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = subprocess.run(
        ["ngspice", "-b", str(CASES / deck)],
        cwd=folder,
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert result.returncode == 0, result.stderr
    return folder / "noise.dat"


def test_source_alone_has_unit_noise_factor():
    thermal = math.sqrt(4 * BOLTZMANN * T0 * SOURCE_RESISTANCE)
    assert noise_factor(thermal) == pytest.approx(1.0)
    assert noise_figure_db(math.sqrt(2) * thermal) == pytest.approx(10 * math.log10(2))


def test_refuses_zero_noise():
    with pytest.raises(MeasureError):
        noise_factor([1e-9, 0.0])


def test_pad_removal_follows_friis():
    loss = 10 ** (PAD_LOSS_DB / 10)
    behind = 1.8
    cascade = loss + (behind - 1) * loss
    assert deembed_pad(10 * math.log10(cascade), PAD_LOSS_DB) == pytest.approx(10 * math.log10(behind))


def test_matched_pad_noise_figure_equals_its_loss(tmp_path):
    frequency, columns = read_table(run_deck("attenuator.sp", tmp_path), ["inoise_spectrum"])
    figure = noise_figure_db(columns["inoise_spectrum"])
    assert len(frequency) > 300
    assert np.all(abs(figure - 3.0) < 0.01)


def test_load_at_290_kelvin_doubles_noise_factor(tmp_path):
    _, columns = read_table(run_deck("attenuator_hot_load.sp", tmp_path), ["inoise_spectrum"])
    figure = noise_figure_db(columns["inoise_spectrum"])
    assert np.all(abs(figure - (3.0 + 10 * math.log10(2))) < 0.01)


def test_noise_bench_removes_pad_loss(tmp_path, measure_cli):
    run_deck("attenuator.sp", tmp_path)
    result = measure_cli("noise", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    assert set(result.figures) == {"nf_max_db", "nf_band_max_db", "nf_0g9_db", "nf_1g8_db", "nf_2g7_db"}
    for value in result.figures.values():
        assert value == pytest.approx(3.0 - PAD_LOSS_DB, abs=0.01)


def test_noise_bench_band_edges(tmp_path, wrdata, measure_cli):
    frequency = np.logspace(8, 10, 201)
    source_figure = 4.0 - 2.0 * np.log10(frequency / 1e9)
    spectrum = np.sqrt(10 ** (source_figure / 10) * 4 * BOLTZMANN * T0 * SOURCE_RESISTANCE)
    wrdata(tmp_path / "noise.dat", "frequency", frequency, {"inoise_spectrum": spectrum})

    def expected(point):
        return 4.0 - 2.0 * math.log10(point / 1e9) - PAD_LOSS_DB

    result = measure_cli("noise", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.figures == pytest.approx(
        {
            "nf_max_db": expected(0.9e9),
            "nf_band_max_db": expected(0.7e9),
            "nf_0g9_db": expected(0.9e9),
            "nf_1g8_db": expected(1.8e9),
            "nf_2g7_db": expected(2.7e9),
        },
        abs=1e-4,
    )
