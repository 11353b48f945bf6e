# ----------------------------------------------------------------------------
# test_twa_allpass.py  all-pass lattice edge of the TWA
# ----------------------------------------------------------------------------
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from numpy.polynomial import laguerre

from udwaveline.wire import coupled, coupled_ref, lines, twa

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def paper():
    (line,) = lines.load_single(CASES / "paper_single.toml")
    return line


def at_attenuation(paper, attenuation, **change):
    """The paper line with R set so that exp(-l R / (2 Z0)) is attenuation."""
    line = replace(paper, name="swept", **change)
    return replace(line, r_ohm_per_cm=-2.0 * line.z0 * math.log(attenuation) / line.length_cm)


# ----------------------------------------------------------------------------
# Wave shapes
# ----------------------------------------------------------------------------
def test_shapes_by_hand():
    theta = np.array([1e-9, 0.3, 1.0, 2.5, 7.0])
    expected = {1: 1.0 - np.exp(-theta),
                2: 1.0 - np.exp(-theta) * (1.0 + 2.0 * theta),
                3: 1.0 - np.exp(-theta) * (1.0 + 2.0 * theta ** 2)}
    for n, value in expected.items():
        assert twa.allpass_shape(n, theta)[0] == pytest.approx(value, rel=1e-12, abs=1e-15)

    # each reflection turns the first slope over, (-1)^(n - 1) / tau
    for n in range(1, 5):
        assert twa.allpass_shape(n, np.array([0.0]))[1][0] == (-1.0) ** (n - 1)


@pytest.mark.parametrize("n", [1, 2, 3, 4])
def test_shape_slope_is_the_laguerre_function(n):
    theta = np.linspace(0.0, 30.0, 301)
    order = np.zeros(n)
    order[-1] = 1.0
    slope = (-1.0) ** (n - 1) * np.exp(-theta) * laguerre.lagval(2.0 * theta, order)
    assert twa.allpass_shape(n, theta)[1] == pytest.approx(slope, abs=1e-14)


@pytest.mark.parametrize("n", [1, 2, 3, 4])
@pytest.mark.parametrize("p", [0.5, 1.0, 3.0])
def test_shape_against_its_laplace_transform(n, p):
    # the step response of (1 - s)^(n - 1) / (1 + s)^n, tau = 1, by Simpson's rule
    theta = np.linspace(0.0, 120.0, 240001)
    part  = np.exp(-p * theta) * twa.allpass_shape(n, theta)[0]
    found = (theta[1] / 3.0) * (part[0] + 4.0 * part[1:-1:2].sum() + 2.0 * part[2:-1:2].sum() + part[-1])
    assert found == pytest.approx((1.0 - p) ** (n - 1) / (p * (1.0 + p) ** n), rel=1e-9)


def test_shape_is_settled_past_its_cut():
    for n in (1, 3, 10, 40, 100):
        cut = twa.ALLPASS_SETTLED[0] + twa.ALLPASS_SETTLED[1] * n
        shape, slope = twa.allpass_shape(n, np.linspace(cut, cut + 200.0, 2001))
        assert np.max(np.abs(shape - 1.0)) <= 1e-12
        assert np.max(np.abs(slope)) <= 1e-12


# ----------------------------------------------------------------------------
# Share in A
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("attenuation, low, high", [
    (twa.ALLPASS_LOSSY * (1.0 - 1e-9), 0.0, 0.0),
    (twa.ALLPASS_LOSSY * (1.0 + 1e-6), 1e-6, 1e-4),
    (twa.ALLPASS_LOSSLESS * (1.0 - 1e-6), 1.0 - 1e-4, 1.0 - 1e-6),
    (twa.ALLPASS_LOSSLESS * (1.0 + 1e-9), 1.0, 1.0),
])
def test_share_just_past_each_end(paper, attenuation, low, high):
    line = at_attenuation(paper, attenuation)
    assert twa.waves(line).attenuation == pytest.approx(attenuation, rel=1e-12)
    share = twa.allpass(twa.waves(line))
    assert low <= share <= high
    assert twa.StepResponse(line, twa.window(line), edge="allpass", plateau="ramped").share == share


