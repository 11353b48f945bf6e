# ----------------------------------------------------------------------------
# hold.py  held-low and held-high output resistance of each cell
# ----------------------------------------------------------------------------
import csv
import itertools
import math
import os
import re
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from udwaveline.characterize.arcs import evaluate
from udwaveline.characterize.cells import CellSpec, cell_list, cell_spec, port_nodes, subckt_ports
from udwaveline.characterize.flow import netlist_path
from udwaveline.kit import models, paths
from udwaveline.kit.corners import corner as find_corner
from udwaveline.kit.corners import corner_list
from udwaveline.spice import measure, runner

EXCURSION_V  = 0.1        # quiet victim's noise excursion from the rail
SWEEP_STEPS  = 4          # DC sweep steps from the rail to the excursion
SWEEP_TOL_V  = 1e-6
LEVELS       = ("low", "high")
COLUMNS      = ("cell", "corner", "level", "rhold_kohm", "state", "excursion_mv", "note")
VERSION      = 1

_STATE_TERM = re.compile(r"[A-Za-z_][A-Za-z0-9_]*=[01]")


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class HoldRow:
    cell:         str
    corner:       str
    level:        str
    rhold_kohm:   float
    state:        str
    excursion_mv: float
    note:         str


@dataclass(frozen=True)
class HoldUnit:
    cell:     str          # subcircuit name in the netlist
    spec:     CellSpec
    corner:   object       # corners.Corner
    netlist:  str
    level:    str

    @property
    def name(self):
        return f"{paths.short_name(self.cell)} held {self.level} at {self.corner.name}"


# ----------------------------------------------------------------------------
# Holding states
# ----------------------------------------------------------------------------
def output_pin(spec):
    if len(spec.outputs) != 1:
        raise ValueError(f"{spec.name} has {len(spec.outputs)} outputs, and the table holds one per cell")
    return next(iter(spec.outputs))


def holding_states(spec, pin, level):
    """Input states whose function gives the level on the pin. A three-state
    pin takes only its enabled states."""
    if level not in LEVELS:
        raise ValueError(f"level {level!r} is neither low nor high")
    target = LEVELS.index(level)
    enable = spec.three_state.get(pin)
    states = []
    for values in itertools.product((0, 1), repeat=len(spec.inputs)):
        state = dict(zip(spec.inputs, values))
        if enable is not None and evaluate(enable, state):
            continue
        if evaluate(spec.outputs[pin], state) == target:
            states.append(state)
    if not states:
        raise ValueError(f"{spec.name} has no input state that holds {pin} {level}")
    return states


def state_text(state):
    return " ".join(f"{pin}={value}" for pin, value in state.items())


def weakest_state(resistances):
    """Index of the largest holding resistance."""
    if not resistances:
        raise ValueError("no holding resistance to choose from")
    for value in resistances:
        if value is None or not math.isfinite(value) or value <= 0:
            raise ValueError(f"holding resistance {value!r} is not a positive number")
    return max(range(len(resistances)), key=lambda index: resistances[index])


# ----------------------------------------------------------------------------
# Deck and chord
# ----------------------------------------------------------------------------
def sweep_ends(level, vdd):
    """Held rail and the far end of the excursion."""
    return (0.0, EXCURSION_V) if level == "low" else (vdd, vdd - EXCURSION_V)


def _ports(unit, pin):
    def missing(port):
        raise runner.SpiceError(f"{unit.cell} port {port} of {unit.netlist} has no connection")
    named = {port: f"in_{port}" for port in unit.spec.inputs} | {pin: "out"}
    return " ".join(port_nodes(subckt_ports(unit.netlist, unit.cell), named, missing))


