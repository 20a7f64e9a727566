"""The project's SPICE cells, flattened to find every HBT's terminals"""

from dataclasses import dataclass
from pathlib import Path

KIT_CELLS = {"npn13g2", "rppd", "rhigh", "cap_cmim", "sg13_hv_nmos", "sg13_hv_pmos"}


@dataclass
class Device:
    path: str
    model: str
    nodes: list


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def read_cells(paths):
    """Subcircuits by lowercase name: (ports, instance lines as token lists)"""
    cells = {}
    current = None
    for path in paths:
        for line in _logical_lines(Path(path).read_text()):
            tokens = line.lower().split()
            if tokens[0] == ".subckt":
                ports = [token for token in tokens[2:] if "=" not in token]
                current = cells[tokens[1]] = (ports, [])
            elif tokens[0] == ".ends":
                current = None
            elif current is not None and tokens[0].startswith("x"):
                current[1].append([token for token in tokens if "=" not in token])
    return cells


def flatten(cells, cell, prefix, connections, leaf_models):
    """Instances of leaf_models under cell, with flat node names as ngspice gives them"""
    ports, instances = cells[cell]
    if len(connections) != len(ports):
        raise ValueError(f"{prefix or cell}: {len(connections)} nodes for {len(ports)} ports")
    nets = dict(zip(ports, connections))

    def net(node):
        if node in nets:
            return nets[node]
        return "0" if node == "0" else f"{prefix}.{node}" if prefix else node

    devices = []
    for tokens in instances:
        name, nodes, model = tokens[0], tokens[1:-1], tokens[-1]
        path = f"{prefix}.{name}" if prefix else name
        flat = [net(node) for node in nodes]
        if model in leaf_models:
            devices.append(Device(path, model, flat))
        elif model in cells:
            devices += flatten(cells, model, path, flat, leaf_models)
        elif model not in KIT_CELLS:
            raise ValueError(f"{path}: unknown subcircuit {model}")
    return devices
