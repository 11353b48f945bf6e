# ----------------------------------------------------------------------------
# flow.py  cell characterisation into cell models
# ----------------------------------------------------------------------------
import json
import math
import time
from dataclasses import dataclass, field

from udwaveline.characterize import arcs as arcs_module
from udwaveline.characterize import capacitance, grids as grid_files, refine
from udwaveline.characterize.cells import WHOLE_REFINEMENT, cell_area, cell_spec
from udwaveline.characterize.model import ECSM_FRACTIONS, Arc, CellModel, EcsmTable, Pin, Table, save_cell
from udwaveline.characterize.transient import ArcUnit, run_unit
from udwaveline.extract import check_parasitics, netlist_folder
from udwaveline.kit import paths
from udwaveline.kit.corners import corner as find_corner
from udwaveline.spice import runner

POINTS_PER_UNIT = 20        # grid points per ngspice process, at most
STEP_CHECK_PCT  = 0.5       # reltol 1e-3 against 1e-4
STEP_CHECK_OPTIONS = dict(runner.OPTIONS, reltol=1e-4)


def thresholds_from_header(header):
    """Threshold shares and slew derate for each output edge."""
    result = {}
    for edge in ("rise", "fall"):
        result[edge] = {
            "input":      header.value(f"input_threshold_pct_{edge}") / 100.0,
            "output":     header.value(f"output_threshold_pct_{edge}") / 100.0,
            "slew_lower": header.value(f"slew_lower_threshold_pct_{edge}") / 100.0,
            "slew_upper": header.value(f"slew_upper_threshold_pct_{edge}") / 100.0,
            "derate":     header.value("slew_derate_from_library"),
        }
    return result


def netlist_path(cell, parasitics):
    path = netlist_folder(parasitics) / f"{paths.full_name(cell)}.spice"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run udwaveline extract --parasitics {parasitics} first")
    return path


def char_dir(parasitics, corner_name):
    check_parasitics(parasitics)
    return paths.build_dir() / "char" / parasitics / corner_name


# ----------------------------------------------------------------------------
# Arc state through refinement
# ----------------------------------------------------------------------------
@dataclass
class ArcJob:
    cell:     str
    spec:     object             # arcs.ArcSpec
    netlist:  str
    slews:    list
    loads:    list
    records:  dict = field(default_factory=dict)   # (slew, load) -> merged record
    kit_slews: list = field(default_factory=list)
    kit_loads: list = field(default_factory=list)
    worst:    float = 0.0
    error_ns: float = 0.0
    value_ns: float = 0.0
    where:    tuple | None = None
    rounds:   int = 0
    done:     bool = False
    committed: bool = False      # final grid read from the committed grid file
    made:     dict = field(default_factory=dict)   # point -> (round, hint neighbours) of grid points
    groups:   list = field(default_factory=list)   # worst probe of each timing group

    @property
    def name(self):
        return f"{paths.short_name(self.cell)} {self.spec.key}"

    def probes(self):
        """Probe points of the current grid. Intervals are probed along the
        kit grid's lines of the other axis, which holds the probe count to
        about 28 per grid line instead of four times the grid."""
        return refine.axis_probes(self.slews, self.loads, self.kit_slews or None, self.kit_loads or None)


def merge_states(per_state, prefer=None):
    """Slowest side state for each output edge of one point: the state with
    the largest delay gives delay, transition and ECSM together. Only the
    states that produce an edge take part for it. An edge given in prefer
    takes that state instead."""
    merged = {}
    for edge in ("rise", "fall"):
        having = [index for index, record in enumerate(per_state) if edge in record]
        if not having:
            raise ValueError(f"no side state gives an output {edge}")
        chosen = having[arcs_module.slowest_state([per_state[index][edge]["delay"] for index in having])]
        if (prefer or {}).get(edge) in having:
            chosen = prefer[edge]
        merged[edge] = dict(per_state[chosen][edge], state=chosen)
    return merged


