# ----------------------------------------------------------------------------
# plain.py  kit's own cell netlist staged for simulation
# ----------------------------------------------------------------------------
from udwaveline.extract import netlist, netlist_folder
from udwaveline.kit import paths

TITLE = "kit SPICE netlist, no parasitics"
UNITS = "w and l as the kit writes them, scaled by the kit models' scale=1u option"


def output_path(cell):
    return netlist_folder("none") / f"{paths.full_name(cell)}.spice"


def stage_cell(cell):
    """Copy the cell's subcircuit out of the kit's netlist, ports in the
    kit's order, as the extractions are written."""
    name = paths.full_name(cell)
    subckt = netlist.kit_subckt(cell)
    path = output_path(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist.subckt_text(subckt, [f"{name}  {TITLE}", f"from {paths.cell_spice()}", UNITS]))
    netlist.check_ports(path, cell)
    return path


def stage_cells(cells):
    if not paths.cell_spice().is_file():
        raise netlist.NetlistError(f"kit file not found: {paths.cell_spice()}")
    names = list(dict.fromkeys(paths.short_name(cell) for cell in cells))
    if not names:
        raise netlist.NetlistError("no cells to stage")
    staged = {}
    for cell in names:
        staged[cell] = stage_cell(cell)
        print(f"extract none  {cell:<10}  {len(netlist.kit_subckt(cell).devices()):3d} devices  "
              f"{staged[cell]}", flush=True)
    return staged
