# ----------------------------------------------------------------------------
# test_study.py  line study tables
# ----------------------------------------------------------------------------
import csv
from pathlib import Path

import numpy as np
import pytest

from udwaveline.wire import lines, study, twa

CASES = Path(__file__).parent / "cases"


def made_up(name, n5, n160=100e-12, reference=100e-12):
    line   = lines.Line(name, 1.0, 1.0, 4.4, 1.1, 50.0, 0.1, 50.0)
    delays = {count: n160 for count in twa.N_STUDY}
    delays[5] = n5
    found  = twa.Study(name, delays, twa.smallest_converged(delays))
    return {"line": line, "rule": "real and pair", "reference": reference, "mode": "rlc", "study": found,
            "variants": {"mix/relax": n160, "v3/relax": n160 * 1.1}}


def test_n_step_misses_just_inside_and_outside_a_fifth_of_the_bound():
    rows = [made_up("inside", 100.99e-12), made_up("outside", 101.01e-12), made_up("below", 98.99e-12)]
    assert [row["line"].name for row in study.n_step_misses(rows)] == ["outside", "below"]


def test_table_holds_every_n_and_variant(tmp_path):
    rows = [made_up("first", 101.5e-12), made_up("second", 100.0e-12, reference=95e-12)]
    path = tmp_path / "study.csv"
    study.write_table(rows, path)
    table = list(csv.DictReader(open(path)))
    assert [row["case"] for row in table] == ["first", "second"]
    assert table[0]["n_chosen"] == "10" and table[1]["n_chosen"] == "5"
    assert float(table[1]["share"]) == pytest.approx((100.0 - 95.0) / 4.75, abs=1e-4)
    assert float(table[1]["v3/relax_share"]) == pytest.approx((110.0 - 95.0) / 4.75, abs=1e-4)
    assert float(table[0]["n5_ps"]) == pytest.approx(101.5)


# ----------------------------------------------------------------------------
# Crossing against a dense grid
# ----------------------------------------------------------------------------
PS = 1e-12
EXCURSION = np.array([0.0, 10.0, 10.025, 10.05, 20.0, 30.0]) * PS


def excursion(t):
    """A 0.05 ps excursion to 0.51 at 10 ps, then 50% at 24 ps."""
    return np.interp(t, EXCURSION, [0.0, 0.49, 0.51, 0.49, 0.3, 0.8])


def test_dense_grid_finds_a_planted_excursion_before_the_crossing():
    early, value = study.dense_violation(excursion, EXCURSION, 24.0 * PS)
    assert 10.0125 * PS <= early <= 10.0126 * PS and value >= 0.5
    assert study.dense_violation(excursion, EXCURSION, 10.0125 * PS) == (None, None)


def test_dense_grid_just_inside_and_outside_the_tolerance():
    # first at or above 50% at 5 ps, one grid step after the last allowed time or one before it
    rising = lambda t: np.interp(t, [0.0, 10.0 * PS], [0.0, 1.0])
    tolerance = 0.001 * PS
    points    = np.array([0.0, 10.0]) * PS
    assert study.dense_violation(rising, points, 5.0 * PS + 0.5 * tolerance, points=100000) == (None, None)
    early, _ = study.dense_violation(rising, points, 5.0 * PS + 2.0 * tolerance, points=100000)
    assert early == pytest.approx(5.0 * PS, abs=0.0002 * PS)


@pytest.mark.parametrize("points, function, words", [
    ([0.0, 2.0, 1.0], excursion, "sorted"),
    ([], excursion, "sorted"),
    ([0.0, 30.0 * PS], lambda t: np.full(np.shape(t), np.nan), "not finite"),
])
def test_garbled_dense_input_fails(points, function, words):
    with pytest.raises(ValueError, match=words):
        study.dense_violation(function, np.array(points), 24.0 * PS)


def test_dense_grid_sees_the_old_grid_crossing_of_probe_slow_2():
    line  = next(line for line in lines.load_single(CASES / "lines_probe_single.toml") if line.name == "probe_slow_2")
    model = twa.StepResponse(line, twa.window(line), edge="mix", plateau="relax")
    found = study.dense_check(line, 160, model)
    assert found.passed and found.crossing == pytest.approx(160.506 * PS, abs=0.01 * PS)

    # the 4,001-point grid's crossing at 162.306 ps steps over the excursion at 160.51 ps
    times, _ = twa.ramp_steps(line.ramp, 160)
    early, value = study.dense_violation(lambda t: model.ramp(t, line.ramp, 160),
                                         twa.breakpoints(model, times, 162.306 * PS), 162.306 * PS)
    assert early == pytest.approx(160.506 * PS, abs=0.01 * PS) and value >= 0.5