def deck(unit, pin, states):
    vdd = unit.corner.vdd
    rail, far = sweep_ends(unit.level, vdd)
    step = (far - rail) / SWEEP_STEPS

    def level_of(value):
        return f"{vdd if value else 0:g}"

    sources = "\n".join(f"Vin_{name} in_{name} 0 {level_of(states[0][name])}" for name in unit.spec.inputs)
    sweeps = []
    for index, state in enumerate(states):
        sweeps += [f"alter vin_{name} = {level_of(value)}" for name, value in state.items()]
        sweeps += [f"dc vout {rail:g} {far:g} {step:g}",
                   f"wrdata state{index}.txt i(vout)",
                   "destroy all"]
    return runner.render(
        "char_hold.sp", cell=unit.cell, level=unit.level, corner=unit.corner.name,
        models=models.model_line(unit.corner.process, [unit.netlist], cells=[unit.cell]),
        netlist=Path(unit.netlist).resolve(), temp=f"{unit.corner.temp:g}", vdd=f"{vdd:g}",
        input_sources=sources, ports=_ports(unit, pin), rail=f"{rail:g}",
        options=runner.option_line(runner.OPTIONS), sweeps="\n".join(sweeps))


def chord(path, level, vdd, deck_path):
    """Holding resistance (kohm) as the chord from the rail to the far end of
    the excursion, from an ngspice DC sweep of the output source's current."""
    try:
        sweep, (current,) = measure.read_wrdata(path, 1)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{error} in {deck_path}") from None
    far = sweep_ends(level, vdd)[1]
    nearest = int(np.argmin(np.abs(sweep - far)))
    if abs(sweep[nearest] - far) > SWEEP_TOL_V:
        raise measure.MeasureError(f"{path.name} has no sweep point at {far:g} V in {deck_path}")

    # ngspice reports a source's current flowing into its positive node, so a
    # cell holding low sinks -i(vout) and a cell holding high sources i(vout)
    held = -current[nearest] if level == "low" else current[nearest]
    if not math.isfinite(held) or held <= 0:
        raise measure.MeasureError(f"held-{level} current {held:.4g} A at {far:g} V is not positive "
                                   f"in {path.name} of {deck_path}")
    return float(EXCURSION_V / held * 1e-3)


def run_unit(unit):
    """Every holding state of one cell, corner and level in one ngspice run.
    Returns the row of the weakest state."""
    pin = output_pin(unit.spec)
    states = holding_states(unit.spec, pin, unit.level)
    text = deck(unit, pin, states)
    key = runner.content_hash("hold", text, Path(unit.netlist).read_text(), VERSION, measure.VERSION)
    cached = runner.cache_get(key)
    if cached is None:
        folder = runner.run_deck(text, f"{paths.short_name(unit.cell)}_{unit.level}_{unit.corner.name}_hold")
        resistances = [chord(folder / f"state{index}.txt", unit.level, unit.corner.vdd, folder / "deck.sp")
                       for index in range(len(states))]
        cached = {"rhold_kohm": resistances}
        runner.cache_put(key, cached)
    resistances = cached["rhold_kohm"]
    chosen = weakest_state(resistances)
    return HoldRow(cell=paths.short_name(unit.cell), corner=unit.corner.name, level=unit.level,
                   rhold_kohm=resistances[chosen], state=state_text(states[chosen]),
                   excursion_mv=EXCURSION_V * 1e3, note=unit.corner.note)


def measure_cells(cells, corner_names, jobs=0):
    units = []
    for name in cells:
        spec = cell_spec(name)
        netlist = str(netlist_path(name, "rc"))
        for corner_name in corner_names:
            for level in LEVELS:
                units.append(HoldUnit(cell=paths.full_name(name), spec=spec, corner=find_corner(corner_name),
                                      netlist=netlist, level=level))
    return runner.run_pool(run_unit, units, jobs, label="ngspice")


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
def write_table(path, rows, generator):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f"{path.name}.{os.getpid()}.tmp")
    with open(temporary, "w", newline="") as handle:
        handle.write(f"# generated by {generator}; chord over {EXCURSION_V * 1e3:g} mV of a DC sweep "
                     f"of the output, kohm\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row.cell, row.corner, row.level, f"{row.rhold_kohm:.4g}", row.state,
                             f"{row.excursion_mv:g}", row.note])
    os.replace(temporary, path)
    return path


