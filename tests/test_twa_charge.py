# ----------------------------------------------------------------------------
# test_twa_charge.py  charging window edges of the TWA
# ----------------------------------------------------------------------------
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from udwaveline.wire import coupled, coupled_ref, lines, twa

CASES = Path(__file__).parent / "cases"

CHARGING = ("exp", "charge", "wide")


@pytest.fixture(scope="module")
def paper():
    (line,) = lines.load_single(CASES / "paper_single.toml")
    return line


def loaded(paper, load_pf, **change):
    return replace(paper, name="loaded", load_pf=load_pf, **change)


# ----------------------------------------------------------------------------
# Window width and shape by hand
# ----------------------------------------------------------------------------
def test_charge_tau_and_width_by_hand(paper):
    line = loaded(paper, 0.1)
    wave = twa.waves(line)
    assert twa.charge_tau(line) == pytest.approx(62.256 * 0.1e-12, rel=1e-4)
    assert twa.charge_width(line, wave) == pytest.approx(3.0 * 62.256 * 0.1e-12, rel=1e-4)


@pytest.mark.parametrize("factor, limit", [(0.99, "span"), (1.01, "flight")])
def test_charge_width_just_either_side_of_tf0(paper, factor, limit):
    # the load at which CHARGE_SPAN Z0 Cl meets tf0, found by bisection on the product's own figures
    low, high = 0.01, 10.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        line = loaded(paper, middle)
        if twa.CHARGE_SPAN * twa.charge_tau(line) < twa.waves(line).flight_eff:
            low = middle
        else:
            high = middle
    line  = loaded(paper, low * factor)
    wave  = twa.waves(line)
    width = twa.charge_width(line, wave)
    if limit == "span":
        assert width == pytest.approx(twa.CHARGE_SPAN * twa.charge_tau(line), rel=1e-12)
        assert width < wave.flight_eff
    else:
        assert width == pytest.approx(wave.flight_eff, rel=1e-12)
        assert twa.CHARGE_SPAN * twa.charge_tau(line) > wave.flight_eff


@pytest.mark.parametrize("factor", [0.99, 1.01])
def test_charge_width_just_either_side_of_two_delta(paper, factor):
    # on a 0.05 cm line, the load at which the window of 4.1 (2 delta) passes tf0
    short = replace(paper, name="short", length_cm=0.05)
    low, high = 0.001, 10.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        wave = twa.waves(replace(short, load_pf=middle))
        if 2.0 * wave.window < wave.flight_eff:
            low = middle
        else:
            high = middle
    line  = replace(short, load_pf=low * factor)
    wave  = twa.waves(line)
    width = twa.charge_width(line, wave)
    assert twa.CHARGE_SPAN * twa.charge_tau(line) > wave.flight_eff
    if factor < 1.0:
        assert 2.0 * wave.window < width == wave.flight_eff
    else:
        assert width == 2.0 * wave.window > wave.flight_eff


@pytest.mark.parametrize("edge", CHARGING)
def test_charging_window_by_hand(paper, edge):
    line  = loaded(paper, 1.0)
    wave  = twa.waves(line)
    model = twa.StepResponse(line, twa.window(line), edge=edge, plateau="relax")
    width = model.ends[0] - model.starts[0]
    if edge == "exp":
        assert width == pytest.approx(2.0 * wave.window, rel=1e-12)
    else:
        assert width == pytest.approx(min(3.0 * line.z0 * line.load, wave.flight_eff), rel=1e-12)
    assert model.starts[0] == pytest.approx(wave.flight_eff - wave.window, rel=1e-12)
    assert model.weight == pytest.approx(math.exp(-line.load / (0.1 * line.total_c)), rel=1e-12)

    # The first window runs from 0 to the blend of V3 at its end and the
    # lattice's J(1), carried on along the plateau of 4.2 to a wider end.
    plain  = twa.StepResponse(line, twa.window(line), edge="mix", plateau="relax")
    travel = wave.jump(1)
    if edge != "exp":
        travel = plain.finals[0] - (plain.finals[0] - wave.jump(1)) \
            * math.exp(-(width - 2.0 * wave.window) / wave.tau)
    top = model.weight * travel + (1.0 - model.weight) * twa.three_pole(model.dominant, model.ends[:1])[0]
    middle = model.starts[0] + 0.5 * width
    share  = 0.5 if edge == "wide" else (1.0 - math.exp(-0.5 * width / (line.z0 * line.load))) \
        / (1.0 - math.exp(-width / (line.z0 * line.load)))
    assert model(np.array([model.ends[0] - 1e-18]))[0] == pytest.approx(top, rel=1e-6)
    assert model(np.array([middle]))[0] == pytest.approx(share * top, rel=1e-9)
    assert model.step(np.array([middle]))[0][0] == pytest.approx(share * top, rel=1e-9)


