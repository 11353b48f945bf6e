# ----------------------------------------------------------------------------
# test_twa.py  travelling-wave approximation of one line
# ----------------------------------------------------------------------------
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from udwaveline.wire import bench, lines, twa

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def paper():
    (line,) = lines.load_single(CASES / "paper_single.toml")
    return line


# ----------------------------------------------------------------------------
# Times of flight and windows
# ----------------------------------------------------------------------------
def test_flight_and_window_by_hand(paper):
    # 1.7 cm of 4.43834 nH/cm and 1.14512 pF/cm into 0.1 pF
    total_l = 1.7 * 4.43834e-9
    total_c = 1.7 * 1.14512e-12
    flight_eff = math.sqrt(total_l * (total_c + 0.1e-12))
    flight     = math.sqrt(total_l * total_c)
    wave = twa.waves(paper)
    assert flight_eff == pytest.approx(124.27e-12, abs=0.01e-12)
    assert wave.flight_eff == pytest.approx(flight_eff, rel=1e-12)
    assert wave.window == pytest.approx(flight_eff - flight, rel=1e-9)
    assert wave.window == pytest.approx(3.08e-12, abs=0.01e-12)
    assert wave.tau == pytest.approx(1.7 * 0.52169 * (total_c + 0.1e-12), rel=1e-12)


def test_matched_lossless_line_gives_a_delayed_full_step(paper):
    line = replace(paper, r_ohm_per_cm=0.0, load_pf=1e-6)
    line = replace(line, source_ohm=line.z0)
    t = np.array([0.5, 0.99, 1.01, 1.5, 2.5, 3.5]) * line.flight
    value = twa.step_response(line, t)
    assert value[:2] == pytest.approx([0.0, 0.0], abs=1e-6)
    assert value[2:] == pytest.approx([1.0, 1.0, 1.0, 1.0], abs=1e-3)


# ----------------------------------------------------------------------------
# Ramp and waveform as delayed steps
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("count", [1, 5, 10, 160])
def test_ramp_steps_sum_to_the_ramp_at_slice_midpoints(count):
    ramp = 50e-12
    times, heights = twa.ramp_steps(ramp, count)
    assert heights.sum() == pytest.approx(1.0, abs=1e-12)
    assert times == pytest.approx((np.arange(count) + 0.5) * ramp / count, abs=1e-24)
    staircase = np.array([heights[times <= when].sum() for when in times])
    assert staircase - 0.5 / count == pytest.approx(times / ramp, abs=1e-12)


def test_waveform_steps_sit_at_voltage_slice_midpoints():
    time  = np.array([0.0, 10.0, 30.0, 40.0]) * 1e-12
    volts = np.array([0.0, 0.5, 1.5, 1.8])
    times, heights = twa.waveform_steps(time, volts, 3)
    assert heights == pytest.approx([0.6, 0.6, 0.6])
    assert times * 1e12 == pytest.approx([6.0, 18.0, 30.0])


@pytest.mark.parametrize("time, volts, words", [
    ([0.0, 1.0], [1.0, 0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, 0.6, 0.5], "monotonic"),
    ([0.0, 0.0, 2.0], [0.0, 0.5, 1.0], "increase"),
    ([0.0, 1.0], [0.0, float("nan")], "finite"),
    ([0.0], [0.0], "two"),
])
def test_bad_waveform_fails(time, volts, words):
    with pytest.raises(twa.TwaError, match=words):
        twa.waveform_steps(np.array(time), np.array(volts), 5)


# ----------------------------------------------------------------------------
# Convergence in N and error shares
# ----------------------------------------------------------------------------
def test_bound_and_share_just_inside_and_outside():
    assert twa.bound(100e-12) == pytest.approx(5e-12)
    assert twa.bound(20e-12) == pytest.approx(2e-12)
    assert twa.share(104.99e-12, 100e-12) == pytest.approx(0.998, abs=1e-9)
    assert abs(twa.share(105.01e-12, 100e-12)) > 1.0
    assert abs(twa.share(18.01e-12, 20e-12)) < 1.0
    assert abs(twa.share(17.99e-12, 20e-12)) > 1.0


