# ----------------------------------------------------------------------------
# test_playback.py  ECSM playback figures, points and failures
# ----------------------------------------------------------------------------
import math
import os
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from udwaveline import cli
from udwaveline.checks import playback
from udwaveline.characterize import arcs, transient
from udwaveline.characterize.model import ECSM_FRACTIONS
from udwaveline.kit import paths
from udwaveline.liberty.reader import read_library
from udwaveline.spice import measure

CASES      = Path(__file__).parent / "cases"
VDD        = 1.8
THRESHOLDS = {"input": 0.5, "output": 0.5, "slew_lower": 0.2, "slew_upper": 0.8, "derate": 1.0}
FIGURE     = re.compile(r"^(\w+) = (\S+)$")


@pytest.fixture
def quiet_environment(tmp_path, monkeypatch):
    for key in list(os.environ):
        if key.startswith("SIGNOFF_"):
            monkeypatch.delenv(key)
    monkeypatch.setenv("UDWAVELINE_BUILD", str(tmp_path / "build"))


def run_cli(*extra):
    return cli.main(["playback", "--corner", "tt_027C_1v80", "--netlist", str(paths.cell_spice()),
                     *extra])


# ----------------------------------------------------------------------------
# Figure on hand-made waveforms
# ----------------------------------------------------------------------------
# The input ramps from 20 to 80 ps, so its 50% crossing is at 50 ps. The cell
# output is an exponential with a 100 ps time constant that starts at 60 ps,
# so fraction f is crossed 10 + 100 * -ln(1 - f) ps after the input.
# At 50%: 10 + 100 ln 2 = 79.315 ps, bound 5% of that = 3.966 ps.
# At 2%:  10 + 2.020 = 12.020 ps, bound 2 ps (the floor).
RAMP_PS  = (20.0, 80.0)
START_PS = 60.0
TAU_PS   = 100.0


def _cell_times_ps():
    return [START_PS - 50.0 + TAU_PS * -math.log(1.0 - fraction) for fraction in ECSM_FRACTIONS]


def _waveforms(output_rising, pwl_times_ps):
    input_rising = not output_rising
    pairs = playback.playback_pairs([time * 1e-3 for time in pwl_times_ps], list(ECSM_FRACTIONS),
                                    output_rising, VDD, reference_ns=0.05)
    corners_s = [time * 1e-9 for time, _ in pairs]
    time = np.union1d(np.arange(0.0, 1500e-12, 0.05e-12), corners_s)

    ramp = np.clip((time - RAMP_PS[0] * 1e-12) / ((RAMP_PS[1] - RAMP_PS[0]) * 1e-12), 0.0, 1.0)
    done = 1.0 - np.exp(-np.clip(time - START_PS * 1e-12, 0.0, None) / (TAU_PS * 1e-12))
    input_voltage = VDD * (ramp if input_rising else 1.0 - ramp)
    cell_voltage = VDD * (done if output_rising else 1.0 - done)
    pwl_voltage = np.interp(time, corners_s, [volts for _, volts in pairs])
    return time, input_voltage, cell_voltage, pwl_voltage, input_rising


@pytest.mark.parametrize("output_rising", [True, False])
@pytest.mark.parametrize("offset_ps, ratio", [(3.9, 3.9 / 3.965736), (4.1, 4.1 / 3.965736)])
def test_ratio_on_exponential_output(output_rising, offset_ps, ratio):
    # 1 ps late at 2% gives 0.5 of its bound, below the 50% point in either case
    pwl_times = _cell_times_ps()
    pwl_times[0] += 1.0
    pwl_times[ECSM_FRACTIONS.index(0.5)] += offset_ps

    time, vin, vcell, vpwl, input_rising = _waveforms(output_rising, pwl_times)
    delay, crossings = playback.compare_edge(time, vin, vcell, vpwl, input_rising, output_rising,
                                             VDD, THRESHOLDS, list(ECSM_FRACTIONS))

    assert delay * 1e12 == pytest.approx(79.315, abs=1e-3)
    assert crossings[0].ratio == pytest.approx(0.5, abs=1e-3)
    top = playback.worst(crossings)
    assert top.fraction == 0.5
    assert top.error_ns * 1e3 == pytest.approx(offset_ps, abs=1e-3)
    assert top.ratio == pytest.approx(ratio, abs=1e-3)
    assert (top.ratio < 1.0) == (offset_ps < 3.965736)


