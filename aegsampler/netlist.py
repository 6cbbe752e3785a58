"""Flat device lists from the SPICE decks that the benches run."""

import re
from collections import namedtuple
from pathlib import Path

from .measure import MeasurementError

TERMINALS = {
    "npn13g2": ("c", "b", "e", "bn"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
}

Device = namedtuple("Device", "kind path pins params")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasurementError("netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def parse(text):
    """Return (subcircuits, top instances); a subcircuit is (ports, instances)."""
    subcircuits = {}
    top = []
    current = None
    in_control = False
    for line in logical_lines(text):
        words = line.lower().split()
        keyword = words[0]
        if keyword == ".control":
            in_control = True
            continue
        if keyword == ".endc":
            in_control = False
            continue
        if in_control:
            continue
        if keyword == ".subckt":
            if current is not None:
                raise MeasurementError(f"nested .subckt {words[1]}")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = (words[1], ports, [])
            continue
        if keyword == ".ends":
            if current is None:
                raise MeasurementError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
            continue
        if keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word and word != "params:"]
            if len(nodes) < 2:
                raise MeasurementError(f"instance line cannot be read: {line}")
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            instance = (keyword, nodes[:-1], nodes[-1], params)
            (current[2] if current is not None else top).append(instance)
    if current is not None:
        raise MeasurementError(f".subckt {current[0]} has no .ends")
    return subcircuits, top


def devices(text, kinds=TERMINALS):
    """Every instance of a kit device in the hierarchy, with its flat node names.

    Each entry is a Device (kind, instance path, {terminal: node}, {parameter:
    value}); node names follow ngspice (x1.x2.net for inner nets, the top net
    for ports), and parameters are the instance line's own, in lower case."""
    subcircuits, top = parse(text)
    found = []

    def walk(instances, prefix, mapping):
        for name, nodes, cell, params in instances:
            flat = [mapping.get(node, node if not prefix or node == "0" else f"{prefix}.{node}")
                    for node in nodes]
            path = f"{prefix}.{name}" if prefix else name
            if cell in kinds:
                if len(flat) != len(kinds[cell]):
                    raise MeasurementError(f"{path} has {len(flat)} nodes, {cell} takes {len(kinds[cell])}")
                found.append(Device(cell, path, dict(zip(kinds[cell], flat)), params))
            elif cell in subcircuits:
                ports, inner = subcircuits[cell]
                if len(ports) != len(flat):
                    raise MeasurementError(f"{path} has {len(flat)} nodes, {cell} has {len(ports)} ports")
                walk(inner, path, dict(zip(ports, flat)))

    walk(top, "", {})
    return found


def read_devices(*paths):
    text = ""
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MeasurementError(f"{path}: no such netlist")
        text += path.read_text() + "\n"
    return devices(text)