def test_smallest_converged_n():
    delays = {1: 80e-12, 2: 90e-12, 3: 99e-12, 5: 98.9e-12, 10: 100.1e-12, 160: 100e-12}
    assert twa.smallest_converged(delays) == 10
    delays[5] = 99.01e-12
    assert twa.smallest_converged(delays) == 5
    delays[5] = 98.99e-12
    assert twa.smallest_converged(delays) == 10
    assert twa.smallest_converged({5: 90e-12, 10: 90e-12, 160: 100e-12}) == 160


def test_paper_single_converges_by_n_10(paper):
    study = twa.n_study(paper)
    assert study.smallest in (5, 10)
    assert study.delays[160] == pytest.approx(125.06e-12, rel=0.05)


def test_line_that_never_crosses_fails_with_its_name(paper, monkeypatch):
    monkeypatch.setattr(twa, "window", lambda line: 0.5 * line.flight)
    with pytest.raises(twa.TwaError, match="^paper_single: the far end does not cross 50%"):
        twa.delay(paper, 5)


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------
def result(name, share, inside=True):
    reference = 100e-12
    return bench.Result(name, inside, "rlc", reference, reference * (1.0 + 0.05 * share), 10, reference, reference)


def test_within_share_just_inside_and_outside_the_gate():
    nine_of_ten = [result(f"c{index}", 0.5) for index in range(9)] + [result("c9", 1.2)]
    assert bench.within_share(nine_of_ten) == pytest.approx(0.9)
    assert bench.within_share(nine_of_ten) >= bench.SHARE_GATE
    eight_of_ten = nine_of_ten[:8] + [result("c8", -1.01), result("c9", 1.2)]
    assert bench.within_share(eight_of_ten) < bench.SHARE_GATE


def test_share_counts_only_cases_inside_the_range():
    results = [result("in", 0.5), result("out", 3.0, inside=False)]
    assert bench.within_share(results) == 1.0
    with pytest.raises(ValueError, match="no case lies inside"):
        bench.within_share([result("out", 3.0, inside=False)])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_in_both_orders(order):
    results = [result("small", 0.3), result("fast", -1.4), result("slow", 1.2)][::order]
    assert bench.worst(results).case == "fast"


def test_matched_lossless_line_with_a_real_load_is_the_delayed_load_pole(paper):
    line = replace(paper, name="matched", r_ohm_per_cm=0.0, load_pf=1.0)
    line = replace(line, source_ohm=line.z0)
    wave = twa.waves(line)
    constant = line.z0 * line.load

    # between the first and second windows the response is the closed form
    t = np.linspace(wave.arrival(1) + wave.window, wave.arrival(2) - wave.window, 7)[1:-1]
    closed = 1.0 - np.exp(-(t - line.flight) / constant)
    assert twa.step_response(line, t) == pytest.approx(closed, abs=0.01)
    assert twa.step_response(line, np.array([0.99 * line.flight]))[0] == 0.0

    # the ramp's 50% delay against LTRA of the same line (166.02 ps)
    from udwaveline.wire import ltra
    reference = ltra.reference(line).delay
    assert reference == pytest.approx(166.02e-12, abs=0.05e-12)
    assert abs(twa.share(twa.default_delay(line)[0], reference)) < 1.0


def test_shunt_conductance_is_refused(paper):
    with pytest.raises(twa.TwaError, match="^paper_single: the model holds G at 0"):
        twa.waves(replace(paper, g_s_per_cm=0.01))


def test_case_outside_the_range_is_counted_apart(tmp_path):
    results = [result("in", 1.5), bench.Result("out", False, "rlc", 100e-12, float("nan"), 0)]
    assert [item.case for item in bench.misses(results)] == ["in"]
    found = bench.figures("made_up", results)
    assert found["made_up_outside_range"] == 1 and found["made_up_misses"] == 1
    path = tmp_path / "misses.json"
    bench.write_misses(results, path, "made_up")
    from udwaveline import pending
    cases, misses = pending.read_line_misses(path)
    assert cases == {"in", "out"} and [miss.case for miss in misses] == ["in"]


def test_reference_n_doubles_for_a_slow_ramp_on_a_short_line(paper):
    model = twa.StepResponse(paper, twa.window(paper))
    assert twa.n_study(paper).reference == 160
    short = replace(paper, name="short", length_cm=0.1, ramp_ps=3000.0)
    study = twa.n_study(short, edge="mix", plateau="relax")

    # 3 ns over 160 steps leaves a step pattern on a 7.13 ps flight, and N = 320 still moves by 0.9 ps
    assert (study.reference, study.settled) == (640, True)
    assert not twa.converged(study.delays[160], study.delays[320])
    assert not twa.converged(study.delays[320], study.delays[640])
    assert twa.converged(study.delays[640], study.delays[1280])
    assert study.doubled == study.delays[1280]


