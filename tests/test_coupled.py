# ----------------------------------------------------------------------------
# test_coupled.py  coupled-line TWA, its bench and the planted fault
# ----------------------------------------------------------------------------
import csv
import importlib.util
import json
import math
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from udwaveline import pending
from udwaveline.wire import coupled, coupled_bench, lines, twa

CASES  = Path(__file__).parent / "cases"
FAULTS = Path(__file__).parent / "faults"
ROOT   = Path(__file__).parent.parent


@pytest.fixture(scope="module")
def paper():
    (pair,) = lines.load_coupled(CASES / "paper_coupled.toml")
    return pair


# ----------------------------------------------------------------------------
# Modal split
# ----------------------------------------------------------------------------
def test_paper_coupled_modes_by_hand(paper):
    # even: 5.13529 nH/cm over 1.00910 pF/cm; odd: 3.74139 nH/cm over 1.28114 pF/cm
    even, odd = paper.mode("even"), paper.mode("odd")
    assert even.z0 == pytest.approx(71.34, abs=0.01)
    assert odd.z0 == pytest.approx(54.04, abs=0.01)
    assert even.flight * 1e12 == pytest.approx(122.38, abs=0.01)
    assert odd.flight * 1e12 == pytest.approx(117.70, abs=0.01)
    assert even.r_ohm_per_cm == pytest.approx(0.52169 + 0.07747)
    assert odd.r_ohm_per_cm == pytest.approx(0.52169 - 0.07747)
    assert (even.source_ohm, even.load_pf, odd.source_ohm, odd.load_pf) == (50.0, 0.1, 50.0, 0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_victim_sign_with_asymmetric_modes(order):
    early, late = np.array([0.0, 0.5, 1.0, 1.0]), np.array([0.0, 0.2, 0.9, 1.0])
    even, odd = (late, early) if order == 1 else (early, late)
    aggressor, victim = coupled.combine(even, odd)
    assert aggressor == pytest.approx([0.0, 0.35, 0.95, 1.0])
    assert victim == pytest.approx(order * np.array([0.0, -0.15, -0.05, 0.0]))


def test_lossless_weak_pair_follows_the_modal_skew():
    # The odd mode arrives first. Before the even mode starts, the victim is
    # -T_odd (t - t_odd) / (2 tr), T = 2 Z0 / (Rs + Z0) on an open far end,
    # so its minimum is -T_odd skew / (2 tr) at the even mode's arrival.
    pair = lines.Pair("weak", 1.7, 0.0, 0.0, 4.43834, 0.25, 1.1, 0.005, 60.0, 0.001, 50.0)
    even, odd = pair.mode("even"), pair.mode("odd")
    skew  = even.flight - odd.flight
    share = 2.0 * odd.z0 / (60.0 + odd.z0)
    assert skew * 1e12 == pytest.approx(6.17, abs=0.01)
    hand = -share * skew / (2.0 * 50e-12)
    assert hand * 1e3 == pytest.approx(-62.4, abs=0.1)

    figures = coupled.PairModel(pair).figures(160)
    assert figures.peak_negative == pytest.approx(hand, rel=0.02)


@pytest.mark.parametrize("field, value, words", [
    ("victim_source_ohm", 25.0, "victim source 25 ohm differs from the aggressor's 50 ohm"),
    ("victim_load_pf", 0.2, "victim load 200 fF differs from the aggressor's 100 fF"),
])
def test_unequal_terminations_are_refused(paper, field, value, words):
    pair = replace(paper, **{field: value})
    with pytest.raises(lines.CaseError, match=f"^paper_coupled: {words}"):
        pair.mode("even")
    with pytest.raises(lines.CaseError, match=f"^paper_coupled: {words}"):
        coupled.PairModel(pair)


def test_victim_fields_are_read_and_default_to_the_aggressors():
    equal, stronger = lines.load_coupled(CASES / "lines_coupled_victim.toml")
    assert (equal.victim_source_ohm, equal.victim_load_pf) == (50.0, 0.1)
    assert (stronger.victim_source_ohm, stronger.victim_load_pf) == (25.0, 0.1)
    assert equal.mode("odd").source_ohm == 50.0
    with pytest.raises(lines.CaseError, match="^victim_stronger: victim source 25 ohm"):
        stronger.mode("odd")


def test_negative_odd_mode_resistance_is_refused(paper):
    with pytest.raises(lines.CaseError, match="^paper_coupled: the odd mode has R = -0.07747"):
        replace(paper, r11_ohm_per_cm=0.0).mode("odd")


@pytest.mark.parametrize("name, words", [
    ("lines_coupled_missing_field.toml", "missing field ramp_ps"),
    ("lines_coupled_garbled_field.toml", "field victim_load_ff = '0.1 pF' does not parse"),
])
def test_missing_or_garbled_coupled_field_fails(name, words):
    with pytest.raises(lines.CaseError, match=words):
        lines.load_coupled(CASES / name)


def test_victim_field_in_a_single_line_file_fails(tmp_path):
    text = (CASES / "paper_single.toml").read_text() + "victim_source_ohm = 50\n"
    (tmp_path / "single.toml").write_text(text)
    with pytest.raises(lines.CaseError, match="unknown field victim_source_ohm"):
        lines.load_single(tmp_path / "single.toml")


def test_kind_of_a_case_file(tmp_path):
    assert lines.kind(CASES / "paper_single.toml") == "single"
    assert lines.kind(CASES / "lines_study_coupled.toml") == "coupled"
    with pytest.raises(lines.CaseError, match="not found"):
        lines.kind(tmp_path / "absent.toml")
    (tmp_path / "garbled.toml").write_text("kind = \"coupled\n")
    with pytest.raises(lines.CaseError, match="not TOML"):
        lines.kind(tmp_path / "garbled.toml")
    (tmp_path / "other.toml").write_text("kind = \"triple\"\n")
    with pytest.raises(lines.CaseError, match="kind is 'triple'"):
        lines.kind(tmp_path / "other.toml")


# ----------------------------------------------------------------------------
# Peaks and shares
# ----------------------------------------------------------------------------
def bump(t, centre, height, width=0.2):
    """A Gaussian bump and its derivative."""
    value = height * np.exp(-((t - centre) / width) ** 2)
    return value, -2.0 * (t - centre) / width ** 2 * value


def summed(*parts):
    return lambda t: tuple(sum(part(t)[index] for part in parts) for index in (0, 1))


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_with_unequal_peaks_in_both_orders(order):
    edges = np.array([0.0, 1.0, 2.0, 3.0])
    first, second = (0.3, 0.5)[::order]
    trough = 0.2 + 0.1 * order
    function = summed(lambda t: bump(t, 0.43, first), lambda t: bump(t, 1.61, second),
                      lambda t: bump(t, 2.37, -trough))
    highest, lowest = coupled.extremes(function, edges, spacing=0.25)
    assert highest == pytest.approx(0.5, abs=1e-6)
    assert lowest == pytest.approx(-trough, abs=1e-6)


def test_extreme_strictly_inside_an_interval_is_closed():
    # a peak off every breakpoint, where no sample of the interval lands
    edges = np.array([0.0, 10.0])
    function = lambda t: (0.1 - 0.004 * (t - 3.0) ** 2, -0.008 * (t - 3.0))
    highest, lowest = coupled.extremes(function, edges)
    assert highest == pytest.approx(0.1, abs=1e-12)
    assert lowest == pytest.approx(function(np.array([10.0]))[0][0], abs=1e-12)


def test_turn_search_closes_a_lopsided_derivative():
    # f' = 40 - 5 exp(5t) is steep at one end, where plain regula falsi stalls
    function = lambda t: (40.0 * t - np.exp(5.0 * t), 40.0 - 5.0 * np.exp(5.0 * t))
    turn = math.log(8.0) / 5.0
    highest, _ = coupled.extremes(function, np.array([0.0, 1.0]))
    assert highest == pytest.approx(40.0 * turn - 8.0, abs=1e-12)


def test_turns_in_many_intervals_and_the_last_one():
    # cos(7 (t - 9.9)) + 0.01 t peaks in the last part of the last interval
    # and has its lowest trough in the first interval
    function = lambda t: (np.cos(7.0 * (t - 9.9)) + 0.01 * t, -7.0 * np.sin(7.0 * (t - 9.9)) + 0.01)
    shift = math.asin(0.01 / 7.0) / 7.0
    edges = np.array([0.0, 2.5, 5.0, 7.5, 10.0])
    highest, lowest = coupled.extremes(function, edges, spacing=0.3)
    assert highest == pytest.approx(math.cos(7.0 * shift) + 0.01 * (9.9 + shift), abs=1e-12)
    trough = 9.9 - 3.0 * math.pi - shift
    assert lowest == pytest.approx(-math.cos(7.0 * shift) + 0.01 * trough, abs=1e-12)


@pytest.mark.parametrize("count", [5, 40])
def test_samples_follow_the_plain_evaluation(paper, count):
    model = coupled.PairModel(paper)
    points, *lines_found = model.samples(count)
    plain = coupled._subdivided(np.unique(model.breakpoints(count)), model.peak_spacing)
    assert np.array_equal(points, plain) and points[-1] == model.stop

    # every point against the plain sums, the derivatives just inside each interval, the last one included
    gaps  = np.diff(points)
    right = model.far(points[:-1] + 1e-6 * gaps, count, slope=True)
    left  = model.far(points[1:] - 1e-6 * gaps, count, slope=True)
    for line, (value, rising, falling) in enumerate(lines_found):
        scale = np.max(np.abs(rising))
        assert value == pytest.approx(model.far(points, count)[line], abs=1e-12)
        assert rising[:-1] == pytest.approx(right[line][1], abs=1e-4 * scale)
        assert falling[1:] == pytest.approx(left[line][1], abs=1e-4 * scale)
        assert np.max(np.abs(rising - falling)) > 1e-2 * scale


def test_sampled_crossing_by_hand():
    # no sample reaches 0.5, but the hump 0.2 + 2 (t - 3)(4 - t) between the
    # samples at 3 and 4 crosses it at 3.5 - sqrt(0.1)
    function = lambda t: 0.2 + 2.0 * (t - 3.0) * (4.0 - t)
    slope    = lambda t: 2.0 * (7.0 - 2.0 * t)
    times    = np.array([0.0, 3.0, 4.0, 5.0])
    values   = np.array([0.2, 0.2, 0.2, 0.2])
    rising   = np.array([0.0, 2.0, 0.0, 0.0])
    falling  = np.array([0.0, 0.0, -2.0, 0.0])
    found = twa.sampled_crossing(function, slope, times, values, rising, falling, tolerance=1e-12)
    assert found == pytest.approx(3.5 - math.sqrt(0.1), abs=1e-9)
    assert twa.sampled_crossing(function, slope, times, values, rising, falling, level=0.71) is None


@pytest.mark.parametrize("change, words", [
    (lambda parts: (parts[0][:-1],) + parts[1:], "one value and two derivatives"),
    (lambda parts: (parts[0], np.append(parts[1][:-1], np.nan)) + parts[2:], "not finite"),
])
def test_sampled_crossing_refuses_garbled_samples(change, words):
    parts = (np.array([0.0, 1.0]), np.array([0.0, 1.0]), np.ones(2), np.ones(2))
    with pytest.raises(ValueError, match=words):
        twa.sampled_crossing(float, float, *change(parts))


def test_extremes_need_two_breakpoints():
    with pytest.raises(coupled.CoupledError, match="two or more"):
        coupled.extremes(lambda t: (np.sin(t), np.cos(t)), np.array([1.0]))


def test_extremes_of_a_garbled_waveform_fail():
    with pytest.raises(coupled.CoupledError, match="not finite"):
        coupled.extremes(lambda t: (np.where(t > 0.5, np.nan, t), np.ones(t.shape)), np.array([0.0, 1.0]))


@pytest.mark.parametrize("value, reference, inside", [
    (-0.2099, -0.2, True), (-0.2101, -0.2, False), (-0.1901, -0.2, True), (-0.1899, -0.2, False),
    (0.04499, 0.04, True), (0.04501, 0.04, False), (0.03501, 0.04, True), (0.03499, 0.04, False),
])
def test_peak_share_just_inside_and_outside_5_percent_and_5_mv(value, reference, inside):
    assert (abs(coupled.peak_share(value, reference)) <= 1.0) == inside


def test_convergence_just_inside_and_outside_a_fifth_of_the_bound():
    reference = coupled.Figures(100e-12, 0.04, -0.2)
    assert coupled.converged(coupled.Figures(100.99e-12, 0.04099, -0.20199), reference)
    assert not coupled.converged(coupled.Figures(101.01e-12, 0.04, -0.2), reference)
    assert not coupled.converged(coupled.Figures(100e-12, 0.04101, -0.2), reference)
    assert not coupled.converged(coupled.Figures(100e-12, 0.04, -0.20201), reference)
    assert not coupled.converged(coupled.Figures(100e-12, 0.04, -0.19799), reference)


def test_smallest_converged_n():
    reference = coupled.Figures(100e-12, 0.05, -0.05)
    figures = {count: reference for count in (5, 10, 20, 160)}
    figures[5] = coupled.Figures(100e-12, 0.05, -0.065)
    assert coupled.smallest_converged(figures, 160) == 10
    figures[10] = coupled.Figures(100e-12, 0.0489, -0.05)
    assert coupled.smallest_converged(figures, 160) == 20


def test_paper_coupled_n5_is_not_converged_on_the_victim(paper):
    model = coupled.PairModel(paper)
    at_5, at_160 = model.figures(5), model.figures(160)
    assert abs(coupled.twa.share(at_5.delay, at_160.delay)) <= twa.CONVERGED
    assert abs(coupled.peak_share(at_5.peak_negative, at_160.peak_negative)) > 1.0
    assert at_5.peak_negative < at_160.peak_negative < 0.0


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------
REFERENCE = coupled.Figures(100e-12, 0.05, -0.2)


def made_up(name, delay=0.0, positive=0.0, negative=0.0, inside=True, cpl=None):
    """A result whose three figures are off by the given shares of their bounds
    (5 ps, 5 mV and 10 mV)."""
    model = coupled.Figures(100e-12 + 5e-12 * delay, 0.05 + 5e-3 * positive, -0.2 + 10e-3 * negative)
    check = coupled_bench.CplCheck(cpl) if cpl else coupled_bench.CplCheck(None, "Timestep too small")
    if not inside:
        return coupled_bench.Result(name, False, "rlc/rlc", REFERENCE, 0.02, -0.03, check)
    return coupled_bench.Result(name, True, "rlc/rlc", REFERENCE, 0.02, -0.03, check, model, 10,
                                REFERENCE, REFERENCE, 160)


def test_within_share_just_inside_and_outside_the_gate():
    nine_of_ten = [made_up(f"c{index}", 0.5, -0.5, 0.9) for index in range(9)] + [made_up("c9", negative=1.01)]
    assert coupled_bench.within_share(nine_of_ten) == pytest.approx(0.9)
    assert coupled_bench.within_share(nine_of_ten) >= coupled_bench.SHARE_GATE
    eight_of_ten = nine_of_ten[:8] + [made_up("c8", positive=-1.01), nine_of_ten[9]]
    assert coupled_bench.within_share(eight_of_ten) < coupled_bench.SHARE_GATE
    assert coupled_bench.within_share([made_up("in"), made_up("out", 3.0, inside=False)]) == 1.0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_in_both_orders(order):
    results = [made_up("small", 0.3, 0.2, 0.1), made_up("delay", -1.4, 0.1, 0.2),
               made_up("peak", 0.2, 1.2, -1.3), made_up("out", 9.0, inside=False)][::order]
    assert coupled_bench.worst(results).case == "delay"
    assert coupled_bench.worst(results, "delay").case == "delay"
    assert coupled_bench.worst(results, "peak_positive").case == "peak"
    assert coupled_bench.worst(results, "peak_negative").case == "peak"
    found = coupled_bench.figures("made_up", results)
    assert found["made_up_worst_share"] == pytest.approx(1.4)
    assert found["made_up_peak_negative_worst_share"] == pytest.approx(1.3)
    assert found["made_up_misses"] == 2 and found["made_up_outside_range"] == 1


@pytest.mark.parametrize("order", [1, -1])
def test_cpl_worst_difference_in_both_orders(order):
    results = [made_up("near", cpl=coupled.Figures(100.5e-12, 0.052, -0.199)),
               made_up("far", cpl=coupled.Figures(97e-12, 0.05, -0.23)),
               made_up("failed")][::order]
    found = coupled_bench.figures("made_up", results)
    assert found["made_up_cpl_delay_worst_ps"] == pytest.approx(3.0)
    assert found["made_up_cpl_peak_worst_mv"] == pytest.approx(30.0)
    assert found["made_up_cpl_failed"] == 1


def test_no_case_inside_the_range_fails():
    with pytest.raises(ValueError, match="no case lies inside"):
        coupled_bench.within_share([made_up("out", inside=False)])


def test_misses_file_states_peaks_in_mv(tmp_path):
    slow_n5 = replace(made_up("n5", 0.1), n5=coupled.Figures(100e-12, 0.05, -0.2031))
    results = [made_up("fine", 0.5), made_up("delay", 1.2), made_up("peak", 0.1, -0.5, 1.5), slow_n5]
    path = tmp_path / "misses.json"
    coupled_bench.write_misses(results, path, "made_up")
    entries = json.loads(path.read_text())["misses"]
    assert [(entry["check"], entry["case"]) for entry in entries] == [("line", "delay"), ("peak", "peak"),
                                                                        ("n_step", "n5")]
    assert entries[0]["error_ps"] == 6.0 and entries[0]["error_pct"] == 6.0
    assert entries[1]["error_mv"] == 15.0 and entries[1]["error_pct"] == 7.5
    assert entries[2]["error_mv"] == 3.1 and "error_ps" not in entries[2]

    cases, misses = pending.read_line_misses(path)
    assert cases == {"fine", "delay", "peak", "n5"}
    assert [(miss.key, miss.error_mv) for miss in misses][1:] == [("udwaveline:peak:peak", 15.0),
                                                                   ("udwaveline:n_step:n5", 3.1)]
    assert pending.states_error("miss: -215.00 mV against -200.00 mV, 15.0 mV off", misses[1])
    assert not pending.states_error("miss: 7.4% off", misses[1])


# ----------------------------------------------------------------------------
# Planted fault
# ----------------------------------------------------------------------------
def test_odd_mode_fault_flips_the_victim_in_a_copy(tmp_path):
    patch = FAULTS / "odd_mode_sign.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0]
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "udwaveline", copy / "udwaveline", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=copy, check=True)

    spec = importlib.util.spec_from_file_location("patched", copy / "udwaveline" / "wire" / "coupled.py")
    patched = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(patched)
    even, odd = np.array([0.0, 0.2, 0.9]), np.array([0.0, 0.5, 1.0])
    aggressor, victim = patched.combine(even, odd)
    assert aggressor == pytest.approx([0.0, 0.35, 0.95])
    assert victim == pytest.approx([0.0, 0.35, 0.95])
    assert coupled.combine(even, odd)[1] == pytest.approx([0.0, -0.15, -0.05])


