# ----------------------------------------------------------------------------
# test_characterize.py  arcs, refinement, measurement and deck failures
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from udwaveline.characterize import arcs, refine, transient
from udwaveline.characterize.capacitance import measure_pin
from udwaveline.kit import paths
from udwaveline.kit.corners import corner
from udwaveline.spice import measure, runner

CASES = Path(__file__).parent / "cases"
THRESHOLDS = {"input": 0.5, "output": 0.5, "slew_lower": 0.2, "slew_upper": 0.8, "derate": 1.0}
EDGES = {"rise": THRESHOLDS, "fall": THRESHOLDS}


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("UDWAVELINE_BUILD", str(tmp_path / "build"))
    monkeypatch.setattr(paths, "device_models", lambda: CASES / "char_models_empty.lib")
    return tmp_path / "build"


def unit(cell, netlist, points):
    return transient.ArcUnit(cell=cell, corner=corner("tt_027C_1v80"), arc="A->X", related_pin="A",
                             pin="X", sense="positive", state={}, netlist=str(CASES / netlist),
                             thresholds=EDGES, points=points)


# ----------------------------------------------------------------------------
# Arcs from functions
# ----------------------------------------------------------------------------
def test_nor3_arcs_are_negative_unate_with_other_inputs_low():
    found = arcs.derive_arcs(("A", "B", "C"), {"Y": "!(A|B|C)"})
    assert [arc.key for arc in found] == ["A->Y", "B->Y", "C->Y"]
    assert all(arc.timing_sense == "negative_unate" for arc in found)
    assert found[0].states == [{"B": 0, "C": 0}]


def test_mux_select_is_non_unate_with_both_senses_apart():
    found = {arc.key: arc for arc in arcs.derive_arcs(("A0", "A1", "S"), {"Y": "!((A0&!S)|(A1&S))"})}
    select = found["S->Y"]
    assert select.timing_sense == "non_unate"
    assert sorted(zip(map(lambda s: tuple(sorted(s.items())), select.states), select.senses)) == [
        ((("A0", 0), ("A1", 1)), "negative"), ((("A0", 1), ("A1", 0)), "positive")]


def test_three_state_enable_is_not_a_data_arc():
    found = arcs.derive_arcs(("A", "TE_B"), {"Z": "A"}, {"Z": "TE_B"})
    assert [arc.key for arc in found] == ["A->Z"]
    assert found[0].states == [{"TE_B": 0}]


def test_enable_arc_takes_the_enabling_edge_only():
    found = arcs.enable_arcs(("A", "TE_B"), {"Z": "A"}, {"Z": "TE_B"})
    assert [arc.key for arc in found] == ["TE_B->Z:three_state_enable"]
    enable = found[0]
    assert enable.timing_sense == "negative_unate" and enable.input_edges == (False,)
    # TE_B falls, so A = 1 gives a rising Z and A = 0 a falling one
    assert list(zip(map(lambda s: s["A"], enable.states), enable.senses)) == [(0, "positive"), (1, "negative")]


def enable_unit(state_index, load=0.1, netlist="disable_ideal_ebuf.spice", cell="idealebuf"):
    enable = arcs.enable_arcs(("A", "TE_B"), {"Z": "A"}, {"Z": "TE_B"})[0]
    return transient.ArcUnit(cell=cell, corner=corner("tt_027C_1v80"), arc=enable.key, related_pin="TE_B",
                             pin="Z", sense=enable.senses[state_index], state=enable.states[state_index],
                             netlist=str(CASES / netlist), thresholds=EDGES, points=[(0.01, load)],
                             input_edges=enable.input_edges, enable=True)


