# ----------------------------------------------------------------------------
# test_coupled_ref.py  modal LTRA and CPL pair references
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from udwaveline.spice import runner
from udwaveline.spice.measure import MeasureError
from udwaveline.wire import coupled_ref, lines, ltra

CASES = Path(__file__).parent / "cases"

# direct and network forms of one pair
DELAY_AGREEMENT = 0.02e-12   # s
PEAK_AGREEMENT  = 0.05e-3    # V
VICTIM_FLOOR    = 0.1e-3     # V

FIGURES = ("delay", "far_peak_positive", "far_peak_negative", "near_peak_positive", "near_peak_negative")


@pytest.fixture(scope="module")
def table():
    return lines.table_ii()


@pytest.fixture(scope="module")
def paper_pair():
    (pair,) = lines.load_coupled(CASES / "paper_coupled.toml")
    return pair


@pytest.fixture(scope="module")
def paper_direct(paper_pair):
    return coupled_ref.reference(paper_pair, "direct")


def paper_like(table, name, length_cm, r11, source, load_pf):
    return lines.Pair(name, length_cm, r11, table["r12"], table["l11"], table["l12"], table["c11"],
                      table["c12"], source, load_pf, 50.0)


def assert_agree(first, second):
    assert abs(first.delay - second.delay) < DELAY_AGREEMENT
    for field in FIGURES[1:]:
        assert abs(getattr(first, field) - getattr(second, field)) < PEAK_AGREEMENT, field


# ----------------------------------------------------------------------------
# Case file
# ----------------------------------------------------------------------------
def test_paper_coupled_takes_the_table_values(paper_pair, table):
    assert (paper_pair.name, paper_pair.length_cm, paper_pair.source_ohm, paper_pair.load_pf,
            paper_pair.ramp_ps) == ("paper_coupled", 1.7, 50.0, 0.1, 50.0)
    assert (paper_pair.r11_ohm_per_cm, paper_pair.r12_ohm_per_cm, paper_pair.l11_nh_per_cm,
            paper_pair.l12_nh_per_cm, paper_pair.c11_pf_per_cm, paper_pair.c12_pf_per_cm) \
        == tuple(table[key] for key in ("r11", "r12", "l11", "l12", "c11", "c12"))


# ----------------------------------------------------------------------------
# Peak helper
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("voltage", [[0.0, 0.1, 0.3, -0.2, -0.05, 0.0], [0.0, -0.05, -0.2, 0.3, 0.1, 0.0]])
def test_peaks_pick_the_greatest_and_least_in_either_order(voltage):
    assert coupled_ref.peaks(voltage) == (0.3, -0.2)


def test_peaks_of_an_all_positive_waveform():
    assert coupled_ref.peaks([0.02, 0.07, 0.01]) == (0.07, 0.0)


def test_peaks_of_an_all_negative_waveform():
    assert coupled_ref.peaks([-0.02, -0.07, -0.01]) == (0.0, -0.07)


@pytest.mark.parametrize("voltage", [["0", "x"], [0.0, math.nan, 0.1], [[0.0, 0.1], [0.2, 0.3]], [0.1], None])
def test_peaks_fail_on_a_garbled_waveform(voltage):
    with pytest.raises(MeasureError):
        coupled_ref.peaks(voltage)


def test_difference_takes_other_less_reference(paper_direct):
    other = coupled_ref.PairReference(**{**paper_direct.__dict__, "delay": paper_direct.delay + 1e-12,
                                         "far_peak_negative": paper_direct.far_peak_negative - 2e-3})
    change = coupled_ref.difference(paper_direct, other)
    assert change["delay"] == pytest.approx(1e-12, abs=1e-18)
    assert change["far_peak_negative"] == pytest.approx(-2e-3, abs=1e-12)
    assert change["near_peak_positive"] == 0.0


# ----------------------------------------------------------------------------
# Window and mode rule
# ----------------------------------------------------------------------------
def test_stop_is_the_larger_modal_window(paper_pair, paper_direct):
    windows = [ltra.stop_time(paper_pair.mode(which)) for which in coupled_ref.MODES]
    assert windows[0] != windows[1]
    assert coupled_ref.stop_time(paper_pair) == max(windows)
    assert paper_direct.stop == max(windows)
    assert paper_direct.step == ltra.max_step(max(windows))


