# ----------------------------------------------------------------------------
# playback.py  ECSM waveform playback against ngspice
# ----------------------------------------------------------------------------
import os
import random
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from udwaveline.characterize import arcs as arcs_module
from udwaveline.characterize.cells import cell_list, port_nodes, subckt_ports
from udwaveline.characterize.flow import thresholds_from_header
from udwaveline.characterize.refine import bound_ns
from udwaveline.characterize.transient import (
    FINE_STEPS, HISTORY_EDGE_NS, HISTORY_OFF_NS, MIN_STEP_NS, ONSET_STEPS, SETTLE_NS, STEPS,
    history_lines, ramp_ns, release_ns, start_ns, stop_ns)
from udwaveline.kit import corners, paths
from udwaveline.kit.models import reduce_header
from udwaveline.liberty.interp import interpolate, interpolate_ecsm
from udwaveline.liberty.reader import read_library
from udwaveline.spice import measure, runner

# Points keep this share of their interval away from grid values and from the
# interval thirds, because the refinement has already simulated those.
MARGIN                = 0.02
EDGES                 = ("rise", "fall")
PLAYED                = ("combinational", "three_state_enable")
TEMPLATE              = "playback.sp"
VOLTAGE_TOLERANCE     = 1e-6
TEMPERATURE_TOLERANCE = 1e-6


# ----------------------------------------------------------------------------
# Error figures
# ----------------------------------------------------------------------------
@dataclass
class Crossing:
    fraction: float
    cell_ns:  float
    pwl_ns:   float

    @property
    def error_ns(self):
        return abs(self.pwl_ns - self.cell_ns)

    @property
    def bound_ns(self):
        return bound_ns(self.cell_ns)

    @property
    def ratio(self):
        return self.error_ns / self.bound_ns


@dataclass
class EdgeResult:
    point:     int
    slew:      float
    load:      float
    edge:      str
    state:     dict
    crossings: list

    @property
    def worst(self):
        return worst(self.crossings)

    @property
    def ratio(self):
        return self.worst.ratio


@dataclass
class ArcResult:
    cell:   str
    key:    str
    points: list
    edges:  list = field(default_factory=list)

    @property
    def worst(self):
        return worst(self.edges)

    @property
    def ratio(self):
        return self.worst.ratio


def worst(items):
    """The item with the largest ratio, the first one on a tie."""
    items = list(items)
    if not items:
        raise ValueError("nothing to compare")
    return max(items, key=lambda item: item.ratio)


def compare_edge(time, input_voltage, cell_voltage, pwl_voltage, input_rising, output_rising,
                 vdd, thresholds, fractions):
    """Cell delay (s) and the crossings of the cell output and of the replayed
    waveform, both measured from the input's threshold crossing."""
    cell = measure.measure_edge(time, input_voltage, cell_voltage, input_rising, output_rising,
                                0.0, vdd, thresholds, fractions)
    played = measure.measure_edge(time, input_voltage, pwl_voltage, input_rising, output_rising,
                                  0.0, vdd, thresholds, fractions)
    crossings = [Crossing(fraction, cell_time * 1e9, pwl_time * 1e9)
                 for fraction, cell_time, pwl_time in zip(fractions, cell["ecsm"], played["ecsm"])]
    return cell["delay"], crossings


# ----------------------------------------------------------------------------
# Unseen points
# ----------------------------------------------------------------------------
def _check_axis(axis, label):
    if len(axis) < 2:
        raise ValueError(f"{label} axis {axis} has no interval to pick points in")
    if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
        raise ValueError(f"{label} axis is not strictly increasing: {axis}")


def _intervals(generator, count, total):
    picks = [total - 1]
    order = list(range(total))
    while len(picks) < count:
        generator.shuffle(order)
        picks += order
    return picks[:count]


def _position(generator):
    third = generator.randrange(3)
    return third / 3.0 + MARGIN + generator.random() * (1.0 / 3.0 - 2.0 * MARGIN)


