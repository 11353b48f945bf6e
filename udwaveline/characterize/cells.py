# ----------------------------------------------------------------------------
# cells.py  characterised cells and their logic functions
# ----------------------------------------------------------------------------
import re
from dataclasses import dataclass

from udwaveline.kit import paths


@dataclass(frozen=True)
class CellSpec:
    name:        str
    inputs:      tuple
    outputs:     dict        # output pin -> Liberty function
    three_state: dict        # output pin -> Liberty three_state expression

    @property
    def full_name(self):
        return paths.full_name(self.name)


# name         inputs                 outputs                               three_state
CELLS = {spec.name: spec for spec in [
    CellSpec("buf_8",    ("A",),            {"X": "A"},                          {}),
    CellSpec("clkbuf_4", ("A",),            {"X": "A"},                          {}),
    CellSpec("a21oi_2",  ("A1", "A2", "B1"), {"Y": "!((A1&A2)|B1)"},             {}),
    CellSpec("mux2i_1",  ("A0", "A1", "S"), {"Y": "!((A0&!S)|(A1&S))"},          {}),
    CellSpec("nor3_1",   ("A", "B", "C"),   {"Y": "!(A|B|C)"},                   {}),
    CellSpec("ebufn_2",  ("A", "TE_B"),     {"Z": "A"},                          {"Z": "TE_B"}),
    CellSpec("inv_1",    ("A",),            {"Y": "!A"},                         {}),
    CellSpec("nand2_1",  ("A", "B"),        {"Y": "!(A&B)"},                     {}),
]}

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")

# ----------------------------------------------------------------------------
# Cell lists
# ----------------------------------------------------------------------------
# The Makefile, the command line and the checks read the lists from here.
# The committed sample Liberty of each sample corner holds the "committed"
# cells that the corner does not leave out.
LISTS = {
    "all":       tuple(CELLS),
    "library":   tuple(CELLS),
    "sample":    ("buf_8", "nor3_1", "mux2i_1", "ebufn_2", "inv_1", "nand2_1"),
    "committed": ("buf_8", "ebufn_2"),
    "study":     ("buf_8", "nor3_1"),
}

# Arcs refined whole, at one corner, when the others are rebuilt on
# committed grids. One corner keeps the method in CI, and buf_8's
# refinement is the largest part of a corner's sample time.
WHOLE_REFINEMENT = {("buf_8", "A->X", "tt_027C_1v80")}


def cell_list(text):
    """Cells of a named list, or of a comma-separated list of cell names."""
    if text in LISTS:
        return list(LISTS[text])
    names = [name for name in text.split(",") if name]
    if not names:
        raise ValueError("no cell named")
    for name in names:
        cell_spec(name)
    return names


def cell_spec(name):
    name = paths.short_name(name)
    try:
        return CELLS[name]
    except KeyError:
        raise KeyError(f"unknown cell {name!r}, expected one of {', '.join(CELLS)}") from None


def cell_area(name, lef=None):
    """Area in um2 from the kit LEF's SIZE statement."""
    full = paths.full_name(name)
    lef = lef or paths.cell_lef()
    text = open(lef).read()
    match = re.search(rf"MACRO {re.escape(full)}\s*\n(.*?)END {re.escape(full)}", text, re.S)
    if not match:
        raise KeyError(f"{full} not found in {lef}")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(1))
    if not size:
        raise KeyError(f"{full} has no SIZE in {lef}")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def port_nodes(ports, named, missing):
    """Deck nodes for a cell's ports in .subckt order: VPWR and VPB to vpwr,
    VGND and VNB to vgnd, a port of named to its node, and any other port to
    missing(port), which gives a node or raises."""
    nodes = []
    for port in ports:
        if port in ("VPWR", "VPB"):
            nodes.append("vpwr")
        elif port in ("VGND", "VNB"):
            nodes.append("vgnd")
        elif port in named:
            nodes.append(named[port])
        else:
            nodes.append(missing(port))
    return nodes


def subckt_ports(netlist, cell):
    """Port order of the cell's .subckt line in a SPICE file (cell by the
    name that the file uses)."""
    full = cell
    pattern = re.compile(rf"^\.subckt\s+{re.escape(full)}\s+(.*)$", re.I | re.M)
    text = open(netlist).read()
    match = pattern.search(text)
    if not match:
        raise KeyError(f"{full} has no .subckt in {netlist}")
    ports = []
    for token in match.group(1).split():
        if "=" in token:
            break
        ports.append(token)
    return ports
