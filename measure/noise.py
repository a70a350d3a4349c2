import numpy as np
from scipy.constants import k as BOLTZMANN

from measure.constants import SOURCE_RESISTANCE, T0
from measure.errors import MeasureError


def noise_factor(input_noise, temperature=T0, resistance=SOURCE_RESISTANCE):
    """Noise factor from the input-referred noise voltage density (V/sqrt(Hz))."""
    input_noise = np.asarray(input_noise, dtype=float)
    if np.any(input_noise <= 0):
        raise MeasureError("input-referred noise must be positive")
    return input_noise**2 / (4 * BOLTZMANN * temperature * resistance)


def noise_figure_db(input_noise, temperature=T0, resistance=SOURCE_RESISTANCE):
    return 10 * np.log10(noise_factor(input_noise, temperature, resistance))


def deembed_pad(figure_db, loss_db):
    """Noise figure behind a matched resistive pad held at T0.

    Such a pad has a noise factor equal to its loss, so Friis reduces to
    F = L * F_behind and the loss comes straight off in dB.
    """
    return np.asarray(figure_db, dtype=float) - loss_db
