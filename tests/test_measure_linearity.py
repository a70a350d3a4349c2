import math

import numpy as np
import pytest
from conftest import BAD_TABLES, damage_table

from measure import MeasureError
from measure.linearity import (
    amplitude_for_dbm,
    available_dbm,
    compression_point,
    fit_two_tone,
    intercept_amplitude,
    iip3_sides,
    two_tone_iip3,
)

LOWER = 1.7975e9
UPPER = 1.8025e9
SPACING = UPPER - LOWER
RESISTANCE = 50.0


def uneven_grid(stop, seed=3):
    # steps of 2 to 8 ps, as the simulator takes them under a 4 ps ceiling
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-12, 8e-12, size=int(stop / 2e-12) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def tone(time, amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


def test_intercept_amplitude_of_known_cubic():
    assert intercept_amplitude(10.0, -30.0) == pytest.approx(2 / 3, rel=1e-12)
    assert intercept_amplitude(10.0, 30.0) == pytest.approx(2 / 3, rel=1e-12)
    assert intercept_amplitude(-3.0, 1.0) == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("a1, a3", [(10.0, 0.0), (0.0, 1.0), (math.nan, 1.0), (1.0, math.inf), (1.0, "x")])
def test_intercept_amplitude_refuses(a1, a3):
    with pytest.raises(MeasureError):
        intercept_amplitude(a1, a3)


def test_available_power_of_known_emf():
    # the tran bench's -40 dBm from 50 ohm is 6.325 mV peak open-circuit
    assert available_dbm(6.325e-3, RESISTANCE) == pytest.approx(-40.0, abs=1e-3)
    assert available_dbm(1.0, 125.0) == pytest.approx(0.0, abs=1e-12)
    assert amplitude_for_dbm(-34.5, RESISTANCE) == pytest.approx(11.913e-3, rel=1e-4)
    assert available_dbm(amplitude_for_dbm(-17.3, 100.0), 100.0) == pytest.approx(-17.3, abs=1e-12)


@pytest.mark.parametrize("amplitude, resistance", [(0.0, 50.0), (1e-3, -50.0), (math.nan, 50.0)])
def test_available_power_refuses(amplitude, resistance):
    with pytest.raises(MeasureError):
        available_dbm(amplitude, resistance)


@pytest.mark.parametrize("a3", [-4.0, 4.0])
def test_cubic_two_tone_meets_its_intercept(a3):
    a1 = 10.0
    intercept = intercept_amplitude(a1, a3)
    amplitude = 0.1 * intercept
    time = uneven_grid(450e-9)
    x = tone(time, amplitude, LOWER, 0.4) + tone(time, amplitude, UPPER, -1.1)
    y = a1 * x + a3 * x**3

    fit = fit_two_tone(time, y, UPPER, LOWER, start=40e-9, periods=2)

    # a3 x^3 adds 9/4 a3 A^3 to each tone and puts 3/4 a3 A^3 in each IM3 line,
    # in phase with 2 phi1 - phi2 and 2 phi2 - phi1
    fundamental = a1 * amplitude + 9 / 4 * a3 * amplitude**3
    product = 3 / 4 * a3 * amplitude**3
    assert fit.phasors["lower"] == pytest.approx(fundamental * np.exp(0.4j), rel=1e-7)
    assert fit.phasors["upper"] == pytest.approx(fundamental * np.exp(-1.1j), rel=1e-7)
    assert fit.phasors["lower_im3"] == pytest.approx(product * np.exp(1.9j), rel=1e-6)
    assert fit.phasors["upper_im3"] == pytest.approx(product * np.exp(-2.6j), rel=1e-6)

    input_dbm = available_dbm(amplitude, RESISTANCE)
    iip3 = two_tone_iip3(input_dbm, fit.fundamentals, fit.im3)
    assert iip3 == pytest.approx(input_dbm + 10 * math.log10(abs(fundamental / product)), abs=1e-6)

    # compression lowers and expansion raises the extrapolated point, each by
    # 10 log10(1 -+ 3 (A / A_ip)^2), about 0.13 dB here
    shift = 10 * math.log10(1 + math.copysign(0.03, a3 * a1))
    assert iip3 == pytest.approx(available_dbm(intercept, RESISTANCE) + shift, abs=1e-6)


def synthetic_two_tone(time):
    return (
        0.03
        + tone(time, 0.08, LOWER, 0.3)
        + tone(time, 0.07, UPPER, 2.0)
        + tone(time, 2e-4, 2 * LOWER - UPPER, -0.7)
        + tone(time, 5e-4, 2 * UPPER - LOWER, 1.2)
        + tone(time, 3e-3, SPACING, 0.5)
        + tone(time, 1e-3, LOWER + UPPER)
        + tone(time, 2e-5, 3 * UPPER - 2 * LOWER)
        + tone(time, 4e-3, 3 * LOWER)
        # a fourth harmonic that the fit leaves out
        + tone(time, 4e-3, 4 * UPPER)
    )


def test_two_tone_lines_on_uneven_steps():
    time = uneven_grid(480e-9)
    fit = fit_two_tone(time, synthetic_two_tone(time), LOWER, UPPER, start=73.3e-9, periods=2)

    assert fit.stop - fit.start == pytest.approx(2 / SPACING, rel=1e-12)
    assert fit.offset == pytest.approx(0.03, abs=1e-7)
    assert fit.phasors["lower"] == pytest.approx(0.08 * np.exp(0.3j), abs=1e-7)
    assert fit.phasors["upper"] == pytest.approx(0.07 * np.exp(2.0j), abs=1e-7)
    assert fit.phasors["lower_im3"] == pytest.approx(2e-4 * np.exp(-0.7j), abs=1e-7)
    assert fit.phasors["upper_im3"] == pytest.approx(5e-4 * np.exp(1.2j), abs=1e-7)
    assert fit.phasors["spacing"] == pytest.approx(3e-3 * np.exp(0.5j), abs=1e-7)
    assert fit.amplitude("upper_im5") == pytest.approx(2e-5, abs=1e-7)
    assert fit.amplitude("lower_im5") == pytest.approx(0.0, abs=1e-7)


def test_two_tone_iip3_takes_the_worse_side_in_either_order():
    time = uneven_grid(480e-9)
    values = synthetic_two_tone(time)
    forward = fit_two_tone(time, values, LOWER, UPPER, start=73.3e-9, periods=2)
    backward = fit_two_tone(time, values, UPPER, LOWER, start=73.3e-9, periods=2)

    sides = iip3_sides(-35.0, forward.fundamentals, forward.im3)
    assert sides == pytest.approx([-35 + 10 * math.log10(0.08 / 2e-4), -35 + 10 * math.log10(0.07 / 5e-4)], abs=2e-3)
    assert two_tone_iip3(-35.0, forward.fundamentals, forward.im3) == pytest.approx(sides[1], abs=1e-12)
    assert two_tone_iip3(-35.0, backward.fundamentals, backward.im3) == two_tone_iip3(
        -35.0, forward.fundamentals, forward.im3
    )
    assert backward.lower == LOWER and backward.upper == UPPER


def test_one_period_window_with_odd_and_even_lines():
    # over one period the tones are not in whole cycles, so dc and the
    # spacing line are not orthogonal to them and must be fitted alongside
    time = uneven_grid(300e-9)
    fit = fit_two_tone(time, synthetic_two_tone(time), LOWER, UPPER, start=61e-9, periods=1)
    assert fit.amplitude("upper_im3") == pytest.approx(5e-4, rel=1e-2)
    assert fit.amplitude("lower") == pytest.approx(0.08, rel=1e-4)


@pytest.mark.parametrize(
    "first, second, start, periods, message",
    [
        (LOWER, LOWER, 0.0, 2, "both tones"),
        (LOWER, UPPER, 100e-9, 2, "outside the data"),
        (LOWER, UPPER, -1e-9, 1, "outside the data"),
        (LOWER, UPPER, 0.0, 0, "whole number"),
        (LOWER, UPPER, 0.0, 1.5, "whole number"),
        (-LOWER, UPPER, 0.0, 1, "must be positive"),
    ],
)
def test_two_tone_fit_refuses(first, second, start, periods, message):
    time = uneven_grid(450e-9)
    with pytest.raises(MeasureError, match=message):
        fit_two_tone(time, synthetic_two_tone(time), first, second, start, periods)


def test_two_tone_fit_refuses_coarse_steps_and_nan():
    time = np.linspace(0, 450e-9, 3000)
    with pytest.raises(MeasureError, match="too coarse"):
        fit_two_tone(time, synthetic_two_tone(time), LOWER, UPPER, 0.0, 2)

    time = uneven_grid(450e-9)
    values = synthetic_two_tone(time)
    values[1000] = math.nan
    with pytest.raises(MeasureError, match="NaN"):
        fit_two_tone(time, values, LOWER, UPPER, 0.0, 2)


@pytest.mark.parametrize(
    "fundamentals, products",
    [([0.1, 0.1], [0.0, 1e-4]), ([0.1], [1e-4]), ([0.1, math.nan], [1e-4, 1e-4])],
)
def test_iip3_refuses_bad_amplitudes(fundamentals, products):
    with pytest.raises(MeasureError):
        two_tone_iip3(-35.0, fundamentals, products)


def test_iip3_refuses_nan_input_power():
    with pytest.raises(MeasureError, match="not a finite number"):
        two_tone_iip3(math.nan, [0.1, 0.1], [1e-4, 1e-4])


def write_two_tone(folder, wrdata, stop=500e-9):
    time = np.arange(0.0, stop, 20e-12)
    emf = amplitude_for_dbm(-34.5, RESISTANCE)
    source = tone(time, emf, LOWER) + tone(time, emf, UPPER, 1.0)
    pins = 0.4 * source
    output = (
        tone(time, 0.08, LOWER, 0.5)
        + tone(time, 0.08, UPPER, -0.5)
        + tone(time, 8e-5, 2 * LOWER - UPPER)
        + tone(time, 1.6e-4, 2 * UPPER - LOWER)
    )
    columns = {
        "v(outp)": 0.86 + output / 2,
        "v(outn)": 0.86 - output / 2,
        "v(inp)": pins / 2,
        "v(inn)": -pins / 2,
        "v(source)": source,
    }
    wrdata(folder / "twotone.dat", "time", time, columns)


def test_twotone_bench_figures(tmp_path, wrdata, measure_cli):
    write_two_tone(tmp_path, wrdata)
    result = measure_cli("twotone", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr

    # -34.5 dBm from the source is -35 dBm at the pins behind the 0.5 dB pad
    assert result.figures["input_dbm"] == pytest.approx(-35.0, abs=1e-4)
    assert result.figures["gain_db"] == pytest.approx(20 * math.log10(0.08 / (0.4 * amplitude_for_dbm(-34.5, 50))), abs=1e-4)
    assert result.figures["fund_lower_dbv"] == pytest.approx(20 * math.log10(0.08), abs=1e-4)
    assert result.figures["im3_upper_dbv"] == pytest.approx(20 * math.log10(1.6e-4), abs=1e-3)
    assert result.figures["iip3_lower_dbm"] == pytest.approx(-35 + 10 * math.log10(1000), abs=1e-3)
    assert result.figures["iip3_upper_dbm"] == pytest.approx(-35 + 10 * math.log10(500), abs=1e-3)
    assert result.figures["iip3_dbm"] == result.figures["iip3_upper_dbm"]
    assert result.figures["fund_drift_db"] < 1e-4

    lines = np.genfromtxt(tmp_path / "twotone_lines.txt", names=True, dtype=None, encoding="ascii")
    upper_im3 = lines[lines["line"] == "upper_im3"][0]
    assert upper_im3["frequency_hz"] == pytest.approx(2 * UPPER - LOWER)
    assert upper_im3["amplitude_v"] == pytest.approx(1.6e-4, rel=1e-3)


def test_twotone_refuses_a_short_run(tmp_path, wrdata, measure_cli):
    write_two_tone(tmp_path, wrdata, stop=420e-9)
    result = measure_cli("twotone", "--dir", tmp_path)
    assert result.returncode != 0
    assert "before the coupling networks settle" in result.stderr


@pytest.mark.parametrize("fault, keyword", BAD_TABLES)
def test_twotone_fails_on_bad_table(tmp_path, wrdata, measure_cli, fault, keyword):
    write_two_tone(tmp_path, wrdata)
    damage_table(tmp_path / "twotone.dat", fault, 500)

    result = measure_cli("twotone", "--dir", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "twotone.dat" in result.stderr and keyword in result.stderr
    assert not (tmp_path / "twotone_lines.txt").exists()


def write_tone(folder, wrdata, output_amplitude, stop=300e-9):
    time = np.arange(0.0, stop, 10e-12)
    emf = amplitude_for_dbm(-19.5, RESISTANCE)
    output = tone(time, output_amplitude, 1.8e9, 1.0) + tone(time, 0.05 * output_amplitude, 5.4e9)
    columns = {
        "v(outp)": 0.86 + output / 2,
        "v(outn)": 0.86 - output / 2,
        "v(inp)": tone(time, 0.2 * emf, 1.8e9) / 2,
        "v(inn)": -tone(time, 0.2 * emf, 1.8e9) / 2,
        "v(source)": tone(time, emf, 1.8e9),
    }
    wrdata(folder / "compression.dat", "time", time, columns)
    return emf


def test_compression_bench_figures(tmp_path, wrdata, measure_cli):
    emf = write_tone(tmp_path, wrdata, 0.3)
    result = measure_cli("compression", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.figures["input_dbm"] == pytest.approx(-20.0, abs=1e-4)
    assert result.figures["output_dbv"] == pytest.approx(20 * math.log10(0.3), abs=1e-4)
    assert result.figures["gain_db"] == pytest.approx(20 * math.log10(0.3 / (0.2 * emf)), abs=1e-4)
    assert result.figures["drift_db"] < 1e-4


def test_compression_fails_on_missing_table(tmp_path, measure_cli):
    result = measure_cli("compression", "--dir", tmp_path)
    assert result.returncode != 0
    assert "compression.dat: file not found" in result.stderr


def test_compression_point_interpolates_the_one_db_drop():
    power = np.arange(-35.0, -9.0, 2.5)
    gain = np.array([20.0, 20.0, 20.01, 19.98, 19.9, 19.7, 19.3, 18.6, 17.6, 16.4, 15.0])
    # 19.0 dB lies 0.3 / 0.7 of the way from -20 to -17.5 dBm
    assert compression_point(power, gain) == pytest.approx(-20 + 2.5 * 0.3 / 0.7, abs=1e-12)


def test_compression_point_refuses_a_sweep_without_the_drop_or_a_flat_start():
    power = np.arange(-35.0, -24.0, 2.5)
    with pytest.raises(MeasureError, match="never by 1"):
        compression_point(power, [20.0, 20.0, 19.9, 19.7, 19.5])
    with pytest.raises(MeasureError, match="not small-signal"):
        compression_point(power, [20.0, 19.5, 19.0, 18.5, 18.0])
    with pytest.raises(MeasureError, match="increase"):
        compression_point(power[::-1], [20.0, 20.0, 19.9, 19.7, 18.5])
