"""Strand netlist walk"""
import dataclasses
import re
from pathlib import Path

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
        elif current is not None and keyword[0] == "l":
            # keep estimated wiring as a connection between its nodes
            current[2].append((words[0].lower(), words[1:3], "inductor", {}))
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


def strand_devices(leaves=None, wired=False):
    """Every kit device of the filter in its bench.

    leaves is the netlist file of the leaf cells that a bench is handed (an extracted core among them), or
    None for the schematic cells. wired walks the schematic core with estimated wiring instead.
    """
    texts = [spice.cell_texts(spice.LEAVES) if leaves is None else Path(leaves).read_text(),
             spice.cell_texts(spice.PARENTS)]
    if wired:
        texts += [spice.WIRED.read_text(), spice.wired_top()]
    return devices(read(texts), top="strand_wired" if wired else "strand")


def hbts(found):
    """npn13G2 instances as (path, collector, base, emitter, Nx); none at all is an error."""
    hbts = [(device.path, device.nodes[0], device.nodes[1], device.nodes[2], float(device.parameters.get("nx", 1)))
            for device in found if device.cell == "npn13g2"]
    if not hbts:
        raise spice.SimulationError("the netlist walk found no npn13G2")
    return hbts


DRAIN = re.compile(r"(?:^|\.)d[pn]([0-2])$")
GATE = re.compile(r"(?:^|\.)g([pn])([0-2])$")
QUAD_SIDES = {"a": ("vsh", "qa1"), "b": ("vsl", "qb1")}


def kick_nodes(found):
    """The two follower bases and one base of each quad half of every tap, by tap, as {label: node}.

    Taps are told apart by the line nodes that their devices reach, and quad halves by the bias net that
    feeds their stoppers, so the walk serves the schematic and the extracted core alike, whose inner nets
    carry other names.
    """
    resistors = [device for device in found if device.cell in ("rppd", "rsil")]
    wires = [device for device in found if device.cell == "inductor"]

    def across(devices, node):
        return [device.nodes[1 - index] for device in devices for index in (0, 1) if device.nodes[index] == node]

    def fed_from(base):
        """The nets that reach a base net through one resistor and any estimated wiring."""
        reached = across(resistors, base)
        for node in reached:
            reached += [other for other in across(wires, node) if other not in reached]
        return reached

    nodes = {}
    for path, collector, base, _, _ in sorted(hbts(found)):
        drain = DRAIN.search(collector)
        if drain:
            for half, nets in QUAD_SIDES.items():
                if any(node.rsplit(".", 1)[-1] in nets for node in fed_from(base)):
                    nodes.setdefault(f"tap{drain[1]} quad {half}", base)
        elif collector.rsplit(".", 1)[-1] == "vcx":
            for node in fed_from(base):
                gate = GATE.search(node)
                if gate:
                    nodes.setdefault(f"tap{gate[2]} follower {gate[1]}", base)

    expected = [f"tap{tap} {kind}" for tap in (0, 1, 2) for kind in ("follower p", "follower n", "quad a", "quad b")]
    missing = [label for label in expected if label not in nodes]
    if missing:
        raise spice.SimulationError(f"the netlist walk found no kick node for {', '.join(missing)}")
    return {label: nodes[label] for label in expected}