def dominant_states(job):
    """For each output edge, the side state that is slowest at the most
    points of the current grid (the lower index on a tie), and the largest
    delay by which another state exceeds it, as a share of the bound."""
    counts = {"rise": {}, "fall": {}}
    points = [(slew, load) for slew in job.slews for load in job.loads]
    for point in points:
        states = job.records[point]["states"]
        for edge in counts:
            having = [index for index, record in enumerate(states) if edge in record]
            chosen = having[arcs_module.slowest_state([states[index][edge]["delay"] for index in having])]
            counts[edge][chosen] = counts[edge].get(chosen, 0) + 1
    result = {}
    for edge, found in counts.items():
        dominant = min(found, key=lambda index: (-found[index], index))
        gap = 0.0
        for point in points:
            states = job.records[point]["states"]
            delays = [state[edge]["delay"] for state in states if edge in state]
            gap = max(gap, (max(delays) - states[dominant][edge]["delay"]) / refine.bound_ns(max(delays)))
        result[edge] = (dominant, gap)
    return result


def remerge(job):
    """The default group of an arc whose side states have when groups of
    their own holds, for each output edge, one state over the whole table:
    the one slowest at the most points. Taking the slowest state point by
    point would mix states whose delays cross but whose slews and waveforms
    differ (mux2i_1's S to Y: 23 ps apart at the 2% crossing where the delays
    meet), which no grid can interpolate. The when groups carry every state,
    and an arc is only written with all of them, so a reader that takes the
    worst over the when groups loses nothing."""
    if not split_states(job.spec):
        return
    prefer = {edge: dominant for edge, (dominant, gap) in dominant_states(job).items()}
    for point, record in job.records.items():
        job.records[point] = dict(merge_states(record["states"], prefer), states=record["states"])


def neighbours(job, point, probes):
    """Simulated points whose edges set a point's step cap and stop time: a
    probe's two grid neighbours, or on a committed grid the neighbours that
    the point took when the grid was refined, so that its deck is the same."""
    if job.committed:
        return [tuple(other) for other in job.made.get(point, (0, []))[1]]
    if point in probes:
        return [probes[point][2], probes[point][3]]
    return []


def hints(job, points):
    """Output transition and settling time for probe points, from their
    simulated neighbours: the fastest edge and the latest settling. Returns
    the hints and the neighbours that each hinted point took."""
    probes = {} if job.committed else job.probes()
    result, used = {}, {}
    for index, point in enumerate(points):
        around = [other for other in neighbours(job, point, probes) if other != point]
        if not around or any(other not in job.records for other in around):
            continue
        # every state's edges, so that the hint does not depend on the merge
        records = [state[edge] for other in around for state in job.records[other]["states"]
                   for edge in ("rise", "fall") if edge in state]
        if any("settle" not in record for record in records):
            continue
        transition = min(abs(record["transition"]) for record in records)
        settle = max(record["settle"] for record in records)
        for input_rising in (True, False):
            result[(index, input_rising)] = (transition, settle)
        used[point] = around
    return result, used


def simulate(jobs, points_by_job, corner, thresholds, workers, options=None, tag="", round_number=0):
    """Simulate the given points of each job, every side state, in one pool."""
    units, owners = [], []
    for job_index, (job, points) in enumerate(zip(jobs, points_by_job)):
        if not points:
            continue
        chunks = max(1, math.ceil(len(points) / POINTS_PER_UNIT))
        size = math.ceil(len(points) / chunks)
        parts = [points[chunk * size:(chunk + 1) * size] for chunk in range(chunks)]
        part_hints = []
        for part in parts:
            found, used = hints(job, part)
            part_hints.append(found)
            if not job.committed:
                for point in part:
                    job.made.setdefault(point, (round_number, used.get(point, [])))
        for state_index, (state, sense) in enumerate(zip(job.spec.states, job.spec.senses)):
            for chunk, part in enumerate(parts):
                if not part:
                    continue
                units.append(ArcUnit(
                    cell=job.cell, corner=corner, arc=job.spec.key, related_pin=job.spec.related_pin,
                    pin=job.spec.pin, sense=sense, state=state, netlist=job.netlist,
                    thresholds=thresholds, points=part,
                    options=options or dict(runner.OPTIONS), tag=f"{tag}_c{chunk}",
                    hints=part_hints[chunk], input_edges=job.spec.input_edges,
                    enable=job.spec.timing_type == "three_state_enable",
                    disable=job.spec.timing_type == "three_state_disable"))
                owners.append((job_index, state_index, part))
    results = runner.run_pool(run_unit, units, workers, label="ngspice")
    collected = {}
    for (job_index, state_index, part), result in zip(owners, results):
        for point, record in zip(part, result):
            collected.setdefault((job_index, point), {})[state_index] = record
    merged = {}
    for (job_index, point), states in collected.items():
        per_state = [states[index] for index in range(len(jobs[job_index].spec.states))]
        merged[(job_index, point)] = dict(merge_states(per_state), states=per_state)
    return merged


