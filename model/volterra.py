"""Third-order intermodulation by the method of nonlinear currents.

Each nonlinear device is a drain current i(u) in its controlling voltages
u = (vgs, vds, vbs), expanded about the operating point,

    i = sum c_a u^a    over monomials a of degree 1 to 3.

Two tones of complex amplitude A at w1 and w2 drive the source. The linear
circuit gives every device's first-order voltages U(w1) A and U(w2) A. The
device's second-order current is injected across it at w1 - w2 and 2 w1 and
gives second-order voltages, and the third-order current at 2 w1 - w2 is
made of the device's own cubic terms and of its quadratic terms mixing first-
and second-order voltages. That current, injected across every device, gives
the third-order output, and IIP3 follows from it and the fundamental.

In a balanced amplifier the two sides' first-order voltages are opposite, so
their second-order currents are equal and drive the common-mode half circuit,
and their third-order currents are opposite and drive the differential one.

A frequency is a pair (n1, n2) for n1 w1 + n2 w2. A signal's phasor P at a
positive frequency is the signal Re(P exp(j w t)).
"""

import itertools
import math

import numpy as np

from measure.linearity import available_dbm
from model.errors import ModelError

FIRST = [(1, 0), (0, 1)]
SPACING = (-1, 1)
LOWER_IM3 = (2, -1)
UPPER_IM3 = (-1, 2)
# the second-order products that reach each IM3 line, all at positive frequencies
SECOND = {LOWER_IM3: [SPACING, (2, 0)], UPPER_IM3: [SPACING, (0, 2)]}


def monomials(variables, degree):
    """Each monomial of one degree as a sorted tuple of variable indices."""
    return list(itertools.combinations_with_replacement(range(variables), degree))


def mix(monomial, components, target, order):
    """Phasor at the target frequency of a product of controlling voltages.

    components maps a frequency to (its order, the phasor of every variable).
    Every voltage is the sum of its components and their conjugates, at
    minus the frequency, each with half the phasor. The product's term at
    the target is the sum over every ordered choice of one component for
    each factor whose frequencies add to the target and whose orders add to
    the order asked for; the real signal's phasor is twice that term.
    """
    terms = []
    for frequency, (component_order, phasor) in components.items():
        phasor = np.asarray(phasor, dtype=complex)
        terms.append((frequency, component_order, phasor))
        terms.append(((-frequency[0], -frequency[1]), component_order, np.conj(phasor)))

    total = 0j
    for choice in itertools.product(terms, repeat=len(monomial)):
        frequency = (sum(term[0][0] for term in choice), sum(term[0][1] for term in choice))
        if frequency != tuple(target) or sum(term[1] for term in choice) != order:
            continue
        product = 1 + 0j
        for variable, term in zip(monomial, choice):
            product *= term[2][variable]
        total += product
    return 2 * total / 2 ** len(monomial)


def current(coefficients, degree, components, target, order):
    """Sum of c_a times the mixed product over the monomials of one degree."""
    return sum(value * mix(monomial, components, target, order)
               for monomial, value in coefficients.items() if len(monomial) == degree)


def intermodulation(devices, first, common_mode, differential_output, target=LOWER_IM3):
    """Third-order output phasor at 2 w1 - w2 or 2 w2 - w1 per A^3, w1 below w2.

    devices: {name: coefficients}, each {monomial: c}, of one side's devices.
    first: {(1, 0): {name: U}, (0, 1): {name: U}}, first-order voltages of
        each device's variables per unit source amplitude.
    common_mode: {frequency: {(name, source): Z}}, the voltages of device
        name's variables per unit current injected across device source on
        both sides, at w2 - w1 and at each tone's second harmonic.
    differential_output: {name: z}, differential output per unit current
        injected across the device, opposite on the two sides, at the target.

    Returns the output and each device's third-order current as its own
    cubic part and the part of its quadratic terms.
    """
    def firsts(name):
        return {frequency: (1, first[frequency][name]) for frequency in FIRST}

    # second-order currents and the common-mode voltages they give
    second = {}
    for frequency in SECOND[tuple(target)]:
        currents = {name: current(coefficients, 2, firsts(name), frequency, 2)
                    for name, coefficients in devices.items()}
        for name in devices:
            second.setdefault(name, {})[frequency] = sum(
                np.asarray(common_mode[frequency][(name, source)], dtype=complex) * value
                for source, value in currents.items())

    # third-order currents: own cubic terms, and quadratic terms mixing orders
    output = 0j
    parts = {}
    for name, coefficients in devices.items():
        components = firsts(name)
        components.update({frequency: (2, voltage) for frequency, voltage in second[name].items()})
        cubic = current(coefficients, 3, components, target, 3)
        quadratic = current(coefficients, 2, components, target, 3)
        parts[name] = (cubic, quadratic)
        output += differential_output[name] * (cubic + quadratic)
    return output, parts


def iip3_dbm(fundamental, im3, source_resistance, loss_db=0.0):
    """Available power a tone at the intercept, from the output's fundamental
    per unit source amplitude and its IM3 per unit amplitude cubed, less the
    loss of a pad that the figure is referred past."""
    fundamental, im3 = abs(complex(fundamental)), abs(complex(im3))
    if not (math.isfinite(fundamental) and math.isfinite(im3)) or fundamental == 0 or im3 == 0:
        raise ModelError("the fundamental or the IM3 is zero or not finite")
    return available_dbm(math.sqrt(fundamental / im3), source_resistance) - loss_db
