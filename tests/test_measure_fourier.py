import math

import numpy as np
import pytest

from conftest import BAD_TABLES, damage_table
from measure import MeasureError
from measure.constants import TONE_WINDOW_CYCLES, TURN_ON_BOUND
from measure.fourier import fit_tone, window_mean
from measure.readers import read_table

TONE = 1.8e9
PERIOD = 1 / TONE


def uneven_grid(stop, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.01, 0.06, size=int(stop / PERIOD / 0.01) + 10) * PERIOD
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def test_fits_amplitude_and_phase_on_uneven_grid():
    time = uneven_grid(40 * PERIOD)
    angle = 2 * np.pi * TONE * time
    values = 0.1 + 0.37 * np.cos(angle + 0.6) + 0.05 * np.cos(2 * angle - 1.0)

    tone = fit_tone(time, values, TONE, start=5.3 * PERIOD, harmonics=2)
    assert tone.cycles == 34
    assert tone.amplitude == pytest.approx(0.37, rel=1e-9)
    assert tone.phase == pytest.approx(0.6, abs=1e-9)
    assert tone.offset == pytest.approx(0.1, abs=1e-9)
    assert tone.harmonics[1] == pytest.approx(0.05, rel=1e-7)


def test_fine_steps_near_crest_do_not_bias_fit():
    # the simulator refines its step where the waveform bends, here on every
    # positive crest, and the unfitted harmonics must not leak in with it
    time = [0.0]
    while time[-1] < 12.2 * PERIOD:
        crest = math.cos(2 * math.pi * TONE * time[-1]) > 0.5
        time.append(time[-1] + (0.004 if crest else 0.04) * PERIOD)
    time = np.array(time)
    angle = 2 * np.pi * TONE * time
    values = 0.37 * np.cos(angle + 0.6) + 0.1 * np.cos(2 * angle + 1.0) + 0.2 * np.cos(3 * angle)

    tone = fit_tone(time, values, TONE, start=0.0)
    assert tone.amplitude == pytest.approx(0.37, rel=0.01)
    assert tone.phase == pytest.approx(0.6, abs=0.01)


def test_sine_phase_is_referred_to_time_zero():
    time = uneven_grid(12 * PERIOD)
    values = 2.0 * np.sin(2 * np.pi * TONE * time)
    tone = fit_tone(time, values, TONE, start=2.1 * PERIOD)
    assert tone.amplitude == pytest.approx(2.0, rel=1e-3)
    assert tone.phase == pytest.approx(-math.pi / 2, abs=1e-3)


def test_refuses_short_window():
    time = uneven_grid(10 * PERIOD)
    with pytest.raises(MeasureError, match="shorter than"):
        fit_tone(time, np.cos(2 * np.pi * TONE * time), TONE, start=7.5 * PERIOD)


def test_refuses_window_past_data():
    time = uneven_grid(10 * PERIOD)
    values = np.cos(2 * np.pi * TONE * time)
    with pytest.raises(MeasureError, match="past the end"):
        fit_tone(time, values, TONE, start=2 * PERIOD, cycles=9)
    with pytest.raises(MeasureError, match="outside the data"):
        fit_tone(time, values, TONE, start=-PERIOD)


def test_refuses_coarse_steps():
    time = np.linspace(0, 10 * PERIOD, 25)
    with pytest.raises(MeasureError, match="too coarse"):
        fit_tone(time, np.cos(2 * np.pi * TONE * time), TONE, start=0.0, harmonics=3)


def test_window_mean_of_ramp():
    time = uneven_grid(10 * PERIOD)
    start, stop = 1.25 * PERIOD, 8.5 * PERIOD
    assert window_mean(time, 4.0 * time / PERIOD, start, stop) == pytest.approx(2.0 * (1.25 + 8.5))


FINAL = 5e-3
TAU = 10e-9
EDGE = 2e-9
ENABLED = EDGE + 50e-12
STOP = 600e-9
STEP = 20e-12


def write_turn_on(folder, wrdata, dip=None, stop=STOP, tau=TAU, offset=0.0):
    # supply current rises with one time constant after en, under a tone ripple,
    # to its operating point or to offset away from it
    time = np.arange(0, stop, STEP)
    angle = 2 * np.pi * TONE * time
    enabled = np.clip((time - EDGE) / 100e-12, 0, 1)
    rise = np.where(time > EDGE, 1 - np.exp(-(time - EDGE) / tau), 0.0)
    current = -FINAL * (1 + offset) * rise - 1e-3 * np.sin(angle) * rise
    if dip is not None:
        current[(time >= dip[0]) & (time < dip[1])] *= 0.95

    source = 5e-3 * np.cos(angle)
    output = 25e-3 * np.cos(angle + 2.0) + 1e-3 * np.cos(3 * angle)
    columns = {
        "v(outp)": 0.6 + output,
        "v(outn)": 0.6 - output,
        "v(inp)": source,
        "v(inn)": -source,
        "v(vdd)": np.full_like(time, 1.2),
        "i(vvdd)": current,
        "v(en)": 1.2 * enabled,
    }
    wrdata(folder / "tran.dat", "time", time, columns)
    wrdata(folder / "tran_final.dat", "i(vvdd)", [1.0], {"i(vvdd)": [-FINAL], "v(inp)": [0.05]})