def _missing(job, points):
    return [point for point in points if point not in job.records]


def refine_all(jobs, corner, thresholds, workers):
    """Kit grid, then up to three rounds of probes and splits per arc."""
    grid = [_missing(job, [(s, l) for s in job.kit_slews or job.slews for l in job.kit_loads or job.loads])
            for job in jobs]
    print(f"characterise {corner.name}: kit grids, {sum(map(len, grid))} points", flush=True)
    for (job_index, point), record in simulate(jobs, grid, corner, thresholds, workers, tag="_grid",
                                               round_number=0).items():
        jobs[job_index].records[point] = record

    for round_number in range(1, refine.ROUNDS + 2):
        active = [job for job in jobs if not job.done]
        if not active:
            break
        wanted = []
        for job in jobs:
            if job.done:
                wanted.append([])
                continue
            if job.committed:
                wanted.append(_missing(job, [point for point, (made, around) in sorted(job.made.items())
                                             if made == round_number]))
                continue
            points = list(job.probes())
            grid_points = [(s, l) for s in job.slews for l in job.loads]
            wanted.append(_missing(job, points + grid_points))
        total = sum(map(len, wanted))
        print(f"characterise {corner.name}: round {round_number}, {len(active)} arcs, "
              f"{total} new points", flush=True)
        for (job_index, point), record in simulate(jobs, wanted, corner, thresholds, workers,
                                                   tag=f"_r{round_number}", round_number=round_number).items():
            jobs[job_index].records[point] = record
        for job in active:
            if job.committed:
                job.done = round_number >= max(made for made, around in job.made.values())
                continue
            remerge(job)
            shares, (job.worst, job.error_ns, job.value_ns, job.where) = assess(job)
            job.rounds = round_number
            if job.worst <= refine.SPLIT_SHARE or round_number > refine.ROUNDS:
                job.done = True
                continue
            job.slews = refine.split(job.slews, shares["slew"])
            job.loads = refine.split(job.loads, shares["load"])
        for job in active:
            if job.committed:
                print(f"  {job.name}: committed grid {len(job.slews)}x{len(job.loads)}, points of round "
                      f"{round_number}, no probes", flush=True)
                continue
            print(f"  {job.name}: grid {len(job.slews)}x{len(job.loads)}, worst probe "
                  f"{job.worst:.2f} of the bound at {job.where}", flush=True)


def split_states(spec):
    """Whether each side state gets a timing group of its own under a when
    condition. An enable arc's states give one output edge each and stay in
    one group, as do arcs with a single state."""
    return spec.timing_type == "combinational" and len(spec.states) > 1


def group_views(job):
    """Records of each timing group: the default group, then each state's
    group where the states are split."""
    views = [job.records]
    if split_states(job.spec):
        views += [{point: record["states"][index] for point, record in job.records.items()}
                  for index in range(len(job.spec.states))]
    return views


def assess(job):
    """Refinement figures of every timing group, combined by the worst share
    per interval. The worst probe of each group is kept in job.groups."""
    result = None
    job.groups = []
    for records in group_views(job):
        shares, worst = refine.assess(job.slews, job.loads, records, job.kit_slews or None,
                                      job.kit_loads or None)
        job.groups.append(worst)
        if result is None:
            result = (shares, worst)
            continue
        combined = {axis: [max(pair) for pair in zip(result[0][axis], shares[axis])] for axis in shares}
        result = (combined, worst if worst[0] > result[1][0] else result[1])
    return result


