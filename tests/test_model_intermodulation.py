import numpy as np
import pytest

from model import intermodulation
from model.errors import ModelError

POINT = np.array([0.6, 0.3, -0.05])
# i = g u0 + gds u1 + gmb u2 + c u0^2 + d u0^3, per finger
COEFFICIENTS = {(0,): 4e-4, (1,): 3e-5, (2,): 5e-5, (0, 0): 2e-3, (0, 0, 0): -6e-3}


def finger_current(offsets):
    return sum(value * np.prod(offsets[:, list(monomial)], axis=1)
               for monomial, value in COEFFICIENTS.items()) + 3e-5


def write_tables(directory, name, fingers):
    """Tables as the table deck writes them: the gate swept inside the drain,
    one file a bulk step, the holding source's current out of the drain."""
    steps = np.round(np.arange(-0.04, 0.045, 0.01), 9)
    for index, bulk in enumerate(steps):
        rows = []
        for drain in steps:
            for gate in steps:
                current = finger_current(np.array([[gate, drain, bulk]]))[0]
                rows.append(f"{POINT[0] + gate:.9e} {-current:.12e} {POINT[1] + drain:.9e}")
        text = " v-sweep i(vtable_d) v(table_d)\n" + "\n".join(rows) + "\n"
        (directory / f"table_{name}_{index}.dat").write_text(text)
    return steps


def test_tables_read_with_the_drain_current_into_the_drain(tmp_path):
    steps = write_tables(tmp_path, "pair", 48)
    offsets, currents = intermodulation.read_table_currents(tmp_path, "pair", POINT, steps, steps, 48)
    assert offsets.shape == (9 ** 3, 3)
    assert currents == pytest.approx(48 * finger_current(offsets), rel=1e-9, abs=1e-15)


def test_fit_recovers_the_coefficients_with_their_signs(tmp_path):
    steps = write_tables(tmp_path, "pair", 1)
    offsets, currents = intermodulation.read_table_currents(tmp_path, "pair", POINT, steps, steps, 1)
    for degree in intermodulation.FIT_DEGREES:
        fitted = intermodulation.fit(offsets, currents, degree)
        for monomial, value in COEFFICIENTS.items():
            assert fitted[monomial] == pytest.approx(value, rel=1e-6)
        assert abs(fitted[(1, 1)]) < 1e-9


def test_first_order_error_of_the_simulator_s_own_figures_is_nil():
    small_signal = {"gm": 4e-4, "gds": 3e-5, "gmb": 5e-5}
    assert intermodulation.first_order_error("pair", COEFFICIENTS, small_signal, 3) == pytest.approx(0)


@pytest.mark.parametrize("changed, error", [({"gm": 2e-4}, 1.0), ({"gds": 2.5e-5}, 0.2), ({"gmb": 1e-4}, 0.5)])
def test_first_order_error_reads_a_wrong_scale(changed, error):
    small_signal = {"gm": 4e-4, "gds": 3e-5, "gmb": 5e-5} | changed
    assert intermodulation.first_order_error("pair", COEFFICIENTS, small_signal, 3) == pytest.approx(error)


def test_first_order_error_refuses_a_gm_that_is_not_positive():
    with pytest.raises(ModelError):
        intermodulation.first_order_error("pair", COEFFICIENTS, {"gm": -4e-4, "gds": 3e-5, "gmb": 5e-5}, 3)


def test_a_table_with_the_sign_flipped_reads_an_error_of_two(tmp_path):
    steps = write_tables(tmp_path, "pair", 1)
    offsets, currents = intermodulation.read_table_currents(tmp_path, "pair", POINT, steps, steps, 1)
    fitted = intermodulation.fit(offsets, -currents, 5)
    small_signal = {"gm": 4e-4, "gds": 3e-5, "gmb": 5e-5}
    assert intermodulation.first_order_error("pair", fitted, small_signal, 3) == pytest.approx(2, rel=1e-6)