def test_stuck_output_is_an_error():
    time, vin, _, vpwl, input_rising = _waveforms(True, _cell_times_ps())
    with pytest.raises(measure.MeasureError):
        playback.compare_edge(time, vin, np.zeros_like(time), vpwl, input_rising, True,
                              VDD, THRESHOLDS, list(ECSM_FRACTIONS))


# ----------------------------------------------------------------------------
# Worst pick and printed figures
# ----------------------------------------------------------------------------
def _crossing(cell_ps, pwl_ps):
    return playback.Crossing(0.5, cell_ps * 1e-3, pwl_ps * 1e-3)


@pytest.mark.parametrize("order", [[2, 0, 1], [0, 1, 2]])
def test_worst_in_either_order(order):
    # 100 ps: bounds 5 ps, errors 1, 3 and 7 ps give 0.2, 0.6 and 1.4
    crossings = [_crossing(100.0, 101.0), _crossing(100.0, 97.0), _crossing(100.0, 107.0)]
    picked = playback.worst([crossings[index] for index in order])
    assert picked is crossings[2]
    assert picked.ratio == pytest.approx(1.4)


def test_figure_lines_name_cells_when_several():
    def arc(cell, key, pwl_ps):
        edge = playback.EdgeResult(0, 0.1, 0.01, "rise", {}, [_crossing(100.0, pwl_ps)])
        return playback.ArcResult(f"sky130_fd_sc_hd__{cell}", key, [(0.1, 0.01)] * 8, [edge])

    lines = playback.figure_lines([arc("inv_1", "A->Y", 102.0), arc("nand2_1", "A->Y", 106.0)])
    assert lines == ["ecsm_worst_ratio = 1.2000", "ecsm_worst_error_ps = 6.000", "ecsm_points = 16",
                     "ecsm_worst_ratio_inv_1_A_Y = 0.4000", "ecsm_worst_ratio_nand2_1_A_Y = 1.2000"]


# ----------------------------------------------------------------------------
# Unseen points
# ----------------------------------------------------------------------------
SLEWS = [0.01, 0.0231, 0.0962, 0.4, 1.5]
LOADS = [0.0005, 0.0032, 0.0123, 0.0594, 0.2]


def _interval(axis, value):
    for index in range(len(axis) - 1):
        if axis[index] < value < axis[index + 1]:
            return index
    raise AssertionError(f"{value} is not strictly inside {axis}")


def _clear(axis, value):
    index = _interval(axis, value)
    low, width = axis[index], axis[index + 1] - axis[index]
    return all(abs(value - (low + share * width)) > 0.01 * width for share in (0, 1 / 3, 2 / 3, 1))


def test_points_reproducible_and_off_grid():
    points = playback.choose_points(SLEWS, LOADS, 8, 20261219)
    assert points == playback.choose_points(SLEWS, LOADS, 8, 20261219)
    assert points != playback.choose_points(SLEWS, LOADS, 8, 7)
    assert len(set(points)) == 8

    for slew, load in points:
        assert _clear(SLEWS, slew) and _clear(LOADS, load)
    assert any(_interval(SLEWS, slew) == len(SLEWS) - 2 for slew, _ in points)
    assert any(_interval(LOADS, load) == len(LOADS) - 2 for _, load in points)
    assert any(_interval(SLEWS, slew) == len(SLEWS) - 2 and _interval(LOADS, load) == len(LOADS) - 2
               for slew, load in points)


def test_points_need_an_interval():
    with pytest.raises(ValueError):
        playback.choose_points([0.1], LOADS, 8, 1)


# ----------------------------------------------------------------------------
# Liberty failures
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("liberty, cell", [
    ("playback_missing.lib", "inv_1"),
    ("playback_garbled.lib", "inv_1"),
    ("playback_inv_1.lib",   "nand2_1"),
])
def test_bad_liberty_or_cell_fails(quiet_environment, capsys, liberty, cell):
    assert run_cli("--liberty", str(CASES / liberty), "--cells", cell) != 0
    assert "ecsm_" not in capsys.readouterr().out