def choose_points(slews, loads, count, seed):
    """(slew, load) points inside the grid and clear of its values and
    thirds. The first lies in the last interval of both axes, and the rest
    take the intervals of each axis in shuffled turns."""
    if count < 1:
        raise ValueError(f"point count must be at least 1, not {count}")
    _check_axis(slews, "slew")
    _check_axis(loads, "load")

    generator = random.Random(seed)
    slew_intervals = _intervals(generator, count, len(slews) - 1)
    load_intervals = _intervals(generator, count, len(loads) - 1)
    points = []
    for slew_index, load_index in zip(slew_intervals, load_intervals):
        slew = slews[slew_index] + _position(generator) * (slews[slew_index + 1] - slews[slew_index])
        load = loads[load_index] + _position(generator) * (loads[load_index + 1] - loads[load_index])
        points.append((slew, load))
    return points


# ----------------------------------------------------------------------------
# Replayed waveform
# ----------------------------------------------------------------------------
def waveform_ends(times, fractions):
    """Times (ns) at which the first and last ECSM segments, carried on in a
    straight line, reach the starting and the final rail."""
    if len(times) != len(fractions) or len(times) < 2:
        raise ValueError(f"ECSM waveform needs two or more points, got {len(times)}")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"ECSM times are not strictly increasing: {times}")
    if any(later <= earlier for earlier, later in zip(fractions, fractions[1:])) \
            or fractions[0] < 0.0 or fractions[-1] > 1.0:
        raise ValueError(f"ECSM fractions are not increasing within 0 to 1: {fractions}")

    lead = times[0] - fractions[0] * (times[1] - times[0]) / (fractions[1] - fractions[0])
    tail = times[-1] + (1.0 - fractions[-1]) * (times[-1] - times[-2]) / (fractions[-1] - fractions[-2])
    return lead, tail


def playback_pairs(times, fractions, rising, vdd, reference_ns, saved_ns=0.0):
    """(ns, V) corners of the PWL source: the starting rail, the ECSM points
    placed after the input's threshold crossing, and the final rail. The
    waveform must leave its rail after saved_ns, where the saved run begins."""
    lead, tail = waveform_ends(times, fractions)
    source, target = (0.0, vdd) if rising else (vdd, 0.0)
    if reference_ns + lead <= saved_ns:
        where = "the run" if saved_ns == 0.0 else f"the output is released at {saved_ns:g} ns"
        raise ValueError(f"replayed waveform would start at {reference_ns + lead:.4g} ns, before {where}")

    pairs = [(0.0, source)]
    if fractions[0] > 0.0:
        pairs.append((reference_ns + lead, source))
    pairs += [(reference_ns + time, measure.edge_levels(fraction, rising, 0.0, vdd))
              for time, fraction in zip(times, fractions)]
    if fractions[-1] < 1.0:
        pairs.append((reference_ns + tail, target))
    return pairs


# ----------------------------------------------------------------------------
# Simulation set-up
# ----------------------------------------------------------------------------
@dataclass
class Setup:
    corner:  str
    vdd:     float
    models:  str                  # deck lines with models and temperature, as given
    netlist: str | None           # one file holding every cell, else the extracted ones
    folder:  Path | None          # parent of the run folders, else the runner's own


def _environment_number(key):
    text = os.environ.get(key)
    if not text:
        return None
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"{key} is not a number: {text!r}") from None


def _existing(path, what):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{what} {path} is missing")
    return path.resolve()


def simulation_setup(args, info):
    """Models, temperature, supply and netlist from the sign-off environment
    when it is set, else from the kit and the corner table."""
    header  = args.header or os.environ.get("SIGNOFF_HEADER")
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    name    = args.corner or os.environ.get("SIGNOFF_CORNER") or info.get("default_operating_conditions")
    if not name:
        raise ValueError("no corner given and the Liberty names none")

    vdd  = _environment_number("SIGNOFF_VDD")
    temp = _environment_number("SIGNOFF_TEMP")
    if header:
        models = _existing(header, "SPICE header").read_text()
        if vdd is None:
            vdd = corners.corner(name).vdd
        if temp is None and name in corners.CORNERS:
            temp = corners.CORNERS[name].temp
    else:
        corner = corners.corner(name)
        vdd    = corner.vdd if vdd is None else vdd
        temp   = corner.temp
        models = f'.lib "{_existing(paths.device_models(), "device models")}" {corner.process}\n' \
                 f'.temp {corner.temp:g}'

    # A Liberty of another corner would be judged against the wrong devices.
    nominal = info.get("nom_voltage")
    if nominal is not None and abs(nominal - vdd) > VOLTAGE_TOLERANCE:
        raise ValueError(f"the Liberty is for {nominal:g} V, the simulation runs at {vdd:g} V")
    nominal = info.get("nom_temperature")
    if nominal is not None and temp is not None and abs(nominal - temp) > TEMPERATURE_TOLERANCE:
        raise ValueError(f"the Liberty is for {nominal:g} C, the simulation runs at {temp:g} C")

    folder = os.environ.get("SIGNOFF_DIR")
    return Setup(corner=name, vdd=vdd, models=models,
                 netlist=str(_existing(netlist, "netlist")) if netlist else None,
                 folder=Path(folder) / "playback" if folder else None)


