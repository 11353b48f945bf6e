# ----------------------------------------------------------------------------
# offcap.py  three-state output capacitance with the driver off
# ----------------------------------------------------------------------------
import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from udwaveline.characterize.arcs import evaluate
from udwaveline.characterize.capacitance import charge
from udwaveline.characterize.cells import cell_spec, port_nodes as cell_port_nodes, subckt_ports
from udwaveline.kit import models, paths
from udwaveline.spice import measure, runner

TEMPLATE   = "char_offcap.sp"
START_NS   = 0.05
RAMP_NS    = 1.0
STEP_NS    = 1e-3

# On the smaller edge of each level of ebufn_2 an inner node creeps on
# through a subthreshold channel after the ramp, so the charge counted there
# grows slowly with the window. The window is kept to a transition's length.
SETTLE_NS  = 0.5


# ----------------------------------------------------------------------------
# Off states of the cell
# ----------------------------------------------------------------------------
@dataclass
class OffPlan:
    cell:        str              # name in the netlist
    pin:         str
    enable_pin:  str
    off_level:   int
    data_levels: list             # data input -> 0 or 1, one mapping per level


def off_plan(name):
    spec = cell_spec(name)
    if len(spec.three_state) != 1:
        raise ValueError(f"{spec.name} has {len(spec.three_state)} three-state outputs, expected one")
    (pin, expression), = spec.three_state.items()
    names = sorted(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", expression))
    if len(names) != 1:
        raise ValueError(f"{spec.name} three_state {expression!r} must name exactly one enable pin")
    enable = names[0]
    off_levels = [level for level in (0, 1) if evaluate(expression, {enable: level})]
    if len(off_levels) != 1:
        raise ValueError(f"{spec.name} three_state {expression!r} does not select one off level")

    others = [name for name in spec.inputs if name != enable]
    levels = [dict(zip(others, values)) for values in itertools.product((0, 1), repeat=len(others))]
    return OffPlan(cell=spec.full_name, pin=pin, enable_pin=enable, off_level=off_levels[0],
                   data_levels=levels)


@dataclass
class OffState:
    levels: dict          # data input -> 0 or 1
    rise:   float         # pF
    fall:   float         # pF


def port_nodes(netlist, cell, pin, held):
    """Deck nodes for the cell's ports. Every input must be held, because a
    floating gate leaves the operating point to gmin."""
    ports = subckt_ports(netlist, cell)
    if pin not in ports:
        raise runner.SpiceError(f"{cell} in {netlist} has no port {pin}")

    def missing(port):
        raise runner.SpiceError(f"{cell} port {port} is neither a supply, {pin} nor a held input")
    named = {port: f"held_{port}" for port in held} | {pin: "out"}
    return " ".join(cell_port_nodes(ports, named, missing))


def held_sources(enable_pin, off_level, levels, vdd):
    held = {enable_pin: off_level} | dict(levels)
    return "\n".join(f"Vheld_{name} held_{name} 0 {vdd if level else 0:g}"
                     for name, level in sorted(held.items()))


def level_lines(levels, vdd):
    return [f"alter @vheld_{name.lower()}[dc] = {vdd if level else 0:g}"
            for name, level in sorted(levels.items())]


def check_levels(enable_pin, data_levels):
    if not data_levels:
        raise ValueError("no data level given")
    for levels in data_levels:
        if enable_pin in levels:
            raise ValueError(f"{enable_pin} is the enable and cannot be a data input")
        if any(level not in (0, 1) for level in levels.values()):
            raise ValueError(f"data levels must be 0 or 1, not {levels}")
        if set(levels) != set(data_levels[0]):
            raise ValueError(f"data levels name different inputs: {data_levels}")


# ----------------------------------------------------------------------------
# Charge deck
# ----------------------------------------------------------------------------
def ramps(vdd):
    begin = START_NS * 1e-9
    end = (START_NS + RAMP_NS) * 1e-9
    rise = f"0 0 {begin:.6e} 0 {end:.6e} {vdd:g}"
    fall = f"0 {vdd:g} {begin:.6e} {vdd:g} {end:.6e} 0"
    return rise, fall


def charge_deck(cell, netlist, pin, enable_pin, off_level, data_levels, vdd, temp, model_lines,
                corner_name):
    """Deck that ramps the output both ways at every data level, all in one
    ngspice process."""
    check_levels(enable_pin, data_levels)
    rise, fall = ramps(vdd)
    step = STEP_NS * 1e-9
    stop = (START_NS + RAMP_NS + SETTLE_NS) * 1e-9
    analysis = f"tran {step:.4e} {stop:.6e} 0 {step:.4e}"

    runs = []
    for index, levels in enumerate(data_levels):
        runs += level_lines(levels, vdd)
        for edge, pwl in (("rise", rise), ("fall", fall)):
            runs += [f"alter @vout[pwl] = [ {pwl} ]",
                     analysis,
                     f"wrdata s{index}_{edge}.txt i(vout)",
                     "destroy all"]

    return runner.render(
        TEMPLATE, cell=cell, pin=pin, corner=corner_name, models=model_lines,
        netlist=Path(netlist).resolve(), temp=f"{temp:g}", vdd=f"{vdd:g}",
        held_sources=held_sources(enable_pin, off_level, data_levels[0], vdd),
        rise_pwl=rise, ports=port_nodes(netlist, cell, pin, {enable_pin} | set(data_levels[0])),
        options=runner.option_line(runner.OPTIONS), runs="\n".join(runs))


def read_states(folder, cell, pin, data_levels, vdd):
    """Rise and fall capacitance (pF) at each data level from a run folder."""
    deck = Path(folder) / "deck.sp"
    results = []
    for index, levels in enumerate(data_levels):
        try:
            rise = charge(Path(folder) / f"s{index}_rise.txt") / vdd * 1e12
            fall = -charge(Path(folder) / f"s{index}_fall.txt") / vdd * 1e12
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{error} in {deck}") from None
        for value, edge in ((rise, "rise"), (fall, "fall")):
            if not value > 0:
                raise measure.MeasureError(f"{cell} pin {pin} off at {levels}: {edge} capacitance "
                                           f"{value:.4g} pF is not positive in {deck}")
        results.append(OffState(levels=dict(levels), rise=rise, fall=fall))
    return results


def measure_states(text, cell, pin, data_levels, vdd, name, folder=None):
    folder = runner.run_deck(text, name, folder)
    return read_states(folder, cell, pin, data_levels, vdd)


# ----------------------------------------------------------------------------
# Characterisation entry
# ----------------------------------------------------------------------------
def off_capacitance(cell, corner, netlist, pin, enable_pin, off_level, data_levels):
    """Rise and fall capacitance (pF) of a three-state output with the
    enable held at off_level, one OffState per entry of data_levels (each a
    mapping of data input to 0 or 1)."""
    text = charge_deck(cell, netlist, pin, enable_pin, off_level, data_levels, corner.vdd,
                       corner.temp, models.model_line(corner.process, [netlist], cells=[cell]),
                       corner.name)
    key = runner.content_hash("offcap", text, Path(netlist).read_text())
    cached = runner.cache_get(key)
    if cached is not None:
        return [OffState(**entry) for entry in cached]
    name = f"{paths.short_name(cell)}_{pin}_{corner.name}_offcap"
    results = measure_states(text, cell, pin, data_levels, corner.vdd, name)
    runner.cache_put(key, [vars(result) for result in results])
    return results


def written(results):
    """capacitance, rise_capacitance and fall_capacitance (pF) for the
    Liberty: the larger figure over the data levels, edge by edge."""
    if not results:
        raise ValueError("no off-state capacitance measured")
    rise = max(result.rise for result in results)
    fall = max(result.fall for result in results)
    return max(rise, fall), rise, fall
