import os
from pathlib import Path

import numpy as np

from measure import band, fourier, linearity, noise, sparam
from measure.constants import (
    BAND_CENTER,
    BAND_START,
    BAND_STOP,
    COMPRESSION_CYCLES,
    COUPLING_SETTLED,
    NOISE_BAND_START,
    PAD_LOSS_DB,
    SETTLED,
    SETTLED_DRIFT_DB,
    SOURCE_RESISTANCE,
    SUPPLY_MATCH,
    SUPPLY_OFF,
    TONE,
    TONE_WINDOW_CYCLES,
    TURN_ON_BOUND,
    TWO_TONE_PERIODS,
    TWO_TONE_SPACING,
)
from measure.errors import MeasureError
from measure.readers import read_point, read_table, require_real


def _differential(path, positive, negative, what):
    difference = positive - negative
    if np.any(difference == 0):
        raise MeasureError(f"{path}: differential {what} is zero")
    return difference


def pin_noise_figure(path):
    """Noise figure at the pins against frequency, the pad taken off."""
    frequency, columns = read_table(path, ["inoise_spectrum"])
    spectrum = require_real(path, "inoise_spectrum", columns["inoise_spectrum"])
    try:
        figure = noise.noise_figure_db(spectrum)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return frequency, noise.deembed_pad(figure, PAD_LOSS_DB)


def differential_gain(directory):
    """Differential voltage gain at the pins against frequency, in dB."""
    path = Path(directory) / "ac.dat"
    names = ["v(outp)", "v(outn)", "v(inp)", "v(inn)"]
    frequency, columns = read_table(path, names)

    output = _differential(path, columns["v(outp)"], columns["v(outn)"], "output")
    source = _differential(path, columns["v(inp)"], columns["v(inn)"], "input")
    return frequency, 20 * np.log10(abs(output) / abs(source))


def post_ac(directory):
    frequency, gain = differential_gain(directory)
    figures = {
        "gain_min_db": band.worst(frequency, gain, BAND_START, BAND_STOP, "min"),
        "gain_0g7_db": band.value_at(frequency, gain, BAND_START),
        "gain_1g8_db": band.value_at(frequency, gain, BAND_CENTER),
        "gain_2g7_db": band.value_at(frequency, gain, BAND_STOP),
    }
    return figures, []


def post_noise(directory):
    frequency, figure = pin_noise_figure(Path(directory) / "noise.dat")
    figures = {
        "nf_max_db": band.worst(frequency, figure, NOISE_BAND_START, BAND_STOP, "max"),
        "nf_band_max_db": band.worst(frequency, figure, BAND_START, BAND_STOP, "max"),
        "nf_0g9_db": band.value_at(frequency, figure, NOISE_BAND_START),
        "nf_1g8_db": band.value_at(frequency, figure, BAND_CENTER),
        "nf_2g7_db": band.value_at(frequency, figure, BAND_STOP),
    }
    return figures, []


def differential_s(directory):
    """Differential-mode two-port S against frequency, shaped (n, 2, 2)."""
    path = Path(directory) / "sparam.dat"
    names = [sparam.single_ended_name(row, column) for row in range(1, 5) for column in range(1, 5)]
    frequency, columns = read_table(path, names)
    return frequency, sparam.differential(frequency, sparam.assemble(columns))


def post_sparam(directory):
    path = Path(directory) / "sparam.dat"
    frequency, sdd = differential_s(directory)
    k, delta = sparam.rollett(sdd)
    if np.any(np.isnan(k)):
        raise MeasureError(f"{path}: Rollett K undefined where Sdd12 Sdd21 vanishes")

    figures = {
        "s11_max_db": band.worst(
            frequency, sparam.magnitude_db(sdd[:, 0, 0]), BAND_START, BAND_STOP, "max"
        ),
        "s21_1g8_db": band.value_at(frequency, sparam.magnitude_db(sdd[:, 1, 0]), BAND_CENTER),
        "k_min": float(np.min(k)),
        "delta_max": float(np.max(delta)),
    }
    return figures, []