# ----------------------------------------------------------------------------
# Step-control check
# ----------------------------------------------------------------------------
def step_check(job, corner, thresholds, workers):
    """Fastest and slowest grid points at reltol 1e-4 against the run."""
    corners_of_grid = [(job.slews[0], job.loads[0]), (job.slews[-1], job.loads[-1])]
    fine = simulate([job], [corners_of_grid], corner, thresholds, workers,
                    options=STEP_CHECK_OPTIONS, tag="_reltol")
    worst = 0.0
    rows = []
    for point in corners_of_grid:
        for edge in ("rise", "fall"):
            for figure in ("delay", "transition"):
                base = job.records[point][edge][figure]
                tight = fine[(0, point)][edge][figure]
                share = abs(base - tight) / abs(tight) * 100.0
                rows.append({"point": point, "edge": edge, "figure": figure,
                             "reltol_1e-3": base, "reltol_1e-4": tight, "pct": share})
                worst = max(worst, share)
    return worst, rows


# ----------------------------------------------------------------------------
# Cell assembly
# ----------------------------------------------------------------------------
def _table(job, edge, figure, state=None):
    def record(point):
        whole = job.records[point]
        return whole[edge] if state is None else whole["states"][state][edge]
    return Table(index_1=list(job.slews), index_2=list(job.loads),
                 values=[[record((s, l))[figure] for l in job.loads] for s in job.slews])


def _ecsm(job, edge, state=None):
    table = _table(job, edge, "ecsm", state)
    return EcsmTable(index_1=table.index_1, index_2=table.index_2, fractions=list(ECSM_FRACTIONS),
                     times=table.values)


def when_text(state):
    return "&".join(name if level else f"!{name}" for name, level in sorted(state.items()))


def arc_models(job):
    """The default timing group, holding the slowest side state, and one
    group under a when condition for each state where the states split."""
    groups = [(None, None, job.spec.timing_sense, {})]
    if split_states(job.spec):
        groups += [(index, when_text(state), f"{sense}_unate", state)
                   for index, (state, sense) in enumerate(zip(job.spec.states, job.spec.senses))]
    delays_only = job.spec.timing_type == "three_state_disable"
    arcs = []
    for state, when, sense, side in groups:
        arc = Arc(related_pin=job.spec.related_pin, pin=job.spec.pin, timing_sense=sense,
                  timing_type=job.spec.timing_type, when=when, side_state=dict(side),
                  cell_rise=_table(job, "rise", "delay", state), cell_fall=_table(job, "fall", "delay", state))
        arc.rise_transition = _table(job, "rise", "transition", state)
        arc.fall_transition = _table(job, "fall", "transition", state)
        if not delays_only:
            arc.ecsm_rise, arc.ecsm_fall = _ecsm(job, "rise", state), _ecsm(job, "fall", state)
        arcs.append(arc)
    return arcs