# ----------------------------------------------------------------------------
# Study table
# ----------------------------------------------------------------------------
class MadeUpReference:
    modes = {"even": "rlc", "odd": "rc"}
    near_peak_positive, near_peak_negative = 0.03, -0.02


def study_row(name, at_5):
    pair    = lines.Pair(name, 1.0, 1.0, 0.1, 4.4, 0.7, 1.0, 0.1, 50.0, 0.1, 50.0)
    figures = {count: REFERENCE for count in twa.N_STUDY + (320,)}
    figures[5] = at_5
    found   = coupled.Study(name, figures, coupled.smallest_converged(figures, 160), 160)
    return {"pair": pair, "reference": MadeUpReference(), "figures": REFERENCE, "study": found,
            "cpl": coupled_bench.CplCheck(None, "Timestep too small"),
            "variants": {"mix/relax": REFERENCE, "v3/flat": coupled.Figures(110e-12, 0.05, -0.2)}}


def test_study_n_step_misses_and_table(tmp_path, capsys):
    rows = [study_row("inside", coupled.Figures(100e-12, 0.05, -0.2019)),
            study_row("outside", coupled.Figures(100e-12, 0.05, -0.2021))]
    assert [row["pair"].name for row in coupled_bench.n_step_misses(rows)] == ["outside"]

    path = tmp_path / "study.csv"
    coupled_bench.write_study_table(rows, path)
    table = list(csv.DictReader(open(path)))
    assert [row["case"] for row in table] == ["inside", "outside"]
    assert table[0]["n_chosen"] == "5" and table[1]["n_chosen"] == "10"
    assert table[1]["n5_peak_negative_mv"] == "-202.100" and table[0]["modes"] == "rlc/rc"
    assert float(table[0]["v3/flat_delay_share"]) == pytest.approx(2.0)
    assert table[0]["cpl_failure"] == "Timestep too small"

    coupled_bench.study_summary(rows)
    printed = capsys.readouterr().out
    assert "smallest converged N: N = 5: 1, N = 10: 1" in printed
    assert "N = 5 not converged: outside" in printed and "CPL failed on 2 cases" in printed


