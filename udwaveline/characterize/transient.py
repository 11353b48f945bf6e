# ----------------------------------------------------------------------------
# transient.py  arc transients over grid points
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from udwaveline.characterize.cells import port_nodes, subckt_ports
from udwaveline.characterize.model import ECSM_FRACTIONS
from udwaveline.kit import models, paths
from udwaveline.spice import measure, runner

START_NS      = 0.05      # input edge begins
SETTLE_NS     = 0.5       # least settling window after the input edge
SETTLE_NS_PF  = 100.0     # settling allowance per pF of load
RETRIES       = 3         # stop-time doublings for an unsettled output
STEPS         = 200       # coarse run: stop time / maximum step
FINE_STEPS    = 20        # fine run: output transition / maximum step
MIN_STEP_NS   = 1e-4
ONSET_STEPS   = 40        # onset run: input start to 2% crossing / maximum step
ONSET_LAST    = 6         # onset run: ECSM fractions up to this index (0.5)
PULL_KOHM     = 10.0      # disable arcs: resistor to the rail the output leaves for
DISABLE_SHARE = 0.1       # disable arcs: delay to this change of the swing

# Enable arcs: driven, disabled, pulled to the other rail and released
HISTORY_OFF_NS   = 0.05   # disabling edge begins
HISTORY_EDGE_NS  = 0.05   # disabling edge, rail to rail
HISTORY_PULL_NS  = 0.3    # pull switched on
HISTORY_WINDOW   = 1.5    # pull on for this long, ns
HISTORY_GAP_NS   = 0.05   # released output floats this long before the enabling edge
PULL_TIME_CONSTANTS = 12  # pull window over the pulled node's time constant
PULL_OWN_PF      = 0.02   # allowance for the cell's own output capacitance


@dataclass
class ArcUnit:
    cell:        str               # full name
    corner:      object            # corners.Corner
    arc:         str               # arc key
    related_pin: str
    pin:         str
    sense:       str               # "positive" or "negative" for this state
    state:       dict
    netlist:     str
    thresholds:  dict              # rise and fall threshold dicts
    points:      list = field(default_factory=list)   # (slew ns, load pF)
    options:     dict = field(default_factory=lambda: dict(runner.OPTIONS))
    tag:         str = ""
    hints:       dict = field(default_factory=dict)   # (index, input_rising) -> (transition, settle) ns
    full_models: bool = False                          # the kit's whole section, not the reduced file
    input_edges: tuple = (True, False)
    enable:      bool = False                          # three_state_enable: output starts at the other rail
    disable:     bool = False                          # three_state_disable: output released to a resistor

    @property
    def name(self):
        state = "".join(f"{key}{value}" for key, value in sorted(self.state.items()))
        return f"{paths.short_name(self.cell)}_{self.arc.replace('->', '_')}{'_' + state if state else ''}" \
               f"_{self.corner.name}{self.tag}"


def ramp_ns(slew, thresholds):
    """Full rail-to-rail time of a straight ramp whose threshold-to-threshold
    time is the index slew."""
    return slew * thresholds["derate"] / (thresholds["slew_upper"] - thresholds["slew_lower"])


def start_ns(unit):
    """Time at which the measured input edge begins."""
    if unit.enable:
        return HISTORY_PULL_NS + HISTORY_WINDOW + HISTORY_GAP_NS
    return START_NS


def release_ns(unit):
    """Time from which an enable run's waveforms are saved."""
    return HISTORY_PULL_NS + HISTORY_WINDOW if unit.enable else 0.0


def stop_ns(slew, load, thresholds, attempt, start=START_NS):
    settle = max(SETTLE_NS, 2 * ramp_ns(slew, thresholds)) + SETTLE_NS_PF * load
    return start + ramp_ns(slew, thresholds) + settle * 2 ** attempt


