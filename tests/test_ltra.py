# ----------------------------------------------------------------------------
# test_ltra.py  LTRA line references, mode rule and delay
# ----------------------------------------------------------------------------
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from udwaveline.spice.measure import MeasureError
from udwaveline.wire import lines, ltra

CASES = Path(__file__).parent / "cases"
L_NH  = 4.43834            # paper's L11, nH/cm
C_PF  = 1.14512            # paper's C11 + C12, pF/cm

# 2 cm at 1000 ohm/cm: L / R is 4.4 ps and the LTRA limit 6.30 ns
LIMIT_CASE = lines.Line("limit_case", 2.0, 1000.0, L_NH, C_PF, 2000.0, 1.0, 50.0)
BOTH_WAYS  = lines.Line("both_ways", 1.0, 1000.0, L_NH, C_PF, 200.0, 0.1, 50.0)


def bound(delay):
    return max(0.05 * delay, 2e-12)


@pytest.fixture(scope="module")
def paper_line():
    (line,) = lines.load_single(CASES / "paper_single.toml")
    return line


# ----------------------------------------------------------------------------
# Delay measurement
# ----------------------------------------------------------------------------
def test_delay_of_a_known_crossing():
    time  = np.linspace(0.0, 1e-9, 401)
    v_in  = np.clip(time / 50e-12, 0.0, 1.0)
    v_out = np.clip((time - 100e-12) / 75e-12, 0.0, 1.0)
    assert ltra.delay(time, v_in, v_out) == pytest.approx(137.5e-12 - 25e-12, abs=1e-18)


def test_delay_takes_the_first_rising_crossing():
    time  = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    v_in  = np.array([0.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0])
    v_out = np.array([0.0, 0.0, 1.0, 0.2, 0.2, 1.0, 1.0])
    assert ltra.delay(time, v_in, v_out) == pytest.approx(1.5 - 0.5)


def test_delay_fails_without_a_crossing():
    time = np.linspace(0.0, 1e-9, 101)
    with pytest.raises(MeasureError, match="no rising crossing"):
        ltra.delay(time, np.clip(time / 50e-12, 0.0, 1.0), 0.49 * np.ones_like(time))


@pytest.mark.parametrize("garble", ["short", "nan", "time", "text"])
def test_delay_fails_on_a_garbled_waveform(garble):
    time  = np.linspace(0.0, 1e-9, 11)
    v_in  = np.clip(time / 0.2e-9, 0.0, 1.0)
    v_out = np.clip(time / 0.5e-9, 0.0, 1.0)
    if garble == "short":
        v_out = v_out[:-1]
    elif garble == "nan":
        v_out[3] = math.nan
    elif garble == "time":
        time[5] = time[4]
    else:
        v_in = ["0"] * 10 + ["one"]
    with pytest.raises(MeasureError):
        ltra.delay(time, v_in, v_out)


# ----------------------------------------------------------------------------
# Mode rule
# ----------------------------------------------------------------------------
def line_at(share):
    """A 1 cm, 1000 ohm/cm line whose source puts its window at share of
    the LTRA limit."""
    line = lines.Line("at_share", 1.0, 1000.0, L_NH, C_PF, 1.0, 0.1, 50.0)
    spans = (share * line.ltra_limit - line.ramp) / ltra.WINDOW_SPANS - line.flight
    line_part = line.total_r * (line.total_c / 2.0 + line.load)
    source = (spans - line_part) / (line.total_c + line.load)
    line = lines.Line("at_share", 1.0, 1000.0, L_NH, C_PF, source, 0.1, 50.0)
    assert ltra.stop_time(line) / line.ltra_limit == pytest.approx(share, rel=1e-9)
    return line


def test_mode_just_inside_and_just_past_the_margin():
    edge = 1.0 - ltra.LIMIT_MARGIN
    assert ltra.mode(line_at(0.999 * edge)) == "rlc"
    assert ltra.mode(line_at(1.001 * edge)) == "rc"


def test_lossless_line_stays_rlc():
    line = lines.Line("lossless", 7.0, 0.0, L_NH, C_PF, 13920.0, 2.0, 150.0)
    assert ltra.mode(line) == "rlc"


def test_unknown_mode_fails_with_the_case_name(paper_line):
    with pytest.raises(ltra.ReferenceError, match="^paper_single: mode 'lc'"):
        ltra.reference(paper_line, mode="lc")


def test_garbled_pwl_fails_with_the_case_name(paper_line):
    with pytest.raises(ltra.ReferenceError, match="^paper_single: PWL times"):
        ltra.reference(paper_line, pwl=[(0.0, 0.0), (50e-12, 1.0), (40e-12, 1.0)])


