# ----------------------------------------------------------------------------
# offcap.py  off-state output capacitance, charge against AC sweep
# ----------------------------------------------------------------------------
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from udwaveline.characterize import offcap
from udwaveline.kit import corners, paths
from udwaveline.kit.models import reduce_header
from udwaveline.spice import measure, runner

AC_TEMPLATE           = "check_offcap_ac.sp"
FREQUENCY_HZ          = 1e6
BIAS_POINTS           = 20
LIMIT_PCT             = 5.0
JOBS                  = 2
TEMPERATURE_TOLERANCE = 1e-6
FREQUENCY_TOLERANCE   = 1e-6

_TEMP_LINE = re.compile(r"^\s*\.temp\s+(\S+)", re.I | re.M)


# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------
def difference_pct(charge, ac):
    """Distance of the charge figure from the AC figure, in percent of the
    AC figure."""
    if not ac > 0:
        raise ValueError(f"AC capacitance {ac:.4g} is not positive")
    return abs(charge - ac) / ac * 100.0


def agrees(charge, ac, limit=LIMIT_PCT):
    return difference_pct(charge, ac) <= limit


# ----------------------------------------------------------------------------
# Level names
# ----------------------------------------------------------------------------
def level_tag(levels):
    return "_".join(f"{name.lower()}{level}" for name, level in sorted(levels.items())) or "none"


# ----------------------------------------------------------------------------
# Simulation set-up
# ----------------------------------------------------------------------------
@dataclass
class Setup:
    corner:  str
    vdd:     float
    temp:    float
    header:  str                  # model lines, `.lib FILE SECTION` still unreduced
    netlist: Path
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


def header_temperature(text):
    values = _TEMP_LINE.findall(text)
    if not values:
        return None
    try:
        numbers = {float(value) for value in values}
    except ValueError:
        raise ValueError(f"SPICE header has an unreadable .temp line: {values}") from None
    if len(numbers) != 1:
        raise ValueError(f"SPICE header sets more than one temperature: {values}")
    return numbers.pop()


def simulation_setup(args, cell):
    """Models, temperature, supply and netlist from the sign-off environment
    when it is set, else from the kit, the corner table and the extracted
    netlist."""
    header  = args.header or os.environ.get("SIGNOFF_HEADER")
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    name    = args.corner or os.environ.get("SIGNOFF_CORNER")
    if not name:
        raise ValueError("no corner given")

    vdd  = _environment_number("SIGNOFF_VDD")
    temp = _environment_number("SIGNOFF_TEMP")
    if header:
        text = _existing(header, "SPICE header").read_text()

        # The deck repeats the temperature, so the header's own must agree.
        own = header_temperature(text)
        if own is not None and temp is not None and abs(own - temp) > TEMPERATURE_TOLERANCE:
            raise ValueError(f"SPICE header runs at {own:g} C, SIGNOFF_TEMP is {temp:g} C")
        temp = own if own is not None else temp
        if vdd is None:
            vdd = corners.corner(name).vdd
        if temp is None:
            temp = corners.corner(name).temp
    else:
        corner = corners.corner(name)
        vdd  = corner.vdd if vdd is None else vdd
        temp = corner.temp
        text = f'.lib "{_existing(paths.device_models(), "device models")}" {corner.process}'

    if netlist is None:
        netlist = paths.build_dir() / "extract" / f"{cell}.spice"
        if not netlist.is_file():
            raise FileNotFoundError(f"{netlist} is missing: run udwaveline extract first, or give --netlist")

    folder = os.environ.get("SIGNOFF_DIR")
    return Setup(corner=name, vdd=vdd, temp=temp, header=text,
                 netlist=_existing(netlist, "netlist"),
                 folder=Path(folder) / "offcap" if folder else None)


# ----------------------------------------------------------------------------
# AC sweep
# ----------------------------------------------------------------------------
def bias_points(vdd, count):
    """Centres of count equal slices of the swing, so that their plain mean
    is the midpoint rule for the charge over the swing."""
    if count < 2:
        raise ValueError(f"bias point count must be at least 2, not {count}")
    return [(index + 0.5) * vdd / count for index in range(count)]


def ac_deck(plan, levels, setup, model_lines, biases, frequency):
    points = offcap.level_lines(levels, setup.vdd)
    for index, bias in enumerate(biases):
        points += [f"alter @vout[dc] = {bias:.6g}",
                   f"ac lin 1 {frequency:.6e} {frequency:.6e}",
                   f"wrdata p{index:02d}.txt i(vout)",
                   "destroy all"]
    return runner.render(
        AC_TEMPLATE, cell=plan.cell, pin=plan.pin, corner=setup.corner, models=model_lines,
        netlist=setup.netlist, temp=f"{setup.temp:g}", vdd=f"{setup.vdd:g}",
        held_sources=offcap.held_sources(plan.enable_pin, plan.off_level, levels, setup.vdd),
        ports=offcap.port_nodes(setup.netlist, plan.cell, plan.pin, {plan.enable_pin} | set(levels)),
        options=runner.option_line(runner.OPTIONS), points="\n".join(points))