def point_key(unit, slew, load, input_rising, netlist_hash, template_text, hint=None):
    hint_text = "coarse" if hint is None else f"{hint[0]:.9g} {hint[1]:.9g}"
    return runner.content_hash(
        "arc", unit.cell, unit.corner, unit.arc, sorted(unit.state.items()), unit.sense, hint_text,
        f"{slew:.9g}", f"{load:.9g}", input_rising, netlist_hash, template_text,
        sorted(unit.options.items()), sorted(unit.thresholds["rise"].items()),
        sorted(unit.thresholds["fall"].items()), _models(unit), ECSM_FRACTIONS,
        START_NS, SETTLE_NS, SETTLE_NS_PF, STEPS, FINE_STEPS, MIN_STEP_NS, ONSET_STEPS, ONSET_LAST,
        _history(unit), measure.VERSION)


def _history(unit):
    if not unit.enable:
        return None
    return (HISTORY_OFF_NS, HISTORY_EDGE_NS, HISTORY_PULL_NS, HISTORY_WINDOW, HISTORY_GAP_NS,
            PULL_TIME_CONSTANTS, PULL_OWN_PF)


def _models(unit):
    return models.model_line(unit.corner.process, [unit.netlist], cells=[unit.cell], full=unit.full_models)


def _ports(unit):
    def missing(port):
        raise runner.SpiceError(f"{unit.cell} port {port} has no connection in arc {unit.arc}")
    named = {port: f"side_{port}" for port in unit.state} | {unit.pin: "out", unit.related_pin: "in"}
    return " ".join(port_nodes(subckt_ports(unit.netlist, unit.cell), named, missing))


def _deck(unit, jobs):
    """jobs: list of (tag, slew, load, input_rising, stop ns, max step ns)."""
    vdd = unit.corner.vdd
    begin = start_ns(unit)
    lines = []
    for tag, slew, load, input_rising, stop, step in jobs:
        edge = unit.thresholds["rise" if input_rising else "fall"]
        start, end = (0.0, vdd) if input_rising else (vdd, 0.0)
        t_begin = begin * 1e-9
        t_end = (begin + ramp_ns(slew, edge)) * 1e-9
        if unit.enable:
            lines += history_lines(load)
            source = [0, end, HISTORY_OFF_NS * 1e-9, end, (HISTORY_OFF_NS + HISTORY_EDGE_NS) * 1e-9, start]
        else:
            source = [0, start]
        source += [t_begin, start, t_end, end]
        lines += [
            f"alter cload = {load * 1e-12:.6e}",
            "alter @vin[pwl] = [ " + " ".join(f"{value:.6e}" if index % 2 == 0 else f"{value:g}"
                                               for index, value in enumerate(source)) + " ]",
            f"tran {step * 1e-9:.4e} {stop * 1e-9:.6e} {release_ns(unit) * 1e-9:.6e} {step * 1e-9:.4e}",
            f"wrdata {tag}.txt v(in) v(out)",
            "destroy all",
        ]
    sides = "\n".join(f"Vside_{name} side_{name} 0 {vdd if level else 0}"
                      for name, level in sorted(unit.state.items()))
    if unit.enable:
        # the output is first driven to the rail it will end at, then
        # disabled and pulled to the other rail, so the driver's inner nodes
        # hold the charge that an earlier drive and a bus pull leave there
        output_rising = _edge_of(unit, unit.input_edges[0])[0]
        sides += f"\nVpull pull 0 pwl(0 0 1 0)\nBpull out 0 i=v(pull)*(v(out)-{0 if output_rising else vdd:g})"
    if unit.disable:
        output_rising = _edge_of(unit, unit.input_edges[0])[0]
        sides += f"\nRpull out {'vpwr' if output_rising else 'vgnd'} {PULL_KOHM:g}k"
    return runner.render(
        "char_arc.sp", cell=unit.cell, arc=unit.arc, corner=unit.corner.name,
        models=_models(unit), netlist=Path(unit.netlist).resolve(),
        temp=f"{unit.corner.temp:g}", vdd=f"{vdd:g}", side_sources=sides, ports=_ports(unit),
        options=runner.option_line(unit.options), points="\n".join(lines))