def _edge_run(directory, name, names):
    """The run's path and table, and the supply current of the operating
    point that its edge leads to."""
    path = directory / f"{name}.dat"
    time, columns = read_table(path, names, scale="time")
    for column in names:
        require_real(path, column, columns[column])
    final_path = directory / f"{name}_final.dat"
    final = read_point(final_path, ["i(vvdd)"])["i(vvdd)"]
    return path, final_path, time, columns, final


def _enabled_run(directory, name, names):
    path, final_path, time, columns, final = _edge_run(directory, name, names)
    if final >= 0:
        raise MeasureError(f"{final_path}: supply current {final:.6g} A does not flow into the lna")
    return path, time, columns, final


def _half_swing(columns):
    return np.mean(columns["v(vdd)"]) / 2


def _settled(time, columns, final, period):
    return fourier.settling_time(time, columns["i(vvdd)"], final, SETTLED, period)


def post_tran(directory, tone):
    names = ["v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(vdd)", "i(vvdd)", "v(en)"]
    path, time, columns, final = _enabled_run(Path(directory), "tran", names)

    # the window opens at the turn-on bound, not where the supply settles,
    # so that a supply still off its operating point shows in the figures
    try:
        enabled = fourier.rising_crossing(time, columns["v(en)"], _half_swing(columns))
        start = enabled + TURN_ON_BOUND
        cycles = fourier.whole_cycles(time, tone, start)
        if cycles < TONE_WINDOW_CYCLES:
            raise MeasureError(
                f"window from {start:.6g} s, {TURN_ON_BOUND:.6g} s after EN rises, "
                f"holds {max(cycles, 0)} cycles of the tone, fewer than {TONE_WINDOW_CYCLES}"
            )
        output = fourier.fit_tone(
            time, columns["v(outp)"] - columns["v(outn)"], tone, start, harmonics=3
        )
        source = fourier.fit_tone(
            time, columns["v(inp)"] - columns["v(inn)"], tone, start, harmonics=3
        )
        power = -columns["v(vdd)"] * columns["i(vvdd)"]
        supply = fourier.window_mean(time, power, output.start, output.stop)
        current = fourier.window_mean(time, columns["i(vvdd)"], output.start, output.stop)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    if source.amplitude == 0:
        raise MeasureError(f"{path}: no input tone at {tone:.6g} Hz")

    figures = {
        "gain_db": 20 * np.log10(output.amplitude / source.amplitude),
        "supply_mw": supply * 1e3,
        "supply_error_pct": 100 * abs(current / final - 1),
    }
    notes = [
        f"tone fitted over {output.cycles} cycles, "
        f"{output.start:.6g} to {output.stop:.6g} s"
    ]

    # a supply that never settles withholds this turn-on, which no row reads,
    # and leaves supply_error_pct to fail
    try:
        figures["turnon_ns"] = (_settled(time, columns, final, 1 / tone) - enabled) * 1e9
    except MeasureError as error:
        notes.append(f"turnon_ns withheld: supply current {error}")
    return figures, notes


def post_enable(directory):
    """Turn-on of the enable edge alone, with the supply current averaged
    over one period of the tran bench's tone, as that bench does."""
    names = ["v(vdd)", "i(vvdd)", "v(en)"]
    path, time, columns, final = _enabled_run(Path(directory), "enable", names)
    try:
        enabled = fourier.rising_crossing(time, columns["v(en)"], _half_swing(columns))
        settled = _settled(time, columns, final, 1 / TONE)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return {"turnon_ns": (settled - enabled) * 1e9}, []


def post_disable(directory):
    """Turn-off of the enable edge, from EN falling through half swing until
    the supply current stays under the supply_off bound."""
    names = ["v(vdd)", "i(vvdd)", "v(en)"]
    path, _, time, columns, final = _edge_run(Path(directory), "disable", names)
    try:
        disabled = fourier.falling_crossing(time, columns["v(en)"], _half_swing(columns))
    except MeasureError as error:
        raise MeasureError(f"{path}: EN {error}") from None
    # in magnitude, so that current pushed back into the supply is not taken as off
    try:
        off = fourier.stays_below(time, np.abs(columns["i(vvdd)"]), SUPPLY_OFF)
    except MeasureError as error:
        raise MeasureError(f"{path}: supply current in A {error}") from None
    if off <= disabled:
        raise MeasureError(
            f"{path}: supply current under {SUPPLY_OFF:.6g} A from {off:.6g} s, "
            f"before EN falls at {disabled:.6g} s, so the run did not start enabled"
        )

    figures = {
        "turnoff_ns": (off - disabled) * 1e9,
        "supply_off_final_ua": -final * 1e6,
    }
    return figures, []


