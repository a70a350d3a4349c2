from pathlib import Path

from model.errors import ModelError

SIGNAL_NETS = {"inp", "inn", "xp", "xn", "outp", "outn", "xpair_gp", "xpair_gn",
               "xbleeder_g5", "xbleeder_g6", "xbleeder_s5", "xbleeder_s6"}


class Block:
    """A block cut from the core: its ports, and its signal nets as the block
    names them against the names they have at the top level."""

    def __init__(self, name, ports, nets):
        self.name = name
        self.ports = ports
        self.nets = nets

    def takes(self, nodes, top):
        """Whether each node of a device is a signal net or a port of the block."""
        return all(top_node in self.nets or node in self.ports
                   for node, top_node in zip(nodes, top))


def blocks_for(joins):
    """The blocks, first match first, so the back end takes only what the
    pair and bleeder leave. The bleeder's coupling ports are named by the
    inputs that the top level joins them to.

    The bias's sense resistors run from the pins to the sense node, which the
    differential signal leaves still, so each loads its pin as a resistor to
    ground. They get a block of their own, with the sense node held like every
    bias net, so that their noise is counted at the pin where it enters.
    """
    bleeder = {"xp": "xp", "xn": "xn", joins["blp"]: "blp", joins["bln"]: "bln"}
    bleeder |= {net: net for net in ["xbleeder_g5", "xbleeder_g6", "xbleeder_s5", "xbleeder_s6"]}
    return [
        Block("block_input_pair", ["inp", "inn", "xp", "xn", "vbn", "vss"],
              {net: net for net in ["inp", "inn", "xp", "xn", "xpair_gp", "xpair_gn"]}),
        Block("block_bleeder", ["xp", "xn", "blp", "bln", "vbp", "vdd"], bleeder),
        Block("block_output", ["xp", "xn", "outp", "outn", "vcas", "vdd", "vss"],
              {net: net for net in ["xp", "xn", "outp", "outn"]}),
        Block("block_sense", ["inp", "inn", "xbias_sense", "vss"], {"inp": "inp", "inn": "inn"}),
    ]


def read_top(path, core_ports):
    """The lna top level: its text, and the top net that each core port joins.

    Returns (text, joins, bleeder_sign), where the sign is -1 when each
    bleeder's coupling cap reaches the opposite input and +1 when it reaches
    its own.
    """
    subcircuits = read_subcircuits(path)
    if "lna" not in subcircuits:
        raise ModelError(f"{path}: no subcircuit lna")
    ports, body = subcircuits["lna"]
    cores = [line for line in body if split(line)[2].lower() == "lna_core"]
    if len(cores) != 1 or split(cores[0])[0].lower() != "xcore":
        raise ModelError(f"{path}: the lna top must hold one lna_core, named xcore")
    nodes = split(cores[0])[1]
    if len(nodes) != len(core_ports):
        raise ModelError(f"{path}: xcore has {len(nodes)} nodes for {len(core_ports)} ports")
    joins = dict(zip(core_ports, nodes))

    if any(joins.get(port) != port for port in ["inp", "inn", "outp", "outn"]):
        raise ModelError(f"{path}: the core's inputs and outputs are not the top's")
    couplings = (joins.get("blp"), joins.get("bln"))
    if couplings == ("inn", "inp"):
        sign = -1
    elif couplings == ("inp", "inn"):
        sign = 1
    else:
        raise ModelError(f"{path}: the bleeder's coupling caps join {couplings}, not the inputs")

    text = "\n".join([f".subckt lna {' '.join(ports)}", *body, ".ends lna", ""])
    return text, joins, sign