def cell_netlist(setup, cell):
    if setup.netlist:
        return setup.netlist
    path = paths.build_dir() / "extract" / f"{cell}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run udwaveline extract first, or give --netlist")
    return str(path.resolve())


# ----------------------------------------------------------------------------
# Arc decks
# ----------------------------------------------------------------------------
@dataclass
class Job:
    tag:          str
    point:        int
    edge:         str
    state:        int
    input_rising: bool
    slew:         float
    load:         float
    start_ns:     float
    ramp_ns:      float
    pwl:          list            # (ns, V)
    stop_ns:      float
    step_ns:      float


@dataclass
class ArcPlan:
    cell:        str
    arc:         object           # model.Arc
    netlist:     str
    ports:       list
    states:      list
    senses:      list
    points:      list
    input_edges: tuple = (True, False)
    jobs:        list = field(default_factory=list)

    @property
    def name(self):
        return f"playback_{paths.short_name(self.cell)}_{identifier(self.arc.key)}"

    # read by transient.start_ns and release_ns, as on an ArcUnit
    @property
    def enable(self):
        return self.arc.timing_type == "three_state_enable"

    @property
    def edges(self):
        return given_edges(self.senses, self.input_edges)

    def state_edges(self, edge):
        return state_edges(self.senses, self.input_edges, edge)


def state_edges(senses, input_edges, edge):
    """(state index, input rising) of each side state that gives the output
    edge from one of the simulated input edges."""
    output_rising = edge == "rise"
    found = []
    for index, sense in enumerate(senses):
        input_rising = output_rising == (sense == "positive")
        if input_rising in input_edges:
            found.append((index, input_rising))
    return found


def given_edges(senses, input_edges):
    return [edge for edge in EDGES if state_edges(senses, input_edges, edge)]


def identifier(key):
    return re.sub(r"_+", "_", re.sub(r"\W", "_", key.replace("->", "_"))).strip("_")


def _functions(cell_model):
    inputs  = [pin.name for pin in cell_model.pins if pin.direction == "input"]
    outputs = {pin.name: pin.function for pin in cell_model.pins
               if pin.direction == "output" and pin.function}
    three_state = {pin.name: pin.three_state for pin in cell_model.pins if pin.three_state}
    return inputs, outputs, three_state


def _side_states(cell_model, arc):
    """Side states, senses and simulated input edges of the arc, from the
    Liberty functions, as the characterisation derives them."""
    inputs, outputs, three_state = _functions(cell_model)
    if arc.timing_type == "three_state_enable":
        specs = arcs_module.enable_arcs(inputs, outputs, three_state)
    else:
        specs = arcs_module.derive_arcs(inputs, outputs, three_state)
    for spec in specs:
        if spec.related_pin == arc.related_pin and spec.pin == arc.pin:
            pairs = list(zip(spec.states, spec.senses))
            if arc.when:
                pairs = [(state, sense) for state, sense in pairs
                         if arcs_module.evaluate(arc.when, state)]
            if pairs:
                return [state for state, _ in pairs], [sense for _, sense in pairs], spec.input_edges
    raise ValueError(f"{cell_model.name} {arc.key}: no side state lets {arc.related_pin} "
                     f"switch {arc.pin} by the Liberty function")


def missing_enable_groups(cell_model):
    """Keys of the three_state_enable arcs that the pin functions call for
    and that have no timing group in the Liberty."""
    inputs, outputs, three_state = _functions(cell_model)
    if not three_state:
        return []
    written = {(arc.related_pin, arc.pin) for arc in cell_model.arcs if arc.timing_type == "three_state_enable"}
    return [spec.key for spec in arcs_module.enable_arcs(inputs, outputs, three_state)
            if (spec.related_pin, spec.pin) not in written]


