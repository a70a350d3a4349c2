import numpy as np
import pytest

from model import volterra

LOWER, UPPER = 1.0e9, 1.005e9


def single(value):
    return np.array([value], dtype=complex)


def test_mix_of_a_cube_at_the_lower_product():
    components = {(1, 0): (1, single(2.0)), (0, 1): (1, single(3.0j))}
    # x^3 with x = Re(X1 e^jw1t) + Re(X2 e^jw2t) has (3/4) X1^2 X2* at 2 w1 - w2
    assert volterra.mix((0, 0, 0), components, volterra.LOWER_IM3, 3) == pytest.approx(
        0.75 * 4 * (-3.0j))


def test_mix_of_a_square_at_the_spacing_and_the_harmonic():
    components = {(1, 0): (1, single(2.0)), (0, 1): (1, single(1 + 1j))}
    assert volterra.mix((0, 0), components, volterra.SPACING, 2) == pytest.approx(2.0 * (1 + 1j))
    assert volterra.mix((0, 0), components, (2, 0), 2) == pytest.approx(0.5 * 4.0)


def test_cubic_device_behind_an_rc():
    resistance, capacitance, cubic = 50.0, 2e-12, 0.02

    def node(frequency):
        return 1 / (1 + 2j * np.pi * frequency * resistance * capacitance)

    first = {(1, 0): {"device": single(node(LOWER))}, (0, 1): {"device": single(node(UPPER))}}
    zero = {("device", "device"): single(0)}
    common_mode = {volterra.SPACING: zero, (2, 0): zero, (0, 2): zero}
    for target, (near, far) in [(volterra.LOWER_IM3, (LOWER, UPPER)),
                                (volterra.UPPER_IM3, (UPPER, LOWER))]:
        product = 2 * near - far
        # the device draws its current out of the node
        output = {"device": -resistance * node(product)}
        im3, parts = volterra.intermodulation({"device": {(0, 0, 0): cubic}}, first, common_mode,
                                              output, target)
        expected = -resistance * node(product) * cubic * 0.75 * node(near) ** 2 * np.conj(node(far))
        assert im3 == pytest.approx(expected, rel=1e-12)
        assert parts["device"][1] == 0


def pair_network(transconductance, tail):
    """A balanced pair of transconductors i = g u + c2 u^2, u = v_in - v_tail,
    whose currents join in a tail node of impedance tail(f) to ground. Each
    side's drive is half the differential source, and the output is the
    difference of the two currents."""
    def common(frequency):
        # both sides' injected currents enter the tail, which the devices'
        # own transconductance loads
        effective = tail(frequency) / (1 + 2 * transconductance * tail(frequency))
        return single(-2 * effective)

    first = {(1, 0): {"pair": single(0.5)}, (0, 1): {"pair": single(0.5)}}
    common_mode = {volterra.SPACING: {("pair", "pair"): common(UPPER - LOWER)},
                   (2, 0): {("pair", "pair"): common(2 * LOWER)},
                   (0, 2): {("pair", "pair"): common(2 * UPPER)}}
    return first, common_mode, common


def test_square_law_pair_feeding_a_common_mode_impedance():
    transconductance, square = 0.02, 0.05
    resistance, capacitance = 200.0, 1e-12

    def tail(frequency):
        return resistance / (1 + 2j * np.pi * frequency * resistance * capacitance)

    first, common_mode, common = pair_network(transconductance, tail)
    coefficients = {(0,): transconductance, (0, 0): square}
    im3, parts = volterra.intermodulation({"pair": coefficients}, first, common_mode,
                                          {"pair": 2.0}, volterra.LOWER_IM3)

    def effective(frequency):
        return -common(frequency)[0] / 2

    expected = -2 * square**2 * (np.conj(effective(UPPER - LOWER)) / 4 + effective(2 * LOWER) / 8)
    assert im3 == pytest.approx(expected, rel=1e-12)
    assert parts["pair"][0] == 0


def test_memoryless_pair_against_a_direct_solution():
    transconductance, square, resistance = 0.02, 0.05, 200.0
    first, common_mode, _ = pair_network(transconductance, lambda frequency: resistance)
    coefficients = {(0,): transconductance, (0, 0): square}
    im3, _ = volterra.intermodulation({"pair": coefficients}, first, common_mode,
                                      {"pair": 2.0}, volterra.LOWER_IM3)

    # the tail voltage solves 2 c2 v^2 - (2 g + 1/R) v + c2 e^2 / 2 = 0 at
    # every instant, and the output is g e - 2 c2 e v
    amplitude, samples, bins = 1e-3, 4096, (40, 41)
    phase = 2 * np.pi * np.arange(samples) / samples
    drive = amplitude * (np.cos(bins[0] * phase) + np.cos(bins[1] * phase))
    linear = 2 * transconductance + 1 / resistance
    tail = (linear - np.sqrt(linear**2 - 4 * square**2 * drive**2)) / (4 * square)
    output = transconductance * drive - 2 * square * drive * tail
    spectrum = 2 * np.fft.rfft(output) / samples
    line = spectrum[2 * bins[0] - bins[1]]
    assert abs(line) == pytest.approx(abs(im3) * amplitude**3, rel=1e-4)
    assert np.angle(line * np.conj(im3)) == pytest.approx(0, abs=1e-4)


def test_iip3_of_a_cubic_transfer():
    # y = a1 x + a3 x^3 has its intercept at x^2 = 4 a1 / (3 a3)
    a1, a3 = 10.0, 2.0
    im3 = 0.75 * a3
    iip3 = volterra.iip3_dbm(a1, im3, 50.0)
    amplitude = np.sqrt(4 * a1 / (3 * a3))
    assert iip3 == pytest.approx(10 * np.log10(amplitude**2 / (8 * 50.0) / 1e-3))


def test_iip3_refuses_a_zero_product():
    with pytest.raises(Exception):
        volterra.iip3_dbm(1.0, 0.0, 50.0)