def post_bleeder(directory):
    directory = Path(directory)
    product_frequency, product = pin_noise_figure(directory / "bleeder_product.dat")
    grounded_frequency, grounded = pin_noise_figure(directory / "bleeder_grounded.dat")
    supply_path = directory / "bleeder_supply.dat"
    supply = read_point(supply_path, ["i(vddproduct)", "i(vddgrounded)"])

    product_ma = -supply["i(vddproduct)"] * 1e3
    grounded_ma = -supply["i(vddgrounded)"] * 1e3
    product_nf = band.value_at(product_frequency, product, BAND_STOP)
    grounded_nf = band.value_at(grounded_frequency, grounded, BAND_STOP)

    figures = {
        "nf_product_2g7_db": product_nf,
        "nf_grounded_2g7_db": grounded_nf,
        "supply_product_ma": product_ma,
        "supply_grounded_ma": grounded_ma,
    }
    notes = []

    # the comparison is only fair at equal supply current
    mean = (abs(product_ma) + abs(grounded_ma)) / 2
    mismatch = abs(product_ma - grounded_ma) / mean if mean > 0 else float("inf")
    if mismatch > SUPPLY_MATCH:
        notes.append(
            f"nf_reduction_db withheld: supply currents {product_ma:.6g} mA and "
            f"{grounded_ma:.6g} mA differ by {mismatch:.2%}, "
            f"more than {SUPPLY_MATCH:.0%}"
        )
    else:
        figures["nf_reduction_db"] = grounded_nf - product_nf
    return figures, notes


LINEARITY_COLUMNS = ["v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(source)"]


def _linearity_table(path):
    time, columns = read_table(path, LINEARITY_COLUMNS, scale="time")
    for name in LINEARITY_COLUMNS:
        require_real(path, name, columns[name])
    output = columns["v(outp)"] - columns["v(outn)"]
    pins = columns["v(inp)"] - columns["v(inn)"]
    return time, output, pins, columns["v(source)"]


def _pin_dbm(emf):
    """Power available at the pins from the source EMF, the pad's loss de-embedded."""
    return linearity.available_dbm(emf, SOURCE_RESISTANCE) - PAD_LOSS_DB


def _drift_db(amplitudes):
    levels = 20 * np.log10(np.asarray(amplitudes))
    return float(np.max(levels) - np.min(levels))


def _check_window(start):
    if start < COUPLING_SETTLED:
        raise MeasureError(
            f"window opens at {start:.6g} s, before the coupling networks "
            f"settle at {COUPLING_SETTLED:.6g} s"
        )


def _check_steady(drift, what):
    if drift > SETTLED_DRIFT_DB:
        raise MeasureError(
            f"{what} moves by {drift:.3g} dB across the window, "
            f"more than {SETTLED_DRIFT_DB} dB, so it has not settled"
        )


def write_lines(path, fit):
    rows = ["line frequency_hz amplitude_v phase_rad level_dbv"]
    for line, frequency in sorted(fit.frequencies.items(), key=lambda item: item[1]):
        phasor = fit.phasors[line]
        level = 20 * np.log10(abs(phasor)) if abs(phasor) > 0 else -np.inf
        rows.append(f"{line} {frequency:.9e} {abs(phasor):.6e} {np.angle(phasor):.6f} {level:.3f}")
    Path(path).write_text("\n".join(rows) + "\n")