def ac_capacitance(path, frequency):
    """Capacitance (F) from one wrdata line of an AC run with a 1 V source:
    frequency, real and imaginary source current."""
    path = Path(path)
    if not path.exists():
        raise measure.MeasureError(f"missing AC result {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise measure.MeasureError(f"unreadable AC result {path}: {error}") from None
    if data.shape != (1, 3):
        raise measure.MeasureError(f"AC result {path} has shape {data.shape}, expected (1, 3)")
    found, _, imaginary = data[0]
    if abs(found - frequency) > FREQUENCY_TOLERANCE * frequency:
        raise measure.MeasureError(f"AC result {path} is at {found:.6g} Hz, not {frequency:.6g} Hz")
    # the source current is taken into its positive node, so a capacitor gives -j w C
    return -imaginary / (2.0 * math.pi * frequency)


def read_sweep(folder, biases, frequency):
    deck = Path(folder) / "deck.sp"
    values = []
    for index, bias in enumerate(biases):
        try:
            value = ac_capacitance(Path(folder) / f"p{index:02d}.txt", frequency)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{error} in {deck}") from None
        if not value > 0:
            raise measure.MeasureError(f"AC capacitance {value:.4g} F at {bias:.4g} V "
                                       f"is not positive in {deck}")
        values.append(value)
    return values


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
@dataclass
class Level:
    levels:  dict
    rise:    float                # pF, charge over the swing
    fall:    float                # pF
    ac:      float                # pF, mean over the bias points

    # The larger edge is the level's own capacitance figure. On ebufn_2 it is
    # also the edge whose inner node does not creep on after the ramp, so it
    # does not move with the settling time.
    @property
    def charge(self):
        return max(self.rise, self.fall)

    @property
    def difference(self):
        return difference_pct(self.charge, self.ac)


def _folder(setup, name):
    return setup.folder / name if setup.folder else None


def measure_levels(plan, setup, points=BIAS_POINTS, frequency=FREQUENCY_HZ, jobs=JOBS):
    model_lines = reduce_header(setup.header, [setup.netlist], cells=[plan.cell])
    short = paths.short_name(plan.cell)
    biases = bias_points(setup.vdd, points)

    charge_name = f"offcap_{short}_charge_{setup.corner}"
    charge_text = offcap.charge_deck(plan.cell, setup.netlist, plan.pin, plan.enable_pin, plan.off_level,
                                     plan.data_levels, setup.vdd, setup.temp, model_lines, setup.corner)
    ac_runs = []
    for levels in plan.data_levels:
        name = f"offcap_{short}_ac_{level_tag(levels)}_{setup.corner}"
        ac_runs.append((name, ac_deck(plan, levels, setup, model_lines, biases, frequency)))

    # ngspice runs in its own process, so threads are enough to overlap the decks
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        charge_run = pool.submit(offcap.measure_states, charge_text, plan.cell, plan.pin,
                                 plan.data_levels, setup.vdd, charge_name, _folder(setup, charge_name))
        sweeps = [pool.submit(runner.run_deck, text, name, _folder(setup, name)) for name, text in ac_runs]
        states = charge_run.result()
        folders = [sweep.result() for sweep in sweeps]

    results = []
    for state, folder in zip(states, folders):
        values = read_sweep(folder, biases, frequency)
        results.append(Level(levels=state.levels, rise=state.rise, fall=state.fall,
                             ac=float(np.mean(values)) * 1e12))
    return results


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def figure_lines(results):
    capacitance, rise, fall = offcap.written(results)
    lines = []
    for result in results:
        tag = level_tag(result.levels)
        lines += [f"charge_{tag}_ff = {result.charge * 1e3:.3f}",
                  f"charge_rise_{tag}_ff = {result.rise * 1e3:.3f}",
                  f"charge_fall_{tag}_ff = {result.fall * 1e3:.3f}",
                  f"ac_{tag}_ff = {result.ac * 1e3:.3f}",
                  f"difference_{tag}_pct = {result.difference:.2f}"]
    lines += [f"written_ff = {capacitance * 1e3:.3f}",
              f"written_rise_ff = {rise * 1e3:.3f}",
              f"written_fall_ff = {fall * 1e3:.3f}",
              f"worst_difference_pct = {max(result.difference for result in results):.2f}"]
    return lines


def table_lines(results, limit=LIMIT_PCT):
    heading = ("level", "rise_fF", "fall_fF", "ac_fF", "difference_pct", f"within_{limit:g}pct")
    rows = [(",".join(f"{name}={level}" for name, level in sorted(result.levels.items())) or "-",
             f"{result.rise * 1e3:.3f}", f"{result.fall * 1e3:.3f}", f"{result.ac * 1e3:.3f}",
             f"{result.difference:.2f}",
             "yes" if agrees(result.charge, result.ac, limit) else "no")
            for result in results]
    widths = [max(len(row[column]) for row in [heading] + rows) for column in range(len(heading))]
    return ["  ".join(item.ljust(width) for item, width in zip(row, widths)).rstrip()
            for row in [heading] + rows]


def add_arguments(parser):
    parser.add_argument("--cell", default="ebufn_2")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--header", default=None, help="SPICE header with models and temperature")
    parser.add_argument("--netlist", default=None, help="SPICE netlist holding the cell")
    parser.add_argument("--points", type=int, default=BIAS_POINTS, help="DC bias points of the AC sweep")
    parser.add_argument("--frequency", type=float, default=FREQUENCY_HZ, help="AC frequency in Hz")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice processes at once")


def main(args):
    plan = offcap.off_plan(args.cell)
    setup = simulation_setup(args, plan.cell)
    if not args.frequency > 0:
        raise ValueError(f"AC frequency must be positive, not {args.frequency}")
    print(f"offcap {plan.cell} {plan.pin} with {plan.enable_pin}={plan.off_level} at {setup.corner}: "
          f"{len(plan.data_levels)} data levels, {args.points} bias points", file=sys.stderr, flush=True)

    results = measure_levels(plan, setup, args.points, args.frequency, args.jobs)
    print("\n".join(table_lines(results)), file=sys.stderr, flush=True)
    print("\n".join(figure_lines(results)), flush=True)
    return 0
