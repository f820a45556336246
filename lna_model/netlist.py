"""Passive devices read from a SPICE netlist"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from lna_model import ModelError

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$")


PARAMETER = re.compile(r"^\{\s*(\w+)\s*\}$")


def value(text, parameters=None):
    """Return the number of a SPICE value such as 8.9n, 30f or 28.38e-6, or of {name}."""
    reference = PARAMETER.match(text.strip())
    if reference:
        name = reference.group(1).lower()
        if not parameters or name not in parameters:
            raise ModelError(f"no .param {name} for '{text}'")
        return parameters[name]
    match = NUMBER.match(text.lower())
    if not match:
        raise ModelError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def parameters(path):
    """Return the numbers of a netlist's .param lines by name."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"netlist {path} does not exist")
    found = {}
    for line in logical_lines(path.read_text()):
        match = re.match(r"^\.param\s+(\w+)\s*=\s*(\S+)$", line)
        if match:
            found[match.group(1)] = value(match.group(2))
    return found


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    parameters: dict = field(default_factory=dict)

    def joins(self, a, b):
        return sorted(self.nodes[:2]) == sorted([a, b])


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


def logical_lines(text):
    """Join continuation lines and drop comments, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ModelError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def instance(line):
    """Parse an X line into its nodes, subcircuit and parameters."""
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    positional = [token for token in tokens if "=" not in token]
    parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
    if len(positional) < 3:
        raise ModelError(f"instance line '{line}' has no subcircuit")
    return Instance(positional[0], positional[1:-1], positional[-1], parameters)


def read(path):
    """Return the subcircuits of a netlist by name."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"netlist {path} does not exist")
    subcircuits = {}
    current = None
    for line in logical_lines(path.read_text()):
        if line.startswith(".subckt"):
            tokens = [token for token in line.split()[1:] if "=" not in token]
            current = Subcircuit(tokens[0], tokens[1:])
            subcircuits[current.name] = current
        elif line.startswith(".ends"):
            current = None
        elif current is not None and line[0] == "x":
            current.instances.append(instance(line))
        elif current is not None and line[0] == "c":
            tokens = line.split()
            current.instances.append(Instance(tokens[0], tokens[1:3], "capacitor", {"c": tokens[3]}))
    if not subcircuits:
        raise ModelError(f"netlist {path} has no subcircuit")
    return subcircuits


def flatten(subcircuits, top, leaves=()):
    """Return the devices of top with the nets of top, expanding its subcircuits but leaves."""
    if top not in subcircuits:
        raise ModelError(f"netlist has no subcircuit {top}")

    def expand(name, mapping, prefix):
        devices = []
        for item in subcircuits[name].instances:
            nodes = [mapping.get(node, prefix + node) for node in item.nodes]
            if item.model in subcircuits and item.model not in leaves:
                child = subcircuits[item.model]
                if len(child.ports) != len(nodes):
                    raise ModelError(f"{item.name} gives {len(nodes)} nodes to {item.model} of {len(child.ports)} ports")
                devices += expand(item.model, dict(zip(child.ports, nodes)), f"{prefix}{item.name}.")
            else:
                devices.append(Instance(prefix + item.name, nodes, item.model, item.parameters))
        return devices

    ports = subcircuits[top].ports
    return expand(top, dict(zip(ports, ports)), "")


def between(devices, model, a, b):
    return [device for device in devices if device.model == model and device.joins(a, b)]