# ----------------------------------------------------------------------------
# Converged reference N
# ----------------------------------------------------------------------------
PS_DELAY = 1e-12


def test_reference_settles_at_160():
    found = twa.settle_reference(lambda count: (100.0 + 100.0 / count) * PS_DELAY, twa.converged)
    assert (found.count, found.converged, sorted(found.figures)) == (160, True, [160, 320])


def test_reference_needs_320():
    # 500 / 160 - 500 / 320 = 1.56 ps, above a fifth of the 5 ps bound; 0.78 ps at 320 against 640
    found = twa.settle_reference(lambda count: (100.0 + 500.0 / count) * PS_DELAY, twa.converged)
    assert (found.count, found.converged, sorted(found.figures)) == (320, True, [160, 320, 640])


def test_reference_still_unconverged_at_2560_is_flagged():
    swing = lambda count: (100.0 + 2.0 * (-1) ** round(math.log2(count / 160))) * PS_DELAY
    found = twa.settle_reference(swing, twa.converged)
    assert (found.count, found.converged) == (2560, False)
    assert sorted(found.figures) == [160, 320, 640, 1280, 2560]


@pytest.mark.parametrize("at_2n, fifth", [(100.0, 1.0), (20.0, 0.4)])
def test_close_just_inside_and_outside_a_fifth_of_the_bound_in_both_orders(at_2n, fifth):
    for sign in (1.0, -1.0):
        assert twa.converged((at_2n + sign * 0.99 * fifth) * PS_DELAY, at_2n * PS_DELAY)
        assert not twa.converged((at_2n + sign * 1.01 * fifth) * PS_DELAY, at_2n * PS_DELAY)


def test_settle_without_a_doubling_fails():
    with pytest.raises(ValueError, match="no doubling"):
        twa.settle_reference(lambda count: 1.0, twa.converged, start=160, limit=200)


def test_default_study_uses_the_settled_reference(paper, monkeypatch):
    monkeypatch.setattr(twa, "delay", lambda line, count, *rest, **named: (100.0 + 500.0 / count) * PS_DELAY)
    study = twa.default_study(paper)
    assert (study.reference, study.settled) == (320, True)
    assert study.smallest == 320 and study.doubled == pytest.approx((100.0 + 500.0 / 640) * PS_DELAY)

    monkeypatch.setattr(twa, "delay", lambda line, count, *rest, **named:
                        (100.0 + 2.0 * (-1) ** round(math.log2(count / 160))) * PS_DELAY)
    study = twa.default_study(paper)
    assert (study.reference, study.settled) == (2560, False)
    assert study.doubled == pytest.approx(98.0 * PS_DELAY)


def test_unsettled_reference_is_written_as_an_n_reference_miss(tmp_path):
    settled   = result("settled", 0.2)
    unsettled = bench.Result("unsettled", True, "rlc", 100e-12, 100e-12, 5, 102e-12, 102e-12, 2560, False, 98e-12)
    path = tmp_path / "misses.json"
    bench.write_misses([settled, unsettled], path, "made_up")
    from udwaveline import pending
    cases, misses = pending.read_line_misses(path)
    assert cases == {"settled", "unsettled"}
    assert [(miss.check, miss.case) for miss in misses] == [("n_reference", "unsettled")]
    assert misses[0].error_ps == pytest.approx(4.0) and misses[0].error_pct == pytest.approx(3.92, abs=0.01)
    assert "N = 1280 gives 98.00 ps against 102.00 ps at N = 2560" in misses[0].reason


# ----------------------------------------------------------------------------
# Closed-form ramp sums against the sum step by step
# ----------------------------------------------------------------------------
def probe(name):
    return next(line for line in lines.load_single(CASES / "lines_probe_single.toml") if line.name == name)


