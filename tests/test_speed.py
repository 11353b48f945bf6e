# ----------------------------------------------------------------------------
# test_speed.py  speed bench figures, with no timing
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from udwaveline.wire import lines, speed

CASES = Path(__file__).parent / "cases"


def test_ratio_against_a_hand_division():
    # 223 ms of LTRA against 11.1 ms of TWA
    assert speed.ratio(0.223, 0.0111) == pytest.approx(20.09009, abs=1e-5)
    assert speed.ratio(0.0111, 0.223) == pytest.approx(0.049776, abs=1e-6)


@pytest.mark.parametrize("reference, model", [(0.2, 0.0), (0.2, -1e-3), (0.0, 0.01), (float("nan"), 0.01),
                                              (0.2, float("inf")), ("0.2", 0.01), (True, 0.01)])
def test_ratio_refuses_a_time_that_is_not_positive_and_finite(reference, model):
    with pytest.raises(speed.SpeedError, match="positive, finite"):
        speed.ratio(reference, model)


@pytest.mark.parametrize("ratios", [[31.0, 12.0, 25.0], [12.0, 25.0, 31.0], [25.0, 31.0, 12.0]])
def test_median_and_worst_in_any_order(ratios):
    assert speed.median_and_worst(ratios) == (25.0, 12.0)


def test_no_ratio_fails():
    with pytest.raises(speed.SpeedError, match="no case"):
        speed.median_and_worst([])


def test_figures_from_given_times():
    timings = [speed.Timing("first", 0.200, 0.010, 0.002), speed.Timing("second", 0.300, 0.030, 0.010),
               speed.Timing("third", 0.100, 0.002, 0.004)]
    found = speed.figures("sample", timings)
    assert found["sample_cases"] == 3
    assert found["sample_default_median_ratio"] == pytest.approx(20.0)
    assert found["sample_default_worst_ratio"] == pytest.approx(10.0)
    assert found["sample_n5_median_ratio"] == pytest.approx(30.0)
    assert found["sample_n5_worst_ratio"] == pytest.approx(25.0)
    assert found["sample_ltra_median_ms"] == pytest.approx(200.0)
    assert found["sample_default_median_ms"] == pytest.approx(10.0)


@pytest.mark.parametrize("name", ["no_such_file.toml", "lines_missing_field.toml", "lines_garbled_field.toml"])
def test_missing_or_garbled_case_file_fails(name):
    with pytest.raises(lines.CaseError):
        speed.time_cases(CASES / name)


def test_file_of_an_unknown_kind_is_refused(tmp_path):
    path = tmp_path / "triple.toml"
    path.write_text((CASES / "paper_single.toml").read_text().replace('kind       = "single"', 'kind = "triple"'))
    with pytest.raises(lines.CaseError, match="triple"):
        speed.time_cases(path)


def test_goals_of_both_kinds():
    assert speed.GOALS["single"] == {"default": 20.0, "n5": 50.0}
    assert speed.GOALS["coupled"] == {"default": 10.0, "n5": 25.0}
