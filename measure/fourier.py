import math
from dataclasses import dataclass

import numpy as np

from measure.constants import MIN_CYCLES
from measure.errors import MeasureError


@dataclass(frozen=True)
class Tone:
    amplitude: float
    phase: float
    offset: float
    harmonics: tuple
    start: float
    stop: float
    cycles: int


def _check_waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError("time and values must be matching 1-d arrays")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase strictly")
    return time, values


def whole_cycles(time, frequency, start):
    """Largest whole number of cycles from start to the end of the data."""
    return math.floor((time[-1] - start) * frequency * (1 + 1e-12))


def trapezoid_weights(time):
    steps = np.diff(time)
    weights = np.zeros_like(time)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    return weights


def fit_tone(time, values, frequency, start, cycles=None, harmonics=1, min_cycles=MIN_CYCLES):
    """Fit offset plus cosine and sine at the tone and its harmonics.

    The window starts at start and spans a whole number of cycles (the most
    that fit in the data unless cycles is given). The phase is that of
    amplitude * cos(2 pi f t + phase), referred to t = 0.
    """
    time, values = _check_waveform(time, values)
    if frequency <= 0:
        raise MeasureError(f"tone frequency {frequency:.6g} Hz must be positive")
    if not time[0] <= start < time[-1]:
        raise MeasureError(
            f"window start {start:.6g} s lies outside the data "
            f"({time[0]:.6g} to {time[-1]:.6g} s)"
        )

    available = whole_cycles(time, frequency, start)
    if cycles is None:
        cycles = available
    if cycles > available:
        raise MeasureError(
            f"{cycles} cycles from {start:.6g} s run past the end of the data "
            f"at {time[-1]:.6g} s"
        )
    if cycles < min_cycles:
        raise MeasureError(
            f"window of {cycles} cycle(s) from {start:.6g} s is shorter than {min_cycles}"
        )

    stop = min(start + cycles / frequency, time[-1])
    inside = (time >= start) & (time <= stop)
    local = time[inside] - start
    samples = values[inside]

    # a step longer than half a period of the top harmonic would alias
    period = 1 / (frequency * harmonics)
    edges = np.concatenate(([0.0], local, [stop - start]))
    if np.max(np.diff(edges)) > period / 2:
        raise MeasureError(
            f"time step up to {np.max(np.diff(edges)):.3g} s is too coarse "
            f"for harmonic {harmonics} of {frequency:.6g} Hz"
        )

    # weight by the local step so that dense stretches do not dominate
    columns = [np.ones_like(local)]
    for order in range(1, harmonics + 1):
        angle = 2 * np.pi * order * frequency * local
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns)
    root = np.sqrt(trapezoid_weights(local))
    solution, *_ = np.linalg.lstsq(basis * root[:, None], samples * root, rcond=None)

    amplitudes = []
    phases = []
    for order in range(1, harmonics + 1):
        cosine, sine = solution[2 * order - 1], solution[2 * order]
        amplitudes.append(math.hypot(cosine, sine))
        shifted = math.atan2(-sine, cosine) - 2 * np.pi * order * frequency * start
        phases.append(math.remainder(shifted, 2 * np.pi))

    return Tone(
        amplitude=amplitudes[0],
        phase=phases[0],
        offset=float(solution[0]),
        harmonics=tuple(amplitudes),
        start=start,
        stop=stop,
        cycles=cycles,
    )


def window_mean(time, values, start, stop):
    """Time average from start to stop, trapezoidal on the given steps."""
    time, values = _check_waveform(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(
            f"window {start:.6g} to {stop:.6g} s lies outside the data "
            f"({time[0]:.6g} to {time[-1]:.6g} s)"
        )
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (stop - start))


def settling_time(time, values, final, tolerance, period):
    """First time after which the one-period average of values stays within
    tolerance of final, to the end of the data."""
    time, values = _check_waveform(time, values)
    if final == 0:
        raise MeasureError("final value is zero, no relative tolerance")
    if period <= 0 or time[-1] - time[0] < 2 * period:
        raise MeasureError(f"data shorter than two periods of {period:.6g} s")

    # centred box average on a uniform grid of a hundred points a period
    step = period / 100
    grid = np.arange(time[0], time[-1] + step / 2, step)
    samples = np.interp(grid, time, values)
    box = np.ones(100) / 100
    average = np.convolve(samples, box, mode="valid")
    centres = grid[:len(average)] + 49.5 * step

    outside = np.abs(average / final - 1) > tolerance
    if outside[-1]:
        raise MeasureError(
            f"not within {tolerance:.0%} of {final:.6g} by the end of the data, "
            f"last one-period average {average[-1]:.6g}"
        )
    if not outside.any():
        return float(centres[0])
    return float(centres[np.nonzero(outside)[0][-1] + 1])


def _between(time, values, level, k):
    share = (level - values[k]) / (values[k + 1] - values[k])
    return float(time[k] + share * (time[k + 1] - time[k]))


def rising_crossing(time, values, level):
    """First time values rise through level, linearly interpolated."""
    time, values = _check_waveform(time, values)
    above = values >= level
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if len(rises) == 0:
        raise MeasureError(f"never rises through {level:.6g}")
    return _between(time, values, level, rises[0])


def falling_crossing(time, values, level):
    """First time values fall through level, linearly interpolated."""
    time, values = _check_waveform(time, values)
    above = values >= level
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) == 0:
        raise MeasureError(f"never falls through {level:.6g}")
    return _between(time, values, level, falls[0])


def stays_below(time, values, level):
    """Time of the last fall through level, after which values stay below it
    to the end of the data, linearly interpolated."""
    time, values = _check_waveform(time, values)
    above = values >= level
    if above[-1]:
        dips = np.count_nonzero(above[:-1] & ~above[1:])
        history = f", after {dips} excursion(s) below it" if dips else ""
        raise MeasureError(
            f"not below {level:.6g} at the end of the data{history}, "
            f"last value {values[-1]:.6g} at {time[-1]:.6g} s"
        )
    if not above.any():
        raise MeasureError(f"below {level:.6g} from the start of the data")
    return _between(time, values, level, np.nonzero(above)[0][-1])
