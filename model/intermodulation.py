"""IIP3 with memory: the half circuits' responses from small-signal runs of the
whole lna, the devices' Taylor coefficients from dc tables at their operating
point, and the nonlinear currents of model/volterra.py."""

import itertools
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.constants import PAD_LOSS_DB, SOURCE_RESISTANCE, TWO_TONE_SPACING
from measure.readers import read_columns, read_point, read_table
from model import netlist, simulate, volterra
from model.errors import ModelError

# across the band, with the edges of the noise row's range and its centre
CENTRES = [0.7e9, 0.9e9, 1.2e9, 1.5e9, 1.8e9, 2.1e9, 2.4e9, 2.7e9]

# table half-width and step of each controlling voltage, and the degrees of
# the polynomials fitted to the tables
TABLE_SPAN = 0.04
TABLE_STEP = 0.01
FIT_DEGREES = (5, 7)
# fits that disagree by more than this make the figure a bound
FIT_AGREEMENT_DB = 1.0
SMALL_SIGNAL = ["gm", "gds", "gmb"]


def small_signal_names(model):
    """The table deck's vectors of one finger's gm, gds and gmb."""
    return [f"@n.xtable.n{model}[{parameter}]" for parameter in SMALL_SIGNAL]


@dataclass(frozen=True)
class Device:
    """One side's nonlinear device: its nets in the core, p side first, and
    whether its bulk is a variable of its own."""

    drain: tuple
    gate: tuple
    source: tuple
    bulk: tuple

    @property
    def variables(self):
        return 2 if self.bulk == self.source else 3


# the signal path's devices; the rest of the core is taken as linear
DEVICES = {
    "pair": Device(("xp", "xn"), ("xpair_gp", "xpair_gn"), ("inp", "inn"), ("vss", "vss")),
    "cascode": Device(("outp", "outn"), ("vcas", "vcas"), ("xp", "xn"), ("vss", "vss")),
    "bleeder": Device(("xp", "xn"), ("xbleeder_g5", "xbleeder_g6"),
                      ("xbleeder_s5", "xbleeder_s6"), ("xbleeder_s5", "xbleeder_s6")),
}
PORTS = {"inp", "inn", "outp", "outn"}


def node(net):
    """The name of a core net in the decks, where the lna is xdut."""
    if net == "vss":
        return None
    return net if net in PORTS else f"xdut.xcore.{net}"


def voltage(values, net):
    return 0.0 if net == "vss" else values[f"v({node(net)})"]


def controlling(values, device, side=0):
    """(vgs, vds[, vbs]) of one side's device from its nets' values."""
    source = voltage(values, device.source[side])
    names = [device.gate, device.drain] + ([device.bulk] if device.variables == 3 else [])
    return np.array([voltage(values, nets[side]) - source for nets in names])


def nets():
    found = sorted({net for device in DEVICES.values()
                    for nets in (device.drain, device.gate, device.source, device.bulk)
                    for net in nets if net != "vss"})
    return found


def write_core(directory, cells, top):
    """The core flattened, with a current source across every nonlinear
    device on each side, and an lna top that holds it."""
    subcircuits = netlist.read_subcircuits(cells)
    ports, body = netlist.flatten("lna_core", subcircuits)
    sizes = {}
    for name, device in DEVICES.items():
        found = netlist.find_devices(body, device.drain[0], device.gate[0], device.source[0])
        if not found or any(size != found[0] for size in found):
            raise ModelError(f"the fingers of the {name} device are missing or differ in size")
        sizes[name] = (found[0], len(found))

    injections = []
    for name, device in DEVICES.items():
        for side, label in enumerate("pn"):
            injections.append(f"iinject_{name}_{label} {device.drain[side]} {device.source[side]} dc 0 ac 0")
    text = [f".subckt lna_core_volterra {' '.join(ports)}", *body, *injections,
            ".ends lna_core_volterra", ""]

    top_text, _, _ = netlist.read_top(top, ports)
    top_lines = []
    for line in top_text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            fields[1] = "lna_volterra"
        elif fields and fields[0].lower() == ".ends":
            fields[1] = "lna_volterra"
        elif fields and fields[0].lower() == "xcore":
            fields = [("lna_core_volterra" if field.lower() == "lna_core" else field) for field in fields]
        top_lines.append(" ".join(fields))
    (Path(directory) / "volterra_core.spice").write_text("\n".join(text + top_lines) + "\n")
    return sizes