def test_each_mode_follows_its_own_limit(table):
    pair = paper_like(table, "straddle", 1.0, 1000.0, 500.0, 0.01)
    even, odd = (pair.mode(which).ltra_limit * (1.0 - ltra.LIMIT_MARGIN) for which in coupled_ref.MODES)
    assert odd < even
    assert coupled_ref.modes(pair, 0.999 * odd) == {"even": "rlc", "odd": "rlc"}
    assert coupled_ref.modes(pair, 1.001 * odd) == {"even": "rlc", "odd": "rc"}
    assert coupled_ref.modes(pair, 0.999 * even) == {"even": "rlc", "odd": "rc"}
    assert coupled_ref.modes(pair, 1.001 * even) == {"even": "rc", "odd": "rc"}


def test_straddling_pair_runs_each_mode_its_own_way(table):
    pair = paper_like(table, "straddle", 1.0, 1000.0, 500.0, 0.01)
    direct  = coupled_ref.reference(pair, "direct")
    network = coupled_ref.reference(pair, "network")
    assert direct.modes == network.modes == {"even": "rlc", "odd": "rc"}
    assert_agree(direct, network)


# ----------------------------------------------------------------------------
# Direct combination against the network deck
# ----------------------------------------------------------------------------
def test_paper_coupled_direct_and_network_agree(paper_pair, paper_direct):
    network = coupled_ref.reference(paper_pair, "network")
    assert paper_direct.form == "direct" and network.form == "network"
    assert paper_direct.modes == network.modes == {"even": "rlc", "odd": "rlc"}
    assert_agree(paper_direct, network)


def test_paper_coupled_delay(paper_direct):
    assert paper_direct.delay == pytest.approx(124.14e-12, abs=0.05e-12)


def test_uncoupled_pair_matches_the_single_line(table):
    (single,) = lines.load_single(CASES / "paper_single.toml")
    pair = lines.Pair("uncoupled", single.length_cm, table["r11"], 0.0, table["l11"], 0.0,
                      table["c11"] + table["c12"], 0.0, single.source_ohm, single.load_pf, single.ramp_ps)
    alone = ltra.reference(single)
    for form in ("direct", "network"):
        result = coupled_ref.reference(pair, form)
        assert abs(result.delay - alone.delay) < DELAY_AGREEMENT
        assert abs(result.aggressor_far.max() - alone.v_far.max()) < PEAK_AGREEMENT
        assert np.max(np.abs(np.interp(alone.time, result.time, result.aggressor_far) - alone.v_far)) \
            < PEAK_AGREEMENT
        assert np.max(np.abs(result.victim_far)) < VICTIM_FLOOR
        assert np.max(np.abs(result.victim_near)) < VICTIM_FLOOR


def test_ramp_as_pwl_gives_the_same_network(paper_pair):
    ramp = [(0.0, 0.0), (paper_pair.ramp_ps * 1e-12, ltra.SWING)]
    assert_agree(coupled_ref.reference(paper_pair, "network"),
                 coupled_ref.reference(paper_pair, "network", pwl=ramp))


# ----------------------------------------------------------------------------
# Hand calculation: lossless, weakly coupled, open far end
# ----------------------------------------------------------------------------
def test_far_end_victim_against_the_modal_skew():
    # Before the first reflection returns, each mode's far end is twice its
    # divider Z0 / (Z0 + Rs) times the ramp, delayed by its own flight.
    pair = lines.Pair("lossless_weak", 2.0, 0.0, 0.0, 4.43834, 0.22192, 1.14512, 0.02290, 60.0, 0.0, 20.0)
    even, odd = pair.mode("even"), pair.mode("odd")
    assert even.flight - odd.flight == pytest.approx(4.38e-12, abs=0.01e-12)
    share = {line: line.z0 / (line.z0 + pair.source_ohm) for line in (even, odd)}

    def victim(time):
        return (share[even] * np.clip((time - even.flight) / even.ramp, 0.0, 1.0)
                - share[odd] * np.clip((time - odd.flight) / odd.ramp, 0.0, 1.0))

    corners = np.array([odd.flight, even.flight, odd.flight + odd.ramp, even.flight + even.ramp])
    expected = victim(corners).min()
    assert expected == pytest.approx(-0.109, abs=0.001)

    for form in ("direct", "network"):
        result = coupled_ref.reference(pair, form)
        assert result.far_peak_negative == pytest.approx(expected, rel=0.01)
        first = result.time < 2.0 * odd.flight
        assert result.victim_near[first].max() == pytest.approx(0.5 * (share[even] - share[odd]), rel=0.01)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("form", ["direct", "network"])