def test_unsettled_reference_is_written_with_its_last_doubling(tmp_path):
    unsettled = replace(made_up("slow", 0.1), settled=False, n_ref=2560,
                        last=coupled.Figures(100e-12, 0.0512, -0.2), at_reference=REFERENCE)
    path = tmp_path / "misses.json"
    coupled_bench.write_misses([unsettled], path, "made_up")
    (entry,) = json.loads(path.read_text())["misses"]
    assert (entry["check"], entry["error_mv"], entry["error_pct"]) == ("n_reference", 1.2, 2.4)
    assert "N = 1280 against N = 2560" in entry["reason"]


@pytest.mark.parametrize("module_name, function", [("bench", "main"), ("study", "study_main")])
def test_line_commands_hand_coupled_files_to_the_coupled_bench(module_name, function, monkeypatch):
    import argparse
    from udwaveline.wire import bench, study
    called = []
    monkeypatch.setattr(coupled_bench, function, lambda args: called.append(args.cases) or 0)
    args = argparse.Namespace(cases=str(CASES / "paper_coupled.toml"), dense=None, every=1)
    assert {"bench": bench, "study": study}[module_name].main(args) == 0
    assert called == [args.cases]
    with pytest.raises(lines.CaseError, match="not found"):
        {"bench": bench, "study": study}[module_name].main(argparse.Namespace(cases="absent.toml", dense=None,
                                                                                every=1))