def test_share_by_hand_midway(paper):
    middle = 0.5 * (twa.ALLPASS_LOSSY + twa.ALLPASS_LOSSLESS)
    assert twa.allpass(twa.waves(at_attenuation(paper, middle))) == pytest.approx(0.5, abs=1e-9)


def test_no_share_is_the_exp_edge(paper):
    line = at_attenuation(paper, twa.ALLPASS_LOSSY * 0.999, source_ohm=25.0, load_pf=1.0)
    for count in (5, 40):
        assert twa.delay(line, count, edge="allpass", plateau="ramped") \
            == twa.delay(line, count, edge="exp", plateau="ramped")


@pytest.mark.parametrize("end", ["ALLPASS_LOSSY", "ALLPASS_LOSSLESS"])
def test_delay_is_continuous_at_each_end(paper, end):
    attenuation = getattr(twa, end)
    below, above = (twa.delay(at_attenuation(paper, attenuation * (1.0 + side), source_ohm=200.0, load_pf=0.3),
                              40, edge="allpass", plateau="ramped") for side in (-1e-9, 1e-9))
    # A steps by 2e-9 across the end, where a step of form would move the delay by picoseconds
    assert abs(above - below) <= 1e-15


def test_a_share_ramp_the_wrong_way_round_fails(paper, monkeypatch):
    monkeypatch.setattr(twa, "ALLPASS_LOSSY", 0.98)
    monkeypatch.setattr(twa, "ALLPASS_LOSSLESS", 0.95)
    with pytest.raises(twa.TwaError, match="needs the first below the second"):
        twa.StepResponse(paper, twa.window(paper), edge="allpass")


@pytest.mark.parametrize("share", [-0.01, 1.01])
def test_share_outside_0_to_1_fails(paper, share):
    with pytest.raises(twa.TwaError, match=f"^paper_single: share {share!r} of the all-pass lattice lies outside"):
        twa.StepResponse(paper, twa.window(paper), edge="allpass", share=share)


def test_share_with_another_edge_fails(paper):
    with pytest.raises(twa.TwaError, match="^paper_single: a share of the all-pass lattice needs edge allpass, not exp"):
        twa.StepResponse(paper, twa.window(paper), edge="exp", plateau="relax", share=0.5)


def test_pair_modes_take_the_lossier_share():
    pair = next(pair for pair in lines.load_coupled(CASES / "lines_study_coupled_loss.toml")
                if pair.name == "loss_coupled_029")
    shares = {which: twa.allpass(twa.waves(line)) for which, line in coupled.modes(pair).items()}
    assert shares["even"] != shares["odd"]
    model = coupled.PairModel(pair, edge="allpass", plateau="ramped")
    assert model.steps["even"].share == model.steps["odd"].share == min(shares.values())


# ----------------------------------------------------------------------------
# Lattice levels
# ----------------------------------------------------------------------------
def test_lattice_level_by_hand(paper):
    # 200 ohm behind 62.256 ohm, A = 0.99: the lattice settles at (1 - G) A / (1 - G A^2), not 1
    line  = at_attenuation(paper, 0.99, source_ohm=200.0, load_pf=0.1)
    model = twa.StepResponse(line, twa.window(line), edge="allpass", plateau="ramped")
    gamma = (200.0 - line.z0) / (200.0 + line.z0)
    assert gamma == pytest.approx(0.5252, abs=1e-4)
    assert model.share == 1.0
    count = model.arrivals.size
    assert model.levels[-1] == pytest.approx((1.0 - gamma) * 0.99 * (1.0 - (gamma * 0.99 ** 2) ** count)
                                             / (1.0 - gamma * 0.99 ** 2), rel=1e-12)
    assert model.arrivals[:3] == pytest.approx(np.array([1.0, 3.0, 5.0]) * line.flight, rel=1e-12)
    late = model.arrivals[-1] - 1e-15
    assert model(np.array([late]))[0] == pytest.approx(model.levels[-2], abs=1e-6)


