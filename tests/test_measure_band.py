import numpy as np
import pytest

from measure import MeasureError
from measure.band import value_at, worst
from measure.constants import BAND_START, BAND_STOP

# 100 points a decade, so neither band edge falls on a sample
FREQUENCY = np.logspace(7, 10, 301)
DECADES = np.log10(FREQUENCY / 1e9)
LOW = np.log10(BAND_START / 1e9)
HIGH = np.log10(BAND_STOP / 1e9)


def test_value_is_linear_in_log_frequency():
    assert value_at(FREQUENCY, 3 * DECADES, 1.8e9) == pytest.approx(3 * np.log10(1.8), abs=1e-12)
    assert value_at(FREQUENCY, 3 * DECADES, FREQUENCY[0]) == pytest.approx(-6)
    assert value_at(FREQUENCY, 3 * DECADES, FREQUENCY[-1]) == pytest.approx(3)


@pytest.mark.parametrize(
    "slope, kind, edge",
    [
        (+2.0, "min", LOW),
        (+2.0, "max", HIGH),
        (-2.0, "min", HIGH),
        (-2.0, "max", LOW),
    ],
)
def test_worst_lands_on_exact_band_edge(slope, kind, edge):
    values = slope * DECADES
    assert worst(FREQUENCY, values, BAND_START, BAND_STOP, kind) == pytest.approx(slope * edge, abs=1e-12)


def test_worst_finds_inner_peak_and_ignores_outside():
    values = -((DECADES - np.log10(1.5)) ** 2)
    values[FREQUENCY < 0.5e9] = 10.0
    values[FREQUENCY > 5e9] = -10.0
    peak = values[(FREQUENCY > BAND_START) & (FREQUENCY < BAND_STOP)].max()

    assert worst(FREQUENCY, values, BAND_START, BAND_STOP, "max") == peak
    assert worst(FREQUENCY, values, BAND_START, BAND_STOP, "min") == pytest.approx(
        min(-((LOW - np.log10(1.5)) ** 2), -((HIGH - np.log10(1.5)) ** 2)), abs=1e-4
    )


@pytest.mark.parametrize("start, stop", [(5e6, BAND_STOP), (BAND_START, 20e9), (BAND_STOP, BAND_START)])
def test_refuses_band_outside_data(start, stop):
    with pytest.raises(MeasureError):
        worst(FREQUENCY, DECADES, start, stop, "max")


def test_refuses_point_outside_data():
    with pytest.raises(MeasureError, match="outside the sweep"):
        value_at(FREQUENCY[:150], DECADES[:150], BAND_STOP)
