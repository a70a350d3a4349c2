import math
import os

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

from measure.constants import PAD_LOSS_DB, SOURCE_RESISTANCE, T0
from conftest import BAD_TABLES, damage_table

FREQUENCY = np.logspace(7, 10, 301)


def write_ac(folder, wrdata, gain_db):
    gain = 10 ** (np.asarray(gain_db) / 20) * np.exp(-1j * FREQUENCY / 1e9)
    source = np.full(FREQUENCY.shape, 0.5 + 0.1j)
    columns = {
        "v(outp)": 0.5 * gain * source + 0.01,
        "v(outn)": -0.5 * gain * source + 0.01,
        "v(inp)": 0.5 * source,
        "v(inn)": -0.5 * source,
    }
    wrdata(folder / "ac.dat", "frequency", FREQUENCY, columns)


def input_noise(figure_db):
    """Input-referred noise that reads as figure_db at the source."""
    return np.full(FREQUENCY.shape, math.sqrt(10 ** (figure_db / 10) * 4 * BOLTZMANN * T0 * SOURCE_RESISTANCE))


def write_bleeder(folder, wrdata, product_ma, grounded_ma):
    wrdata(folder / "bleeder_product.dat", "frequency", FREQUENCY, {"inoise_spectrum": input_noise(3.0)})
    wrdata(folder / "bleeder_grounded.dat", "frequency", FREQUENCY, {"inoise_spectrum": input_noise(4.2)})
    wrdata(
        folder / "bleeder_supply.dat",
        "i(vddproduct)",
        [1.0],
        {"i(vddproduct)": [-product_ma * 1e-3], "i(vddgrounded)": [-grounded_ma * 1e-3]},
    )


def test_ac_figures_and_band_edges(tmp_path, wrdata, measure_cli):
    decades = np.log10(FREQUENCY / 1e9)
    write_ac(tmp_path, wrdata, 15.0 - 4.0 * decades)

    result = measure_cli("ac", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.figures == pytest.approx(
        {
            "gain_min_db": 15.0 - 4.0 * math.log10(2.7),
            "gain_0g7_db": 15.0 - 4.0 * math.log10(0.7),
            "gain_1g8_db": 15.0 - 4.0 * math.log10(1.8),
            "gain_2g7_db": 15.0 - 4.0 * math.log10(2.7),
        },
        abs=1e-4,
    )


def test_ac_reads_signoff_dir(tmp_path, wrdata, measure_cli):
    write_ac(tmp_path, wrdata, np.full(FREQUENCY.shape, 14.0))
    result = measure_cli("ac", env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert result.figures["gain_min_db"] == pytest.approx(14.0, abs=1e-4)


@pytest.mark.parametrize("fault, keyword", BAD_TABLES)
def test_ac_bench_fails_on_bad_table(tmp_path, wrdata, measure_cli, fault, keyword):
    write_ac(tmp_path, wrdata, np.full(FREQUENCY.shape, 14.0))
    damage_table(tmp_path / "ac.dat", fault, 50)

    result = measure_cli("ac", "--dir", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert "ac.dat" in result.stderr and keyword in result.stderr


def test_bleeder_figures_at_equal_supply(tmp_path, wrdata, measure_cli):
    write_bleeder(tmp_path, wrdata, 5.00, 5.03)
    result = measure_cli("bleeder", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.figures == pytest.approx(
        {
            "nf_product_2g7_db": 3.0 - PAD_LOSS_DB,
            "nf_grounded_2g7_db": 4.2 - PAD_LOSS_DB,
            "nf_reduction_db": 1.2,
            "supply_product_ma": 5.00,
            "supply_grounded_ma": 5.03,
        },
        abs=1e-4,
    )


def test_bleeder_withholds_reduction_on_supply_mismatch(tmp_path, wrdata, measure_cli):
    write_bleeder(tmp_path, wrdata, 5.00, 5.06)
    result = measure_cli("bleeder", "--dir", tmp_path)
    assert result.returncode == 0
    assert "nf_reduction_db" not in result.figures
    assert result.figures["supply_grounded_ma"] == pytest.approx(5.06)
    assert "nf_reduction_db withheld" in result.stderr
    assert " = " not in result.stderr