def test_enable_deck_drives_then_pulls_the_output_to_the_other_rail(build):
    for state_index, rail in ((0, "1.8"), (1, "0")):
        job = enable_unit(state_index, 0.001, "char_ebuf.spice", "ebuf")
        assert transient._edge_of(job, False)[1] == ("fall", "rise")[state_index]
        deck = transient._deck(job, [("p0000_f", 0.01, 0.001, False, 3.0, 0.001)])
        assert f"Bpull out 0 i=v(pull)*(v(out)-{rail})" in deck
        # TE_B starts low (enabled), rises to disable and falls at the
        # measured edge, which begins after the pull is released
        source = deck.split("alter @vin[pwl] = [ ")[1].split(" ]")[0].split()
        assert [float(value) for value in source[1::2]] == [0, 0, 1.8, 1.8, 0]
        release = transient.HISTORY_PULL_NS + transient.HISTORY_WINDOW
        assert float(source[6]) == pytest.approx(transient.start_ns(job) * 1e-9)
        assert transient.start_ns(job) > release
        assert f" {release * 1e-9:.6e} 1.0000e-12" in deck


@pytest.mark.parametrize("state_index, edge", [(0, "fall"), (1, "rise")])
def test_enable_arc_against_hand_calculation(build, state_index, edge):
    # the 1 kohm switch closes at TE_B's 50% point and moves the load from
    # the other rail, where the pull left it, exponentially to the new one
    record = transient.run_unit(enable_unit(state_index))[0][edge]
    tau_ps = 1e3 * 0.1e-12 * 1e12
    assert record["delay"] * 1e3 == pytest.approx(tau_ps * math.log(2), rel=0.02)
    assert record["transition"] * 1e3 == pytest.approx(tau_ps * math.log(4), rel=0.02)


def test_merge_takes_each_edge_from_the_states_that_give_it():
    from udwaveline.characterize.flow import merge_states
    rise = {"rise": {"delay": 0.2}}
    falls = [{"fall": {"delay": 0.3}}, {"fall": {"delay": 0.4}}]
    merged = merge_states([falls[0], rise, falls[1]])
    assert merged["rise"]["state"] == 1 and merged["fall"]["state"] == 2
    merged = merge_states([falls[1], rise, falls[0]])
    assert merged["fall"]["state"] == 0
    with pytest.raises(ValueError, match="rise"):
        merge_states(falls)


@pytest.mark.parametrize("text", ["A &", "(A | B", "A $ B", "A | Q"])
def test_garbled_function_fails(text):
    with pytest.raises(arcs.FunctionError):
        arcs.evaluate(text, {"A": 1, "B": 0})


@pytest.mark.parametrize("delays, expected", [([0.30, 0.21], 0), ([0.21, 0.30], 1),
                                              ([0.1, 0.5, 0.2], 1)])
def test_slowest_side_state_in_both_orders(delays, expected):
    assert arcs.slowest_state(delays) == expected


def test_slowest_side_state_without_delays_fails():
    with pytest.raises(ValueError):
        arcs.slowest_state([])
    with pytest.raises(ValueError):
        arcs.slowest_state([0.1, None])


# ----------------------------------------------------------------------------
# Refinement
# ----------------------------------------------------------------------------
def test_error_share_just_inside_and_past_half_the_bound():
    # 5% of 1 ns is 50 ps, so half the bound is 25 ps
    assert refine.error_share(1.0, 1.0249) < 0.5 < refine.error_share(1.0, 1.0251)
    # the 2 ps floor governs below 40 ps, so half the bound is 1 ps
    assert refine.error_share(0.010, 0.01099) < 0.5 < refine.error_share(0.010, 0.01101)


def test_split_adds_both_thirds_of_a_failing_interval_only():
    axis = [0.0, 0.3, 0.9]
    assert refine.split(axis, [0.50, 0.51]) == pytest.approx([0.0, 0.3, 0.5, 0.7, 0.9])
    assert refine.split(axis, [0.51, 0.50]) == pytest.approx([0.0, 0.1, 0.2, 0.3, 0.9])