# ----------------------------------------------------------------------------
# ngspice run
# ----------------------------------------------------------------------------
def test_made_up_tables_run_end_to_end(quiet_environment, capsys):
    # The tables are straight ramps, far from the cell's real edges.
    assert run_cli("--liberty", str(CASES / "playback_inv_1.lib"), "--cells", "inv_1") == 0
    out = capsys.readouterr().out
    figures = dict(FIGURE.match(line).groups() for line in out.splitlines())
    assert set(figures) == {"ecsm_worst_ratio", "ecsm_worst_error_ps", "ecsm_points",
                            "ecsm_worst_ratio_A_Y"}
    assert figures["ecsm_points"] == "8"
    assert float(figures["ecsm_worst_ratio"]) > 1.0
    assert figures["ecsm_worst_ratio_A_Y"] == figures["ecsm_worst_ratio"]


# ----------------------------------------------------------------------------
# Default group beside when groups
# ----------------------------------------------------------------------------
def _group(when, rise, fall):
    from udwaveline.characterize.model import Arc, EcsmTable, Table

    def table(value):
        return Table(index_1=[0.1, 1.0], index_2=[0.01, 0.1], values=[[value, value], [value, value]])

    def ecsm(value):
        return EcsmTable(index_1=[0.1, 1.0], index_2=[0.01, 0.1], fractions=[0.5],
                         times=[[[value], [value]], [[value], [value]]])
    return Arc(related_pin="S", pin="Y", timing_sense="non_unate", when=when,
               cell_rise=table(rise), cell_fall=table(fall), rise_transition=table(rise),
               fall_transition=table(fall), ecsm_rise=ecsm(rise), ecsm_fall=ecsm(fall))


def test_default_group_is_checked_against_its_when_groups():
    from udwaveline.characterize.model import CellModel
    first, second = _group("!A0&A1", 0.3, 0.2), _group("A0&!A1", 0.25, 0.4)
    model = CellModel(name="sky130_fd_sc_hd__mux2i_1", area=1.0, pins=[], arcs=[first, second])
    assert playback.default_copies(model, _group(None, 0.3, 0.4)) == "rise !A0&A1, fall A0&!A1"
    assert playback.default_copies(model, first) == ""
    with pytest.raises(ValueError, match="fall tables"):
        playback.default_copies(model, _group(None, 0.3, 0.41))


# ----------------------------------------------------------------------------
# Enable arcs
# ----------------------------------------------------------------------------
# playback_ebufn_2.lib holds the tables of an ideal three-state buffer whose
# 1 kohm switch closes at TE_B's 50% point, so Z crosses fraction f at
# -tau ln(1 - f) after it, with tau = 1 kohm x load.
EBUF        = "sky130_fd_sc_hd__ebufn_2"
ENABLE      = "TE_B->Z:three_state_enable"
ENABLE_GRID = ([0.01, 0.1], [0.05, 0.2])


def _ideal_netlist(tmp_path, name="disable_ideal_ebuf.spice"):
    path = tmp_path / f"ideal_{EBUF}.spice"
    path.write_text((CASES / name).read_text().replace("idealebuf", EBUF))
    return path


def _empty_header(tmp_path):
    path = tmp_path / "header.sp"
    path.write_text(f'.lib "{CASES / "char_models_empty.lib"}" tt\n.temp 27\n')
    return path


def _enable_case(liberty="playback_ebufn_2.lib"):
    _, models = read_library(CASES / liberty)
    model = models[0]
    return model, next(arc for arc in model.arcs if arc.key == ENABLE)


def _setup(tmp_path, netlist):
    return playback.Setup(corner="tt_027C_1v80", vdd=VDD,
                          models=f'.lib "{CASES / "char_models_empty.lib"}" tt\n.temp 27',
                          netlist=str(netlist), folder=tmp_path / "runs")


def _pwl_pairs(line):
    values = [float(value) for value in line.split("[ ")[1].split(" ]")[0].split()]
    return list(zip(values[0::2], values[1::2]))