def test_time_past_the_horizon_fails(paper):
    line  = at_attenuation(paper, 0.99)
    model = twa.StepResponse(line, twa.window(line), edge="allpass")
    assert model.share == 1.0
    with pytest.raises(twa.TwaError, match="^swept: time .* is past the .* windows built"):
        model.ramp(np.array([model.horizon + line.ramp]), line.ramp, 5)
    model.ramp(np.array([model.horizon - line.ramp]), line.ramp, 5)


def test_no_load_gives_the_staircase(paper):
    line  = at_attenuation(paper, 0.99, load_pf=0.0)
    model = twa.StepResponse(line, twa.window(line), edge="allpass")
    times = model.arrivals[:4] + 0.5 * line.flight
    value, slope = model.step(times)
    assert value == pytest.approx(model.levels[1:5], rel=1e-12)
    assert np.all(slope == 0.0)


# ----------------------------------------------------------------------------
# Ramp sums against the sampled step response
# ----------------------------------------------------------------------------
SUM_LINES = [("light", 0.99, {"load_pf": 0.01}),
             ("heavy", 0.99, {"load_pf": 1.0, "source_ohm": 200.0}),
             ("low_source", 0.995, {"load_pf": 0.1, "source_ohm": 25.0}),
             ("blended", 0.5 * (twa.ALLPASS_LOSSY + twa.ALLPASS_LOSSLESS), {"load_pf": 0.3}),
             ("no_load", 0.99, {"load_pf": 0.0})]


@pytest.mark.parametrize("name, attenuation, change", SUM_LINES)
def test_ramp_sums_match_the_step_by_step_sum(paper, name, attenuation, change):
    line  = at_attenuation(paper, attenuation, **change)
    stop  = twa.window(line)
    model = twa.StepResponse(line, stop, edge="allpass", plateau="ramped")
    generator = np.random.default_rng(20261220)
    for count in (1, 5, 160, 333):
        times, heights = twa.ramp_steps(line.ramp, count)
        t = np.concatenate((generator.uniform(0.0, stop, 300), [stop]))
        fast = model.ramp(t, line.ramp, count)
        slow = twa.response(line, t, count, steps=(times, heights), model=model)
        assert np.max(np.abs(fast - slow)) <= 1e-12
        for time in t[::37]:
            assert model.ramp(np.array([time]), line.ramp, count)[0] == pytest.approx(
                fast[t == time][0], abs=1e-14)


@pytest.mark.parametrize("name, attenuation, change", SUM_LINES[:4])
def test_slope_matches_a_finite_difference(paper, name, attenuation, change):
    line  = at_attenuation(paper, attenuation, **change)
    model = twa.StepResponse(line, twa.window(line), edge="allpass", plateau="ramped")
    times, _ = twa.ramp_steps(line.ramp, 5)
    points  = twa.breakpoints(model, times, twa.window(line))
    middles = 0.5 * (points[:-1] + points[1:])
    step    = 1e-4 * np.min(np.diff(points))
    slope   = model.ramp(middles, line.ramp, 5, slope=True)[1]
    difference = (model.ramp(middles + step, line.ramp, 5) - model.ramp(middles - step, line.ramp, 5)) / (2.0 * step)
    assert slope == pytest.approx(difference, rel=1e-5, abs=1e-3 * np.max(np.abs(slope)))


@pytest.mark.parametrize("name, attenuation, change", SUM_LINES[:4])
def test_breakpoint_sums_from_either_side(paper, name, attenuation, change):
    line  = at_attenuation(paper, attenuation, **change)
    stop  = twa.window(line)
    model = twa.StepResponse(line, stop, edge="allpass", plateau="ramped")
    assert np.all(np.isin(model.arrivals[model.arrivals <= stop], model._offsets))
    for count in (1, 5, 160):
        times, values, rising, falling = model.ramp_breakpoints(line.ramp, count, 0.0, stop)
        right = model.ramp(times + 1e-21, line.ramp, count, slope=True)
        left  = model.ramp(times - 1e-21, line.ramp, count, slope=True)
        scale = np.max(np.abs(right[1])) + 1.0
        assert np.max(np.abs(values - (right[0] - 1e-21 * right[1]))) <= 1e-12
        assert np.max(np.abs(rising - right[1])) <= 1e-8 * scale
        assert np.max(np.abs(falling - left[1])) <= 1e-8 * scale


