import math
from dataclasses import dataclass

import numpy as np

from measure.errors import MeasureError
from measure.fourier import _check_waveform, trapezoid_weights

# intermodulation lines as multiples of (lower tone, upper tone)
LINES = {
    "spacing": (-1, 1),
    "lower_im5": (3, -2),
    "lower_im3": (2, -1),
    "lower": (1, 0),
    "upper": (0, 1),
    "upper_im3": (-1, 2),
    "upper_im5": (-2, 3),
    "lower_second": (2, 0),
    "sum": (1, 1),
    "upper_second": (0, 2),
    "lower_third": (3, 0),
    "lower_sum3": (2, 1),
    "upper_sum3": (1, 2),
    "upper_third": (0, 3),
}


def _finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}, not a finite number")
    return value


def _positive(name, value):
    value = _finite(name, value)
    if value <= 0:
        raise MeasureError(f"{name} is {value:.6g}, it must be positive")
    return value


def intercept_amplitude(a1, a3):
    """Input amplitude per tone at the third-order intercept of y = a1 x + a3 x^3."""
    a1 = _finite("a1", a1)
    a3 = _finite("a3", a3)
    if a3 == 0:
        raise MeasureError("a3 is zero, so the transfer has no third-order intercept")
    if a1 == 0:
        raise MeasureError("a1 is zero, so there is no linear term to intercept")
    return math.sqrt(4 / 3 * abs(a1 / a3))


def available_dbm(amplitude, resistance):
    """Power in dBm available from an EMF of this peak amplitude behind resistance."""
    amplitude = _positive("amplitude", amplitude)
    resistance = _positive("resistance", resistance)
    return 10 * math.log10(amplitude**2 / (8 * resistance) / 1e-3)


def amplitude_for_dbm(dbm, resistance):
    """Peak EMF that makes dbm available behind resistance."""
    dbm = _finite("power", dbm)
    resistance = _positive("resistance", resistance)
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (dbm / 10))


@dataclass(frozen=True)
class TwoTone:
    lower: float
    upper: float
    frequencies: dict
    phasors: dict
    offset: float
    start: float
    stop: float
    periods: int

    def amplitude(self, line):
        return abs(self.phasors[line])

    @property
    def fundamentals(self):
        return self.amplitude("lower"), self.amplitude("upper")

    @property
    def im3(self):
        return self.amplitude("lower_im3"), self.amplitude("upper_im3")


def fit_two_tone(time, values, first, second, start, periods):
    """Least-squares fit of dc and the intermodulation lines of two tones.

    The window runs from start over whole periods of the tone spacing. Each
    phasor c gives the line as Re(c exp(j 2 pi f t)), referred to t = 0. The
    tones may be given in either order.
    """
    time, values = _check_waveform(time, values)
    if not np.all(np.isfinite(values)):
        raise MeasureError("values hold NaN or infinite samples")
    first = _positive("first tone", first)
    second = _positive("second tone", second)
    if first == second:
        raise MeasureError(f"both tones are at {first:.6g} Hz")
    if periods != int(periods) or periods < 1:
        raise MeasureError(f"{periods} periods of the spacing, a whole number of at least 1 is needed")
    periods = int(periods)

    lower, upper = sorted((first, second))
    length = periods / (upper - lower)
    stop = start + length
    if not time[0] <= start or stop > time[-1] + 1e-9 * length:
        raise MeasureError(
            f"window {start:.6g} to {stop:.6g} s lies outside the data "
            f"({time[0]:.6g} to {time[-1]:.6g} s)"
        )
    stop = min(stop, time[-1])

    frequencies = {line: m * lower + n * upper for line, (m, n) in LINES.items()}

    # the window edges are interpolated so that the weights span it exactly
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    local = grid - start

    steps = np.diff(grid)
    if np.max(steps) > 0.5 / max(frequencies.values()):
        raise MeasureError(
            f"time step up to {np.max(steps):.3g} s is too coarse "
            f"for the line at {max(frequencies.values()):.6g} Hz"
        )

    columns = [np.ones_like(local)]
    for frequency in frequencies.values():
        angle = 2 * np.pi * frequency * local
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns)
    root = np.sqrt(trapezoid_weights(local))
    solution, *_ = np.linalg.lstsq(basis * root[:, None], samples * root, rcond=None)

    phasors = {}
    for index, (line, frequency) in enumerate(frequencies.items()):
        cosine, sine = solution[2 * index + 1], solution[2 * index + 2]
        phasors[line] = complex(cosine, -sine) * np.exp(-2j * np.pi * frequency * start)

    return TwoTone(
        lower=lower,
        upper=upper,
        frequencies=frequencies,
        phasors=phasors,
        offset=float(solution[0]),
        start=start,
        stop=stop,
        periods=periods,
    )