def test_enable_plan_has_history_and_an_edge_per_state(quiet_environment, tmp_path):
    model, arc = _enable_case()
    setup = _setup(tmp_path, _ideal_netlist(tmp_path))
    thresholds = {"rise": THRESHOLDS, "fall": THRESHOLDS}
    plan = playback.plan_arc(model, arc, setup.netlist, setup, thresholds, 4, 1)

    # TE_B falls to enable, and A = 1 gives the rising Z, A = 0 the falling one
    assert plan.edges == ["rise", "fall"]
    assert len(plan.jobs) == 8
    release = transient.HISTORY_PULL_NS + transient.HISTORY_WINDOW
    for job in plan.jobs:
        assert not job.input_rising
        assert plan.states[job.state] == {"A": 1 if job.edge == "rise" else 0}
        assert job.start_ns == pytest.approx(release + transient.HISTORY_GAP_NS)
        assert job.pwl[1][0] > release

    deck = playback.render_deck(plan, setup)
    assert "Bpull out 0 i=v(pull)*(v(out)-v(rail))" in deck
    blocks = deck.split("destroy all")[:-1]
    assert len(blocks) == len(plan.jobs)
    for job, block in zip(plan.jobs, blocks):
        lines = {line.split(" = ")[0]: line for line in block.strip().splitlines()}
        assert lines["alter @vrail[dc]"].endswith(" 0" if job.edge == "rise" else " 1.8")
        assert lines["alter @vpull[pwl]"] == transient.history_lines(job.load)[0]

        # enabled at the operating point, disabled, then the measured edge
        source = _pwl_pairs(lines["alter @vin[pwl]"])
        assert [volts for _, volts in source] == [0, 0, 1.8, 1.8, 0]
        assert source[1][0] == pytest.approx(transient.HISTORY_OFF_NS * 1e-9)
        assert source[3][0] == pytest.approx(job.start_ns * 1e-9)
        tran = next(line for line in block.splitlines() if line.startswith("tran "))
        assert float(tran.split()[3]) == pytest.approx(release * 1e-9)


def test_enable_when_group_plays_only_its_own_edge(quiet_environment, tmp_path):
    model, arc = _enable_case()
    falling = replace(arc, when="!A", cell_rise=None, rise_transition=None, ecsm_rise=None)
    setup = _setup(tmp_path, _ideal_netlist(tmp_path))
    plan = playback.plan_arc(model, falling, setup.netlist, setup, {"rise": THRESHOLDS, "fall": THRESHOLDS}, 4, 1)
    assert plan.edges == ["fall"]
    assert {job.edge for job in plan.jobs} == {"fall"}
    assert all(plan.states[job.state] == {"A": 0} for job in plan.jobs)


@pytest.mark.parametrize("liberty, message", [
    ("playback_ebufn_2_missing.lib", f"no timing group for {ENABLE}"),
    ("playback_ebufn_2_garbled.lib", "no side state under it gives a rise output"),
    ("playback_ebufn_2_no_ecsm.lib", "no ECSM waveform set for the fall output"),
])
def test_bad_enable_group_fails(quiet_environment, tmp_path, capsys, liberty, message):
    status = run_cli("--liberty", str(CASES / liberty), "--cells", "ebufn_2",
                     "--netlist", str(_ideal_netlist(tmp_path)), "--header", str(_empty_header(tmp_path)))
    assert status != 0
    captured = capsys.readouterr()
    assert "ecsm_" not in captured.out
    assert message in captured.err


