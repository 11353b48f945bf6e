# ----------------------------------------------------------------------------
# test_twa_ramped.py  ramped plateau of the TWA
# ----------------------------------------------------------------------------
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from udwaveline.wire import coupled, coupled_ref, lines, poles, twa

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def paper():
    (line,) = lines.load_single(CASES / "paper_single.toml")
    return line


def at_attenuation(line, attenuation, name="ramp_line"):
    """The line with R set for A = exp(-l R / (2 Z0)) = attenuation."""
    return replace(line, name=name, r_ohm_per_cm=-2.0 * line.z0 * math.log(attenuation) / line.length_cm)


# ----------------------------------------------------------------------------
# Share of tracking
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("attenuation, share", [(0.70, 1.0), (0.80, 1.0), (0.83, 10.0 / 13.0), (0.865, 0.5),
                                                (0.92, 1.0 / 13.0), (0.93, 0.0), (0.99, 0.0)])
def test_share_by_hand(paper, attenuation, share):
    wave = twa.waves(at_attenuation(paper, attenuation))
    assert wave.attenuation == pytest.approx(attenuation, abs=1e-12)
    assert twa.ramped(wave) == pytest.approx(share, abs=1e-9)


@pytest.mark.parametrize("low, high", [(0.93, 0.80), (0.9, 0.9)])
def test_ramp_ends_out_of_order_fail(paper, monkeypatch, low, high):
    monkeypatch.setattr(twa, "RAMP_TRACKING", low)
    monkeypatch.setattr(twa, "RAMP_RELAXING", high)
    with pytest.raises(twa.TwaError, match=f"^the ramp of the plateau runs from A = {low} to {high}, "
                                           "and needs the first below the second$"):
        twa.StepResponse(paper, twa.window(paper), edge="mix", plateau="ramped")


# ----------------------------------------------------------------------------
# Each end of the ramp
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("attenuation, plateau", [(twa.RAMP_TRACKING - 1e-4, "track"),
                                                  (twa.RAMP_RELAXING + 1e-4, "relax")])
def test_past_each_end_is_the_pure_form(paper, attenuation, plateau):
    line  = at_attenuation(paper, attenuation)
    model = twa.StepResponse(line, twa.window(line), edge="mix", plateau="ramped")
    assert [(weight, part.plateau) for weight, part in model.parts] == [(1.0, plateau)]
    assert twa.delay(line, 40, edge="mix", plateau="ramped") == twa.delay(line, 40, edge="mix", plateau=plateau)


@pytest.mark.parametrize("attenuation", [twa.RAMP_TRACKING + 1e-4, twa.RAMP_RELAXING - 1e-4])
def test_just_inside_each_end_holds_both(paper, attenuation):
    line  = at_attenuation(paper, attenuation)
    model = twa.StepResponse(line, twa.window(line), edge="mix", plateau="ramped")
    assert [part.plateau for _, part in model.parts] == ["track", "relax"]
    assert sum(weight for weight, _ in model.parts) == pytest.approx(1.0, abs=1e-15)
    assert min(weight for weight, _ in model.parts) == pytest.approx(1e-4 / 0.13, rel=1e-6)


@pytest.mark.parametrize("end", ["RAMP_TRACKING", "RAMP_RELAXING"])
@pytest.mark.parametrize("source_ohm, load_pf", [(200.0, 0.01), (50.0, 0.1), (25.0, 1.0)])
def test_delay_is_continuous_across_each_end(paper, end, source_ohm, load_pf):
    # 1e-7 in A either side of the end moves the delay by far less than the
    # graded plateau's step (153 ps at A = 0.95 on the 200 ohm line)
    line  = replace(paper, source_ohm=source_ohm, load_pf=load_pf)
    found = [twa.delay(at_attenuation(line, getattr(twa, end) + side), 40, edge="mix", plateau="ramped") for side in (-1e-7, 1e-7)]
    assert abs(found[1] - found[0]) <= 1e-15


def test_delay_has_no_step_where_the_graded_plateau_has_one(paper):
    # A from 0.78 to 0.96 in steps of 0.005, over which the ramped delay
    # climbs by about 20 ps
    line   = replace(paper, source_ohm=200.0, load_pf=0.01)
    points = np.linspace(0.78, 0.96, 37)
    found  = {plateau: np.array([twa.delay(at_attenuation(line, value), 40, edge="mix", plateau=plateau) for value in points])
              for plateau in ("ramped", "graded")}
    assert np.max(np.abs(np.diff(found["ramped"]))) <= 2e-12
    assert np.max(np.abs(np.diff(found["graded"]))) >= 100e-12


# ----------------------------------------------------------------------------
# Sums against the sampled step response
# ----------------------------------------------------------------------------
RAMP_LINES = [("paper_a0865_200_ohm", 0.865, {"source_ohm": 200.0, "load_pf": 0.01}),
              ("paper_a0865_25_ohm", 0.865, {"source_ohm": 25.0, "load_pf": 0.1}),
              ("paper_5cm_a0900", 0.900, {"length_cm": 5.0, "load_pf": 1.0}),
              ("paper_a0920_slow", 0.920, {"ramp_ps": 400.0})]


