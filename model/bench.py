from pathlib import Path

import numpy as np

from measure import band
from measure.benches import differential_gain, pin_noise_figure
from measure.constants import BAND_CENTER, BAND_START, BAND_STOP, NOISE_BAND_START
from model import blocks, distortion, intermodulation, lna, simulate
from model.errors import ModelError


def in_band(frequency):
    return (frequency >= BAND_START * (1 - 1e-9)) & (frequency <= BAND_STOP * (1 + 1e-9))


def main():
    corner = simulate.environment()
    directory = Path(corner["SIGNOFF_DIR"])
    temperature = float(corner["SIGNOFF_TEMP"])
    fingers, bleeder_sign = simulate.prepare(directory, corner["SIGNOFF_HEADER"],
                                             corner["SIGNOFF_NETLIST"])

    # the whole lna: operating point, gain and noise as transistors
    simulate.run(directory, "lna")
    point = blocks.read_operating_point(directory)

    # blocks at that operating point
    simulate.write_bias(directory, vars(point))
    simulate.run(directory, "blocks")
    coefficients = blocks.read_blocks(directory, fingers, bleeder_sign)

    centre = int(np.argmin(abs(coefficients.frequency - BAND_CENTER)))
    # signed, so that a gate coupled to its own input moves with it
    coupling = coefficients.coupling[centre].real
    bleeder_coupling = coefficients.bleeder_coupling[centre].real
    simulate.write_bias(directory, {
        **vars(point), "coupling": coupling, "bleeder_coupling": bleeder_coupling,
        "drain_coupling": coefficients.drain_coupling[centre].real,
        "bleeder_drain_coupling": coefficients.bleeder_drain_coupling[centre].real,
        "bleeder_sign": bleeder_sign, "branch_current": coefficients.il})
    for deck in ["transfer_pair", "transfer_bleeder", "transfer_cascode"]:
        simulate.run(directory, deck)
    transfers = blocks.read_transfers(directory, distortion.OFFSETS, distortion.DRAIN_VOLTAGES,
                                      coefficients.il)

    # the model
    model = lna.small_signal(coefficients, temperature)
    emf, output, offset = distortion.composed(transfers)

    frequency, transistor_nf = pin_noise_figure(directory / "noise.dat")
    if len(frequency) != len(model.frequency) or np.any(abs(frequency / model.frequency - 1) > 1e-6):
        raise ModelError("the transistor and model noise runs have different frequencies")
    _, transistor_gain = differential_gain(directory)
    band_points = in_band(frequency)
    if band_points.sum() < 10:
        raise ModelError("too few frequencies in the band")
    error = model.noise_figure_db - transistor_nf

    np.savetxt(
        directory / "model_nf.dat",
        np.column_stack([frequency, model.noise_figure_db, transistor_nf,
                         model.gain_db, transistor_gain, model.s11_db]),
        header="frequency nf_model_db nf_transistors_db gain_model_db gain_transistors_db s11_model_db",
        comments="",
    )

    memoryless, memoryless_spread = distortion.iip3_dbm(emf, output, offset)
    with_memory, table_error = intermodulation.analyse(directory, corner["SIGNOFF_NETLIST"],
                                                       simulate.ROOT / "circuits" / "lna.spice")
    iip3 = {centre: intermodulation.judged(by_degree) for centre, by_degree in with_memory}
    np.savetxt(
        directory / "model_iip3.dat",
        np.array([[centre, *iip3[centre]] for centre in sorted(iip3)]),
        header="frequency iip3_dbm bound fit_spread_db", comments="",
    )
    first, _ = distortion.taylor(emf, output, offset)

    # the half circuit from the n side's blocks, which a symmetric core makes equal
    other = lna.small_signal(blocks.read_blocks(directory, fingers, bleeder_sign, side="n"),
                             temperature)
    sides = max(abs(model.noise_figure_db - other.noise_figure_db)[band_points].max(),
                abs(model.gain_db - other.gain_db)[band_points].max())

    figures = {
        "iip3_dbm": iip3[BAND_CENTER][0],
        "iip3_bound": float(iip3[BAND_CENTER][1]),
        "iip3_fit_spread_db": iip3[BAND_CENTER][2],
        "iip3_0g9_dbm": iip3[NOISE_BAND_START][0],
        "iip3_2g7_dbm": iip3[BAND_STOP][0],
        "table_first_order_error": table_error,
        "iip3_memoryless_dbm": memoryless,
        "iip3_memoryless_spread_db": memoryless_spread,
        "p1db_dbm": distortion.p1db_dbm(emf, output, offset),
        "nf_error_db": abs(error[band_points]).max(),
        "gain_error_db": abs((model.gain_db - transistor_gain)[band_points]).max(),
        "transfer_gain_error_db": abs(20 * np.log10(abs(first) / model.emf_gain[centre])),
        "side_difference_db": sides,
        "nf_1g8_db": band.value_at(frequency, model.noise_figure_db, BAND_CENTER),
        "s11_max_db": model.s11_db[band_points].max(),
        "gm1_ms": 1e3 * coefficients.gm1,
        "coupling": coupling,
        "gm5_ms": 1e3 * coefficients.gm5,
        "bleeder_coupling": bleeder_coupling,
        "g_1g8_ms": 1e3 * abs(model.transconductance[centre]),
        "g5_1g8_ms": 1e3 * abs(coefficients.bleeder_transconductance[centre]),
        "il_ma": 1e3 * coefficients.il,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ModelError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
