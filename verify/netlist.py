import re
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def cards(text):
    """Netlist lines with continuations joined and comments dropped, lower case."""
    joined = []
    for line in text.lower().splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def subcircuits(paths):
    """Port lists and body cards of every .subckt in paths."""
    found = {}
    for path in paths:
        name = None
        for card in cards(Path(path).read_text()):
            fields = card.split()
            if fields[0] == ".subckt":
                name = fields[1]
                found[name] = ([f for f in fields[2:] if "=" not in f], [])
            elif fields[0] == ".ends":
                name = None
            elif name:
                found[name][1].append(card)
    return found


def instance_nodes(card):
    """Nodes and subcircuit of an X card, parameters dropped."""
    fields = [f for f in card.split() if "=" not in f]
    return fields[0], fields[1:-1], fields[-1]


def flatten(top_cards, library):
    """Every MOS under the given X cards: (path, model, {d, g, s, b: flat node})."""
    devices = []

    def walk(prefix, card, mapping):
        name, nodes, model = instance_nodes(card)
        flat = [mapping.get(node, node if node == "0" else prefix + node) for node in nodes]
        if model in MOS_MODELS:
            devices.append((prefix + name, model, dict(zip("dgsb", flat))))
            return
        if model not in library:
            return
        ports, body = library[model]
        if len(ports) != len(flat):
            raise ValueError(f"{prefix + name}: {len(flat)} nodes for {len(ports)} ports of {model}")
        inner = dict(zip(ports, flat))
        for child in body:
            if child.startswith("x"):
                walk(prefix + name + ".", child, inner)

    for card in top_cards:
        if card.startswith("x"):
            walk("", card, {})
    return devices


def vector(vectors, node):
    """Saved voltage of a flat node, ground as zero."""
    if node == "0":
        return 0.0
    for key in (f"v({node})", node):
        if key in vectors:
            return vectors[key]
    raise KeyError(f"node {node} was not saved")
