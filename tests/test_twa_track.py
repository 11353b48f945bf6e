# ----------------------------------------------------------------------------
# test_twa_track.py  tracking and graded plateaus of the TWA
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


def study_pair(name):
    return next(pair for pair in lines.load_coupled(CASES / "lines_study_coupled.toml") if pair.name == name)


def lossy(paper, rule):
    """The paper's line at 300 ohm/cm (three real poles) or at 30 ohm/cm
    (a pair and a fitted real pole)."""
    line = replace(paper, name="lossy", r_ohm_per_cm=300.0 if rule == poles.RULE_THREE_REAL else 30.0)
    assert poles.dominant(line).rule == rule
    return line


# ----------------------------------------------------------------------------
# Tracking plateau by hand
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("rule, scale", [(poles.RULE_THREE_REAL, 0.2), (poles.RULE_FITTED, 0.4)])
def test_track_plateau_by_hand(paper, rule, scale):
    line  = lossy(paper, rule)
    model = twa.StepResponse(line, twa.window(line), edge="mix", plateau="track")
    dominant = model.dominant

    # 1.7 cm into 0.1 pF behind 50 ohm, Z0 = sqrt(L / C)
    z0      = math.sqrt(4.43834e-9 / 1.14512e-12)
    gamma   = (50.0 - z0) / (50.0 + z0)
    total_r = 1.7 * line.r_ohm_per_cm
    jump    = (1.0 - gamma) * math.exp(-total_r / (2.0 * z0))
    total_c = 1.7 * 1.14512e-12 + 0.1e-12
    flight_eff = math.sqrt(1.7 * 4.43834e-9 * total_c)
    flight  = math.sqrt(1.7 * 4.43834e-9 * 1.7 * 1.14512e-12)
    weight  = math.exp(-0.1e-12 / (0.1 * 1.7 * 1.14512e-12))
    tau     = scale * flight_eff
    assert model.tau == pytest.approx(tau, rel=1e-12)

    # first plateau: V3 plus the weighted offset of the window's end
    end    = 2.0 * flight_eff - flight
    offset = jump - poles.step_response(dominant, end)
    for t in (end + 1e-12, 2.0 * flight_eff, 3.0 * flight_eff - (flight_eff - flight) - 1e-12):
        expected = poles.step_response(dominant, t) + weight * offset * math.exp(-(t - end) / tau)
        assert model(np.array([t]))[0] == pytest.approx(expected, abs=1e-12)
        assert model.step(np.array([t]))[0][0] == pytest.approx(expected, abs=1e-12)

    # the travelling part opens the second window where its plateau left off
    start = 3.0 * flight_eff - (flight_eff - flight)
    assert model.levels[1] == pytest.approx(poles.step_response(dominant, start)
                                            + offset * math.exp(-(start - end) / tau), abs=1e-12)


def test_track_ramp_slope_matches_a_finite_difference(paper):
    line  = lossy(paper, poles.RULE_FITTED)
    model = twa.StepResponse(line, twa.window(line), edge="mix", plateau="track")
    times, _ = twa.ramp_steps(line.ramp, 5)
    points  = twa.breakpoints(model, times, twa.window(line))
    middles = 0.5 * (points[:-1] + points[1:])[::3]
    step    = 1e-4 * np.min(np.diff(points)[::3])
    value, slope = model.ramp(middles, line.ramp, 5, slope=True)
    difference = (model.ramp(middles + step, line.ramp, 5) - model.ramp(middles - step, line.ramp, 5)) / (2.0 * step)
    assert slope == pytest.approx(difference, rel=1e-5, abs=1e-3 * np.max(np.abs(slope)))


# ----------------------------------------------------------------------------
# Graded plateau
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("factor, plateau", [(0.999, "relax"), (1.001, "track")])
def test_graded_threshold_from_either_side(paper, factor, plateau):
    # A = exp(-l R / (2 Z0)) = 0.95 at this R
    r_at_threshold = -2.0 * paper.z0 * math.log(0.95) / paper.length_cm
    line  = replace(paper, r_ohm_per_cm=factor * r_at_threshold)
    model = twa.StepResponse(line, twa.window(line), edge="mix", plateau="graded")
    assert model.plateau == plateau
    assert (model.wave.attenuation < 0.95) == (plateau == "track")


@pytest.mark.parametrize("r_ohm_per_cm, pure", [(None, "relax"), (30.0, "track"), (300.0, "track")])
def test_graded_delay_is_its_pure_form(paper, r_ohm_per_cm, pure):
    line = paper if r_ohm_per_cm is None else replace(paper, r_ohm_per_cm=r_ohm_per_cm)
    assert twa.delay(line, 40, edge="mix", plateau="graded") == twa.delay(line, 40, edge="mix", plateau=pure)


@pytest.mark.parametrize("plateau", ["grade", "", "Track"])
def test_unknown_plateau_fails_with_its_name(paper, plateau):
    with pytest.raises(twa.TwaError, match=f"^paper_single: unknown variant mix/{plateau}$"):
        twa.StepResponse(paper, twa.window(paper), edge="mix", plateau=plateau)


# ----------------------------------------------------------------------------
# Against the modal LTRA reference
# ----------------------------------------------------------------------------
def test_graded_victim_peak_against_ltra():
    # 1.7 cm, 300 ohm/cm, 25 ohm, 10 fF: the relaxation put the victim's
    # positive peak 28% above the modal reference, the tracking plateau 0.7%
    pair      = study_pair("study_coupled_068")
    reference = coupled_ref.reference(pair)
    assert reference.far_peak_positive == pytest.approx(56.3e-3, abs=0.1e-3)
    model = coupled.PairModel(pair)
    found = {plateau: coupled.PairModel(pair, model.stop, "mix", plateau, model.dominant).figures(40)
             for plateau in ("relax", "graded")}
    assert found["relax"].peak_positive == pytest.approx(72.2e-3, abs=0.1e-3)
    assert found["graded"].peak_positive == pytest.approx(56.7e-3, abs=0.1e-3)
    assert abs(coupled.peak_share(found["graded"].peak_positive, reference.far_peak_positive)) <= 1.0