def history_lines(load):
    """Pull conductance of an enable run: sized so that the window holds
    twelve time constants of the load and the cell's own capacitance, and
    ramped on and off over a fiftieth of the window."""
    siemens = PULL_TIME_CONSTANTS * (load + PULL_OWN_PF) * 1e-12 / (HISTORY_WINDOW * 1e-9)
    lag = HISTORY_WINDOW / 50
    on, off = HISTORY_PULL_NS, HISTORY_PULL_NS + HISTORY_WINDOW
    points = [(0, 0), (on, 0), (on + lag, siemens), (off - lag, siemens), (off, 0)]
    return ["alter @vpull[pwl] = [ " + " ".join(f"{time * 1e-9:.6e} {value:.6e}" for time, value in points) + " ]"]


def _edge_of(unit, input_rising):
    output_rising = input_rising == (unit.sense == "positive")
    return output_rising, "rise" if output_rising else "fall"


def _measure(unit, folder, tag, input_rising):
    output_rising, edge = _edge_of(unit, input_rising)
    time, (vin, vout) = measure.read_wrdata(folder / f"{tag}.txt", 2)
    if not measure.settled(vout, output_rising, 0.0, unit.corner.vdd):
        return None
    try:
        figures = measure.measure_edge(time, vin, vout, input_rising, output_rising, 0.0,
                                       unit.corner.vdd, unit.thresholds[edge], ECSM_FRACTIONS)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{error} in {folder / 'deck.sp'} ({tag})") from None
    figures["settle"] = measure.settle_time(time, vout, output_rising, 0.0, unit.corner.vdd)
    return figures


def disable_key(unit, slew, load, input_rising, netlist_hash, template_text):
    return runner.content_hash(point_key(unit, slew, load, input_rising, netlist_hash, template_text),
                               "disable", PULL_KOHM, DISABLE_SHARE)


def run_disable(unit):
    """Disable arcs: the output, driven to a rail, is released when the
    enable pin turns the driver off and is pulled towards the other rail by
    a resistor. The delay runs from the input's 50% crossing to a change of
    a tenth of the swing from the driven level. The transition is the 20% to
    80% time of the output's move from the driven level to the far rail,
    which the pull resistor and the load set more than the cell does."""
    netlist_hash = runner.content_hash(Path(unit.netlist).read_text())
    template_text = (paths.templates_dir() / "char_arc.sp").read_text()
    input_rising = unit.input_edges[0]
    output_rising, edge = _edge_of(unit, input_rising)
    thresholds = unit.thresholds["rise" if input_rising else "fall"]
    vdd = unit.corner.vdd
    results = [dict() for _ in unit.points]
    waiting = []
    for index, (slew, load) in enumerate(unit.points):
        key = disable_key(unit, slew, load, input_rising, netlist_hash, template_text)
        cached = runner.cache_get(key)
        if cached is not None:
            results[index][edge] = cached
        else:
            waiting.append((index, key))

    for attempt in range(RETRIES + 1):
        if not waiting:
            break
        jobs = []
        for index, key in waiting:
            slew, load = unit.points[index]
            ramp = ramp_ns(slew, thresholds)
            time_constant = PULL_KOHM * load
            stop = START_NS + ramp + (SETTLE_NS + 2.5 * time_constant) * 2 ** attempt
            step = max(MIN_STEP_NS, min(stop / STEPS, 0.02 * time_constant, ramp / FINE_STEPS))
            jobs.append((_tag(index, input_rising), slew, load, input_rising, stop, step))
        folder = runner.run_deck(_deck(unit, jobs), f"{unit.name}_disable{attempt}")
        late = []
        for (index, key), job in zip(waiting, jobs):
            time, (vin, vout) = measure.read_wrdata(folder / f"{job[0]}.txt", 2)
            try:
                start = measure.crossing(time, vin, thresholds["input"] * vdd, input_rising)
            except measure.MeasureError as error:
                raise measure.MeasureError(f"{error} at the input in {folder / 'deck.sp'} ({job[0]})") from None
            # the change is counted from the driven level, which sits off the
            # rail where the pull resistor loads a weak driver
            driven = float(np.interp(START_NS * 1e-9, time, vout))
            level = driven + (DISABLE_SHARE if output_rising else -DISABLE_SHARE) * vdd
            far = vdd if output_rising else 0.0
            lower, upper = (driven + share * (far - driven) for share in
                            (thresholds["slew_lower"], thresholds["slew_upper"]))

            # a weak driver lets the output go before the input's 50% point,
            # so the delay can be negative
            try:
                end = measure.crossing(time, vout, level, output_rising, after=START_NS * 1e-9)
                moved = [measure.crossing(time, vout, value, output_rising, after=START_NS * 1e-9)
                         for value in (lower, upper)]
            except measure.MeasureError:
                late.append((index, key))
                continue
            record = {"edge": edge, "delay": (end - start) * 1e9,
                      "transition": (moved[1] - moved[0]) * 1e9 / thresholds["derate"]}
            runner.cache_put(key, record)
            results[index][edge] = record
        waiting = late
    if waiting:
        raise measure.MeasureError(
            f"{unit.name}: output did not move 80% of the way to the far rail after {RETRIES} "
            f"doublings of the stop time, deck {folder / 'deck.sp'} (point {unit.points[waiting[0][0]]})")
    return results