def test_no_probe_is_the_midpoint_of_a_final_interval():
    axis = [0.01, 0.05, 0.2, 1.0, 5.0]
    probed = set()
    for round_number in range(3):
        probes = refine.probe_points(axis)
        for points in probes.values():
            probed.update(points)
        # split every other interval, alternating by round
        shares = [1.0 if (index + round_number) % 2 == 0 else 0.0 for index in range(len(axis) - 1)]
        axis = refine.split(axis, shares)
    midpoints = [(low + high) / 2 for low, high in zip(axis, axis[1:])]
    for midpoint in midpoints:
        assert all(not math.isclose(midpoint, point, rel_tol=1e-9) for point in probed)


def _record(delay):
    entry = {"delay": delay, "transition": delay, "ecsm": [delay] * 13}
    return {"rise": entry, "fall": entry}


def test_assess_finds_the_bent_interval():
    slews, loads = [0.0, 0.3, 0.6], [0.0, 1.0]
    records = {}
    for slew in [0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6]:
        for load in [0.0, 1.0 / 3, 2.0 / 3, 1.0]:
            bend = 0.2 if slew > 0.3 else 0.0
            records[(slew, load)] = _record(1.0 + slew + load + bend * (slew - 0.3) ** 2 * 100)
    for point in refine.axis_probes(slews, loads):
        records.setdefault(point, _record(1.0 + point[0] + point[1]
                                          + (0.2 * (point[0] - 0.3) ** 2 * 100 if point[0] > 0.3 else 0)))
    shares, (worst, error, value, where) = refine.assess(slews, loads, records)
    assert shares["slew"][0] == pytest.approx(0.0, abs=1e-9)
    assert shares["slew"][1] > 0.5
    assert where[0] > 0.3 and worst == max(shares["slew"] + shares["load"])


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def test_crossing_interpolates_between_points():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    voltage = np.array([0.0, 0.4, 1.2, 1.8])
    assert measure.crossing(time, voltage, 0.9, True) == pytest.approx(1.625)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, voltage, 0.9, False)


def test_measure_edge_by_hand_on_ramps():
    time = np.linspace(0, 10, 1001)
    vin = np.clip((time - 1.0) / 2.0, 0, 1) * 1.8        # 50% at 2.0
    vout = np.clip((time - 3.0) / 4.0, 0, 1) * 1.8       # 50% at 5.0, 20-80% in 2.4
    figures = measure.measure_edge(time, vin, vout, True, True, 0.0, 1.8, THRESHOLDS, [0.02, 0.5, 0.98])
    assert figures["delay"] == pytest.approx(3.0, abs=1e-9)
    assert figures["transition"] == pytest.approx(2.4, abs=1e-9)
    assert figures["ecsm"] == pytest.approx([1.08, 3.0, 4.92], abs=1e-9)


def test_measure_edge_refuses_an_unsettled_output():
    time = np.linspace(0, 10, 101)
    vin = np.clip(time / 2.0, 0, 1) * 1.8
    vout = np.clip(time / 20.0, 0, 1) * 1.8
    with pytest.raises(measure.MeasureError, match="not within 1%"):
        measure.measure_edge(time, vin, vout, True, True, 0.0, 1.8, THRESHOLDS, [0.5])