def test_no_load_keeps_the_closed_window(paper):
    line = loaded(paper, 0.0)
    for edge in CHARGING:
        model = twa.StepResponse(line, twa.window(line), edge=edge, plateau="relax")
        assert model.shape == 0.0
        assert np.all(model.ends == model.starts)
        assert twa.delay(line, 5, edge=edge, plateau="relax") == twa.delay(line, 5, edge="mix", plateau="relax")


# ----------------------------------------------------------------------------
# Closed-form sums against the sampled step response
# ----------------------------------------------------------------------------
SUM_LINES = [("paper_1p", {"load_pf": 1.0}),
             ("paper_25_ohm_100f", {"source_ohm": 25.0, "load_pf": 0.1}),
             ("paper_r30_1p", {"r_ohm_per_cm": 30.0, "load_pf": 1.0}),
             ("paper_5cm_r300", {"length_cm": 5.0, "r_ohm_per_cm": 300.0, "source_ohm": 200.0, "load_pf": 1.0}),
             ("paper_short_heavy", {"length_cm": 0.3, "load_pf": 1.0, "ramp_ps": 400.0})]


@pytest.mark.parametrize("name, change", SUM_LINES)
@pytest.mark.parametrize("edge", CHARGING)
@pytest.mark.parametrize("plateau", ["relax", "graded", "track"])
def test_charging_sums_match_the_step_by_step_sum(paper, name, change, edge, plateau):
    line  = replace(paper, name=name, **change)
    stop  = twa.window(line)
    model = twa.StepResponse(line, stop, edge=edge, plateau=plateau)
    generator = np.random.default_rng(20261220)
    for count in (1, 5, 160, 333):
        times, heights = twa.ramp_steps(line.ramp, count)
        step   = generator.integers(0, count, 200)
        window = generator.integers(0, min(model.count, 5), 200)
        inside = times[step] + model.starts[window] + generator.uniform(0.0, 1.0, 200) \
            * (model.ends[window] - model.starts[window])
        t = np.concatenate((generator.uniform(0.0, stop, 300), inside[inside <= stop], [stop]))

        fast = model.ramp(t, line.ramp, count)
        slow = twa.response(line, t, count, steps=(times, heights), model=model)
        assert np.max(np.abs(fast - slow)) <= 1e-12
        for time in t[::37]:
            assert model.ramp(np.array([time]), line.ramp, count)[0] == pytest.approx(
                model.ramp(t, line.ramp, count)[t == time][0], abs=1e-14)


@pytest.mark.parametrize("name, change", SUM_LINES)
@pytest.mark.parametrize("edge", CHARGING)
def test_charging_breakpoint_sums_from_either_side(paper, name, change, edge):
    line  = replace(paper, name=name, **change)
    stop  = twa.window(line)
    model = twa.StepResponse(line, stop, edge=edge, plateau="relax")
    turns = model.step(model._offsets, "right")[1] - model.step(model._offsets, "left")[1]
    assert model._turns == pytest.approx(turns, rel=1e-9, abs=1e-9 * np.max(np.abs(turns)))
    for count in (1, 5, 160):
        times, values, rising, falling = model.ramp_breakpoints(line.ramp, count, 0.0, stop)
        right = model.ramp(times + 1e-21, line.ramp, count, slope=True)
        left  = model.ramp(times - 1e-21, line.ramp, count, slope=True)
        scale = np.max(np.abs(right[1])) + 1.0
        assert np.max(np.abs(values - (right[0] - 1e-21 * right[1]))) <= 1e-12
        assert np.max(np.abs(rising - right[1])) <= 1e-8 * scale
        assert np.max(np.abs(falling - left[1])) <= 1e-8 * scale