def run_unit(unit):
    """Simulate both input edges at every point of the unit. Returns a list,
    one dict per point, mapping 'rise'/'fall' (output edge) to its figures.

    A coarse run finds the settling time and the output edge's speed, and a
    second run with a maximum step of a twentieth of that edge gives the
    figures. Step control alone at reltol 1e-3 lets the step grow past a fast
    output edge that follows a slow input ramp, which moved slews by 2 to 4%.
    Points with hints from simulated neighbours skip the coarse run, and fall
    back to it when their output does not settle."""
    if unit.disable:
        return run_disable(unit)
    netlist_hash = runner.content_hash(Path(unit.netlist).read_text())
    template_text = (paths.templates_dir() / "char_arc.sp").read_text()
    results = [dict() for _ in unit.points]
    pending = []
    for index, (slew, load) in enumerate(unit.points):
        for input_rising in unit.input_edges:
            key = point_key(unit, slew, load, input_rising, netlist_hash, template_text,
                            unit.hints.get((index, input_rising)))
            cached = runner.cache_get(key)
            if cached is not None:
                results[index][cached["edge"]] = cached
            else:
                pending.append((index, input_rising, key))
    if not pending:
        return results

    # fine runs straight from neighbour hints, where given
    done = []
    coarse = {}
    hinted = [item for item in pending if (item[0], item[1]) in unit.hints]
    if hinted:
        jobs = []
        for index, input_rising, key in hinted:
            transition, settle = unit.hints[(index, input_rising)]
            jobs.append(_fine_job(unit, index, input_rising, transition, settle, None))
        folder = runner.run_deck(_deck(unit, jobs), f"{unit.name}_hinted")
        unhinted = []
        for item, job in zip(hinted, jobs):
            figures = _measure(unit, folder, job[0], item[1])
            if figures is None:
                unhinted.append(item)
            else:
                done.append((item, figures, job[5]))
        pending = [item for item in pending if item not in hinted] + unhinted
        if not pending:
            return _finish(unit, results, done)

    # coarse runs, doubling the stop time of unsettled points
    waiting = pending
    for attempt in range(RETRIES + 1):
        jobs = []
        for index, input_rising, key in waiting:
            slew, load = unit.points[index]
            edge = unit.thresholds["rise" if input_rising else "fall"]
            stop = stop_ns(slew, load, edge, attempt, start_ns(unit))
            jobs.append((_tag(index, input_rising), slew, load, input_rising, stop,
                         (stop - release_ns(unit)) / STEPS))
        folder = runner.run_deck(_deck(unit, jobs), f"{unit.name}_coarse{attempt}")
        unsettled = []
        for item, job in zip(waiting, jobs):
            figures = _measure(unit, folder, job[0], item[1])
            if figures is None:
                unsettled.append(item)
            else:
                coarse[item] = (job[4], figures)
        waiting = unsettled
        if not waiting:
            break
    if waiting:
        index, input_rising, key = waiting[0]
        raise measure.MeasureError(
            f"{unit.name}: output not settled within 1% after {RETRIES} doublings of the stop time, "
            f"deck {folder / 'deck.sp'} (point {unit.points[index]})")

    # fine runs
    jobs = []
    for item in pending:
        index, input_rising, key = item
        stop, figures = coarse[item]
        jobs.append(_fine_job(unit, index, input_rising, abs(figures["transition"]) * 1e9,
                              figures["settle"] * 1e9, stop))
    folder = runner.run_deck(_deck(unit, jobs), f"{unit.name}_fine")
    for item, job in zip(pending, jobs):
        figures = _measure(unit, folder, job[0], item[1])
        if figures is None:
            raise measure.MeasureError(f"{unit.name}: output not settled within 1% in "
                                       f"{folder / 'deck.sp'} ({job[0]})")
        done.append((item, figures, job[5]))
    return _finish(unit, results, done)