def frequencies(centre):
    lower = centre - TWO_TONE_SPACING / 2
    upper = centre + TWO_TONE_SPACING / 2
    return {
        (1, 0): lower, (0, 1): upper, volterra.SPACING: upper - lower,
        (2, 0): 2 * lower, (0, 2): 2 * upper,
        volterra.LOWER_IM3: 2 * lower - upper, volterra.UPPER_IM3: 2 * upper - lower,
    }


def write_network_deck(directory):
    """Small-signal runs of the whole lna: the source's drive at the tones,
    and each device pair driven in common mode and in differential mode.

    ngspice's ac lin 2 gives its first point alone, so each pair of
    frequencies is the ends of a three-point sweep, rows 0 and 2.
    """
    probes = " ".join(f"v({node(net)})" for net in nets())
    outputs = "v(outp) v(outn)"
    lines = [
        "twincross-lna model, small-signal responses for the nonlinear currents",
        "",
        ".include model.spice",
        ".include volterra_core.spice",
        "",
        "vvdd vdd 0 {vdd}",
        "vsource source 0 dc 0 ac 1",
        "rsource source src 50 temp=-10.15",
        "xbalun src inp inn balun",
        "xdut inp inn outp outn iref en vdd 0 lna_volterra",
        "xmixerp outp 0 mixer_gate",
        "xmixern outn 0 mixer_gate",
        "xreference iref vdd reference",
        "venable enable 0 {vdd}",
        "renable enable en 1k",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"wrdata volterra_op.dat {probes}",
    ]
    for index, centre in enumerate(CENTRES):
        points = frequencies(centre)
        lines += [f"ac lin 3 {points[(1, 0)]:.6e} {points[(0, 1)]:.6e}",
                  f"wrdata volterra_first_{index}.dat {probes}"]
    lines.append("alter @vsource[acmag] = 0")
    for name in DEVICES:
        positive, negative = (f"@i.xdut.xcore.iinject_{name}_{label}" for label in "pn")
        lines += [f"alter {positive}[acmag] = 1", f"alter {negative}[acmag] = 1",
                  f"ac lin 3 {TWO_TONE_SPACING:.6e} {2 * TWO_TONE_SPACING:.6e}",
                  f"wrdata volterra_spacing_{name}.dat {probes}"]
        for index, centre in enumerate(CENTRES):
            points = frequencies(centre)
            lines += [f"ac lin 3 {points[(2, 0)]:.6e} {points[(0, 2)]:.6e}",
                      f"wrdata volterra_harmonic_{name}_{index}.dat {probes}"]
        lines.append(f"alter {negative}[acphase] = 180")
        for index, centre in enumerate(CENTRES):
            points = frequencies(centre)
            lines += [f"ac lin 3 {points[volterra.LOWER_IM3]:.6e} {points[volterra.UPPER_IM3]:.6e}",
                      f"wrdata volterra_differential_{name}_{index}.dat {outputs}"]
        lines += [f"alter {positive}[acmag] = 0", f"alter {negative}[acmag] = 0",
                  f"alter {negative}[acphase] = 0"]
    lines += [".endc", "", ".end", ""]
    (Path(directory) / "volterra_network.sp").write_text("\n".join(lines))


