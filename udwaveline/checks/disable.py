# ----------------------------------------------------------------------------
# disable.py  disable-arc entry against a second simulation
# ----------------------------------------------------------------------------
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from udwaveline.characterize.arcs import disable_arcs
from udwaveline.characterize.cells import cell_spec, port_nodes, subckt_ports
from udwaveline.characterize.flow import thresholds_from_header
from udwaveline.characterize.refine import bound_ns
from udwaveline.characterize.transient import DISABLE_SHARE, PULL_KOHM, START_NS, ramp_ns
from udwaveline.kit import corners, paths
from udwaveline.liberty.reader import read_library
from udwaveline.spice import runner

TEMPLATE  = "check_disable.sp"
STEP_NS   = 1e-3           # fixed step cap of the second simulation
SETTLE_NS = 2.0
_DELAY    = re.compile(r"^delay_ps\s*=\s*(\S+)\s*$", re.M)


class DisableError(RuntimeError):
    pass


@dataclass
class Entry:
    edge:      str          # Liberty table: rise leaves a low output, fall a high one
    slew:      float        # ns
    load:      float        # pF
    table_ps:  float
    second_ps: float

    @property
    def ratio(self):
        return abs(self.table_ps - self.second_ps) * 1e-3 / bound_ns(self.second_ps * 1e-3)


def entry_point(arc):
    """The grid point compared: the middle of each axis of the rise table."""
    table = arc.cell_rise
    return len(table.index_1) // 2, len(table.index_2) // 2


def disable_arc(model):
    found = [arc for arc in model.arcs if arc.timing_type == "three_state_disable" and not arc.when]
    if len(found) != 1:
        raise DisableError(f"{model.name} has {len(found)} three_state_disable timing groups, expected one")
    arc = found[0]
    for edge in ("rise", "fall"):
        if getattr(arc, f"cell_{edge}") is None:
            raise DisableError(f"{model.name} {arc.key} has no cell_{edge} table")
    return arc


def _setup(args, info):
    header = args.header or os.environ.get("SIGNOFF_HEADER")
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    name = args.corner or os.environ.get("SIGNOFF_CORNER") or info.get("default_operating_conditions")
    if not name:
        raise DisableError("no corner given and the Liberty names none")
    corner = corners.corner(name)
    if header:
        path = Path(header)
        if not path.is_file():
            raise FileNotFoundError(f"SPICE header {path} is missing")
        models = path.read_text()
    else:
        # the kit's whole section, so that the second simulation does not
        # share the reduced model file with the characterisation
        models = f'.lib "{paths.device_models()}" {corner.process}\n.temp {corner.temp:g}'
    nominal = info.get("nom_temperature")
    if nominal is not None and abs(nominal - corner.temp) > 1e-6:
        raise DisableError(f"the Liberty is for {nominal:g} C, corner {name} is at {corner.temp:g} C")
    return corner, models, netlist


def deck(cell, netlist, corner, models, arc, state, sense, slew, load, thresholds):
    vdd = corner.vdd
    output_rising = sense == "positive"
    ramp = ramp_ns(slew, thresholds)
    begin, end = START_NS * 1e-9, (START_NS + ramp) * 1e-9
    stop = START_NS + ramp + max(SETTLE_NS, 2 * ramp) + 3 * PULL_KOHM * load
    def missing(port):
        raise DisableError(f"{cell} port {port} has no connection in the disable deck")
    named = {port: f"side_{port}" for port in state} | {arc.pin: "out", arc.related_pin: "in"}
    nodes = port_nodes(subckt_ports(netlist, cell), named, missing)
    sides = "\n".join(f"Vside_{name} side_{name} 0 {vdd if level else 0:g}" for name, level in sorted(state.items()))
    return runner.render(
        TEMPLATE, cell=cell, related_pin=arc.related_pin, pin=arc.pin, corner=corner.name, models=models,
        netlist=Path(netlist).resolve(), vdd=f"{vdd:g}", pwl=f"0 0 {begin:.6e} 0 {end:.6e} {vdd:g}",
        side_sources=sides, pull_rail="vpwr" if output_rising else "vgnd", pull=f"{PULL_KOHM:g}k",
        ports=" ".join(nodes), load=f"{load * 1e-12:.6e}", options=runner.option_line(runner.OPTIONS),
        step=f"{STEP_NS * 1e-9:.3e}", stop=f"{stop * 1e-9:.6e}", quiet=f"{begin:.6e}",
        input_level=f"{thresholds['input'] * vdd:.6g}", input_edge="rise" if arc.input_edges[0] else "fall",
        sign="+" if output_rising else "-", change=f"{DISABLE_SHARE * vdd:.6g}",
        output_edge="rise" if output_rising else "fall")


