import os
import re

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


class CircuitError(Exception):
    """a netlist line that the reader cannot take"""


class Element:
    def __init__(self, name, nodes, model, params):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.params = params

    def __repr__(self):
        return f"Element({self.name}, {self.nodes}, {self.model}, {self.params})"


class Subcircuit:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.elements = []

    def element(self, name):
        for element in self.elements:
            if element.name == name:
                return element
        raise CircuitError(f"{self.name}: no element {name}")


def value(text):
    """a number with an optional scale suffix, in SI; anything else stays text"""
    match = NUMBER.match(text.lower())
    if not match:
        return text
    number, suffix = match.groups()
    return float(number) * SCALE.get(suffix, 1.0)


def logical_lines(path):
    """lines with continuations joined and comments dropped"""
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = re.split(r"[;$]", raw.rstrip("\n"), maxsplit=1)[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise CircuitError(f"{path}: continuation with no line before it")
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    return lines


def element(line):
    line = re.sub(r"\s*=\s*", "=", line.lower())
    fields = line.split()
    positional = [field for field in fields if "=" not in field]
    params = dict(field.split("=", 1) for field in fields if "=" in field)
    if fields[:len(positional)] != positional or len(positional) < 3:
        raise CircuitError(f"cannot read: {line}")
    return Element(positional[0], positional[1:-1], positional[-1],
                   {key: value(text) for key, text in params.items()})


def read(path, subcircuits=None):
    """every subcircuit of a file and of the files it includes, by name"""
    subcircuits = {} if subcircuits is None else subcircuits
    current = None
    for line in logical_lines(path):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".include":
            included = fields[1].strip("'\"")
            read(os.path.join(os.path.dirname(path), included), subcircuits)
        elif keyword == ".subckt":
            current = Subcircuit(fields[1].lower(), [port.lower() for port in fields[2:]
                                                    if "=" not in port])
            subcircuits[current.name] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            current.elements.append(element(line))
    return subcircuits