RAMP_LINES = [("paper", None),
              ("paper_25_ohm", {"source_ohm": 25.0}),
              ("paper_r300_1p", {"r_ohm_per_cm": 300.0, "load_pf": 1.0}),
              ("paper_5cm_r300", {"length_cm": 5.0, "r_ohm_per_cm": 300.0, "source_ohm": 200.0, "load_pf": 1.0}),
              ("paper_short_slow", {"length_cm": 0.3, "ramp_ps": 400.0}),
              ("paper_no_load", {"load_pf": 0.0}),
              ("paper_matched", {"r_ohm_per_cm": 0.0, "source_ohm": 62.256, "load_pf": 1.0})]
VARIANTS   = [("mix", "relax"), ("v3", "flat"), ("follow", "relax_v3"), ("lattice", "relax_v3"), ("mix", "track"),
              ("follow", "track"), ("mix", "graded")]


@pytest.mark.parametrize("name, change", RAMP_LINES)
@pytest.mark.parametrize("edge, plateau", VARIANTS)
def test_ramp_sums_match_the_step_by_step_sum(paper, name, change, edge, plateau):
    line  = replace(paper, name=name, **(change or {}))
    if name == "paper_matched":
        line = replace(line, source_ohm=line.z0)
    stop  = twa.window(line)
    model = twa.StepResponse(line, stop, edge=edge, plateau=plateau)
    assert name != "paper_5cm_r300" or model.dominant.rule == "three real"
    assert name != "paper_matched" or model.dominant.rule == "matched lossless, one real"
    generator = np.random.default_rng(20261220)
    for count in (1, 5, 160, 333):
        times, heights = twa.ramp_steps(line.ramp, count)

        # random times, times inside some steps' windows, and times in the last interval
        step   = generator.integers(0, count, 200)
        window = generator.integers(0, min(model.count, 5), 200)
        inside = times[step] + model.starts[window] + generator.uniform(0.0, 1.0, 200) * 2.0 * model.wave.window
        last   = times[-1] + model.starts[0] + generator.uniform(0.0, 1.0, 50) * model.wave.window
        t = np.concatenate((generator.uniform(0.0, stop, 300), inside[inside <= stop], last, [stop]))

        # without a load the windows close and the response jumps, so a time on a jump is left out
        if model.wave.window == 0.0:
            edges = twa.breakpoints(model, times, stop)
            t = t[np.min(np.abs(t[:, None] - edges[None, :]), axis=1) > 1e-18]

        fast = model.ramp(t, line.ramp, count)
        slow = twa.response(line, t, count, steps=(times, heights), model=model)
        assert np.max(np.abs(fast - slow)) <= 1e-12

        # a single time takes the loop in Python numbers
        for time in t[::37]:
            assert abs(model.ramp(np.array([time]), line.ramp, count)[0] - model.ramp(t, line.ramp, count)[t == time][0]) \
                <= 1e-14


def test_ramp_slope_matches_a_finite_difference(paper):
    model = twa.StepResponse(paper, twa.window(paper))
    times, _ = twa.ramp_steps(paper.ramp, 5)
    points = twa.breakpoints(model, times, twa.window(paper))
    middles = 0.5 * (points[:-1] + points[1:])[::3]
    step = 1e-4 * np.min(np.diff(points)[::3])
    value, slope = model.ramp(middles, paper.ramp, 5, slope=True)
    difference = (model.ramp(middles + step, paper.ramp, 5) - model.ramp(middles - step, paper.ramp, 5)) / (2.0 * step)
    assert slope == pytest.approx(difference, rel=1e-5, abs=1e-3 * np.max(np.abs(slope)))
    assert value == pytest.approx(model.ramp(middles, paper.ramp, 5), abs=1e-15)


def test_ramp_past_the_windows_built_fails_with_its_name(paper):
    model = twa.StepResponse(paper, 100e-12)
    with pytest.raises(twa.TwaError, match="^paper_single: time .* is past the 2 windows built"):
        model.ramp(np.array([0.0, 2e-9]), paper.ramp, 5)


# ----------------------------------------------------------------------------
# Breakpoints
# ----------------------------------------------------------------------------
def test_breakpoints_by_hand(paper):
    model = twa.StepResponse(paper, 1e-9, edge="mix", plateau="relax")
    flight, window = model.wave.flight_eff, model.wave.window
    times = np.array([10e-12, 30e-12])
    stop  = 10e-12 + 3.0 * flight
    expected = sorted([10e-12, 30e-12] + [time + flight + sign * window for time in times for sign in (-1.0, 1.0)]
                      + [10e-12 + 3.0 * flight - window])
    assert twa.breakpoints(model, times, stop) == pytest.approx(expected, abs=1e-20)
    assert np.all(np.diff(twa.breakpoints(model, times, 1e-9)) > 0.0)


