# ----------------------------------------------------------------------------
# test_playback.py  ECSM playback figures, points and failures
# ----------------------------------------------------------------------------
import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from udwaveline import cli
from udwaveline.checks import playback
from udwaveline.characterize.model import ECSM_FRACTIONS
from udwaveline.kit import paths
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
