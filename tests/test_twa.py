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
    assert twa.reference_count(paper) == 160
    short = replace(paper, name="short", length_cm=0.1, ramp_ps=3000.0)
    # 3 ns over 160 steps is 18.75 ps against half of a 7.13 ps flight
    assert twa.reference_count(short) == 1280
    with pytest.raises(twa.TwaError, match="^tiny: the 3000 ps ramp needs more than 2560 steps"):
        twa.reference_count(replace(paper, name="tiny", length_cm=0.01, ramp_ps=3000.0))