def _port_nodes(plan):
    def missing(port):
        raise runner.SpiceError(f"{plan.cell} port {port} has no connection in arc {plan.arc.key}")
    named = {port: f"side_{port}" for port in plan.states[0]} | {plan.arc.pin: "out", plan.arc.related_pin: "in"}
    return port_nodes(plan.ports, named, missing)


def _check_arc(cell_model, arc):
    """The output edges that the group holds. A combinational group holds
    both. An enable group holds the edges that its side states give, and
    tables of any other edge are an error."""
    where = f"{cell_model.name} {arc.key}"
    if arc.timing_type not in PLAYED:
        raise ValueError(f"{where}: only {' and '.join(PLAYED)} arcs can be played back")
    edges = list(EDGES)
    if arc.timing_type == "three_state_enable":
        _, senses, input_edges = _side_states(cell_model, arc)
        given = given_edges(senses, input_edges)
        for edge in EDGES:
            held = [name for name in (f"cell_{edge}", f"{edge}_transition", f"ecsm_{edge}")
                    if getattr(arc, name) is not None]
            if edge not in given and held:
                raise ValueError(f"{where}: holds {', '.join(held)}, but no side state under it "
                                 f"gives a {edge} output")
        edges = given
    for edge in edges:
        if getattr(arc, f"ecsm_{edge}") is None:
            raise ValueError(f"{where}: no ECSM waveform set for the {edge} output")
        if getattr(arc, f"{edge}_transition") is None:
            raise ValueError(f"{where}: no {edge}_transition table")
    if len(edges) == 2:
        rise, fall = arc.ecsm_rise, arc.ecsm_fall
        if rise.index_1 != fall.index_1 or rise.index_2 != fall.index_2:
            raise ValueError(f"{where}: rise and fall ECSM sets use different grids")
    return edges


def plan_arc(cell_model, arc, netlist, setup, thresholds, count, seed):
    edges = _check_arc(cell_model, arc)
    states, senses, input_edges = _side_states(cell_model, arc)
    grid = getattr(arc, f"ecsm_{edges[0]}")
    plan = ArcPlan(cell=cell_model.name, arc=arc, netlist=netlist,
                   ports=subckt_ports(netlist, cell_model.name), states=states, senses=senses,
                   points=choose_points(grid.index_1, grid.index_2, count, seed), input_edges=input_edges)
    _port_nodes(plan)

    begin, release = start_ns(plan), release_ns(plan)
    for index, (slew, load) in enumerate(plan.points):
        for edge in plan.edges:
            output_rising = edge == "rise"
            table = getattr(arc, f"ecsm_{edge}")
            times = interpolate_ecsm(table, slew, load)
            lead, tail = waveform_ends(times, table.fractions)
            transition = abs(interpolate(getattr(arc, f"{edge}_transition"), slew, load))
            share = thresholds[edge]["input"]
            for state_index, input_rising in plan.state_edges(edge):
                ramp = ramp_ns(slew, thresholds["rise" if input_rising else "fall"])

                # A waveform that leads the input's threshold crossing by more
                # than the quiet time moves a combinational stimulus later. An
                # enable run keeps the characterisation's times, and such a
                # waveform fails in playback_pairs instead.
                start = begin if plan.enable else max(begin, begin - share * ramp - lead)
                reference = start + share * ramp
                stop = max(stop_ns(slew, load, thresholds["rise" if input_rising else "fall"], 0, begin)
                           + start - begin,
                           reference + tail + 3.0 * transition + SETTLE_NS)
                # the onset is resolved as finely as in the characterisation's
                # onset run, so that the early crossings are compared fairly
                onset = max(reference + times[0] - start, MIN_STEP_NS * ONSET_STEPS)
                step = min(max(transition / FINE_STEPS, MIN_STEP_NS), (stop - release) / STEPS,
                           max(onset / ONSET_STEPS, MIN_STEP_NS))
                plan.jobs.append(Job(
                    tag=f"p{index:02d}_{edge[0]}_s{state_index}", point=index, edge=edge,
                    state=state_index, input_rising=input_rising, slew=slew, load=load,
                    start_ns=start, ramp_ns=ramp,
                    pwl=playback_pairs(times, table.fractions, output_rising, setup.vdd, reference, release),
                    stop_ns=stop, step_ns=step))
    return plan