def tone_window(stop=STOP):
    # opens 500 ns after en crosses half swing, whole cycles to the last sample
    start = ENABLED + TURN_ON_BOUND
    cycles = math.floor((stop - STEP - start) * TONE)
    return start, start + cycles / TONE, cycles


def test_tran_bench_figures(tmp_path, wrdata, measure_cli):
    write_turn_on(tmp_path, wrdata)
    result = measure_cli("tran", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr

    # within 1% from tau ln(100) after the edge; en crosses half swing 50 ps in.
    # the ripple times the rise leaves a period average that moves this by 20 ps
    settled = EDGE + TAU * math.log(100)
    assert result.figures["turnon_ns"] == pytest.approx((settled - ENABLED) * 1e9, abs=0.05)
    assert result.figures["gain_db"] == pytest.approx(20 * math.log10(5), abs=1e-3)
    assert result.figures["supply_mw"] == pytest.approx(1.2 * FINAL * 1e3, rel=1e-4)
    assert result.figures["supply_error_pct"] == pytest.approx(0, abs=2e-3)
    assert f"tone fitted over {tone_window()[2]} cycles" in result.stderr


def test_tran_window_is_fixed_after_en(tmp_path, wrdata, measure_cli):
    # a slow rise still short of its final value when the window opens
    tau = 100e-9
    write_turn_on(tmp_path, wrdata, tau=tau)
    result = measure_cli("tran", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr

    start, stop, _ = tone_window()
    tail = tau * (math.exp(-(start - EDGE) / tau) - math.exp(-(stop - EDGE) / tau)) / (stop - start)
    assert result.figures["supply_mw"] == pytest.approx(1.2 * FINAL * (1 - tail) * 1e3, rel=2e-4)
    assert result.figures["supply_error_pct"] == pytest.approx(100 * tail, abs=2e-3)
    assert result.figures["gain_db"] == pytest.approx(20 * math.log10(5), abs=1e-3)


def test_tran_reports_supply_still_off_its_operating_point(tmp_path, wrdata, measure_cli):
    # 2% above the operating point at 500 ns and to the end of the run
    write_turn_on(tmp_path, wrdata, offset=0.02)
    result = measure_cli("tran", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.figures["supply_error_pct"] == pytest.approx(2.0, abs=2e-3)
    assert result.figures["supply_mw"] == pytest.approx(1.2 * FINAL * 1.02 * 1e3, rel=1e-4)
    assert "turnon_ns" not in result.figures
    assert "turnon_ns withheld" in result.stderr
    assert "not within 1%" in result.stderr


def test_turn_on_ends_after_the_last_excursion(tmp_path, wrdata, measure_cli):
    write_turn_on(tmp_path, wrdata, dip=(60e-9, 70e-9))
    result = measure_cli("tran", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr

    # a 5% dip moves the one-period average by 1% while it covers a fifth of
    # the period, so the average settles 0.3 periods after the dip ends
    assert result.figures["turnon_ns"] == pytest.approx(70 + 0.3 / TONE * 1e9 - 2.05, abs=0.02)
    assert result.figures["supply_error_pct"] == pytest.approx(0, abs=2e-3)


def test_tran_window_holds_a_late_dip(tmp_path, wrdata, measure_cli):
    # a 5% dip over the second half of the window
    start, stop, _ = tone_window()
    middle = (start + stop) / 2
    write_turn_on(tmp_path, wrdata, dip=(middle, STOP))
    result = measure_cli("tran", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.figures["supply_error_pct"] == pytest.approx(2.5, abs=0.01)
    assert "turnon_ns" not in result.figures


def test_tran_refuses_short_window(tmp_path, wrdata, measure_cli):
    write_turn_on(tmp_path, wrdata, stop=590e-9)
    result = measure_cli("tran", "--dir", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"fewer than {TONE_WINDOW_CYCLES}" in result.stderr


def test_tran_refuses_missing_final_point(tmp_path, wrdata, measure_cli):
    write_turn_on(tmp_path, wrdata)
    (tmp_path / "tran_final.dat").unlink()
    result = measure_cli("tran", "--dir", tmp_path)
    assert result.returncode != 0
    assert "tran_final.dat: file not found" in result.stderr


def write_enable(folder, wrdata, dip=None):
    write_turn_on(folder, wrdata, dip, stop=200e-9)
    (folder / "tran.dat").rename(folder / "enable.dat")
    (folder / "tran_final.dat").rename(folder / "enable_final.dat")


def test_enable_bench_turn_on(tmp_path, wrdata, measure_cli):
    write_enable(tmp_path, wrdata)
    result = measure_cli("enable", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    settled = EDGE + TAU * math.log(100)
    assert result.figures == {"turnon_ns": pytest.approx((settled - EDGE - 50e-12) * 1e9, abs=0.05)}


def test_enable_turn_on_ends_after_the_last_excursion(tmp_path, wrdata, measure_cli):
    write_enable(tmp_path, wrdata, dip=(60e-9, 70e-9))
    result = measure_cli("enable", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.figures["turnon_ns"] == pytest.approx(70 + 0.3 / TONE * 1e9 - 2.05, abs=0.02)


@pytest.mark.parametrize("fault, word", BAD_TABLES)
def test_enable_refuses_damaged_run(tmp_path, wrdata, measure_cli, fault, word):
    write_enable(tmp_path, wrdata)
    damage_table(tmp_path / "enable.dat", fault, row=5)
    result = measure_cli("enable", "--dir", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert word in result.stderr


def test_enable_refuses_current_that_never_settles(tmp_path, wrdata, measure_cli):
    write_enable(tmp_path, wrdata, dip=(150e-9, 200e-9))
    result = measure_cli("enable", "--dir", tmp_path)
    assert result.returncode != 0
    assert "not within 1%" in result.stderr


LEAKAGE = 3e-6
TAU_OFF = 20e-9
DISABLED = EDGE + 50e-12


def write_turn_off(folder, wrdata, floor=LEAKAGE, bump=None, stop=1e-6):
    # supply current falls with one time constant after en falls, to floor
    time = np.arange(0, stop, STEP)
    falling = np.clip((time - EDGE) / 100e-12, 0, 1)
    decay = np.where(time > EDGE, np.exp(-(time - EDGE) / TAU_OFF), 1.0)
    current = floor + (FINAL - floor) * decay
    if bump is not None:
        current[(time >= bump[0]) & (time < bump[1])] += 10e-6

    columns = {
        "v(vdd)": np.full_like(time, 1.2),
        "i(vvdd)": -current,
        "v(en)": 1.2 * (1 - falling),
    }
    wrdata(folder / "disable.dat", "time", time, columns)
    wrdata(folder / "disable_final.dat", "i(vvdd)", [1.0], {"i(vvdd)": [-LEAKAGE], "v(inp)": [0.05]})


def test_disable_bench_turn_off(tmp_path, wrdata, measure_cli):
    write_turn_off(tmp_path, wrdata)
    result = measure_cli("disable", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr

    # under 5 uA once the decay is down to the 2 uA above the leakage
    off = EDGE + TAU_OFF * math.log((FINAL - LEAKAGE) / 2e-6)
    assert result.figures == {
        "turnoff_ns": pytest.approx((off - DISABLED) * 1e9, abs=0.01),
        "supply_off_final_ua": pytest.approx(3.0),
    }


def test_disable_turn_off_ends_after_the_last_excursion(tmp_path, wrdata, measure_cli):
    write_turn_off(tmp_path, wrdata, bump=(400e-9, 450e-9))
    result = measure_cli("disable", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.figures["turnoff_ns"] == pytest.approx(450 - DISABLED * 1e9, abs=0.02)


def test_disable_refuses_current_that_comes_back(tmp_path, wrdata, measure_cli):
    write_turn_off(tmp_path, wrdata, bump=(400e-9, 1e-6))
    result = measure_cli("disable", "--dir", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not below 5e-06 at the end of the data, after 1 excursion(s)" in result.stderr


def test_disable_refuses_current_that_never_falls(tmp_path, wrdata, measure_cli):
    write_turn_off(tmp_path, wrdata, floor=8e-6)
    result = measure_cli("disable", "--dir", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "supply current in A not below 5e-06 at the end of the data, last value 8e-06" in result.stderr


def test_disable_refuses_run_that_starts_off(tmp_path, wrdata, measure_cli):
    write_turn_off(tmp_path, wrdata)
    table = tmp_path / "disable.dat"
    time, columns = read_table(table, ["v(vdd)", "i(vvdd)", "v(en)"], scale="time")
    columns["i(vvdd)"] = np.full_like(time, -LEAKAGE)
    wrdata(table, "time", time, columns)
    result = measure_cli("disable", "--dir", tmp_path)
    assert result.returncode != 0
    assert "from the start of the data" in result.stderr


@pytest.mark.parametrize("fault, word", BAD_TABLES)
def test_disable_refuses_damaged_run(tmp_path, wrdata, measure_cli, fault, word):
    write_turn_off(tmp_path, wrdata)
    damage_table(tmp_path / "disable.dat", fault, row=5)
    result = measure_cli("disable", "--dir", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert word in result.stderr


def test_disable_refuses_missing_final_point(tmp_path, wrdata, measure_cli):
    write_turn_off(tmp_path, wrdata)
    (tmp_path / "disable_final.dat").unlink()
    result = measure_cli("disable", "--dir", tmp_path)
    assert result.returncode != 0
    assert "disable_final.dat: file not found" in result.stderr
