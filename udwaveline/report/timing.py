# ----------------------------------------------------------------------------
# timing.py  model load and per-point cost of the arc decks
# ----------------------------------------------------------------------------
import time

from udwaveline.characterize import arcs as arcs_module
from udwaveline.characterize.cells import cell_spec
from udwaveline.characterize.flow import netlist_path, thresholds_from_header
from udwaveline.characterize.transient import ArcUnit, _deck, run_unit
from udwaveline.kit import paths
from udwaveline.kit.corners import corner as find_corner
from udwaveline.spice import runner


def _timed(function, *args):
    start = time.perf_counter()
    result = function(*args)
    return time.perf_counter() - start, result


def arc_spec(cell, key):
    spec = cell_spec(cell)
    specs = arcs_module.all_arcs(spec.inputs, spec.outputs, spec.three_state)
    for arc in specs:
        if arc.key == key:
            return arc
    raise KeyError(f"{cell} has no arc {key}; its arcs are {', '.join(arc.key for arc in specs)}")


def grid_unit(cell="mux2i_1", key="S->Y", state=0, corner_name="tt_027C_1v80"):
    """Seconds for one arc unit over the whole kit grid in one side state,
    the way the characterisation runs it (coarse and fine runs), and the
    seconds per grid point."""
    from udwaveline.kit.header import read_grid, read_header

    corner = find_corner(corner_name)
    arc = arc_spec(cell, key)
    if not 0 <= state < len(arc.states):
        raise ValueError(f"{cell} {key} has {len(arc.states)} side states, not {state + 1}")
    slews, loads = read_grid(paths.full_name(cell))
    points = [(slew, load) for slew in slews for load in loads]
    unit = ArcUnit(cell=paths.full_name(cell), corner=corner, arc=arc.key, related_pin=arc.related_pin,
                   pin=arc.pin, sense=arc.senses[state], state=arc.states[state],
                   netlist=str(netlist_path(cell, "rc")), thresholds=thresholds_from_header(read_header()),
                   points=points, tag="_timing_grid", input_edges=arc.input_edges,
                   enable=arc.timing_type == "three_state_enable",
                   disable=arc.timing_type == "three_state_disable")
    seconds, _ = _timed(run_unit, unit)
    return {"unit_grid_s": seconds, "unit_points": len(points), "unit_edges": len(arc.input_edges),
            "seconds_per_point": seconds / len(points)}


def measure(cell="buf_8", corner_name="tt_027C_1v80"):
    """Seconds for a model load alone, and for a unit of one grid point (both
    input edges, a coarse and a fine run, so two model loads) at the grid's
    fastest and slowest corners."""
    from udwaveline.kit.header import read_grid, read_header

    corner = find_corner(corner_name)
    thresholds = thresholds_from_header(read_header())
    spec = cell_spec(cell)
    arc = arcs_module.derive_arcs(spec.inputs, spec.outputs, spec.three_state)[0]
    slews, loads = read_grid(paths.full_name(cell))

    def unit(points, tag):
        return ArcUnit(cell=paths.full_name(cell), corner=corner, arc=arc.key,
                       related_pin=arc.related_pin, pin=arc.pin, sense=arc.senses[0],
                       state=arc.states[0], netlist=str(netlist_path(cell, "rc")),
                       thresholds=thresholds, points=points, tag=tag)

    # model load: the same deck with one operating point, because the models
    # are set up for each device at the first analysis, not at parsing
    empty = _deck(unit([], "_load"), []).replace("\nquit\n", "\nop\nquit\n")
    load, _ = _timed(runner.run_deck, empty, f"timing_{cell}_load")

    figures = {"model_load_s": load}
    for name, point in (("fastest", (slews[0], loads[0])), ("slowest", (slews[-1], loads[-1]))):
        seconds, _ = _timed(run_unit, unit([point], f"_timing_{name}"))
        figures[f"unit_{name}_s"] = seconds
    return figures


def main(args):
    if args.arc:
        figures = grid_unit(args.cell, args.arc, args.state, args.corner)
    else:
        figures = measure(args.cell, args.corner)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0