# ----------------------------------------------------------------------------
# Reference N
# ----------------------------------------------------------------------------
class Doubling:
    """A made-up model whose negative peak moves by step / N mV."""

    def __init__(self, step):
        self.step, self.asked = step, []

    def figures(self, count):
        self.asked.append(count)
        return coupled.Figures(100e-12, 0.05, -0.2 - self.step / count * 1e-3)


@pytest.mark.parametrize("step, accepted, asked, settled", [
    (300.0, 160, [160, 320], True),          # 0.94 mV from 160 to 320, inside 2 mV
    (700.0, 320, [160, 320, 640], True),     # 2.19 mV, then 1.09 mV
    (1e4, 2560, [160, 320, 640, 1280, 2560], False),
])
def test_reference_n_settles_or_is_flagged(step, accepted, asked, settled):
    model = Doubling(step)
    found = coupled._settle(model)
    assert (found.count, model.asked, found.converged) == (accepted, asked, settled)


def test_default_call_refuses_a_pair_outside_the_range(paper, monkeypatch):
    monkeypatch.setattr(coupled.twa, "in_range", lambda line: (False, "a made-up region"))
    with pytest.raises(coupled.CoupledError, match="^paper_coupled: outside the model's range: a made-up"):
        coupled.default_figures(paper)


@pytest.mark.parametrize("fields, words", [
    ({"error_ps": 1.0, "error_mv": 2.0}, "one of error_ps and error_mv"),
    ({}, "one of error_ps and error_mv"),
    ({"error_mv": "2 mV"}, "error_mv '2 mV' is not a finite number"),
])
def test_misses_file_needs_one_unit(tmp_path, fields, words):
    entry = {"check": "peak", "case": "one", "error_pct": 1.0, "reason": "made up", **fields}
    path = tmp_path / "misses.json"
    path.write_text(json.dumps({"set": "made_up", "cases": ["one"], "misses": [entry]}))
    with pytest.raises(ValueError, match=words):
        pending.read_line_misses(path)
