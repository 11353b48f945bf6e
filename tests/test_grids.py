# ----------------------------------------------------------------------------
# test_grids.py  committed final grids and their read-back
# ----------------------------------------------------------------------------
import json

import pytest

from udwaveline.characterize import flow, grids
from udwaveline.characterize.arcs import ArcSpec

KIT_SLEWS = [0.01, 0.1, 1.0]
KIT_LOADS = [0.001, 0.01, 0.1]


def made_list(slews, loads):
    """Round 1 for points on a kit load line, taking the kit slews around
    them; round 2 for the rest, taking no neighbours (a coarse run)."""
    kit = {(slew, load) for slew in KIT_SLEWS for load in KIT_LOADS}
    made = []
    for slew in slews:
        for load in loads:
            if (slew, load) in kit:
                continue
            if load in KIT_LOADS:
                lower = max(value for value in KIT_SLEWS if value < slew)
                upper = min(value for value in KIT_SLEWS if value > slew)
                made.append([slew, load, 1, [[lower, load], [upper, load]]])
            else:
                made.append([slew, load, 2, []])
    return made


def entry(slews=None, loads=None, **changes):
    slews = slews or [0.01, 0.04, 0.07, 0.1, 1.0]
    loads = loads or list(KIT_LOADS)
    value = {"index_1": slews, "index_2": loads,
             "worst_share": 0.42, "where": [0.5, 0.01], "error_ps": 1.5, "value_ps": 80.0,
             "left_out": False, "groups": [[0.42, 1.5, 80.0, [0.5, 0.01]]], "made": made_list(slews, loads)}
    value.update(changes)
    return value


def write(folder, arcs=None):
    return grids.write_grids(folder, "tt_027C_1v80", "nor3_1", "rc", arcs or {"A->Y": entry()},
                             "udwaveline characterize (test)")


def read(folder, keys=("A->Y",)):
    return grids.read_grids(folder, "tt_027C_1v80", "nor3_1", "rc", list(keys), KIT_SLEWS, KIT_LOADS)


def test_written_grids_read_back(tmp_path):
    path = write(tmp_path)
    assert json.loads(path.read_text())["generator"].startswith("udwaveline characterize")
    result = read(tmp_path)["A->Y"]
    assert result["index_1"] == [0.01, 0.04, 0.07, 0.1, 1.0]
    assert result["worst_share"] == 0.42 and result["left_out"] is False


def test_missing_grid_file_fails_with_its_path(tmp_path):
    with pytest.raises(grids.GridError, match=str(tmp_path / "tt_027C_1v80")):
        read(tmp_path)


def test_garbled_grid_file_fails_with_its_path(tmp_path):
    path = write(tmp_path)
    path.write_text(path.read_text()[:-20])
    with pytest.raises(grids.GridError, match=f"{path}.*garbled"):
        read(tmp_path)


@pytest.mark.parametrize("changes, message", [
    ({"index_1": [0.01, 0.1]}, "lacks the kit grid's 1"),
    ({"index_1": [0.01, 0.1, 0.05, 1.0]}, "does not increase"),
    ({"index_2": [0.001, "x", 0.1]}, "not a positive number"),
    ({"index_2": []}, "has no index_2"),
    ({"left_out": "no"}, "left_out"),
    ({"worst_share": None}, "refinement figures"),
    ({"made": []}, "has no made entry"),
    ({"groups": []}, "no groups"),
    ({"groups": [[0.4, "x", 80.0, None]]}, "garbled"),
    ({"made": [[0.04, 0.001, 1, [[0.01, 0.001], [0.1, 0.001]]], [0.07, 0.001, "x", []]]}, "garbled"),
])
def test_garbled_arc_entries_fail(tmp_path, changes, message):
    write(tmp_path, {"A->Y": entry(**changes)})
    with pytest.raises(grids.GridError, match=message):
        read(tmp_path)


def test_step_neighbour_of_a_later_round_fails(tmp_path):
    made = made_list([0.01, 0.04, 0.07, 0.1, 1.0], list(KIT_LOADS))
    made[0][3] = [[0.07, 0.001], [0.1, 0.001]]
    made[1][2] = 1
    write(tmp_path, {"A->Y": entry(made=made)})
    with pytest.raises(grids.GridError, match="earlier round"):
        read(tmp_path)


def test_grid_file_for_another_arc_set_fails(tmp_path):
    write(tmp_path)
    with pytest.raises(grids.GridError, match="differ"):
        read(tmp_path, keys=("A->Y", "B->Y"))


def test_grid_file_for_another_corner_fails(tmp_path):
    write(tmp_path)
    path = grids.grid_path(tmp_path, "tt_027C_1v80", "nor3_1")
    document = json.loads(path.read_text())
    document["corner"] = "tt_150C_1v80"
    path.write_text(json.dumps(document))
    with pytest.raises(grids.GridError, match="corner"):
        read(tmp_path)


# ----------------------------------------------------------------------------
# Step-cap neighbours of committed grid points
# ----------------------------------------------------------------------------
def committed_job():
    job = flow.ArcJob(cell="sky130_fd_sc_hd__nor3_1", spec=ArcSpec("A", "Y", "negative_unate"), netlist="",
                      slews=list(KIT_SLEWS), loads=list(KIT_LOADS), kit_slews=list(KIT_SLEWS),
                      kit_loads=list(KIT_LOADS))
    flow.use_committed(job, entry(slews=[0.01, 0.04, 0.07, 0.1, 1.0], loads=[0.001, 0.004, 0.01, 0.1]))
    return job


