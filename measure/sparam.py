import numpy as np
import skrf

from measure.errors import MeasureError

# single-ended bench ports, numbered from 1 as in S_i_j
INP, OUTP, INN, OUTN = 1, 2, 3, 4

# skrf pairs neighbouring ports, so the bench order is rearranged to
# (inp, inn, outp, outn) to give differential input on mixed-mode port 1
PAIRED_ORDER = (INP, INN, OUTP, OUTN)


def single_ended_name(row, column):
    return f"S_{row}_{column}"


def assemble(columns, ports=4):
    """Stack S_i_j arrays into an (n, ports, ports) matrix."""
    rows = [
        [columns[single_ended_name(row, column)] for column in range(1, ports + 1)]
        for row in range(1, ports + 1)
    ]
    return np.moveaxis(np.array(rows, dtype=complex), -1, 0)


def mixed_mode(frequency, s, impedance=50.0):
    """Mixed-mode S of a bench four-port, ports ordered (d1, d2, c1, c2).

    The differential reference is twice and the common-mode reference half
    the single-ended impedance.
    """
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (4, 4) or len(frequency) != len(s):
        raise MeasureError(f"expected an (n, 4, 4) S matrix, got shape {s.shape}")

    order = [port - 1 for port in PAIRED_ORDER]
    paired = s[:, order][:, :, order]
    network = skrf.Network(
        frequency=skrf.Frequency.from_f(np.asarray(frequency, dtype=float), unit="Hz"),
        s=paired,
        z0=impedance,
    )
    network.se2gmm(p=2)
    return network.s


def differential(frequency, s, impedance=50.0):
    return mixed_mode(frequency, s, impedance)[:, :2, :2]


def common(frequency, s, impedance=50.0):
    return mixed_mode(frequency, s, impedance)[:, 2:, 2:]


def rollett(s):
    """Rollett K and |delta| of (n, 2, 2) two-port S."""
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    numerator = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2
    with np.errstate(divide="ignore", invalid="ignore"):
        k = numerator / (2 * abs(s12 * s21))
    return k, abs(delta)


def magnitude_db(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(abs(np.asarray(values)))