def test_breakpoints_past_the_windows_built_fail(paper):
    model = twa.StepResponse(paper, 100e-12)
    with pytest.raises(twa.TwaError, match="^paper_single: .* past the 2 windows built"):
        twa.breakpoints(model, np.array([0.0]), 1e-9)


# ----------------------------------------------------------------------------
# Earliest crossing
# ----------------------------------------------------------------------------
PS = 1e-12


def test_root_finder_closes_a_known_crossing_to_its_tolerance():
    # (t / 100 ps)^3 reaches 0.5 at 100 ps / 2^(1/3)
    exact = 100.0 * PS / 2.0 ** (1.0 / 3.0)
    function = lambda t: (np.asarray(t) / (100.0 * PS)) ** 3
    for tolerance in (0.01 * PS, 1e-6 * PS):
        found = twa.earliest_crossing(function, np.array([0.0, 40.0, 90.0, 100.0]) * PS, tolerance=tolerance)
        assert abs(found - exact) <= tolerance
    assert abs(twa.earliest_crossing(function, np.array([0.0, 200.0]) * PS) - exact) <= 0.01 * PS


def excursion(t):
    """0.49 at 10 ps, a 0.05 ps excursion to 0.51 and back, then a rise
    through 50% at 24 ps."""
    return np.interp(t, np.array([0.0, 10.0, 10.025, 10.05, 20.0, 30.0]) * PS, [0.0, 0.49, 0.51, 0.49, 0.3, 0.8])


def test_bracket_returns_the_excursion_not_the_main_crossing():
    points = np.array([0.0, 10.0, 10.025, 10.05, 20.0, 30.0]) * PS
    found  = twa.earliest_crossing(excursion, points)
    assert abs(found - 10.0125 * PS) <= 0.01 * PS

    # a uniform grid of 0.1 ps steps over the same span sees only the main crossing
    grid  = np.linspace(0.0, 30.0, 301) * PS
    above = np.flatnonzero(excursion(grid) >= 0.5)
    assert grid[above[0]] == pytest.approx(24.0 * PS, abs=0.1 * PS)


def test_level_reached_exactly_at_a_breakpoint_counts():
    function = lambda t: np.interp(t, [0.0, 1.0, 2.0], [0.0, 0.5, 0.4])
    assert twa.earliest_crossing(function, np.array([0.0, 1.0, 2.0])) == pytest.approx(1.0, abs=1e-14)
    below = lambda t: np.interp(t, [0.0, 1.0, 2.0], [0.0, 0.5 - 1e-12, 0.4])
    assert twa.earliest_crossing(below, np.array([0.0, 1.0, 2.0])) is None


def bump(t):
    """Smooth between 0 and 10 ps: a maximum of 0.52 at 5 ps, 0.4 at both
    ends, then a rise to 0.8 at 20 ps."""
    t = np.asarray(t) / PS
    inside = 0.4 + 0.12 * np.sin(np.pi * t / 10.0)
    value  = np.where(t <= 10.0, inside, 0.4 + 0.04 * (t - 10.0))
    slope  = np.where(t <= 10.0, 0.12 * np.pi / 10.0 * np.cos(np.pi * t / 10.0), 0.04) / PS
    return value, slope


def test_maximum_inside_an_interval_brackets_the_crossing_with_a_slope():
    points = np.array([0.0, 10.0, 20.0]) * PS
    exact  = 10.0 / np.pi * np.arcsin(0.1 / 0.12) * PS
    found  = twa.earliest_crossing(bump, points, slope=True)
    assert abs(found - exact) <= 0.01 * PS

    # without the slope only the breakpoints bracket, so the later crossing is found
    later = twa.earliest_crossing(lambda t: bump(t)[0], points)
    assert later == pytest.approx(12.5 * PS, abs=0.01 * PS)

    # a maximum just below the level is no crossing
    lower = lambda t: (bump(t)[0] - 0.021, bump(t)[1])
    assert twa.earliest_crossing(lower, points, slope=True) == pytest.approx(13.025 * PS, abs=0.01 * PS)