def pin_capacitances(cell, spec, arc_specs, netlist, corner, thresholds, slews, loads):
    pins = []
    for name in spec.inputs:
        states = [arc.states[0] for arc in arc_specs if arc.related_pin == name]
        side = states[0] if states else {other: 0 for other in spec.inputs if other != name}
        output = next(iter(spec.outputs))
        rise, fall = capacitance.measure_pin(
            paths.full_name(cell), corner, netlist, name, side, output, loads[0],
            slews[len(slews) // 2], thresholds["rise"])
        pins.append(Pin(name=name, direction="input", capacitance=max(rise, fall),
                        rise_capacitance=rise, fall_capacitance=fall))
    return pins


def off_state_capacitance(cell, corner, netlist):
    """capacitance, rise_capacitance and fall_capacitance of a three-state
    output with the driver off, the larger over the data inputs' levels."""
    from udwaveline.characterize import offcap

    plan = offcap.off_plan(cell)
    results = offcap.off_capacitance(plan.cell, corner, netlist, plan.pin, plan.enable_pin, plan.off_level,
                                     plan.data_levels)
    total, rise, fall = offcap.written(results)
    print(f"  {cell}: {plan.pin} with the driver off, {total * 1e3:.3f} fF "
          f"(rise {rise * 1e3:.3f}, fall {fall * 1e3:.3f})", flush=True)
    return {"capacitance": total, "rise_capacitance": rise, "fall_capacitance": fall}


# ----------------------------------------------------------------------------
# Entry points
# ----------------------------------------------------------------------------
def check_groups(path, spec, entry):
    """A committed arc must carry one group figure for each timing group."""
    expected = 1 + (len(spec.states) if split_states(spec) else 0)
    found = len(entry["groups"])
    if found != expected:
        raise grid_files.GridError(f"{path}: arc {spec.key} has {found} group figures, expected {expected}")


def arc_outcome(job, models, corner_name, source=""):
    """The arc's timing groups to write, or none and its left-out entry. An
    arc goes out whole, because a when group left out would drop its state
    from every reader while the others stay."""
    groups = job.groups or [(job.worst, job.error_ns, job.value_ns, job.where)]
    if len(groups) != len(models):
        raise RuntimeError(f"{job.name}: {len(groups)} group figures for {len(models)} timing groups")
    worst = max(range(len(groups)), key=lambda index: groups[index][0])
    share, error, value, where = groups[worst]
    if share <= 1.0:
        return models, None
    return [], arc_item(job.cell, corner_name, job.spec.key, share, error, value, where,
                        models[worst].key, source)


def arc_item(cell, corner_name, key, share, error_ns, value_ns, where, group, source=""):
    return {"kind": "arc", "cell": cell, "corner": corner_name, "arc": key,
            "error_pct": round(abs(error_ns / value_ns) * 100, 3) if value_ns else 0.0,
            "error_ps": round(abs(error_ns) * 1e3, 3),
            "reason": f"interpolation error {share:.2f} of the 5% or 2 ps bound in timing group "
                      f"{group} at {where} after {refine.ROUNDS} rounds{source}"}


def use_committed(job, entry):
    job.slews, job.loads = list(entry["index_1"]), list(entry["index_2"])
    job.worst, job.where = entry["worst_share"], tuple(entry["where"]) if entry.get("where") else None
    job.error_ns, job.value_ns = entry["error_ps"] * 1e-3, entry["value_ps"] * 1e-3
    job.rounds, job.committed = refine.ROUNDS, True
    job.groups = [(share, error * 1e-3, value * 1e-3, tuple(where) if where else None)
                  for share, error, value, where in entry["groups"]]
    job.made = {(slew, load): (0, []) for slew in job.kit_slews for load in job.kit_loads}
    for slew, load, made, around in entry["made"]:
        job.made[(slew, load)] = (made, [tuple(other) for other in around])


def grid_entry(job):
    """Final grid of an arc, with the round in which each point off the kit
    grid was simulated and the neighbours whose edges set its step cap."""
    kit = {(slew, load) for slew in job.kit_slews for load in job.kit_loads}
    made = []
    for point in sorted((slew, load) for slew in job.slews for load in job.loads):
        if point not in kit:
            number, around = job.made[point]
            made.append([point[0], point[1], number, [list(other) for other in around]])
    groups = [[float(share), error * 1e3, value * 1e3, [float(item) for item in where] if where else None]
              for share, error, value, where in job.groups]
    return {"index_1": list(job.slews), "index_2": list(job.loads),
            "worst_share": float(job.worst),
            "where": [float(value) for value in job.where] if job.where else None,
            "error_ps": job.error_ns * 1e3, "value_ps": job.value_ns * 1e3,
            "left_out": bool(job.worst > 1.0), "groups": groups, "made": made}


def characterize(cells, corner_name, parasitics="rc", jobs=0, grids=None, write_grids=None):
    """Characterise the cells at one corner. With grids, each arc is
    simulated on its committed final grid without probe rounds, except the
    arcs of WHOLE_REFINEMENT. With write_grids, the final grids are written
    there for later such runs."""
    from udwaveline.kit.header import read_grid, read_header

    started = time.time()
    check_parasitics(parasitics)
    corner = find_corner(corner_name)
    header = read_header()
    thresholds = thresholds_from_header(header)

    # A plain build replays the extraction's grids, every arc, so that its
    # tables hold the same points as the extracted build's.
    grid_parasitics = "rc" if parasitics == "none" else parasitics
    refined_whole = set() if parasitics == "none" else WHOLE_REFINEMENT

    arc_jobs, cell_arcs = [], {}
    for cell in cells:
        spec = cell_spec(cell)
        netlist = str(netlist_path(cell, parasitics))
        slews, loads = read_grid(paths.full_name(cell))
        specs = arcs_module.all_arcs(spec.inputs, spec.outputs, spec.three_state)
        cell_arcs[cell] = specs
        committed = grid_files.read_grids(grids, corner.name, cell, grid_parasitics, [arc.key for arc in specs],
                                          slews, loads) if grids else {}
        for arc_spec in specs:
            job = ArcJob(cell=paths.full_name(cell), spec=arc_spec, netlist=netlist,
                         slews=list(slews), loads=list(loads),
                         kit_slews=list(slews), kit_loads=list(loads))
            if committed and (paths.short_name(cell), arc_spec.key, corner.name) not in refined_whole:
                check_groups(grid_files.grid_path(grids, corner.name, cell), arc_spec, committed[arc_spec.key])
                use_committed(job, committed[arc_spec.key])
            arc_jobs.append(job)

    refine_all(arc_jobs, corner, thresholds, jobs)
    for job in arc_jobs:
        remerge(job)

    left_out = []
    folder = char_dir(parasitics, corner.name)
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        spec = cell_spec(cell)
        netlist = str(netlist_path(cell, parasitics))
        own = [job for job in arc_jobs if job.cell == paths.full_name(cell)]

        check, rows = step_check(own[0], corner, thresholds, jobs)
        (folder / f"{paths.full_name(cell)}.step_check.json").write_text(json.dumps(rows, indent=1))
        print(f"  {cell}: reltol 1e-3 against 1e-4 at the grid's fastest and slowest points, "
              f"worst {check:.3f}%", flush=True)
        if check > STEP_CHECK_PCT:
            raise RuntimeError(f"{cell} at {corner.name}: step control differs by {check:.3f}% from "
                               f"reltol 1e-4, above {STEP_CHECK_PCT}%; see {folder}")

        kept = []
        for job in own:
            source = " (refinement of the committed grid's build)" if job.committed else ""
            written, item = arc_outcome(job, arc_models(job), corner.name, source)
            kept += written
            if item:
                left_out.append(item)
        pins = pin_capacitances(cell, spec, cell_arcs[cell], netlist, corner, thresholds,
                                own[0].slews, own[0].loads)
        for pin, function in spec.outputs.items():
            figures = {}
            if pin in spec.three_state:
                figures = off_state_capacitance(cell, corner, netlist)
            pins.append(Pin(name=pin, direction="output", function=function,
                            three_state=spec.three_state.get(pin), **figures))
        model = CellModel(name=paths.full_name(cell), area=cell_area(cell), pins=pins, arcs=kept)
        save_cell(model, folder / f"{paths.full_name(cell)}.json")
        summary = {"cell": model.name, "corner": corner.name, "parasitics": parasitics,
                   "arcs": {job.spec.key: {"grid": [len(job.slews), len(job.loads)],
                                           "worst_share": job.worst, "where": job.where,
                                           "error_ps": job.error_ns * 1e3, "value_ps": job.value_ns * 1e3,
                                           "rounds": job.rounds, "committed_grid": job.committed}
                            for job in own},
                   "step_check_pct": check}
        (folder / f"{model.name}.summary.json").write_text(json.dumps(summary, indent=1))
        if write_grids:
            command = (f"udwaveline characterize --cells {','.join(cells)} --corner {corner.name} "
                       f"--parasitics {parasitics} --write-grids {write_grids}")
            path = grid_files.write_grids(write_grids, corner.name, cell, parasitics,
                                          {job.spec.key: grid_entry(job) for job in own}, command)
            print(f"  {cell}: final grids written to {path}", flush=True)

    if parasitics == "rc":
        pieces = paths.build_dir() / "left_out" / corner.name
        pieces.mkdir(parents=True, exist_ok=True)
        for cell in cells:
            mine = [item for item in left_out if item["cell"] == paths.full_name(cell)]
            (pieces / f"{paths.full_name(cell)}.json").write_text(json.dumps(mine, indent=1))
    print(f"characterise {corner.name}: {len(cells)} cells in {time.time() - started:.0f} s", flush=True)