def two_tone_frequencies():
    """The tones of the twotone deck, whose centre signoff sets with --at
    center=...; without it the deck's own 1.8 GHz stands."""
    centre = os.environ.get("SIGNOFF_CENTER", str(BAND_CENTER))
    try:
        centre = float(centre)
    except ValueError:
        raise MeasureError(f"SIGNOFF_CENTER is {centre!r}, not a frequency") from None
    return centre - TWO_TONE_SPACING / 2, centre + TWO_TONE_SPACING / 2


def post_twotone(directory):
    directory = Path(directory)
    path = directory / "twotone.dat"
    time, output, pins, emf = _linearity_table(path)
    lower, upper = two_tone_frequencies()
    spacing = upper - lower
    start = time[-1] - TWO_TONE_PERIODS / spacing

    def fit(values, begin, periods=TWO_TONE_PERIODS):
        return linearity.fit_two_tone(time, values, lower, upper, begin, periods)

    try:
        _check_window(start)
        lines = fit(output, start)
        source = fit(emf, start)
        pin = fit(pins, start)

        input_levels = [_pin_dbm(amplitude) for amplitude in source.fundamentals]
        if abs(input_levels[1] - input_levels[0]) > 0.01:
            raise MeasureError(
                f"source tones differ, {input_levels[0]:.4g} and {input_levels[1]:.4g} dBm"
            )
        input_dbm = float(np.mean(input_levels))
        sides = linearity.iip3_sides(input_dbm, lines.fundamentals, lines.im3)

        periods = [fit(output, start + index / spacing, 1) for index in range(TWO_TONE_PERIODS)]
        fund_drift = max(_drift_db([part.amplitude(line) for part in periods]) for line in ("lower", "upper"))
        im3_drift = max(_drift_db([part.amplitude(line) for part in periods]) for line in ("lower_im3", "upper_im3"))
        _check_steady(fund_drift, "the fundamental")
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None

    write_lines(directory / "twotone_lines.txt", lines)
    figures = {
        "input_dbm": input_dbm,
        "gain_db": 20 * np.log10(np.mean(lines.fundamentals) / np.mean(pin.fundamentals)),
        "fund_lower_dbv": 20 * np.log10(lines.amplitude("lower")),
        "fund_upper_dbv": 20 * np.log10(lines.amplitude("upper")),
        "im3_lower_dbv": 20 * np.log10(lines.amplitude("lower_im3")),
        "im3_upper_dbv": 20 * np.log10(lines.amplitude("upper_im3")),
        "iip3_lower_dbm": float(sides[0]),
        "iip3_upper_dbm": float(sides[1]),
        "iip3_dbm": float(np.min(sides)),
        "fund_drift_db": fund_drift,
        "im3_drift_db": im3_drift,
    }
    notes = [
        f"lines fitted over {lines.periods} periods of {spacing:.6g} Hz, "
        f"{lines.start:.6g} to {lines.stop:.6g} s, written to twotone_lines.txt"
    ]
    return figures, notes


def post_compression(directory):
    path = Path(directory) / "compression.dat"
    time, output, pins, emf = _linearity_table(path)
    start = time[-1] - COMPRESSION_CYCLES / TONE

    def fit(values, begin, cycles=COMPRESSION_CYCLES):
        return fourier.fit_tone(time, values, TONE, begin, cycles=cycles, harmonics=3)

    try:
        _check_window(start)
        tone = fit(output, start)
        source = fit(emf, start)
        pin = fit(pins, start)
        half = COMPRESSION_CYCLES // 2
        drift = _drift_db([fit(output, start + index * half / TONE, half).amplitude for index in range(2)])
        _check_steady(drift, "the fundamental")
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    if source.amplitude == 0 or pin.amplitude == 0:
        raise MeasureError(f"{path}: no input tone at {TONE:.6g} Hz")

    figures = {
        "input_dbm": _pin_dbm(source.amplitude),
        "output_dbv": 20 * np.log10(tone.amplitude),
        "gain_db": 20 * np.log10(tone.amplitude / pin.amplitude),
        "drift_db": drift,
    }
    notes = [f"tone fitted over {tone.cycles} cycles, {tone.start:.6g} to {tone.stop:.6g} s"]
    return figures, notes