def test_spacing_cuts_long_intervals():
    wave = lambda t: 0.45 + 0.1 * np.sin(2.0 * np.pi * np.asarray(t) / (10.0 * PS))
    points = np.array([0.0, 100.0]) * PS
    with pytest.raises(ValueError, match="already at or above"):
        twa.earliest_crossing(lambda t: wave(t) + 0.1, points, spacing=1.0 * PS)
    found = twa.earliest_crossing(lambda t: wave(t) - 0.02, np.array([1.0, 100.0]) * PS, spacing=1.0 * PS)
    assert abs(found - 10.0 / (2.0 * np.pi) * np.arcsin(0.7) * PS) <= 0.01 * PS
    assert twa.earliest_crossing(lambda t: wave(t) - 0.02, np.array([1.0, 100.0]) * PS) is None


@pytest.mark.parametrize("points, function, words", [
    ([], lambda t: t, "one or more breakpoints"),
    ([0.0, 2.0, 1.0], lambda t: t, "sorted"),
    ([0.0, float("nan")], lambda t: t, "finite and sorted"),
    ([0.0, 1.0], lambda t: np.full(np.shape(t), np.nan), "not finite"),
    ([0.0, 1.0], lambda t: np.zeros(3), "not one per time"),
    ([0.0, 1.0], lambda t: np.full(np.shape(t), 0.7), "already at or above 0.5"),
])
def test_garbled_crossing_input_fails(points, function, words):
    with pytest.raises(ValueError, match=words):
        twa.earliest_crossing(function, np.array(points))


def test_tolerance_and_spacing_must_be_positive():
    with pytest.raises(ValueError, match="tolerance"):
        twa.earliest_crossing(lambda t: t, np.array([0.0, 1.0]), tolerance=0.0)
    with pytest.raises(ValueError, match="spacing"):
        twa.earliest_crossing(lambda t: t, np.array([0.0, 1.0]), spacing=-1.0)


def test_probe_slow_2_at_n_160_gives_the_earliest_crossing():
    line  = probe("probe_slow_2")
    model = twa.StepResponse(line, twa.window(line), edge="mix", plateau="relax")
    delay = twa.delay(line, 160, model=model)
    assert delay == pytest.approx(10.506e-12, abs=0.01e-12)

    # above 50% for about 0.08 ps, below again until 162.3 ps
    crossing = delay + 0.5 * line.ramp
    after = model.ramp(crossing + np.array([0.03, 0.05, 0.2, 1.0, 1.75]) * PS, line.ramp, 160)
    assert np.all(after[:2] > 0.5) and np.all(after[2:] < 0.5)
    assert model.ramp(np.array([162.41 * PS]), line.ramp, 160)[0] > 0.5


# ----------------------------------------------------------------------------
# Response at the breakpoints by moving sums
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, change", RAMP_LINES)
def test_breakpoint_sums_match_the_closed_form_from_either_side(paper, name, change):
    line = replace(paper, name=name, **(change or {}))
    if name == "paper_matched":
        line = replace(line, source_ohm=line.z0)
    stop  = twa.window(line)
    model = twa.StepResponse(line, stop, edge="mix", plateau="relax")

    # each edge's turn of the derivative, against the step response either side of it
    turns = model.step(model._offsets, "right")[1] - model.step(model._offsets, "left")[1]
    assert model._turns == pytest.approx(turns, rel=1e-9, abs=1e-9 * np.max(np.abs(turns)))

    for count in (1, 5, 160):
        times, values, rising, falling = model.ramp_breakpoints(line.ramp, count, 0.0, stop)
        expected = twa.breakpoints(model, twa.ramp_steps(line.ramp, count)[0], stop)
        assert np.unique(times) == pytest.approx(expected[expected < stop], abs=1e-21)

        # a nudge of 1e-21 s is below every curvature of the response
        right = model.ramp(times + 1e-21, line.ramp, count, slope=True)
        left  = model.ramp(times - 1e-21, line.ramp, count, slope=True)
        scale = np.max(np.abs(right[1])) + 1.0
        assert np.max(np.abs(values - (right[0] - 1e-21 * right[1]))) <= 1e-12
        assert np.max(np.abs(rising - right[1])) <= 1e-8 * scale
        assert np.max(np.abs(falling - left[1])) <= 1e-8 * scale