@pytest.mark.parametrize("edge", CHARGING)
def test_charging_slope_matches_a_finite_difference(paper, edge):
    line  = loaded(paper, 1.0)
    model = twa.StepResponse(line, twa.window(line), edge=edge, plateau="relax")
    times, _ = twa.ramp_steps(line.ramp, 5)
    points  = twa.breakpoints(model, times, twa.window(line))
    middles = 0.5 * (points[:-1] + points[1:])
    step    = 1e-4 * np.min(np.diff(points))
    value, slope = model.ramp(middles, line.ramp, 5, slope=True)
    difference = (model.ramp(middles + step, line.ramp, 5) - model.ramp(middles - step, line.ramp, 5)) / (2.0 * step)
    assert slope == pytest.approx(difference, rel=1e-5, abs=1e-3 * np.max(np.abs(slope)))


# ----------------------------------------------------------------------------
# Default form and names
# ----------------------------------------------------------------------------
def test_mix_edge_keeps_its_closed_window(paper):
    line = loaded(paper, 1.0, source_ohm=25.0)
    assert twa.StepResponse(line, twa.window(line), edge="mix", plateau="relax").shape == 0.0
    assert twa.StepResponse(line, twa.window(line), edge="exp", plateau="relax").shape != 0.0


@pytest.mark.parametrize("edge", ["charged", "", None])
def test_unknown_edge_fails_with_its_name(paper, edge):
    with pytest.raises(twa.TwaError, match=f"^paper_single: unknown variant {edge}/relax"):
        twa.StepResponse(paper, twa.window(paper), edge=edge, plateau="relax")


def test_charging_pair_model_runs(paper):
    pair  = next(pair for pair in lines.load_coupled(CASES / "lines_study_coupled.toml")
                 if pair.name == "study_coupled_081")
    model = coupled.PairModel(pair, edge="charge", plateau="graded")
    found = model.figures(5)
    assert found.peak_positive > 0.0 > found.peak_negative


# ----------------------------------------------------------------------------
# Against LTRA
# ----------------------------------------------------------------------------
def test_exp_edge_victim_peak_against_ltra():
    # 0.5 cm, 30 ohm/cm, 50 ohm, 1 pF: the linear window put the victim's
    # negative peak 36% beyond the modal reference, the charging edge 6.5%
    pair      = next(pair for pair in lines.load_coupled(CASES / "lines_study_coupled.toml")
                     if pair.name == "study_coupled_017")
    reference = coupled_ref.reference(pair)
    assert reference.far_peak_negative == pytest.approx(-15.86e-3, abs=0.05e-3)
    model = coupled.PairModel(pair)
    found = {edge: coupled.PairModel(pair, model.stop, edge, "relax", model.dominant).figures(40)
             for edge in ("mix", "exp")}
    assert found["mix"].peak_negative == pytest.approx(-21.53e-3, abs=0.05e-3)
    assert found["exp"].peak_negative == pytest.approx(-16.89e-3, abs=0.05e-3)
    assert abs(coupled.peak_share(found["mix"].peak_negative, reference.far_peak_negative)) > 1.0
    assert abs(coupled.peak_share(found["exp"].peak_negative, reference.far_peak_negative)) <= 1.0


def test_exp_edge_delay_by_hand_on_a_heavy_load(paper):
    # 1.7 cm, paper R, 25 ohm, 1 pF (study_single_048, 149.98 ps in LTRA)
    line = replace(paper, name="heavy", source_ohm=25.0, load_pf=1.0)
    assert twa.delay(line, 40, edge="mix", plateau="relax") * 1e12 == pytest.approx(159.00, abs=0.01)
    assert twa.delay(line, 40, edge="exp", plateau="relax") * 1e12 == pytest.approx(154.52, abs=0.01)
