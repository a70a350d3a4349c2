import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# probe name -> (block subcircuit, device instance)
PROBED = {
    "m1": ("lna_input_pair", "xm1"),
    "m2": ("lna_input_pair", "xm2"),
    "m3": ("lna_cascode", "xm3"),
    "m4": ("lna_cascode", "xm4"),
    "m5": ("lna_bleeder", "xm5"),
    "m6": ("lna_bleeder", "xm6"),
    "replica": ("lna_bias", "xmrep"),
    "cascode_copy": ("lna_bias", "xmcr"),
    "m5_replica": ("lna_bias", "xmr5"),
    "replica_feed": ("lna_bias", "xmprep"),
    "m5_replica_sink": ("lna_bias", "xmn5"),
    "tail_a": ("lna_bias", "xmta"),
    "tail_b": ("lna_bias", "xmtb"),
    "pair_a1": ("lna_bias", "xma1"),
    "pair_a2": ("lna_bias", "xma2"),
    "pair_b1": ("lna_bias", "xmb1"),
    "pair_b2": ("lna_bias", "xmb2"),
    "output_stage": ("lna_bias", "xmo"),
    "output_sink": ("lna_bias", "xmos"),
    "cascode_feed": ("lna_bias", "xmpcas"),
    "shifter_feed": ("lna_bias", "xmps1"),
    "tail_feed": ("lna_bias", "xmpt"),
    "reference_mirror": ("lna_bias", "xmnp"),
    "cascode_reference": ("lna_bias", "xmnc"),
    "shift_sink": ("lna_bias", "xmshift"),
}
SIZES = ("w", "l", "ng")

# threshold mismatch coefficients in mV um, from the kit's lv mos mismatch model
THRESHOLD_MISMATCH = {"sg13_lv_nmos": 3.9, "sg13_lv_pmos": 2.2}


def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_netlist(paths):
    """Subcircuits as {name: (ports, {instance: (nets, model, parameters)})}, top-level
    instances, and top-level voltage sources as {name: (node, value)}, where an alter
    of the source's dc replaces its value."""
    subcircuits = {}
    top = {}
    sources = {}
    current = None
    for path in paths:
        for line in logical_lines(path):
            fields = line.split()
            keyword = fields[0].lower()
            if keyword == ".subckt":
                ports = [field for field in fields[2:] if "=" not in field]
                current = {}
                subcircuits[fields[1]] = (ports, current)
            elif keyword == ".ends":
                current = None
            elif keyword.startswith("x"):
                nets = [field for field in fields[1:] if "=" not in field]
                parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
                (top if current is None else current)[fields[0]] = (nets[:-1], nets[-1], parameters)
            elif keyword.startswith("v") and current is None:
                sources[fields[0]] = (fields[1], "0")
            elif keyword == "alter" and fields[2] == "dc":
                sources[fields[1]] = (sources[fields[1]][0], " ".join(fields[4:]))
    return subcircuits, top, sources


def microns(value):
    return float(value[:-1]) * {"u": 1.0, "n": 1e-3}[value[-1]]


def control_lines():
    return logical_lines(ROOT / "benches" / "op.sp")


def bench_net(subcircuits, bench_top, device_block, local):
    """Name of a block's local net as the op bench reaches it."""
    _, core = subcircuits["lna_core"]
    block_instance = next(name for name, (_, model, _) in core.items() if model == device_block)
    block_ports = subcircuits[device_block][0]
    if local not in block_ports:
        return f"xcore.{block_instance}.{local}"

    core_net = core[block_instance][0][block_ports.index(local)]
    core_ports = subcircuits["lna_core"][0]
    if core_net not in core_ports:
        return f"xcore.{core_net}"
    return bench_top["xcore"][0][core_ports.index(core_net)]


def test_bench_joins_the_core_as_the_top_does(netlists):
    subcircuits, bench_top, _ = netlists
    lna_ports = subcircuits["lna"][0]
    core_nets, _, _ = subcircuits["lna"][1]["xcore"]
    bench_nets, model, _ = bench_top["xcore"]
    assert model == "lna_core"
    top_of = dict(zip(lna_ports, ["inp", "inn", "outp", "outn", "iref", "en", "vdd", "0"]))
    assert bench_nets == [top_of[net] for net in core_nets]


@pytest.fixture(scope="module")
def netlists():
    circuits = sorted((ROOT / "circuits").glob("lna*.spice"))
    subcircuits, _, _ = read_netlist(circuits)
    _, bench_top, sources = read_netlist([ROOT / "benches" / "op.sp"])
    return subcircuits, bench_top, sources


@pytest.mark.parametrize("probe", sorted(PROBED))
def test_probe_copies_its_device(netlists, probe):
    subcircuits, bench_top, sources = netlists
    block, instance = PROBED[probe]
    nets, model, parameters = subcircuits[block][1][instance]
    probe_nets, probe_model, probe_parameters = bench_top[f"xprobe_{probe}"]
    assert probe_model == model
    for size in SIZES:
        assert probe_parameters[size] == parameters[size], size

    # each terminal follows the device's own drain, gate, source and bulk
    assert probe_nets == [f"{probe}_{part}" for part in "dgsb"]
    for part, net in zip("dgsb", nets):
        node, expression = sources[f"v{probe}_{part}"]
        assert node == f"{probe}_{part}"
        expected = bench_net(subcircuits, bench_top, block, net)
        assert expression == ("0" if expected == "0" else f"v({expected})"), part


def test_every_probe_is_listed(netlists):
    _, bench_top, _ = netlists
    probes = {name[len("xprobe_"):] for name in bench_top if name.startswith("xprobe_")}
    assert probes == set(PROBED)


@pytest.fixture(scope="module")
def bounds():
    found = {}
    for line in control_lines():
        match = re.fullmatch(r"let bound_(\w+)_mv = (\S+)", line)
        if match:
            found[match[1]] = float(match[2])
    return found


def test_every_probe_has_a_bound(bounds):
    assert set(bounds) == set(PROBED)


@pytest.mark.parametrize("probe", sorted(PROBED))
def test_probe_bound_is_four_sigma_of_its_threshold_draw(netlists, bounds, probe):
    _, bench_top, _ = netlists
    _, model, parameters = bench_top[f"xprobe_{probe}"]
    area = microns(parameters["w"]) * microns(parameters["l"]) * float(parameters.get("m", "1"))
    sigma = THRESHOLD_MISMATCH[model] / math.sqrt(area)
    assert bounds[probe] == pytest.approx(4 * sigma, abs=0.005)


@pytest.mark.parametrize("probe", sorted(PROBED))
def test_bounded_margin_takes_its_own_bound(probe):
    assert f"let margin_{probe}_bounded_mv = margin_{probe}_mv - bound_{probe}_mv" in control_lines()


def test_least_bounded_margin_covers_the_least_margins_devices():
    lines = control_lines()

    def covered(least):
        first = next(line for line in lines if line.startswith(f"let {least} = "))
        groups = [first.split(" = ")[1]]
        groups += [match[1] for line in lines if (match := re.fullmatch(rf"if (\w+) < {least}", line))]
        return groups

    plain = covered("margin_least_mv")
    assert covered("margin_least_bounded_mv") == [name[:-len("_mv")] + "_bounded_mv" for name in plain]