def test_committed_point_takes_the_neighbours_it_took_when_refined():
    job = committed_job()
    assert flow.neighbours(job, (0.04, 0.01), {}) == [(0.01, 0.01), (0.1, 0.01)]
    assert flow.neighbours(job, (0.04, 0.004), {}) == []
    assert flow.neighbours(job, (0.1, 0.01), {}) == []
    assert job.made[(0.04, 0.004)][0] == 2 and job.made[(0.1, 0.01)][0] == 0


def test_hint_is_the_fastest_edge_and_latest_settling():
    job = committed_job()
    for point, transition, settle in (((0.01, 0.01), 0.05, 1.0), ((0.1, 0.01), 0.03, 2.0)):
        edges = {edge: {"transition": transition, "settle": settle} for edge in ("rise", "fall")}
        job.records[point] = dict(edges, states=[edges])
    found, used = flow.hints(job, [(0.07, 0.01), (0.04, 0.004), (0.04, 0.001)])
    assert found[(0, True)] == (0.03, 2.0) and found[(0, False)] == (0.03, 2.0)
    assert used[(0.07, 0.01)] == [(0.01, 0.01), (0.1, 0.01)]
    # a coarse point takes no hint, and one whose neighbours are not simulated waits
    assert (1, True) not in found and (2, True) not in found


def test_written_grid_replays_the_refinement_order():
    job = flow.ArcJob(cell="sky130_fd_sc_hd__nor3_1", spec=ArcSpec("A", "Y", "negative_unate"), netlist="",
                      slews=[0.01, 0.04, 0.07, 0.1, 1.0], loads=list(KIT_LOADS), kit_slews=list(KIT_SLEWS),
                      kit_loads=list(KIT_LOADS), worst=0.3, where=(0.04, 0.01),
                      groups=[(0.3, 0.001, 0.08, (0.04, 0.01))])
    for point in [(slew, load) for slew in job.slews for load in job.loads]:
        job.made[point] = (0, [])
    job.made[(0.04, 0.01)] = (1, [(0.01, 0.01), (0.1, 0.01)])
    job.made[(0.07, 0.01)] = (2, [(0.04, 0.01), (0.1, 0.01)])
    written = flow.grid_entry(job)
    assert [0.04, 0.01, 1, [[0.01, 0.01], [0.1, 0.01]]] in written["made"]
    assert [0.07, 0.01, 2, [[0.04, 0.01], [0.1, 0.01]]] in written["made"]


# ----------------------------------------------------------------------------
# Left-out arcs of the committed grids
# ----------------------------------------------------------------------------
def _left_out_grid(folder, corner, cell, left_out=True):
    import json
    path = folder / corner / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    groups = [[0.4, 1.0, 80.0, [0.1, 0.01]], [1.6, -3.2, 64.0, [0.5, 0.02]]]
    path.write_text(json.dumps({"arcs": {"A->Y": {"left_out": left_out, "groups": groups}}}))
    return path


def test_committed_left_out_arcs_are_listed_from_the_worst_group(tmp_path):
    from udwaveline import library
    _left_out_grid(tmp_path, "tt_n40C_1v80", "sky130_fd_sc_hd__inv_1")
    _left_out_grid(tmp_path, "tt_150C_1v80", "sky130_fd_sc_hd__nand2_1", left_out=False)
    items = library.committed_arc_items(tmp_path)
    assert [(item["cell"], item["corner"], item["arc"], item["error_pct"], item["error_ps"]) for item in items] == \
        [("sky130_fd_sc_hd__inv_1", "tt_n40C_1v80", "A->Y", 5.0, 3.2)]


def test_built_arc_is_not_listed_twice(tmp_path, monkeypatch):
    import json
    from udwaveline import library
    from udwaveline.characterize import flow
    monkeypatch.setenv("UDWAVELINE_BUILD", str(tmp_path / "build"))
    grids = tmp_path / "grids"
    _left_out_grid(grids, "tt_n40C_1v80", "sky130_fd_sc_hd__inv_1")
    piece = tmp_path / "build" / "left_out" / "tt_n40C_1v80" / "sky130_fd_sc_hd__inv_1.json"
    piece.parent.mkdir(parents=True)
    piece.write_text(json.dumps([flow.arc_item("sky130_fd_sc_hd__inv_1", "tt_n40C_1v80", "A->Y",
                                               1.7, -0.0033, 0.064, [0.5, 0.02], "default")]))
    items = library.gather_left_out(grids)
    assert len(items) == 1 and items[0]["error_ps"] == 3.3


@pytest.mark.parametrize("text", ['{"arcs": {"A->Y": {"left_out": "yes", "groups": []}}}',
                                  '{"arcs": {"A->Y": {"left_out": true, "groups": []}}}',
                                  '{"cell": "inv_1"}', "{"])
def test_garbled_left_out_record_fails(tmp_path, text):
    from udwaveline import library
    from udwaveline.characterize import grids as grid_files
    path = tmp_path / "tt_n40C_1v80" / "sky130_fd_sc_hd__inv_1.json"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(grid_files.GridError, match="unreadable left-out record"):
        library.committed_arc_items(tmp_path)