def read_subcircuits(path):
    """Subcircuits of a netlist as {name: (ports, body lines)}."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: netlist not found")

    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())

    subcircuits = {}
    current = None
    for line in lines:
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower()
            subcircuits[current] = ([port.lower() for port in fields[2:]], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            subcircuits[current][1].append(line)
    return subcircuits


def split(line):
    """An element line as (name, nodes, model or value, parameters)."""
    fields = line.split()
    plain = [field for field in fields if "=" not in field]
    parameters = [field for field in fields if "=" in field]
    if len(plain) < 4 or fields[: len(plain)] != plain:
        raise ModelError(f"cannot read the element line: {line}")
    return plain[0], [node.lower() for node in plain[1:-1]], plain[-1], parameters


def flatten(name, subcircuits):
    """The core's body with one level of subcircuits expanded, so that a
    schematic core names its inner nets as an extracted one does (x1_n)."""
    ports, body = subcircuits[name]
    flat = []
    for line in body:
        element, nodes, model, parameters = split(line)
        inner = subcircuits.get(model.lower())
        if not element.lower().startswith("x") or inner is None:
            flat.append(line)
            continue
        inner_ports, inner_body = inner
        if len(inner_ports) != len(nodes):
            raise ModelError(f"{element}: {len(nodes)} nodes for {len(inner_ports)} ports")
        mapping = dict(zip(inner_ports, nodes))
        for inner_line in inner_body:
            part, part_nodes, part_model, part_parameters = split(inner_line)
            renamed = [mapping.get(node, f"{element.lower()}_{node}") for node in part_nodes]
            flat.append(" ".join([f"{part[0]}{element}_{part}", *renamed, part_model,
                                  *part_parameters]))
    return ports, flat


def cut_blocks(core_body, joins):
    """Sort the core's elements into the blocks of the half circuit.

    A device goes to the first block that holds all of its signal nets and
    has its other nodes as ports, and a wiring capacitance to the first block
    that holds both of its nets, or else, to ground, to the first that holds
    one. Elements with no signal net (bias, dummies, supplies) are left out,
    since every bias net is held by a source in the block runs.
    """
    blocks = blocks_for(joins)
    cut = {block.name: [] for block in blocks}
    for line in core_body:
        element, nodes, model, parameters = split(line)
        top = [joins.get(node, node) for node in nodes]
        signal = {node for node in top if node in SIGNAL_NETS}
        if not signal or element.lower().startswith("r"):
            continue

        wiring = element.lower().startswith("c")
        holding = [block for block in blocks if signal <= block.nets.keys()]
        block = next((block for block in holding if wiring or block.takes(nodes, top)),
                     holding[0] if holding else None)
        if block is None and wiring:
            block = next(block for block in blocks if signal & block.nets.keys())
        if block is None:
            raise ModelError(f"{element} joins nets of different blocks: {' '.join(nodes)}")

        renamed = []
        for node, top_node in zip(nodes, top):
            if top_node in block.nets:
                renamed.append(block.nets[top_node])
            elif wiring:
                renamed.append("0")
            elif node in block.ports:
                renamed.append(node)
            else:
                raise ModelError(f"{element} of {block.name} reaches {node}, not a port of it")
        if wiring and renamed[0] == renamed[1]:
            continue
        cut[block.name].append(" ".join([element, *renamed, model, *parameters]))
    return cut


def probes(cut):
    """A copy of one device of m1 and of m5 (a finger, once extracted), and
    how many such devices each has."""
    kinds = {
        "m1": ("block_input_pair", "xpair_gp", "nmos", "probe_m1_d probe_m1_g probe_m1_s 0"),
        "m5": ("block_bleeder", "xbleeder_g5", "pmos", "probe_m5_d probe_m5_g probe_m5_s probe_m5_s"),
    }
    lines, fingers = [], {}
    for name, (block, gate, kind, nodes) in kinds.items():
        found = []
        for line in cut[block]:
            element, terminals, model, parameters = split(line)
            if len(terminals) == 4 and terminals[1] == gate and kind in model.lower():
                size = dict(parameter.split("=", 1) for parameter in parameters)
                kept = [f"{key}={size[key]}" for key in ["w", "l", "ng", "pre_layout"] if key in size]
                found.append((model, " ".join(kept)))
        if not found or any(device != found[0] for device in found):
            raise ModelError(f"the devices of {name} are missing or differ in size")
        model, kept = found[0]
        fingers[name] = len(found)
        lines.append(f"xprobe_{name} {nodes} {model} {kept}")
    return "\n".join(lines) + "\n", fingers


def write_blocks(cells, top):
    """The blocks cut from the core in a netlist, as subcircuits, with the
    probes and the lna top level that the decks use."""
    subcircuits = read_subcircuits(cells)
    if "lna_core" not in subcircuits:
        raise ModelError(f"{cells}: no subcircuit lna_core")
    core_ports, body = flatten("lna_core", subcircuits)
    top_text, joins, sign = read_top(top, core_ports)
    cut = cut_blocks(body, joins)

    text = []
    for block in blocks_for(joins):
        devices = [line for line in cut[block.name] if not line.lower().startswith("c")]
        if not devices:
            raise ModelError(f"{cells}: no device of {block.name} in lna_core")
        text += [f".subckt {block.name} {' '.join(block.ports)}", *cut[block.name],
                 f".ends {block.name}", ""]
    probe_lines, fingers = probes(cut)
    return "\n".join(text), probe_lines, fingers, top_text, sign


def find_devices(body, drain, gate, source):
    """Model and size of every device (each finger, once extracted) with this
    gate whose channel joins the drain and source nets, either way round."""
    found = []
    for line in body:
        element, nodes, model, parameters = split(line)
        if len(nodes) != 4 or "mos" not in model.lower():
            continue
        if nodes[1] == gate and {nodes[0], nodes[2]} == {drain, source}:
            size = dict(parameter.split("=", 1) for parameter in parameters)
            kept = [f"{key}={size[key]}" for key in ["w", "l", "ng", "pre_layout"] if key in size]
            found.append((model, " ".join(kept)))
    return found