def write_table_deck(directory, name, size, point):
    """dc tables of one finger of a device about its operating point: the
    gate and drain swept together, the bulk stepped, at tight tolerance."""
    device = DEVICES[name]
    model, parameters = size
    gate, drain = point[0], point[1]
    bulk = point[2] if device.variables == 3 else 0.0
    steps = np.round(np.arange(-TABLE_SPAN, TABLE_SPAN + TABLE_STEP / 2, TABLE_STEP), 9)
    bulk_node = "table_b" if device.variables == 3 else "table_s"
    lines = [
        f"twincross-lna model, dc table of one finger of the {name} device",
        "",
        ".include model.spice",
        "",
        f"vtable_d table_d 0 dc {drain:.9f}",
        f"vtable_g table_g 0 dc {gate:.9f}",
        "vtable_s table_s 0 dc 0",
        f"vtable_b table_b 0 dc {bulk:.9f}",
        f"xtable table_d table_g table_s {bulk_node} {model} {parameters}",
        "",
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"wrdata table_{name}_op.dat {' '.join(small_signal_names(model))}",
    ]
    sweep = (f"dc vtable_g {gate - TABLE_SPAN:.9f} {gate + TABLE_SPAN + TABLE_STEP / 2:.9f} {TABLE_STEP} "
             f"vtable_d {drain - TABLE_SPAN:.9f} {drain + TABLE_SPAN + TABLE_STEP / 2:.9f} {TABLE_STEP}")
    bulks = steps if device.variables == 3 else [0.0]
    for index, offset in enumerate(bulks):
        lines += [f"alter vtable_b dc = {bulk + offset:.9f}", sweep,
                  f"wrdata table_{name}_{index}.dat i(vtable_d) v(table_d)"]
    lines += [".endc", "", ".end", ""]
    (Path(directory) / f"table_{name}.sp").write_text("\n".join(lines))
    return steps, bulks


def read_table_currents(directory, name, point, steps, bulks, fingers):
    """Offsets of the controlling voltages and the whole device's drain
    current, as rows of (offsets) and currents."""
    device = DEVICES[name]
    offsets, currents = [], []
    for index, bulk in enumerate(bulks):
        path = Path(directory) / f"table_{name}_{index}.dat"
        columns = read_columns(path, ["v-sweep", "i(vtable_d)", "v(table_d)"])
        gate = columns["v-sweep"].real
        count = len(steps) ** 2
        if len(gate) != count:
            raise ModelError(f"{path}: {len(gate)} points, the grid has {count}")
        gate_offset = gate - point[0]
        drain_offset = columns["v(table_d)"].real - point[1]
        # the source's current flows out of the drain
        drain_current = -fingers * columns["i(vtable_d)"].real
        for g, d, i in zip(gate_offset, drain_offset, drain_current):
            offsets.append([g, d] + ([bulk] if device.variables == 3 else []))
            currents.append(i)
    return np.array(offsets), np.array(currents)


def read_small_signal(directory, name, model, fingers):
    """The whole device's gm, gds and gmb at its operating point, as the
    simulator gives them for one finger."""
    names = small_signal_names(model)
    values = read_point(Path(directory) / f"table_{name}_op.dat", names)
    return {parameter: fingers * float(values[column]) for parameter, column in zip(SMALL_SIGNAL, names)}


def first_order_error(name, coefficients, small_signal, variables):
    """Largest relative difference between a fit's di/dvgs, di/dvds and di/dvbs
    and the simulator's own gm, gds and gmb: 2 where the table's sign is
    wrong, far above the few parts in a million of a sound table."""
    errors = []
    for variable, parameter in enumerate(SMALL_SIGNAL[:variables]):
        reported = small_signal[parameter]
        if not np.isfinite(reported) or reported <= 0:
            raise ModelError(f"the {name} device's {parameter} is {reported:.6g}, not positive")
        errors.append(abs(coefficients[(variable,)] / reported - 1))
    return max(errors)


def fit(offsets, currents, degree, span=TABLE_SPAN):
    """Taylor coefficients of degree 1 to 3 from a polynomial of one degree
    fitted over the table, {monomial: c}."""
    variables = offsets.shape[1]
    terms = [()] + [monomial for order in range(1, degree + 1)
                    for monomial in volterra.monomials(variables, order)]
    scaled = offsets / span
    basis = np.column_stack([np.prod(scaled[:, list(term)], axis=1) if term else np.ones(len(scaled))
                             for term in terms])
    solution = np.linalg.lstsq(basis, currents, rcond=None)[0]
    return {term: value / span ** len(term) for term, value in zip(terms, solution) if 1 <= len(term) <= 3}