def _job_lines(plan, job, vdd):
    start, end = (0.0, vdd) if job.input_rising else (vdd, 0.0)
    begin = job.start_ns * 1e-9
    finish = (job.start_ns + job.ramp_ns) * 1e-9
    pwl = " ".join(f"{time * 1e-9:.9e} {volts:.9g}" for time, volts in job.pwl)
    if plan.enable:
        # enabled at the operating point, then disabled for the history
        off, disabled = HISTORY_OFF_NS * 1e-9, (HISTORY_OFF_NS + HISTORY_EDGE_NS) * 1e-9
        source = f"0 {end:g} {off:.9e} {end:g} {disabled:.9e} {start:g} " \
                 f"{begin:.9e} {start:g} {finish:.9e} {end:g}"
        saved = f"{release_ns(plan) * 1e-9:.6e}"
    else:
        source = f"0 {start:g} {begin:.9e} {start:g} {finish:.9e} {end:g}"
        saved = "0"
    lines = [f"alter cload = {job.load * 1e-12:.6e}",
             f"alter @vin[pwl] = [ {source} ]",
             f"alter @vpwl[pwl] = [ {pwl} ]"]
    lines += [f"alter @vside_{name.lower()}[dc] = {vdd if level else 0:g}"
              for name, level in sorted(plan.states[job.state].items())]
    if plan.enable:
        lines += history_lines(job.load)
        lines.append(f"alter @vrail[dc] = {vdd if job.edge == 'fall' else 0:g}")
    lines += [f"tran {job.step_ns * 1e-9:.4e} {job.stop_ns * 1e-9:.6e} {saved} {job.step_ns * 1e-9:.4e}",
              f"wrdata {job.tag}.txt v(in) v(out) v(pwl)",
              "destroy all"]
    return lines


def render_deck(plan, setup):
    sides = "\n".join(f"Vside_{name} side_{name} 0 {setup.vdd if level else 0:g}"
                      for name, level in sorted(plan.states[0].items()))
    if plan.enable:
        # The pull rail is a source of its own, so that one deck holds the
        # rising edges, pulled low first, and the falling ones, pulled high.
        sides += "\nVpull pull 0 pwl(0 0 1 0)\nVrail rail 0 0\nBpull out 0 i=v(pull)*(v(out)-v(rail))"
    points = []
    for job in plan.jobs:
        points += _job_lines(plan, job, setup.vdd)
    return runner.render(
        TEMPLATE, cell=plan.cell, arc=plan.arc.key, corner=setup.corner,
        models=reduce_header(setup.models, [plan.netlist], cells=[plan.cell]),
        netlist=plan.netlist, vdd=f"{setup.vdd:g}", side_sources=sides,
        ports=" ".join(_port_nodes(plan)), options=runner.option_line(runner.OPTIONS),
        points="\n".join(points))


# ----------------------------------------------------------------------------
# Runs and figures
# ----------------------------------------------------------------------------
def play_arc(plan, setup, thresholds):
    name = f"{plan.name}_{setup.corner}"
    folder = runner.run_deck(render_deck(plan, setup), name,
                             setup.folder / name if setup.folder else None)

    measured = {}
    for job in plan.jobs:
        table = getattr(plan.arc, f"ecsm_{job.edge}")
        time, (input_voltage, cell_voltage, pwl_voltage) = \
            measure.read_wrdata(folder / f"{job.tag}.txt", 3)
        try:
            measured[job.tag] = compare_edge(time, input_voltage, cell_voltage, pwl_voltage,
                                             job.input_rising, job.edge == "rise", setup.vdd,
                                             thresholds[job.edge], table.fractions)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{error} in {folder / 'deck.sp'} ({job.tag})") from None

    result = ArcResult(cell=plan.cell, key=plan.arc.key, points=plan.points)
    for job in slowest_jobs(plan, {tag: delay for tag, (delay, _) in measured.items()}):
        result.edges.append(EdgeResult(point=job.point, slew=job.slew, load=job.load, edge=job.edge,
                                       state=plan.states[job.state], crossings=measured[job.tag][1]))
    return result


def slowest_jobs(plan, delays):
    """For each point and output edge, the run of the slowest side state
    that gives the edge, which is the state the tables hold. delays maps
    run tags to cell delays."""
    chosen = []
    for index in range(len(plan.points)):
        for edge in plan.edges:
            jobs = [job for job in plan.jobs if job.point == index and job.edge == edge]
            if not jobs:
                raise ValueError(f"{plan.cell} {plan.arc.key}: no run gives the {edge} output at point {index}")
            chosen.append(jobs[arcs_module.slowest_state([delays[job.tag] for job in jobs])])
    return chosen