# ----------------------------------------------------------------------------
# Against the modal LTRA reference
# ----------------------------------------------------------------------------
def test_allpass_victim_peak_against_ltra():
    # 1.7 cm, paper R, 25 ohm, 1 pF, modes at A = 0.979 and 0.980: the exp
    # edge put the victim's positive peak 31% below the modal reference.
    # Turning the sign of the load's reflection over gives 186.49 mV.
    pair = next(pair for pair in lines.load_coupled(CASES / "lines_study_coupled.toml")
                if pair.name == "study_coupled_081")
    reference = coupled_ref.reference(pair)
    assert reference.far_peak_positive == pytest.approx(168.00e-3, abs=0.05e-3)
    model = coupled.PairModel(pair)
    found = {edge: coupled.PairModel(pair, model.stop, edge, "ramped", model.dominant).figures(40)
             for edge in ("exp", "allpass")}
    assert found["exp"].peak_positive == pytest.approx(115.22e-3, abs=0.05e-3)
    assert found["allpass"].peak_positive == pytest.approx(170.60e-3, abs=0.05e-3)
    assert abs(coupled.peak_share(found["allpass"].peak_positive, reference.far_peak_positive)) <= 1.0
    assert abs(coupled.peak_share(found["exp"].peak_positive, reference.far_peak_positive)) > 1.0


# ----------------------------------------------------------------------------
# Share in the lattice's level
# ----------------------------------------------------------------------------
def at_level(paper, level, attenuation=0.99, **change):
    """The paper line at attenuation with the source set so that the lattice
    settles at level, from G = (A - level) / (A - level A^2)."""
    line  = at_attenuation(paper, attenuation, **change)
    gamma = (attenuation - level) / (attenuation - level * attenuation ** 2)
    return replace(line, source_ohm=line.z0 * (1.0 + gamma) / (1.0 - gamma))


def test_lattice_level_of_a_weak_source_by_hand(paper):
    # 12 kohm behind 62.256 ohm at A = 0.99: G = 0.98968, so the level is 0.3404
    wave = twa.waves(at_attenuation(paper, 0.99, source_ohm=12000.0))
    assert wave.source_gamma == pytest.approx(0.98968, abs=1e-5)
    assert wave.lattice_level == pytest.approx(0.3404, abs=1e-4)
    assert twa.allpass(wave) == 0.0


@pytest.mark.parametrize("level, low, high", [
    (twa.ALLPASS_LEVEL_LOW * (1.0 - 1e-9), 0.0, 0.0),
    (twa.ALLPASS_LEVEL_LOW * (1.0 + 1e-6), 1e-6, 1e-4),
    (twa.ALLPASS_LEVEL_HIGH * (1.0 - 1e-6), 1.0 - 1e-4, 1.0 - 1e-6),
    (twa.ALLPASS_LEVEL_HIGH * (1.0 + 1e-9), 1.0, 1.0),
])
def test_level_share_just_past_each_end(paper, level, low, high):
    line = at_level(paper, level)
    wave = twa.waves(line)
    assert wave.lattice_level == pytest.approx(level, rel=1e-9)
    assert low <= twa.allpass(wave) <= high


def test_level_share_by_hand_midway(paper):
    middle = 0.5 * (twa.ALLPASS_LEVEL_LOW + twa.ALLPASS_LEVEL_HIGH)
    line   = at_level(paper, middle, attenuation=0.95)
    share  = (0.95 - twa.ALLPASS_LOSSY) / (twa.ALLPASS_LOSSLESS - twa.ALLPASS_LOSSY)
    assert twa.allpass(twa.waves(line)) == pytest.approx(0.5 * share, abs=1e-9)