def _positive(path, number, record, column):
    try:
        value = float(record[column])
    except ValueError:
        raise TableError(f"{path} line {number}: {column} {record[column]!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise TableError(f"{path} line {number}: {column} {record[column]!r} is not a positive number")
    return value


def _row(path, number, record):
    for column in ("cell", "corner", "state"):
        if not record[column].strip():
            raise TableError(f"{path} line {number}: {column} is empty")
    if record["level"] not in LEVELS:
        raise TableError(f"{path} line {number}: level {record['level']!r} is neither low nor high")
    if not all(_STATE_TERM.fullmatch(term) for term in record["state"].split()):
        raise TableError(f"{path} line {number}: state {record['state']!r} is not a list of PIN=0 or PIN=1")
    try:
        corner = find_corner(record["corner"])
    except KeyError as error:
        raise TableError(f"{path} line {number}: {error.args[0]}") from None
    if record["note"] != corner.note:
        raise TableError(f"{path} line {number}: note {record['note']!r} does not match corner "
                         f"{corner.name}, expected {corner.note!r}")
    return HoldRow(cell=record["cell"], corner=record["corner"], level=record["level"],
                   rhold_kohm=_positive(path, number, record, "rhold_kohm"), state=record["state"],
                   excursion_mv=_positive(path, number, record, "excursion_mv"), note=record["note"])


def read_table(path):
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run udwaveline hold first")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].startswith("#"):
        raise TableError(f"{path} line 1: expected the generator comment")

    # the comment line is not read by csv, so its line numbers are one short
    reader = csv.reader(lines[1:])
    header = next(reader, None)
    if not header:
        raise TableError(f"{path} line 2: no header row")
    missing = [column for column in COLUMNS if column not in header]
    if missing:
        raise TableError(f"{path} line 2: no column {missing[0]}")

    rows = []
    for fields in reader:
        number = reader.line_num + 1
        if not fields:
            continue
        if len(fields) != len(header):
            raise TableError(f"{path} line {number}: {len(fields)} fields against {len(header)} columns")
        rows.append(_row(path, number, dict(zip(header, fields))))
    if not rows:
        raise TableError(f"{path}: no rows below the header")
    return rows


def largest(rows):
    """Row with the largest holding resistance."""
    if not rows:
        raise ValueError("no holding resistance rows")
    return rows[weakest_state([row.rhold_kohm for row in rows])]


# ----------------------------------------------------------------------------
# Entry points
# ----------------------------------------------------------------------------
def add_arguments(parser):
    parser.add_argument("--cells", default="library")
    parser.add_argument("--corners", default="library")
    parser.add_argument("--output", default="lib/holding_resistance.csv")
    parser.add_argument("--jobs", type=int, default=0)


def table_lines(rows):
    heading = ("cell", "corner", "level", "kohm", "state", "note")
    body = [(row.cell, row.corner, row.level, f"{row.rhold_kohm:.4g}", row.state, row.note) for row in rows]
    widths = [max(len(line[column]) for line in [heading] + body) for column in range(len(heading))]
    return ["  ".join(item.ljust(width) for item, width in zip(line, widths)).rstrip()
            for line in [heading] + body]


def main(args):
    started = time.time()
    cells = cell_list(args.cells)
    corner_names = corner_list(args.corners)
    rows = measure_cells(cells, corner_names, args.jobs)
    generator = f"udwaveline hold --cells {','.join(cells)} --corners {','.join(corner_names)}"
    path = write_table(args.output, rows, generator)
    print("\n".join(table_lines(rows)), flush=True)
    print(f"hold: {path} ({len(rows)} rows) in {time.time() - started:.0f} s", flush=True)
    return 0
