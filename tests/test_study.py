# ----------------------------------------------------------------------------
# test_study.py  line study tables
# ----------------------------------------------------------------------------
import csv

import pytest

from udwaveline.wire import lines, study, twa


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
