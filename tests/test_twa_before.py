# ----------------------------------------------------------------------------
# test_twa_before.py  bracketed crossing against the grid crossing's delays
# ----------------------------------------------------------------------------
import csv
from pathlib import Path

import pytest

from udwaveline.wire import lines, twa

CASES  = Path(__file__).parent / "cases"
BEFORE = CASES / "twa_delays_before.csv"
EQUAL  = 0.01    # ps

# Where the grid crossing was not the earliest 50% crossing: case and N, with
# the committed delay and the bracketed one in ps. Each is written up in the
# datasheet's section on the crossing.
EXCEPTIONS = {
    ("probe_slow_3", 2): (-351.0175, -353.9170),
}


def _rows():
    with open(BEFORE) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    sample = {line.name for line in lines.load_single(CASES / "lines_study_single.toml")[::6]}
    return [row for row in rows if row["file"] != "lines_study_single.toml" or row["case"] in sample]


@pytest.fixture(scope="module")
def cases():
    found = {}
    for name in ("lines_study_single.toml", "lines_heldout_single.toml", "lines_probe_single.toml"):
        found.update({line.name: line for line in lines.load_single(CASES / name)})
    return found


def test_before_table_covers_the_sample_and_every_heldout_and_probe_case(cases):
    rows  = _rows()
    named = {row["case"] for row in rows}
    assert len({name for name in named if name.startswith("study_single")}) == 18
    assert {name for name in cases if not name.startswith("study_single")} <= named
    for name in named:
        counts = {int(row["n"]) for row in rows if row["case"] == name}
        assert set(twa.N_STUDY) <= counts
    for case, count in EXCEPTIONS:
        assert any(row["case"] == case and int(row["n"]) == count for row in rows)


@pytest.mark.parametrize("case", sorted({row["case"] for row in _rows()}))
def test_delay_equals_the_committed_figure(cases, case):
    line  = cases[case]
    model = twa.StepResponse(line, twa.window(line), edge="mix", plateau="relax")
    for row in (row for row in _rows() if row["case"] == case):
        count, before = int(row["n"]), float(row["delay_ps"])
        now = twa.delay(line, count, model=model) * 1e12
        if (case, count) in EXCEPTIONS:
            old, new = EXCEPTIONS[case, count]
            assert before == old
            assert now == pytest.approx(new, abs=EQUAL)
            continue
        assert now == pytest.approx(before, abs=EQUAL), f"{case} at N = {count}"