def _pwl(rising, begin, end, vdd):
    start, finish = (0, vdd) if rising else (vdd, 0)
    return f"0 {start:g} {begin:.6e} {start:g} {end:.6e} {finish:g}"


def second_delay(folder):
    text = (Path(folder) / "ngspice.log").read_text(errors="replace")
    found = _DELAY.findall(text)
    if len(found) != 1:
        raise DisableError(f"no delay_ps in {Path(folder) / 'ngspice.log'}")
    try:
        value = float(found[0])
    except ValueError:
        raise DisableError(f"delay_ps {found[0]!r} does not parse in {Path(folder) / 'ngspice.log'}") from None
    return value


def main(args):
    info, models_found = read_library(args.liberty)
    thresholds = thresholds_from_header(info["header"])
    full = paths.full_name(args.cell)
    by_name = {model.name: model for model in models_found}
    if full not in by_name:
        raise DisableError(f"{full} is not in {args.liberty}")
    arc = disable_arc(by_name[full])
    spec = cell_spec(args.cell)
    wanted = [item for item in disable_arcs(spec.inputs, spec.outputs, spec.three_state)
              if item.related_pin == arc.related_pin and item.pin == arc.pin]
    if not wanted:
        raise DisableError(f"{full} has no three-state output enabled by {arc.related_pin}")
    corner, model_lines, netlist = _setup(args, info)
    netlist = netlist or str(paths.build_dir() / "extract" / f"{full}.spice")
    if not Path(netlist).is_file():
        raise FileNotFoundError(f"netlist {netlist} is missing: run udwaveline extract first, or give --netlist")

    row, column = entry_point(arc)
    entries = []
    for state, sense in zip(wanted[0].states, wanted[0].senses):
        edge = "rise" if sense == "positive" else "fall"
        table = getattr(arc, f"cell_{edge}")
        slew, load = table.index_1[row], table.index_2[column]
        ramp_edge = thresholds["rise" if wanted[0].input_edges[0] else "fall"]
        text = deck(full, netlist, corner, model_lines, wanted[0], state, sense, slew, load, ramp_edge)
        name = f"disable_{paths.short_name(full)}_{edge}_{corner.name}"
        base = os.environ.get("SIGNOFF_DIR")
        folder = runner.run_deck(text, name, folder=Path(base) / "disable" / name if base else None)
        entries.append(Entry(edge, slew, load, table.values[row][column] * 1e3, second_delay(folder)))

    for entry in entries:
        print(f"disable {full} cell_{entry.edge} at {entry.slew:g} ns and {entry.load:g} pF: table "
              f"{entry.table_ps:.2f} ps, second simulation {entry.second_ps:.2f} ps, {entry.ratio:.3f} of the bound",
              file=sys.stderr, flush=True)
        print(f"disable_{entry.edge}_table_ps = {entry.table_ps:.4f}")
        print(f"disable_{entry.edge}_second_ps = {entry.second_ps:.4f}")
    print(f"disable_worst_ratio = {max(entry.ratio for entry in entries):.4f}")
    return 0


def add_arguments(parser):
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--cell", default="ebufn_2")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--header", default=None, help="SPICE header with models and temperature")
    parser.add_argument("--netlist", default=None, help="SPICE netlist holding the cell")