def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_wrdata(tmp_path / "none.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0 0 x\n1 1 1 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(garbled, 2)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def test_ideal_rc_buffer_against_hand_calculation(build):
    # 1 kohm into 1 pF: the 50% point of the output lags the input ramp's by
    # about RC ln 2 for a fast input, and 20-80% takes RC ln 4
    result = transient.run_unit(unit("rcbuf", "char_rc_buffer.spice", [(0.001, 1.0)]))[0]
    assert result["rise"]["delay"] == pytest.approx(math.log(2), rel=0.01)
    assert result["rise"]["transition"] == pytest.approx(math.log(4), rel=0.01)
    assert result["fall"]["delay"] == pytest.approx(math.log(2), rel=0.01)


def test_failing_deck_stops_with_its_path_and_writes_nothing(build):
    with pytest.raises(runner.SpiceError, match=r"deck\.sp"):
        transient.run_unit(unit("broken", "char_broken.spice", [(0.01, 0.001)]))
    assert not (build / "cache").exists() or not any((build / "cache").rglob("*.json"))


def test_missing_crossing_stops_the_arc(build, monkeypatch):
    monkeypatch.setattr(transient, "RETRIES", 0)
    with pytest.raises(measure.MeasureError, match=r"deck\.sp"):
        transient.run_unit(unit("stuck", "char_stuck.spice", [(0.01, 0.001)]))
    assert not (build / "cache").exists() or not any((build / "cache").rglob("*.json"))


def test_capacitance_bench_on_a_plain_capacitor(build):
    rise, fall = measure_pin("capcell", corner("tt_027C_1v80"), CASES / "cap_10f.spice", "A", {}, "X",
                             0.0005, 0.1, THRESHOLDS)
    assert rise == pytest.approx(0.010, rel=0.01)
    assert fall == pytest.approx(0.010, rel=0.01)


def test_output_bump_before_the_edge_is_not_the_crossing():
    time = np.linspace(0, 10, 1001)
    vin = np.clip((time - 1.0) / 2.0, 0, 1) * 1.8
    bump = 0.05 * np.exp(-((time - 1.5) / 0.2) ** 2)
    vout = 1.8 - np.clip((time - 3.0) / 4.0, 0, 1) * 1.8 - bump
    figures = measure.measure_edge(time, 1.8 - vin, vout, False, False, 0.0, 1.8, THRESHOLDS, [0.02])
    assert figures["ecsm"][0] == pytest.approx(1.08, abs=1e-6)


def test_probes_run_along_the_given_lines_only():
    slews, loads = [0.0, 0.3, 0.6, 0.9], [0.0, 0.5, 1.0]
    probes = refine.axis_probes(slews, loads, slew_lines=[0.0, 0.9], load_lines=[1.0])
    slew_probes = [point for point, value in probes.items() if value[0] == "slew"]
    load_probes = [point for point, value in probes.items() if value[0] == "load"]
    assert sorted({load for _, load in slew_probes}) == [1.0]
    assert len(slew_probes) == 3 * 2
    assert sorted({slew for slew, _ in load_probes}) == [0.0, 0.9]
    assert len(load_probes) == 2 * 2 * 2
    assert len(refine.axis_probes(slews, loads)) == 3 * 2 * 3 + 2 * 2 * 4


# ----------------------------------------------------------------------------
# Timing groups of split side states
# ----------------------------------------------------------------------------
def _record(delay):
    figures = {"delay": delay, "transition": delay / 2, "ecsm": [delay] * 13}
    return {"rise": dict(figures), "fall": dict(figures)}


def test_split_states_get_when_groups_and_the_default_holds_the_slowest():
    from udwaveline.characterize import flow
    spec = arcs.derive_arcs(("A0", "A1", "S"), {"Y": "!((A0&!S)|(A1&S))"})[2]
    assert spec.key == "S->Y"
    job = flow.ArcJob(cell="sky130_fd_sc_hd__mux2i_1", spec=spec, netlist="", slews=[0.1, 1.0], loads=[0.01, 0.1])
    for point in [(0.1, 0.01), (0.1, 0.1), (1.0, 0.01), (1.0, 0.1)]:
        # the second state is slower at one point only, so the default mixes states
        per_state = [_record(0.3), _record(0.4 if point == (1.0, 0.1) else 0.2)]
        job.records[point] = dict(flow.merge_states(per_state), states=per_state)
    groups = flow.arc_models(job)
    assert [group.when for group in groups] == [None, "!A0&A1", "A0&!A1"]
    assert [group.timing_sense for group in groups] == ["non_unate", "negative_unate", "positive_unate"]
    assert groups[0].cell_rise.values == [[0.3, 0.3], [0.3, 0.4]]
    assert groups[1].cell_rise.values == [[0.3, 0.3], [0.3, 0.3]]
    assert groups[2].cell_fall.values == [[0.2, 0.2], [0.2, 0.4]]


def test_single_state_and_enable_arcs_keep_one_group():
    from udwaveline.characterize import flow
    for spec in (arcs.derive_arcs(("A",), {"Y": "!A"})[0],
                 arcs.enable_arcs(("A", "TE_B"), {"Z": "A"}, {"Z": "TE_B"})[0]):
        assert not flow.split_states(spec)


def test_a_preferred_state_is_kept_for_its_edge_only():
    from udwaveline.characterize import flow
    states = [_record(0.600), {"rise": _record(0.610)["rise"]}]
    assert flow.merge_states(states)["rise"]["state"] == 1
    merged = flow.merge_states(states, prefer={"rise": 0})
    assert merged["rise"]["state"] == 0 and merged["fall"]["state"] == 0
    # a preferred state that gives no such edge is passed over
    assert flow.merge_states(states, prefer={"fall": 1})["fall"]["state"] == 0


def _mux_job(slower, delay):
    from udwaveline.characterize import flow
    spec = arcs.derive_arcs(("A0", "A1", "S"), {"Y": "!((A0&!S)|(A1&S))"})[2]
    job = flow.ArcJob(cell="sky130_fd_sc_hd__mux2i_1", spec=spec, netlist="", slews=[0.1, 1.0], loads=[0.01, 0.1])
    for point in [(0.1, 0.01), (0.1, 0.1), (1.0, 0.01), (1.0, 0.1)]:
        per_state = [_record(0.3), _record(0.3)]
        # the other state is slower at one point only
        per_state[slower if point != (1.0, 0.1) else 1 - slower] = _record(delay)
        job.records[point] = dict(flow.merge_states(per_state), states=per_state)
    return job


@pytest.mark.parametrize("slower", [0, 1])
def test_dominant_state_holds_the_default_group(slower):
    from udwaveline.characterize import flow
    # the other state is slower at one point, here by 2.35 times the bound
    job = _mux_job(slower, 0.34)
    dominant, gap = flow.dominant_states(job)["rise"]
    assert dominant == slower and gap > 2.3
    flow.remerge(job)
    assert all(record["rise"]["state"] == slower for record in job.records.values())


def test_an_arc_is_written_whole_or_left_out_whole():
    from udwaveline.characterize import flow
    job = _mux_job(0, 0.3)
    models = flow.arc_models(job)
    assert len(models) == 3
    for shares, written in (((0.4, 0.9, 0.3), 3), ((0.4, 1.1, 0.3), 0), ((1.2, 0.4, 0.3), 0)):
        job.groups = [(share, 0.001 * share, 0.1, (0.1, 0.01)) for share in shares]
        kept, item = flow.arc_outcome(job, models, "tt_027C_1v80")
        assert len(kept) == written
        if not written:
            assert item["arc"] == "S->Y" and f"{max(shares):.2f}" in item["reason"]
            assert models[shares.index(max(shares))].key in item["reason"]
    job.groups = job.groups[:2]
    with pytest.raises(RuntimeError, match="2 group figures for 3"):
        flow.arc_outcome(job, models, "tt_027C_1v80")


def test_committed_group_count_must_match_the_timing_groups():
    from udwaveline.characterize import flow, grids
    spec = arcs.derive_arcs(("A1", "A2", "B1"), {"Y": "!((A1&A2)|B1)"})[2]
    flow.check_groups("nokit.json", spec, {"groups": [[0.1, 0, 1, None]] * 4})
    with pytest.raises(grids.GridError, match="nokit.json: arc B1->Y has 1 group figures, expected 4"):
        flow.check_groups("nokit.json", spec, {"groups": [[0.1, 0, 1, None]]})


def test_cache_key_holds_the_step_cap_hint():
    job = unit("rcbuf", "char_rc_buffer.spice", [(0.01, 0.001)])
    keys = {transient.point_key(job, 0.01, 0.001, True, "n", "t", hint)
            for hint in (None, (0.1, 2.0), (0.1, 2.1))}
    assert len(keys) == 3
