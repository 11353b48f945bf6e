# ----------------------------------------------------------------------------
# netlist.py  SPICE reading and rewriting of extracted cells
# ----------------------------------------------------------------------------
import re
from dataclasses import dataclass, field
from functools import lru_cache

from udwaveline.kit import paths

SCALES = {
    "t":   1e12,
    "g":   1e9,
    "meg": 1e6,
    "k":   1e3,
    "m":   1e-3,
    "mil": 25.4e-6,
    "u":   1e-6,
    "n":   1e-9,
    "p":   1e-12,
    "f":   1e-15,
    "a":   1e-18,
}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class NetlistError(RuntimeError):
    pass


@dataclass
class Element:
    name:   str
    nodes:  list
    model:  str | None = None
    value:  float | None = None
    params: list = field(default_factory=list)

    @property
    def kind(self):
        return self.name[0].upper()


@dataclass
class Subckt:
    name:     str
    ports:    list
    elements: list

    def devices(self):
        return [element for element in self.elements if element.kind in "XM"]

    def resistors(self):
        return [element for element in self.elements if element.kind == "R"]

    def capacitors(self):
        return [element for element in self.elements if element.kind == "C"]


# ----------------------------------------------------------------------------
# Values and lines
# ----------------------------------------------------------------------------
def spice_value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a SPICE number: {text}")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation line without a start: {raw}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def _strip_comment(line):
    # Magic marks substrate capacitors of resistor subnodes with a trailing
    # "**FLOATING", which ngspice would read as an extra token.
    return line.split("**", 1)[0].strip() if "**" in line else line


def _element(line):
    tokens = _strip_comment(line).split()
    kind = tokens[0][0].upper()
    if kind in "RC":
        if len(tokens) < 4:
            raise NetlistError(f"unparsed line: {line}")
        return Element(tokens[0], tokens[1:3], value=spice_value(tokens[3]), params=tokens[4:])
    if kind in "XM":
        positional = [token for token in tokens[1:] if "=" not in token]
        params = [token for token in tokens[1:] if "=" in token]
        if len(positional) < 2:
            raise NetlistError(f"unparsed line: {line}")
        return Element(tokens[0], positional[:-1], model=positional[-1], params=params)
    raise NetlistError(f"unexpected element: {line}")


# ----------------------------------------------------------------------------
# Subcircuits
# ----------------------------------------------------------------------------
def read_subckts(text):
    subckts = {}
    current = None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            tokens = line.split()
            if len(tokens) < 2:
                raise NetlistError(f"unparsed line: {line}")
            ports = [token for token in tokens[2:] if "=" not in token]
            current = Subckt(tokens[1], ports, [])
        elif word == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subckts[current.name] = current
            current = None
        elif word.startswith("."):
            continue
        elif current is not None:
            current.elements.append(_element(line))
        else:
            raise NetlistError(f"element outside a subcircuit: {line}")
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return subckts


def read_subckt(path, cell):
    subckts = read_subckts(path.read_text())
    if cell not in subckts:
        raise NetlistError(f"{cell}: no .subckt in {path}")
    return subckts[cell]


@lru_cache(maxsize=None)
def _kit_subckts(path):
    return read_subckts(path.read_text())


def kit_subckt(cell):
    name = paths.full_name(cell)
    subckts = _kit_subckts(paths.cell_spice())
    if name not in subckts:
        raise NetlistError(f"{name}: not in the kit netlist {paths.cell_spice()}")
    return subckts[name]


def check_ports(path, cell):
    name = paths.full_name(cell)
    found = read_subckt(path, name).ports
    wanted = kit_subckt(cell).ports
    if found != wanted:
        raise NetlistError(f"{name}: port order {' '.join(found)} in {path}, "
                           f"kit order is {' '.join(wanted)}")
    return found


def total_capacitance_ff(path):
    total = 0.0
    for line in logical_lines(path.read_text()):
        if line[0] in "Cc":
            total += _element(line).value
    return total * 1e15


# ----------------------------------------------------------------------------
# Net merging
# ----------------------------------------------------------------------------
class NetGroups:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def names(self, preferred):
        members = {}
        for node in list(self.parent):
            members.setdefault(self.find(node), []).append(node)
        names = {}
        for group in members.values():
            chosen = [node for node in group if node in preferred]
            if len(chosen) > 1:
                raise NetlistError(f"resistors short {' and '.join(sorted(chosen))}")
            name = chosen[0] if chosen else min(group, key=lambda node: (len(node), node))
            for node in group:
                names[node] = name
        return names


def resistor_nets(subckt, preferred):
    groups = NetGroups()
    for resistor in subckt.resistors():
        groups.join(*resistor.nodes)
    return groups.names(preferred)


def canonical(subckt):
    """The same subcircuit with resistors and capacitors sorted by nodes and
    value and numbered afresh. Magic writes them in an order that changes from
    run to run, and the characterisation caches results under the file's hash."""
    def ordered(prefix, elements):
        elements = sorted(elements, key=lambda element: (sorted(element.nodes), element.value))
        return [Element(f"{prefix}{index}", list(element.nodes), element.model, element.value,
                        list(element.params)) for index, element in enumerate(elements)]

    devices = [element for element in subckt.elements if element.kind not in "RC"]
    return Subckt(subckt.name, list(subckt.ports),
                  devices + ordered("R", subckt.resistors()) + ordered("C", subckt.capacitors()))


# ----------------------------------------------------------------------------
# Writers
# ----------------------------------------------------------------------------
def _format_element(element):
    if element.kind == "C":
        return f"{element.name} {' '.join(element.nodes)} {element.value * 1e15:.6g}f"
    if element.kind == "R":
        return f"{element.name} {' '.join(element.nodes)} {element.value:.6g}"
    return " ".join([element.name, *element.nodes, element.model, *element.params])


def subckt_text(subckt, comments):
    lines = [f"* {comment}" for comment in comments]
    lines += ["", f".subckt {subckt.name} {' '.join(subckt.ports)}"]
    lines += [_format_element(element) for element in subckt.elements]
    lines += [".ends", ""]
    return "\n".join(lines)


def lvs_view(subckt):
    names = resistor_nets(subckt, set(subckt.ports))
    devices = []
    for device in subckt.devices():
        nodes = [names.get(node, node) for node in device.nodes]
        params = [param for param in device.params if param.split("=")[0].lower() in ("w", "l", "m", "nf", "mult")]
        devices.append(Element(device.name, nodes, model=device.model, params=params))
    return Subckt(subckt.name, subckt.ports, devices)