@pytest.mark.parametrize("name, attenuation, change", RAMP_LINES)
def test_ramp_sums_match_the_step_by_step_sum(paper, name, attenuation, change):
    line  = at_attenuation(replace(paper, **change), attenuation, name)
    stop  = twa.window(line)
    model = twa.StepResponse(line, stop, edge="mix", plateau="ramped")
    assert len(model.parts) == 2
    generator = np.random.default_rng(20261220)
    for count in (1, 5, 40, 333):
        times, heights = twa.ramp_steps(line.ramp, count)
        window = generator.integers(0, min(model.count, 5), 200)
        inside = times[generator.integers(0, count, 200)] + model.starts[window] \
            + generator.uniform(0.0, 1.0, 200) * 2.0 * model.wave.window
        t = np.concatenate((generator.uniform(0.0, stop, 300), inside[inside <= stop], [stop]))
        fast = model.ramp(t, line.ramp, count)
        slow = twa.response(line, t, count, steps=(times, heights), model=model)
        assert np.max(np.abs(fast - slow)) <= 1e-12
        for time in t[::37]:
            assert model.ramp(np.array([time]), line.ramp, count)[0] == pytest.approx(fast[t == time][0], abs=1e-14)


def test_ramp_is_the_weighted_sum_of_its_forms(paper):
    line  = at_attenuation(replace(paper, source_ohm=200.0, load_pf=0.01), 0.865)
    stop  = twa.window(line)
    model = twa.StepResponse(line, stop, edge="mix", plateau="ramped")
    t     = np.linspace(0.0, stop, 400)
    track = twa.StepResponse(line, stop, edge="mix", plateau="track").ramp(t, line.ramp, 40)
    relax = twa.StepResponse(line, stop, edge="mix", plateau="relax").ramp(t, line.ramp, 40)
    assert model.ramp(t, line.ramp, 40) == pytest.approx(0.5 * track + 0.5 * relax, abs=1e-12)


def test_ramp_slope_and_breakpoints(paper):
    line  = at_attenuation(replace(paper, source_ohm=25.0, load_pf=0.1), 0.865)
    model = twa.StepResponse(line, twa.window(line), edge="mix", plateau="ramped")
    assert model.dominant.rule == poles.RULE_FITTED
    times, _ = twa.ramp_steps(line.ramp, 5)
    points  = twa.breakpoints(model, times, twa.window(line))
    middles = 0.5 * (points[:-1] + points[1:])[::3]
    step    = 1e-4 * np.min(np.diff(points)[::3])
    _, slope = model.ramp(middles, line.ramp, 5, slope=True)
    difference = (model.ramp(middles + step, line.ramp, 5) - model.ramp(middles - step, line.ramp, 5)) / (2.0 * step)
    assert slope == pytest.approx(difference, rel=1e-5, abs=1e-3 * np.max(np.abs(slope)))

    # each breakpoint's derivatives from either side against a one-sided difference of 0.01 fs
    found, values, rising, falling = model.ramp_breakpoints(line.ramp, 5, 0.0, twa.window(line))
    value  = model.ramp(found, line.ramp, 5)
    after  = (model.ramp(found + 1e-17, line.ramp, 5) - value) / 1e-17
    before = (value - model.ramp(found - 1e-17, line.ramp, 5)) / 1e-17
    scale  = np.max(np.abs(rising))
    assert values == pytest.approx(value, abs=1e-12)
    assert np.max(np.abs(rising - after)) <= 1e-7 * scale
    assert np.max(np.abs(falling - before)) <= 1e-7 * scale
    assert np.max(np.abs(rising - falling)) >= 0.1 * scale


# ----------------------------------------------------------------------------
# Names and the default
# ----------------------------------------------------------------------------
def test_default_form_is_the_allpass_edge_with_the_ramped_plateau(paper):
    line = at_attenuation(paper, 0.865)
    assert (twa.DEFAULT_EDGE, twa.DEFAULT_PLATEAU) == ("allpass", "ramped")
    assert twa.delay(line, 40) == twa.delay(line, 40, edge="allpass", plateau="ramped")
    for edge, plateau in (("exp", "relax"), ("exp", "track"), ("mix", "relax")):
        assert twa.delay(line, 40) != twa.delay(line, 40, edge=edge, plateau=plateau)


@pytest.mark.parametrize("edge", ["mixed", ""])
def test_unknown_edge_of_the_ramp_fails_with_its_name(paper, edge):
    with pytest.raises(twa.TwaError, match=f"^paper_single: unknown variant {edge}/ramped$"):
        twa.StepResponse(paper, twa.window(paper), edge=edge, plateau="ramped")


# ----------------------------------------------------------------------------
# Against the modal LTRA reference
# ----------------------------------------------------------------------------
def test_ramped_victim_peak_against_ltra():
    # 5 cm, 2.33 ohm/cm, 50 ohm, 10 fF, modes at A = 0.919 and 0.901: the
    # relaxation put the victim's positive peak 11% above the modal reference
    pair = next(pair for pair in lines.load_coupled(CASES / "lines_study_coupled_loss.toml")
                if pair.name == "loss_coupled_034")
    reference = coupled_ref.reference(pair)
    assert reference.far_peak_positive == pytest.approx(73.95e-3, abs=0.1e-3)
    model = coupled.PairModel(pair)
    found = {plateau: coupled.PairModel(pair, model.stop, "mix", plateau, model.dominant).figures(40)
             for plateau in ("relax", "ramped")}
    assert found["relax"].peak_positive == pytest.approx(82.40e-3, abs=0.1e-3)
    assert found["ramped"].peak_positive == pytest.approx(74.56e-3, abs=0.1e-3)
    assert abs(coupled.peak_share(found["ramped"].peak_positive, reference.far_peak_positive)) <= 1.0
    assert abs(coupled.peak_share(found["relax"].peak_positive, reference.far_peak_positive)) > 1.0