@pytest.mark.parametrize("end", ["ALLPASS_LEVEL_LOW", "ALLPASS_LEVEL_HIGH"])
def test_delay_is_continuous_at_each_level_end(paper, end):
    level = getattr(twa, end)
    below, above = (twa.delay(at_level(paper, level * (1.0 + side), load_pf=0.1), 40, edge="allpass",
                              plateau="ramped") for side in (-1e-9, 1e-9))
    assert abs(above - below) <= 1e-15


def test_a_level_ramp_the_wrong_way_round_fails(paper, monkeypatch):
    monkeypatch.setattr(twa, "ALLPASS_LEVEL_LOW", 0.95)
    monkeypatch.setattr(twa, "ALLPASS_LEVEL_HIGH", 0.85)
    with pytest.raises(twa.TwaError, match="lattice level of 0.95 to 0.85, and needs the first below the second"):
        twa.StepResponse(paper, twa.window(paper), edge="allpass")


def test_weak_source_takes_the_exp_edge(paper):
    line = at_attenuation(paper, 0.99, source_ohm=4700.0, load_pf=1.0)
    assert twa.delay(line, 20, edge="allpass", plateau="ramped") == twa.delay(line, 20, edge="exp", plateau="ramped")


# ----------------------------------------------------------------------------
# Share in the round trips of the window
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("trips, low, high", [
    (twa.ALLPASS_TRIPS_FEW * (1.0 - 1e-9), 1.0, 1.0),
    (twa.ALLPASS_TRIPS_FEW * (1.0 + 1e-5), 1.0 - 1e-4, 1.0 - 1e-6),
    (twa.ALLPASS_TRIPS_MANY * (1.0 - 1e-5), 1e-6, 1e-4),
    (twa.ALLPASS_TRIPS_MANY * (1.0 + 1e-9), 0.0, 0.0),
])
def test_trip_share_just_past_each_end(paper, trips, low, high):
    line = at_attenuation(paper, 0.99)
    wave = twa.waves(line)
    assert twa.allpass(wave) == 1.0
    assert low <= twa.allpass(wave, trips * 2.0 * wave.flight) <= high


def test_trip_share_by_hand_midway(paper):
    wave = twa.waves(at_attenuation(paper, 0.99))
    middle = 0.5 * (twa.ALLPASS_TRIPS_FEW + twa.ALLPASS_TRIPS_MANY)
    assert twa.allpass(wave, middle * 2.0 * wave.flight) == pytest.approx(0.5, abs=1e-12)


def test_a_trip_ramp_the_wrong_way_round_fails(paper, monkeypatch):
    monkeypatch.setattr(twa, "ALLPASS_TRIPS_FEW", 80.0)
    monkeypatch.setattr(twa, "ALLPASS_TRIPS_MANY", 40.0)
    with pytest.raises(twa.TwaError, match="from 80.0 to 40.0 round trips, and needs the first below the second"):
        twa.StepResponse(paper, twa.window(paper), edge="allpass")


def test_long_window_of_a_weak_source_takes_the_exp_edge(paper):
    # 0.2 cm behind 12 kohm into 1 pF: the lattice settles at 0.861, but the
    # window holds about 2070 round trips, which left the call running for minutes
    line = replace(paper, name="weak_short", length_cm=0.2, source_ohm=12000.0, load_pf=1.0)
    wave = twa.waves(line)
    assert twa.allpass(wave) == pytest.approx(0.109, abs=1e-3)
    assert twa.window(line) / (2.0 * wave.flight) == pytest.approx(2072.5, abs=0.1)
    model = twa.StepResponse(line, twa.window(line), edge="allpass", plateau="ramped")
    assert model.share == 0.0
    assert twa.delay(line, 5, model=model) == twa.delay(line, 5, edge="exp", plateau="ramped")
