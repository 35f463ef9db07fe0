"""Strand netlist walk"""
import dataclasses
import re

from strand import spice


@dataclasses.dataclass
class Device:
    path: str
    cell: str
    nodes: dict
    parameters: dict


def _cards(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    cards = []
    for line in text.splitlines():
        line = re.sub(r"\s[;$].*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    return cards


def _split(words):
    nodes = [word for word in words if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    return nodes, parameters


def read(texts):
    """Subcircuits of the given SPICE texts: name -> (ports, defaults, instances)."""
    cells, current = {}, None
    for card in _cards("\n".join(texts)):
        words = card.replace(" = ", "=").split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports, defaults = _split(words[2:])
            current = cells[words[1].lower()] = (ports, defaults, [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] == "x":
            nodes, parameters = _split(words[1:])
            current[2].append((words[0].lower(), nodes[:-1], nodes[-1].lower(), parameters))
    return cells


def _value(text, scope):
    text = text.strip("{}'")
    return scope.get(text.lower(), text)


def devices(cells, top="strand", prefix="xdut", ports=None, scope=None):
    """Every kit device below top, with its flattened node names and evaluated parameters."""
    formal, defaults, instances = cells[top]
    scope = {key.lower(): value for key, value in defaults.items()} | (scope or {})
    # the bench wires the top's pins to nodes of the same names, and gnd to 0
    ports = ports or {name: "0" if name == "gnd" else name for name in formal}
    found = []
    for name, nodes, cell, parameters in instances:
        actual = [ports.get(node, f"{prefix}.{node}" if node not in ("0",) else "0") for node in nodes]
        values = {key.lower(): _value(value, scope) for key, value in parameters.items()}
        path = f"{prefix}.{name}"
        if cell in cells:
            inner = dict(zip(cells[cell][0], actual))
            found += devices(cells, cell, path, inner, values)
        else:
            found.append(Device(path, cell, dict(enumerate(actual)), values))
    return found


def strand_devices():
    texts = [(spice.ROOT / "cells" / f"{name}.spice").read_text() for name in spice.LEAVES + spice.PARENTS]
    return devices(read(texts))


def hbts():
    """npn13G2 instances as (path, collector, base, emitter, Nx)."""
    found = []
    for device in strand_devices():
        if device.cell == "npn13g2":
            found.append((device.path, device.nodes[0], device.nodes[1], device.nodes[2],
                          float(device.parameters.get("nx", 1))))
    return found