def _amplitude_pair(name, amplitudes):
    amplitudes = np.abs(np.asarray(amplitudes, dtype=complex))
    if amplitudes.shape != (2,):
        raise MeasureError(f"{name} needs one amplitude for each side, got shape {amplitudes.shape}")
    if not np.all(np.isfinite(amplitudes)):
        raise MeasureError(f"{name} holds a value that is not finite")
    if np.any(amplitudes == 0):
        raise MeasureError(f"{name} holds a zero amplitude")
    return amplitudes


def iip3_sides(input_dbm_per_tone, fundamental_amplitudes, im3_amplitudes):
    """IIP3 in dBm of each side, P_in + (P_fund - P_im3) / 2.

    The amplitudes pair up by position, each IM3 line with the tone beside it.
    """
    input_dbm_per_tone = _finite("input power", input_dbm_per_tone)
    fundamentals = _amplitude_pair("fundamental amplitudes", fundamental_amplitudes)
    products = _amplitude_pair("IM3 amplitudes", im3_amplitudes)
    return input_dbm_per_tone + 10 * np.log10(fundamentals / products)


def two_tone_iip3(input_dbm_per_tone, fundamental_amplitudes, im3_amplitudes):
    """IIP3 in dBm of the worse side."""
    return float(np.min(iip3_sides(input_dbm_per_tone, fundamental_amplitudes, im3_amplitudes)))


def compression_point(input_dbm, gain_db, drop_db=1.0, flat_db=0.1):
    """Input power where the gain first falls drop_db below that of the
    lowest step, interpolated linearly between steps.

    The two lowest steps must agree within flat_db, so that the first is
    small-signal.
    """
    input_dbm = np.asarray(input_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if input_dbm.ndim != 1 or input_dbm.shape != gain_db.shape or len(input_dbm) < 2:
        raise MeasureError("input powers and gains must be matching lists of at least two steps")
    if not (np.all(np.isfinite(input_dbm)) and np.all(np.isfinite(gain_db))):
        raise MeasureError("input powers and gains must be finite")
    if np.any(np.diff(input_dbm) <= 0):
        raise MeasureError("input powers must increase strictly")

    reference = gain_db[0]
    if abs(gain_db[1] - reference) > flat_db:
        raise MeasureError(
            f"gain moves by {gain_db[1] - reference:.3g} dB between the two lowest steps, "
            f"more than {flat_db} dB, so {input_dbm[0]:.6g} dBm is not small-signal"
        )
    target = reference - drop_db
    below = np.nonzero(gain_db <= target)[0]
    if len(below) == 0:
        raise MeasureError(
            f"gain falls by at most {reference - gain_db.min():.3g} dB up to "
            f"{input_dbm[-1]:.6g} dBm, never by {drop_db} dB"
        )
    index = below[0]
    share = (gain_db[index - 1] - target) / (gain_db[index - 1] - gain_db[index])
    return float(input_dbm[index - 1] + share * (input_dbm[index] - input_dbm[index - 1]))