def _finish(unit, results, done):
    """Onset runs for the measured points, then the results are stored.

    The fine run's step cap, a twentieth of the output edge, is too coarse
    for the first percent of a slow edge: the 2% crossing of inv_1's falling
    output at 150 C and 0.14 pF moved by 4.5 ps between runs whose caps
    differed slightly. A second short run therefore ends just after the
    output's 60% point, with the step capped at a fortieth of the time from
    the input's start to the 2% crossing, and gives the delay and the ECSM
    times up to 50%. The transition and the later ECSM times stay with the
    fine run."""
    if not done:
        return results
    jobs = []
    begin = start_ns(unit)
    for (index, input_rising, key), figures, fine_step in done:
        slew, load = unit.points[index]
        edge = unit.thresholds["rise" if input_rising else "fall"]
        ramp = ramp_ns(slew, edge)
        reference = begin + edge["input"] * ramp
        first = reference + figures["ecsm"][0] * 1e9
        stop = reference + figures["ecsm"][ONSET_LAST + 1] * 1e9 + 0.1 * abs(figures["transition"]) * 1e9
        # never coarser than the fine run, whose cap a slow input with a
        # fast output sets below the onset's
        step = max(MIN_STEP_NS, min((first - begin) / ONSET_STEPS, (stop - release_ns(unit)) / STEPS, fine_step))
        jobs.append((_tag(index, input_rising), slew, load, input_rising, max(stop, begin + ramp), step))
    folder = runner.run_deck(_deck(unit, jobs), f"{unit.name}_onset")
    for ((index, input_rising, key), figures, fine_step), job in zip(done, jobs):
        output_rising, edge_name = _edge_of(unit, input_rising)
        time, (vin, vout) = measure.read_wrdata(folder / f"{job[0]}.txt", 2)
        try:
            onset = measure.measure_onset(time, vin, vout, input_rising, output_rising, 0.0, unit.corner.vdd,
                                          unit.thresholds[edge_name], ECSM_FRACTIONS[:ONSET_LAST + 1])
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{error} in {folder / 'deck.sp'} ({job[0]})") from None
        figures = dict(figures, delay=onset["delay"],
                       ecsm=list(onset["ecsm"]) + list(figures["ecsm"][ONSET_LAST + 1:]))
        _store(unit, results, (index, input_rising, key), figures)
    return results


def _fine_job(unit, index, input_rising, transition, settle, stop):
    slew, load = unit.points[index]
    fine_stop = settle + 3 * transition + SETTLE_NS
    if stop is not None:
        fine_stop = min(stop, fine_stop)
    step = min(max(transition / FINE_STEPS, MIN_STEP_NS), (fine_stop - release_ns(unit)) / STEPS)
    return (_tag(index, input_rising), slew, load, input_rising, fine_stop, step)


def _tag(index, input_rising):
    return f"p{index:04d}_{'r' if input_rising else 'f'}"


def _store(unit, results, item, figures):
    index, input_rising, key = item
    edge = _edge_of(unit, input_rising)[1]
    record = {"edge": edge, "delay": figures["delay"] * 1e9,
              "transition": figures["transition"] * 1e9,
              "settle": figures["settle"] * 1e9,
              "ecsm": [value * 1e9 for value in figures["ecsm"]]}
    runner.cache_put(key, record)
    results[index][edge] = record