def test_garbled_pwl_fails_with_the_case_name(paper_pair, form):
    with pytest.raises(coupled_ref.ReferenceError, match="^paper_coupled: PWL times"):
        coupled_ref.reference(paper_pair, form, pwl=[(0.0, 0.0), (50e-12, 1.0), (40e-12, 1.0)])


@pytest.mark.parametrize("form", coupled_ref.FORMS)
@pytest.mark.parametrize("stop", [0.0, -1e-9, math.inf, "1n"])
def test_garbled_stop_fails_with_the_case_name(paper_pair, form, stop):
    with pytest.raises(coupled_ref.ReferenceError, match="^paper_coupled: stop"):
        coupled_ref.reference(paper_pair, form, stop=stop)


@pytest.mark.parametrize("stop", [0.0, "1n"])
def test_garbled_stop_of_a_single_line_fails_with_its_name(stop):
    (single,) = lines.load_single(CASES / "paper_single.toml")
    with pytest.raises(ltra.ReferenceError, match="^paper_single: stop"):
        ltra.reference(single, stop=stop)


def test_single_line_runs_to_a_given_stop():
    (single,) = lines.load_single(CASES / "paper_single.toml")
    own = ltra.reference(single)
    longer = ltra.reference(single, stop=2.0 * own.stop)
    assert longer.stop == 2.0 * own.stop
    assert longer.time[-1] == pytest.approx(longer.stop, rel=1e-6)
    assert abs(longer.delay - own.delay) < DELAY_AGREEMENT


def test_unknown_form_fails_with_the_case_name(paper_pair):
    with pytest.raises(coupled_ref.ReferenceError, match="^paper_coupled: form 'ladder'"):
        coupled_ref.reference(paper_pair, "ladder")


@pytest.mark.parametrize("form", ["direct", "network"])
def test_run_past_the_limit_stops_early_with_the_case_name(table, monkeypatch, form):
    pair = paper_like(table, "straddle", 1.0, 1000.0, 500.0, 0.01)
    monkeypatch.setattr(coupled_ref, "modes", lambda pair, stop, pwl=None: {"even": "rlc", "odd": "rlc"})
    with pytest.raises(coupled_ref.ReferenceError, match=r"^straddle\b.* stopped at 5\.3\d ns") as failure:
        coupled_ref.reference(pair, form)
    assert isinstance(failure.value, ltra.ReferenceError)


def test_short_network_waveform_fails_with_the_case_name(paper_pair, monkeypatch):
    def run_deck(text, name, folder):
        folder.mkdir(parents=True, exist_ok=True)
        time = np.linspace(0.0, 0.5e-9, 51)
        np.savetxt(folder / coupled_ref.WAVES, np.column_stack([time, np.ones_like(time)] * 5))
        return folder
    monkeypatch.setattr(runner, "run_deck", run_deck)
    with pytest.raises(coupled_ref.ReferenceError, match="^paper_coupled: network reference stopped at 0.50 ns"):
        coupled_ref.reference(paper_pair, "network")


# ----------------------------------------------------------------------------
# CPL
# ----------------------------------------------------------------------------
def test_cpl_deck_on_paper_coupled(paper_pair, paper_direct):
    result = coupled_ref.cpl(paper_pair)
    assert (result.form, result.modes, result.stop) == ("cpl", {"pair": "rlc"}, paper_direct.stop)
    assert abs(result.delay - paper_direct.delay) < 1e-12
    assert abs(result.far_peak_negative - paper_direct.far_peak_negative) < 2e-3


def test_failed_cpl_run_comes_back_as_a_failure(paper_pair, monkeypatch):
    def run_deck(text, name, folder):
        raise runner.SpiceError("ngspice failed on deck.sp: doAnalyses: TRAN:  Timestep too small")
    monkeypatch.setattr(runner, "run_deck", run_deck)
    (result,) = coupled_ref.references([paper_pair], form="cpl", jobs=1)
    assert isinstance(result, coupled_ref.FailedRun)
    assert (result.name, result.form) == ("paper_coupled", "cpl")
    assert result.reason.startswith("paper_coupled: cpl reference")
    assert "Timestep too small" in result.reason


def test_references_come_back_in_order(paper_pair, table):
    pair = paper_like(table, "short_pair", 0.5, table["r11"], 25.0, 0.01)
    results = coupled_ref.references([pair, paper_pair], form="network", jobs=1)
    assert [result.name for result in results] == ["short_pair", "paper_coupled"]
