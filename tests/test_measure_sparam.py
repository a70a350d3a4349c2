import math

import numpy as np
import pytest

from measure.sparam import INN, INP, OUTN, OUTP, common, differential, rollett

FREQUENCY = np.array([1e8, 1e9, 1e10])

# series 50 ohm then shunt 50 ohm, normalized ABCD = [[2, 1], [1, 1]]
# with A + B + C + D = 5:
#   S11 = (A + B - C - D) / 5 = 0.2    S22 = (-A + B - C + D) / 5 = -0.2
#   S21 = S12 = 2 / 5 = 0.4
#   delta = 0.2 * -0.2 - 0.4 * 0.4 = -0.2
#   K = (1 - 0.04 - 0.04 + 0.04) / (2 * 0.16) = 3
L_SECTION = np.array([[0.2, 0.4], [0.4, -0.2]])

# S11 = 0.5, S22 = 0.4, S21 = 2, S12 = 0.25:
#   delta = 0.5 * 0.4 - 0.25 * 2 = -0.3
#   K = (1 - 0.25 - 0.16 + 0.09) / (2 * 0.5) = 0.68
POTENTIALLY_UNSTABLE = np.array([[0.5, 0.25], [2.0, 0.4]])


def four_port(entries, count=len(FREQUENCY)):
    """Bench-numbered S entries {(row, column): value} at every frequency."""
    s = np.zeros((count, 4, 4), dtype=complex)
    for (row, column), value in entries.items():
        s[:, row - 1, column - 1] = value
    return s


def two_lines(first_out, second_out, line=L_SECTION, count=len(FREQUENCY)):
    """INP to first_out and INN to second_out, each line with two-port S."""
    line = np.broadcast_to(line, (count, 2, 2))
    entries = {}
    for source, sink in ((INP, first_out), (INN, second_out)):
        entries[source, source] = line[:, 0, 0]
        entries[source, sink] = line[:, 0, 1]
        entries[sink, source] = line[:, 1, 0]
        entries[sink, sink] = line[:, 1, 1]
    return four_port(entries, count)


def test_rollett_of_resistive_l_section():
    k, delta = rollett(L_SECTION)
    assert k == pytest.approx(3.0)
    assert delta == pytest.approx(0.2)


def test_rollett_of_potentially_unstable_two_port():
    k, delta = rollett(POTENTIALLY_UNSTABLE)
    assert k == pytest.approx(0.68)
    assert delta == pytest.approx(0.3)


def test_uncoupled_lines_keep_line_parameters_in_both_modes():
    s = two_lines(OUTP, OUTN)
    assert differential(FREQUENCY, s) == pytest.approx(np.broadcast_to(L_SECTION, (3, 2, 2)))
    assert common(FREQUENCY, s) == pytest.approx(np.broadcast_to(L_SECTION, (3, 2, 2)))


def test_crossed_lines_invert_differential_transmission():
    s = two_lines(OUTN, OUTP)
    sdd = differential(FREQUENCY, s)
    scc = common(FREQUENCY, s)
    assert sdd[:, 1, 0] == pytest.approx(-0.4)
    assert sdd[:, 0, 1] == pytest.approx(-0.4)
    assert scc[:, 1, 0] == pytest.approx(0.4)
    assert sdd[:, 0, 0] == pytest.approx(0.2)


def test_resistor_across_input_pair():
    # 300 ohm from INP to INN with 50 ohm ports: S11 = 300 / 400, S13 = 100 / 400
    # differential sees 300 against 100 ohm: Sdd11 = 200 / 400 = 0.5
    # common mode sees an open: Scc11 = 1
    s = four_port({(INP, INP): 0.75, (INN, INN): 0.75, (INP, INN): 0.25, (INN, INP): 0.25})
    assert differential(FREQUENCY, s)[:, 0, 0] == pytest.approx(0.5)
    assert common(FREQUENCY, s)[:, 0, 0] == pytest.approx(1.0)
    assert differential(FREQUENCY, s)[:, 1, 1] == pytest.approx(0.0)


def test_sparam_bench_figures(tmp_path, wrdata, measure_cli):
    # the potentially unstable lines fill the band and the L sections sit
    # below 100 MHz, where only K and delta may see them
    frequency = np.logspace(7, 10, 151)
    line = np.where((frequency < 1e8)[:, None, None], L_SECTION, POTENTIALLY_UNSTABLE)
    s = two_lines(OUTP, OUTN, line, len(frequency))
    columns = {f"S_{row}_{column}": s[:, row - 1, column - 1] for row in range(1, 5) for column in range(1, 5)}
    wrdata(tmp_path / "sparam.dat", "frequency", frequency, columns)

    result = measure_cli("sparam", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.figures == pytest.approx(
        {
            "s11_max_db": 20 * math.log10(0.5),
            "s21_1g8_db": 20 * math.log10(2.0),
            "k_min": 0.68,
            "delta_max": 0.3,
        },
        rel=1e-5,
    )
