import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# probe name -> (block subcircuit, device instance)
PROBED = {
    "m1": ("lna_input_pair", "xm1"),
    "m3": ("lna_cascode", "xm3"),
    "m5": ("lna_bleeder", "xm5"),
    "replica1": ("lna_bias", "xmrep1"),
    "replica2": ("lna_bias", "xmrep2"),
    "m5_replica": ("lna_bias", "xmp5rep"),
    "replica_feed": ("lna_bias", "xmprep"),
    "m5_replica_sink": ("lna_bias", "xmnbm"),
}
SIZES = ("w", "l", "ng")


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
    """Subcircuits as {name: (ports, {instance: (nets, model, parameters)})}, and top-level instances."""
    subcircuits = {}
    top = {}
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
    return subcircuits, top


def bench_net(subcircuits, bench_top, device_block, local):
    """Name of a block's local net as the op bench reaches it."""
    _, core = subcircuits["lna_core"]
    block_instance = next(name for name, (_, model, _) in core.items() if model == device_block)
    block_ports = subcircuits[device_block][0]
    core_net = core[block_instance][0][block_ports.index(local)] if local in block_ports else None
    if core_net is None:
        return f"xdut.xcore.{block_instance}.{local}"

    core_ports = subcircuits["lna_core"][0]
    if core_net not in core_ports:
        return f"xdut.xcore.{core_net}"
    _, lna = subcircuits["lna"]
    lna_net = lna["xcore"][0][core_ports.index(core_net)]
    lna_ports = subcircuits["lna"][0]
    bench_nets = bench_top["xdut"][0]
    return bench_nets[lna_ports.index(lna_net)] if lna_net in lna_ports else f"xdut.{lna_net}"


@pytest.fixture(scope="module")
def netlists():
    circuits = sorted((ROOT / "circuits").glob("lna*.spice"))
    subcircuits, _ = read_netlist(circuits)
    bench_subcircuits, bench_top = read_netlist([ROOT / "benches" / "op.sp"])
    return subcircuits, bench_subcircuits, bench_top


@pytest.mark.parametrize("probe", sorted(PROBED))
def test_probe_copies_its_device(netlists, probe):
    subcircuits, _, bench_top = netlists
    block, instance = PROBED[probe]
    nets, model, parameters = subcircuits[block][1][instance]
    probe_nets, probe_model, probe_parameters = bench_top[f"xprobe_{probe}"]
    assert probe_model == model
    for size in SIZES:
        assert probe_parameters[size] == parameters[size], size

    # the terminal copies must follow the device's own drain, gate, source and bulk
    terminals, _, _ = bench_top[f"xterminals_{probe}"]
    expected = [bench_net(subcircuits, bench_top, block, net) for net in nets]
    assert terminals[:4] == expected
    assert terminals[4:] == [f"{probe}_{part}" for part in ("d", "g", "s", "b")]
    assert probe_nets == terminals[4:]


def test_every_probe_is_listed(netlists):
    _, _, bench_top = netlists
    probes = {name[len("xprobe_"):] for name in bench_top if name.startswith("xprobe_")}
    assert probes == set(PROBED)
