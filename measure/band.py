import numpy as np

from measure.errors import MeasureError

# wrdata prints nine significant digits, so a sweep meant to end on a band
# edge can land a few parts in 1e9 short of it
EDGE_TOLERANCE = 1e-8


def _check_sweep(frequency, values):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.shape != values.shape or frequency.ndim != 1:
        raise MeasureError("frequency and values differ in shape")
    if len(frequency) < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive and strictly increasing")
    return frequency, values


def _check_covered(frequency, point):
    low = frequency[0] * (1 - EDGE_TOLERANCE)
    high = frequency[-1] * (1 + EDGE_TOLERANCE)
    if not low <= point <= high:
        raise MeasureError(
            f"{point:.6g} Hz lies outside the sweep "
            f"({frequency[0]:.6g} to {frequency[-1]:.6g} Hz)"
        )
    return min(max(point, frequency[0]), frequency[-1])


def value_at(frequency, values, point):
    """Interpolate linearly in log frequency."""
    frequency, values = _check_sweep(frequency, values)
    point = _check_covered(frequency, point)
    return float(np.interp(np.log(point), np.log(frequency), values))


def worst(frequency, values, start, stop, kind):
    """Least or most value from start to stop, both edges included."""
    if kind not in ("min", "max"):
        raise MeasureError(f"unknown kind {kind!r}, use min or max")
    if not start < stop:
        raise MeasureError(f"band {start:.6g} to {stop:.6g} Hz is empty")
    frequency, values = _check_sweep(frequency, values)
    _check_covered(frequency, start)
    _check_covered(frequency, stop)

    inside = (frequency > start) & (frequency < stop)
    candidates = np.concatenate(
        (
            [value_at(frequency, values, start)],
            values[inside],
            [value_at(frequency, values, stop)],
        )
    )
    return float(candidates.min() if kind == "min" else candidates.max())
