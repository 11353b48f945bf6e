# ----------------------------------------------------------------------------
# test_lines.py  Table II reader and line case files
# ----------------------------------------------------------------------------
import math
import re
from pathlib import Path

import pytest

from udwaveline.wire import coupled, lines, twa

CASES = Path(__file__).parent / "cases"


def test_table_ii_measured_column():
    table = lines.table_ii()
    assert table == {"r11": 0.52169, "r12": 0.07747, "l11": 4.43834,
                     "l12": 0.69695, "c11": 1.00910, "c12": 0.13602}


def test_table_ii_garbled_value_fails():
    with pytest.raises(lines.CaseError, match=re.escape("L_{11}")):
        lines.table_ii(CASES / "paper_table_garbled.txt")


def test_table_ii_missing_copy_fails(tmp_path):
    with pytest.raises(lines.CaseError, match="not found"):
        lines.table_ii(tmp_path / "paper.txt")


def test_paper_single_uses_r11_l11_and_c11_plus_c12():
    (line,) = lines.load_single(CASES / "paper_single.toml")
    assert (line.length_cm, line.source_ohm, line.load_pf, line.ramp_ps) == (1.7, 50.0, 0.1, 50.0)
    assert (line.r_ohm_per_cm, line.l_nh_per_cm) == (0.52169, 4.43834)
    assert line.c_pf_per_cm == pytest.approx(1.14512)

    # Z0 62.3 ohm and 71.3 ps/cm, by hand from the table
    assert line.z0 == pytest.approx(math.sqrt(4.43834e-9 / 1.14512e-12), rel=1e-12)
    assert line.z0 == pytest.approx(62.26, abs=0.01)
    assert line.flight == pytest.approx(1.7 * 71.29e-12, rel=1e-3)


def test_ltra_limit_is_1420_l_over_r():
    (line,) = lines.load_single(CASES / "paper_single.toml")
    line = lines.Line("rc", 2.0, 1000.0, line.l_nh_per_cm, line.c_pf_per_cm, 2000.0, 1.0, 50.0)
    assert line.ltra_limit == pytest.approx(6.30e-9, rel=2e-3)


def test_missing_field_fails_with_its_name():
    with pytest.raises(lines.CaseError, match="missing field load_ff"):
        lines.load_single(CASES / "lines_missing_field.toml")


def test_garbled_field_fails_with_its_name():
    with pytest.raises(lines.CaseError, match="field source_ohm"):
        lines.load_single(CASES / "lines_garbled_field.toml")


def test_kind_must_match():
    with pytest.raises(lines.CaseError, match="kind"):
        lines.load_coupled(CASES / "paper_single.toml")


def test_study_files_hold_108_cases_each():
    single  = lines.load_single(CASES / "lines_study_single.toml")
    coupled = lines.load_coupled(CASES / "lines_study_coupled.toml")
    assert len(single) == len(coupled) == 108
    assert {line.source_ohm for line in single[::6]} == {25.0, 50.0, 100.0, 200.0}
    assert {line.load_pf for line in single[::6]} == {0.01, 0.1, 1.0}


def test_heldout_files_share_no_value_with_the_study_set():
    for kind in ("single", "coupled"):
        for study in (f"lines_study_{kind}.toml", f"lines_study_{kind}_loss.toml", f"lines_study_{kind}_weak.toml"):
            for heldout in ("lines_heldout_single.toml", "lines_heldout_coupled.toml"):
                assert lines.shared_values(CASES / study, CASES / heldout) == []
    assert len(lines.load_single(CASES / "lines_heldout_single.toml")) >= 30
    assert len(lines.load_coupled(CASES / "lines_heldout_coupled.toml")) >= 30


def test_one_shared_value_is_found():
    shared = lines.shared_values(CASES / "lines_study_single.toml", CASES / "lines_heldout_shared.toml")
    assert shared == [("length_cm", 1.7)]
    shared = lines.shared_values(CASES / "lines_study_single_loss.toml", CASES / "lines_heldout_shared.toml")
    assert shared == [("length_cm", 1.7)]
    shared = lines.shared_values(CASES / "lines_study_single_weak.toml", CASES / "lines_heldout_shared.toml")
    assert shared == [("length_cm", 1.7)]


def test_weak_supplement_reaches_past_the_study_sources():
    for kind, load in (("single", lines.load_single), ("coupled", lines.load_coupled)):
        cases = load(CASES / f"lines_study_{kind}_weak.toml")
        assert len(cases) == 48
        assert sorted({case.source_ohm for case in cases}) == [470.0, 1500.0, 4700.0, 12000.0]
        assert {case.length_cm for case in cases} == {0.5, 1.7, 5.0}
        assert {round(case.load_pf * 1e3, 9) for case in cases} == {10.0, 100.0, 1000.0}


def test_loss_supplement_fills_the_attenuation_gap():
    single = lines.load_single(CASES / "lines_study_single_loss.toml")
    pairs  = lines.load_coupled(CASES / "lines_study_coupled_loss.toml")
    assert len(single) == len(pairs) == 48
    for target in (0.91, 0.93, 0.95, 0.97):
        assert sum(abs(twa.waves(line).attenuation - target) < 0.0005 for line in single) == 12
    modes = [twa.waves(mode).attenuation for pair in pairs for mode in coupled.modes(pair).values()]
    assert 0.898 < min(modes) < 0.90 and 0.97 < max(modes) < 0.975
    for line in single + pairs:
        assert (line.length_cm, line.source_ohm, round(line.load_pf * 1e3, 9), line.ramp_ps) in {
            (length, source, load, 50.0) for length in (0.5, 1.7, 5.0) for source in (25.0, 50.0, 100.0, 200.0)
            for load in (10.0, 100.0, 1000.0)}