def test_step_takes_the_larger_of_floor_and_window_share():
    assert ltra.max_step(1e-9) == ltra.STEP_FLOOR
    assert ltra.max_step(10e-9) == pytest.approx(10e-9 / ltra.STEP_POINTS)


# ----------------------------------------------------------------------------
# Failed runs
# ----------------------------------------------------------------------------
def fake_run(rows):
    # a fresh folder, as the real run_deck leaves, so that a waveform of an
    # earlier real run in the same worker folder is never read
    def run_deck(text, name, folder):
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        if rows is not None:
            np.savetxt(folder / ltra.WAVES, rows)
        return folder
    return run_deck


def test_missing_waveform_fails_with_the_case_name(paper_line, monkeypatch):
    monkeypatch.setattr(ltra.runner, "run_deck", fake_run(None))
    with pytest.raises(ltra.ReferenceError, match=r"^paper_single: LTRA \(rlc\) missing waveform"):
        ltra.reference(paper_line)


def test_short_waveform_fails_with_the_case_name(paper_line, monkeypatch):
    time = np.linspace(0.0, 0.5e-9, 51)
    rows = np.column_stack([time, np.ones_like(time)] * 3)
    monkeypatch.setattr(ltra.runner, "run_deck", fake_run(rows))
    with pytest.raises(ltra.ReferenceError, match=r"^paper_single: LTRA \(rlc\) stopped at 0.50 ns"):
        ltra.reference(paper_line)


def test_far_end_short_of_50_percent_fails_with_the_case_name(paper_line, monkeypatch):
    time = np.linspace(0.0, ltra.stop_time(paper_line), 51)
    v_in = np.clip(time / paper_line.ramp, 0.0, 1.0)
    rows = np.column_stack([time, v_in, time, v_in, time, 0.4 * v_in])
    monkeypatch.setattr(ltra.runner, "run_deck", fake_run(rows))
    with pytest.raises(ltra.ReferenceError, match="^paper_single: .*no rising crossing"):
        ltra.reference(paper_line)


# ----------------------------------------------------------------------------
# LTRA time limit
# ----------------------------------------------------------------------------
def test_forced_rlc_past_the_limit_fails_with_the_case_name():
    assert ltra.stop_time(LIMIT_CASE) > LIMIT_CASE.ltra_limit
    with pytest.raises(ltra.ReferenceError) as failure:
        ltra.reference(LIMIT_CASE, mode="rlc")
    message = str(failure.value)
    assert message.startswith("limit_case: ")
    assert "stopped at 6.30 ns" in message
    assert "far end at 41% of the swing" in message


def test_limit_case_runs_rc_by_the_rule():
    result = ltra.reference(LIMIT_CASE)
    assert result.mode == "rc"
    assert result.delay == pytest.approx(7.877e-9, rel=5e-3)


def test_rc_dominated_line_agrees_both_ways():
    assert ltra.stop_time(BOTH_WAYS) < BOTH_WAYS.ltra_limit
    assert ltra.mode(BOTH_WAYS) == "rlc"
    rlc = ltra.reference(BOTH_WAYS)
    rc  = ltra.reference(BOTH_WAYS, mode="rc")
    assert (rlc.mode, rc.mode) == ("rlc", "rc")
    assert rlc.delay > 0.5e-9
    assert abs(rlc.delay - rc.delay) < bound(rlc.delay) / 5.0


# ----------------------------------------------------------------------------
# paper_single and step halving
# ----------------------------------------------------------------------------
def test_paper_single_delay(paper_line):
    result = ltra.reference(paper_line)
    assert (result.mode, result.step) == ("rlc", 1e-12)
    assert result.delay == pytest.approx(125.06e-12, abs=0.05e-12)


@pytest.mark.parametrize("line", ["paper", "limit_case"])
def test_halving_the_step_holds_the_delay(line, paper_line):
    line = paper_line if line == "paper" else LIMIT_CASE
    full = ltra.reference(line)
    half = ltra.reference(line, step=full.step / 2.0)
    assert abs(full.delay - half.delay) < bound(full.delay) / 10.0


def test_references_come_back_in_order(paper_line):
    results = ltra.references([BOTH_WAYS, paper_line], jobs=1)
    assert [result.name for result in results] == ["both_ways", "paper_single"]


def test_short_line_under_a_long_window_is_refused_by_count():
    line = lines.Line("stall", 0.01, 0.52169, 4.43834, 1.14512, 14000.0, 10.0, 50.0)
    with pytest.raises(ltra.ReferenceError, match="^stall: LTRA .* above the limit of"):
        ltra.reference(line)