def read_nodes(path, names, count):
    frequency, columns = read_table(path, names)
    if len(frequency) != count:
        raise ModelError(f"{path}: {len(frequency)} frequencies, {count} expected")
    for name, values in columns.items():
        if not np.all(np.isfinite(values)):
            raise ModelError(f"{path}: {name} is not finite")
    return frequency, {name: np.asarray(values, dtype=complex) for name, values in columns.items()}


def device_voltages(columns, index):
    """Each device's controlling voltages, p side, at one row of a run."""
    values = {name: values[index] for name, values in columns.items()}
    return {name: controlling(values, device) for name, device in DEVICES.items()}


def analyse(directory, cells, top):
    """IIP3 at each centre for each fit degree, and the largest first-order
    error of the fits against the devices' own small-signal figures."""
    directory = Path(directory)
    sizes = write_core(directory, cells, top)
    write_network_deck(directory)
    simulate.run_written(directory, "volterra_network")

    probes = [f"v({node(net)})" for net in nets()]
    values = read_point(directory / "volterra_op.dat", probes)
    points = {name: controlling(values, device) for name, device in DEVICES.items()}

    coefficients = {degree: {} for degree in FIT_DEGREES}
    table_error = 0.0
    for name in DEVICES:
        steps, bulks = write_table_deck(directory, name, sizes[name][0], points[name])
        simulate.run_written(directory, f"table_{name}")
        offsets, currents = read_table_currents(directory, name, points[name], steps, bulks,
                                                sizes[name][1])
        small_signal = read_small_signal(directory, name, sizes[name][0][0], sizes[name][1])
        for degree in FIT_DEGREES:
            coefficients[degree][name] = fit(offsets, currents, degree)
            table_error = max(table_error, first_order_error(
                name, coefficients[degree][name], small_signal, DEVICES[name].variables))

    _, spacing = zip(*[read_nodes(directory / f"volterra_spacing_{name}.dat", probes, 3)
                       for name in DEVICES]) if DEVICES else ((), ())
    spacing = dict(zip(DEVICES, spacing))

    results = []
    for index, centre in enumerate(CENTRES):
        _, first = read_nodes(directory / f"volterra_first_{index}.dat", probes, 3)
        tones = {frequency: device_voltages(first, row) for row, frequency in zip((0, 2), volterra.FIRST)}
        fundamental = {target: first["v(outp)"][row] - first["v(outn)"][row]
                       for row, target in zip((0, 2), (volterra.LOWER_IM3, volterra.UPPER_IM3))}

        common_mode = {volterra.SPACING: {}, (2, 0): {}, (0, 2): {}}
        differential = {volterra.LOWER_IM3: {}, volterra.UPPER_IM3: {}}
        for source in DEVICES:
            response = device_voltages(spacing[source], 0)
            _, harmonic = read_nodes(directory / f"volterra_harmonic_{source}_{index}.dat", probes, 3)
            _, output = read_nodes(directory / f"volterra_differential_{source}_{index}.dat",
                                   ["v(outp)", "v(outn)"], 3)
            for name in DEVICES:
                common_mode[volterra.SPACING][(name, source)] = response[name]
                common_mode[(2, 0)][(name, source)] = device_voltages(harmonic, 0)[name]
                common_mode[(0, 2)][(name, source)] = device_voltages(harmonic, 2)[name]
            for row, target in zip((0, 2), (volterra.LOWER_IM3, volterra.UPPER_IM3)):
                differential[target][source] = output["v(outp)"][row] - output["v(outn)"][row]

        by_degree = {}
        for degree in FIT_DEGREES:
            sides = []
            for target in (volterra.LOWER_IM3, volterra.UPPER_IM3):
                im3, parts = volterra.intermodulation(coefficients[degree], tones, common_mode,
                                                      differential[target], target)
                sides.append((volterra.iip3_dbm(fundamental[target], im3, SOURCE_RESISTANCE, PAD_LOSS_DB), parts))
            by_degree[degree] = min(sides, key=lambda side: side[0])
        results.append((centre, by_degree))
    return results, table_error


def judged(by_degree):
    """The figure, whether it is a bound, and the spread of the fits."""
    figures = [value for value, _ in by_degree.values()]
    spread = max(figures) - min(figures)
    return min(figures), spread > FIT_AGREEMENT_DB, spread