def figure_lines(results):
    top = worst(results).worst.worst
    lines = [f"ecsm_worst_ratio = {top.ratio:.4f}",
             f"ecsm_worst_error_ps = {top.error_ns * 1e3:.3f}",
             f"ecsm_points = {sum(len(result.points) for result in results)}"]
    several = len({result.cell for result in results}) > 1
    for result in results:
        name = identifier(result.key)
        if several:
            name = f"{paths.short_name(result.cell)}_{name}"
        lines.append(f"ecsm_worst_ratio_{name} = {result.ratio:.4f}")
    return lines


def table_lines(results):
    heading = ("cell", "arc", "point", "slew_ns", "load_pF", "edge", "state", "fraction",
               "cell_ps", "error_ps", "bound_ps", "ratio")
    rows = []
    for result in results:
        for edge in result.edges:
            crossing = edge.worst
            state = ",".join(f"{name}={level}" for name, level in sorted(edge.state.items())) or "-"
            rows.append((paths.short_name(result.cell), result.key, str(edge.point),
                         f"{edge.slew:.5g}", f"{edge.load:.5g}", edge.edge, state,
                         f"{crossing.fraction:g}", f"{crossing.cell_ns * 1e3:.2f}",
                         f"{crossing.error_ns * 1e3:.2f}", f"{crossing.bound_ns * 1e3:.2f}",
                         f"{crossing.ratio:.3f}"))
    widths = [max(len(row[column]) for row in [heading] + rows) for column in range(len(heading))]
    return ["  ".join(item.ljust(width) for item, width in zip(row, widths)).rstrip()
            for row in [heading] + rows]


def default_copies(cell_model, arc):
    """For a default group beside when groups of the same arc, the when
    groups whose tables it holds, one for each output edge. A default group
    that copies none of them fails, because its states would go unchecked."""
    if arc.when:
        return ""
    groups = [other for other in cell_model.arcs if other.when and other.related_pin == arc.related_pin
              and other.pin == arc.pin and other.timing_type == arc.timing_type]
    if not groups:
        return ""
    found = []
    for edge in EDGES:
        tables = (f"cell_{edge}", f"{edge}_transition", f"ecsm_{edge}")
        match = [other.when for other in groups
                 if all(getattr(other, name) == getattr(arc, name) for name in tables)]
        if not match:
            raise ValueError(f"{cell_model.name} {arc.key}: the default group's {edge} tables are those of "
                             f"none of its when groups")
        found.append(f"{edge} {match[0]}")
    return ", ".join(found)


def main(args):
    info, models = read_library(args.liberty)
    thresholds = thresholds_from_header(info["header"])
    setup = simulation_setup(args, info)
    by_name = {model.name: model for model in models}

    # every cell and arc is checked before the first run
    plans = []
    for name in cell_list(args.cells):
        full = paths.full_name(name)
        if full not in by_name:
            raise ValueError(f"{full} is not in {args.liberty}")
        model = by_name[full]
        if not model.arcs:
            raise ValueError(f"{full} has no timing arc in {args.liberty}")
        netlist = cell_netlist(setup, full)
        missing = missing_enable_groups(model)
        if missing:
            raise ValueError(f"{full} has no timing group for {', '.join(missing)} in {args.liberty}")
        for arc in model.arcs:
            # A disable arc ends on a released output, which a replayed
            # waveform on a capacitor does not model.
            if arc.timing_type not in PLAYED:
                print(f"playback {full} {arc.key}: not played back, only combinational and "
                      f"three_state_enable arcs are", file=sys.stderr, flush=True)
                continue
            held = default_copies(model, arc)
            if held:
                print(f"playback {full} {arc.key}: the default group holds the tables of "
                      f"{held}, which are played back there", file=sys.stderr, flush=True)
                continue
            plans.append(plan_arc(model, arc, netlist, setup, thresholds, args.points, args.seed))

    results = []
    for plan in plans:
        print(f"playback {plan.cell} {plan.arc.key} at {setup.corner}: {len(plan.points)} points, "
              f"{len(plan.jobs)} runs", file=sys.stderr, flush=True)
        results.append(play_arc(plan, setup, thresholds))

    print("\n".join(table_lines(results)), file=sys.stderr, flush=True)
    print("\n".join(figure_lines(results)), flush=True)
    return 0