@pytest.mark.parametrize("delays, expected", [((0.3, 0.5, 0.4), 1), ((0.5, 0.3, 0.4), 0)])
def test_slowest_state_per_edge_in_both_orders(delays, expected):
    from udwaveline.characterize.model import Arc
    # with Z = A & B, three states give the falling Z and one the rising Z
    spec = arcs.enable_arcs(("A", "B", "TE_B"), {"Z": "A&B"}, {"Z": "TE_B"})[0]
    plan = playback.ArcPlan(cell=EBUF, arc=Arc(related_pin="TE_B", pin="Z", timing_sense="negative_unate",
                                               timing_type="three_state_enable"),
                            netlist="", ports=[], states=spec.states, senses=spec.senses,
                            points=[(0.05, 0.1)], input_edges=spec.input_edges)
    falls = [index for index, _ in plan.state_edges("fall")]
    assert len(falls) == 3 and len(plan.state_edges("rise")) == 1
    for edge in plan.edges:
        for index, input_rising in plan.state_edges(edge):
            plan.jobs.append(playback.Job(tag=f"{edge}{index}", point=0, edge=edge, state=index,
                                          input_rising=input_rising, slew=0.05, load=0.1, start_ns=0.0,
                                          ramp_ns=0.0, pwl=[], stop_ns=0.0, step_ns=0.0))
    delays_by_tag = {f"fall{index}": delay for index, delay in zip(falls, delays)} | {"rise3": 0.2}
    chosen = playback.slowest_jobs(plan, delays_by_tag)
    assert [(job.edge, job.state) for job in chosen] == [("rise", 3), ("fall", falls[expected])]


def test_ideal_enable_run_against_hand_waveform(quiet_environment, tmp_path, capsys):
    status = run_cli("--liberty", str(CASES / "playback_ebufn_2.lib"), "--cells", "ebufn_2",
                     "--netlist", str(_ideal_netlist(tmp_path)), "--header", str(_empty_header(tmp_path)))
    assert status == 0
    captured = capsys.readouterr()
    figures = dict(FIGURE.match(line).groups() for line in captured.out.splitlines())
    assert set(figures) == {"ecsm_worst_ratio", "ecsm_worst_error_ps", "ecsm_points",
                            "ecsm_worst_ratio_TE_B_Z_three_state_enable"}
    assert figures["ecsm_points"] == "8"
    # the cell crossings fall within a fifth of a picosecond of the hand times
    assert float(figures["ecsm_worst_ratio"]) < 0.1
    assert float(figures["ecsm_worst_error_ps"]) < 0.2
    assert "TE_B->Z:three_state_disable: not played back" in captured.err
    rows = [line.split() for line in captured.err.splitlines() if line.startswith("ebufn_2 ")]
    assert len(rows) == 16
    assert all(row[6] == ("A=1" if row[5] == "rise" else "A=0") for row in rows)


def _rc_tables(kohm):
    from udwaveline.characterize.model import EcsmTable, Table
    slews, loads = ENABLE_GRID

    def table(share):
        return Table(index_1=slews, index_2=loads, values=[[kohm * load * share for load in loads] for _ in slews])
    ecsm = EcsmTable(index_1=slews, index_2=loads, fractions=list(ECSM_FRACTIONS),
                     times=[[[-kohm * load * math.log(1.0 - fraction) for fraction in ECSM_FRACTIONS]
                             for load in loads] for _ in slews])
    return table(math.log(2.0)), table(math.log(4.0)), ecsm


@pytest.mark.parametrize("swapped", [False, True])
def test_swapped_enable_waveforms_fail(quiet_environment, tmp_path, swapped):
    # Z rises through 1 kohm and falls through 3 kohm, so a swap is seen
    model, arc = _enable_case()
    rise, fall = _rc_tables(1.0), _rc_tables(3.0)
    if swapped:
        rise, fall = fall, rise
    arc = replace(arc, cell_rise=rise[0], rise_transition=rise[1], ecsm_rise=rise[2],
                  cell_fall=fall[0], fall_transition=fall[1], ecsm_fall=fall[2])
    setup = _setup(tmp_path, CASES / "playback_ideal_ebufn_2_slow_fall.spice")
    thresholds = {"rise": THRESHOLDS, "fall": THRESHOLDS}
    plan = playback.plan_arc(model, arc, setup.netlist, setup, thresholds, 4, 3)
    result = playback.play_arc(plan, setup, thresholds)
    # the switch closes on the first time step past TE_B's 50% point, which
    # puts the slower falling edge up to about half a picosecond late
    for edge in result.edges:
        assert (edge.ratio > 1.0) == swapped
    if not swapped:
        assert result.ratio < 0.25
