"""Flat device lists from SPICE subcircuits, and the voltages across each device of an operating point."""

import dataclasses
import re

PINS = {
    "npn13g2": ("c", "b", "e", "s"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
}


@dataclasses.dataclass
class Subcircuit:
    ports: list
    elements: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass
class Device:
    path: str
    model: str
    nodes: dict


def cards(text):
    """Lines with continuations joined, comments and control blocks dropped, in lower case."""
    joined = []
    for raw in text.lower().split("\n"):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError("a continuation line with nothing before it")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())
    kept, control = [], False
    for line in joined:
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif not control:
            kept.append(line)
    return kept


def parse(text):
    """({name: Subcircuit}, top-level element lines)."""
    subcircuits, top, current = {}, [], None
    for line in cards(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise ValueError(f"nested .subckt {words[1]}")
            if len(words) < 2:
                raise ValueError("a .subckt with no name")
            current = words[1]
            subcircuits[current] = Subcircuit([word for word in words[2:] if "=" not in word])
        elif words[0] == ".ends":
            if current is None:
                raise ValueError(".ends with no .subckt")
            current = None
        elif words[0].startswith("x"):
            (subcircuits[current].elements if current else top).append(words)
    if current is not None:
        raise ValueError(f".subckt {current} has no .ends")
    return subcircuits, top


def _instance(words):
    """(name, nodes, model) of an X line, parameters dropped."""
    plain = [word for word in words if "=" not in word]
    return plain[0], plain[1:-1], plain[-1]


def flatten(subcircuits, top):
    devices = []

    def expand(elements, prefix, mapping):
        for words in elements:
            name, nodes, model = _instance(words)
            full = [mapping.get(node, node if node in ("0", "gnd") else prefix + node) for node in nodes]
            if model in PINS:
                if len(full) != len(PINS[model]):
                    raise ValueError(f"{prefix}{name}: {model} takes {len(PINS[model])} nodes")
                devices.append(Device(prefix + name, model, dict(zip(PINS[model], full))))
            elif model in subcircuits:
                inner = subcircuits[model]
                if len(inner.ports) != len(full):
                    raise ValueError(f"{prefix}{name}: {model} has {len(inner.ports)} ports, given {len(full)}")
                expand(inner.elements, f"{prefix}{name}.", dict(zip(inner.ports, full)))

    expand(top, "", {})
    return devices


def stress(devices, volts):
    """Per top-level instance: the smallest and largest Vce and the largest Vbc of its HBTs, and the largest
    voltage between two terminals of an sg13_lv device."""
    found = {}
    for device in devices:
        block = device.path.split(".")[0]
        try:
            level = {pin: 0.0 if node in ("0", "gnd") else volts[node] for pin, node in device.nodes.items()}
        except KeyError as missing:
            raise ValueError(f"no voltage for node {missing} of {device.path}") from None
        figures = found.setdefault(block, {})
        if device.model == "npn13g2":
            vce, vbc = level["c"] - level["e"], level["b"] - level["c"]
            figures["vce_min"] = min(figures.get("vce_min", vce), vce)
            figures["vce_max"] = max(figures.get("vce_max", vce), vce)
            figures["vbc_max"] = max(figures.get("vbc_max", vbc), vbc)
        elif device.model.startswith("sg13_lv"):
            values = list(level.values())
            spread = max(values) - min(values)
            figures["lv_max"] = max(figures.get("lv_max", spread), spread)
    return found


def read_op(log):
    """{node: volts} from ngspice's 'print all' after an operating point."""
    volts = {}
    for name, value in re.findall(r"(?m)^([\w.#:\[\]]+) = ([-+0-9.eE]+)\s*$", log):
        if "#" not in name:
            volts[name.lower()] = float(value)
    if not volts:
        raise ValueError("the log holds no node voltages")
    return volts


def to_cells(subcircuits, top, cells):
    """The top-level lines with every level above the given cells expanded, so that each cell instance stands at
    the top and its pins can be probed. Nodes inside expanded levels become PATH_NODE."""
    lines = []

    def expand(elements, prefix, mapping):
        for words in elements:
            name, nodes, model = _instance(words)
            full = [mapping.get(node, node if node in ("0", "gnd") or not prefix else prefix + node) for node in nodes]
            params = [word for word in words if "=" in word]
            if model in subcircuits and model not in cells:
                inner = subcircuits[model]
                if len(inner.ports) != len(full):
                    raise ValueError(f"{prefix}{name}: {model} has {len(inner.ports)} ports, given {len(full)}")
                expand(inner.elements, f"{prefix}{name}_", dict(zip(inner.ports, full)))
            else:
                lines.append(" ".join([prefix + name, *full, model, *params]))

    expand(top, "", {})
    return lines


def instances(subcircuits, top, cell):
    """Every instance of a cell under top: its path and {port: node}, nodes named as ngspice names them."""
    found = []

    def expand(elements, prefix, mapping):
        for words in elements:
            name, nodes, model = _instance(words)
            full = [mapping.get(node, node if node in ("0", "gnd") else prefix + node) for node in nodes]
            if model == cell:
                found.append((prefix + name, dict(zip(subcircuits[model].ports, full))))
            elif model in subcircuits:
                expand(subcircuits[model].elements, f"{prefix}{name}.", dict(zip(subcircuits[model].ports, full)))

    expand(top, "", {})
    return found
