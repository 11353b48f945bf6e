# ----------------------------------------------------------------------------
# test_offcap.py  off-state output capacitance and its AC check
# ----------------------------------------------------------------------------
import argparse
import math
import os
import re
from pathlib import Path

import pytest

from udwaveline.characterize import offcap
from udwaveline.checks import offcap as check
from udwaveline.kit import paths
from udwaveline.kit.corners import corner
from udwaveline.kit.models import ModelError
from udwaveline.spice import measure, runner

CASES  = Path(__file__).parent / "cases"
CELL   = "sky130_fd_sc_hd__ebufn_2"
CORNER = "tt_027C_1v80"
LEVELS = [{"A": 0}, {"A": 1}]
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# Reverse-biased junction with cjo = 2 fF, vj = 0.8 V and m = 0.5 swung over
# 0 to 1.8 V: Q = cjo vj / (1 - m) ((1 + 1.8 / vj)^(1 - m) - 1) = 2.5689 fC,
# which is 1.4272 fF over the swing. The switched capacitor adds 1.5 fF.
JUNCTION_FF = 2.0 * 0.8 / 0.5 * (math.sqrt(1.0 + 1.8 / 0.8) - 1.0) / 1.8
SWITCHED_FF = 1.5


@pytest.fixture
def build(tmp_path, monkeypatch):
    for key in list(os.environ):
        if key.startswith("SIGNOFF_"):
            monkeypatch.delenv(key)
    monkeypatch.setenv("UDWAVELINE_BUILD", str(tmp_path / "build"))
    monkeypatch.setattr(paths, "device_models", lambda: CASES / "char_models_empty.lib")
    return tmp_path / "build"


def arguments(*extra):
    parser = argparse.ArgumentParser()
    check.add_arguments(parser)
    return parser.parse_args(list(extra))


def run_check(capsys, netlist, *extra):
    status = check.main(arguments("--corner", CORNER, "--netlist", str(CASES / netlist), *extra))
    figures = dict(FIGURE.match(line).groups() for line in capsys.readouterr().out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}


def characterise(netlist):
    return offcap.off_capacitance(CELL, corner(CORNER), CASES / netlist, "Z", "TE_B", 1, LEVELS)


def cached_files(build):
    return list((build / "cache").rglob("*.json")) if (build / "cache").exists() else []


# ----------------------------------------------------------------------------
# Agreement rule
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("charge, inside", [(1.0499, True), (1.0501, False),
                                            (0.9501, True), (0.9499, False)])
def test_agreement_just_inside_and_outside_five_percent(charge, inside):
    assert check.agrees(charge, 1.0) is inside


def test_agreement_needs_a_positive_ac_figure():
    with pytest.raises(ValueError):
        check.difference_pct(1.0, 0.0)


@pytest.mark.parametrize("first, second", [((3.0, 2.6), (3.2, 2.9)), ((3.2, 2.9), (3.0, 2.6))])
def test_written_takes_the_larger_level_edge_by_edge(first, second):
    results = [offcap.OffState({"A": 0}, *first), offcap.OffState({"A": 1}, *second)]
    assert offcap.written(results) == (3.2, 3.2, 2.9)
    results = [offcap.OffState({"A": 0}, 3.0, 2.9), offcap.OffState({"A": 1}, 2.8, 3.1)]
    assert offcap.written(results) == (3.1, 3.0, 3.1)
    with pytest.raises(ValueError):
        offcap.written([])


def test_bias_points_are_slice_centres():
    points = check.bias_points(1.8, 20)
    assert points[0] == pytest.approx(0.045) and points[-1] == pytest.approx(1.755)
    assert len(points) == 20
    with pytest.raises(ValueError):
        check.bias_points(1.8, 1)


def test_ebufn_2_is_off_with_te_b_high_at_both_levels_of_a():
    plan = offcap.off_plan("ebufn_2")
    assert (plan.cell, plan.pin, plan.enable_pin, plan.off_level) == (CELL, "Z", "TE_B", 1)
    assert plan.data_levels == LEVELS
    with pytest.raises(ValueError):
        offcap.off_plan("inv_1")


# ----------------------------------------------------------------------------
# Plain and level-dependent capacitors
# ----------------------------------------------------------------------------
def test_plain_capacitor_by_both_measurements(build, capsys):
    for result in characterise("offcap_linear.spice"):
        assert result.rise == pytest.approx(0.003, rel=0.01)
        assert result.fall == pytest.approx(0.003, rel=0.01)

    status, figures = run_check(capsys, "offcap_linear.spice")
    assert status == 0
    for tag in ("a0", "a1"):
        assert figures[f"charge_{tag}_ff"] == pytest.approx(3.0, rel=0.01)
        assert figures[f"ac_{tag}_ff"] == pytest.approx(3.0, rel=0.01)
    assert figures["written_ff"] == pytest.approx(3.0, rel=0.01)
    assert figures["worst_difference_pct"] < 1.0


@pytest.mark.parametrize("netlist, larger", [("offcap_a1_larger.spice", 1), ("offcap_a0_larger.spice", 0)])
def test_larger_level_of_a_is_written(build, capsys, netlist, larger):
    expected = {larger: JUNCTION_FF + SWITCHED_FF, 1 - larger: JUNCTION_FF}
    results = characterise(netlist)
    for result in results:
        assert result.rise * 1e3 == pytest.approx(expected[result.levels["A"]], rel=0.01)
        assert result.fall * 1e3 == pytest.approx(expected[result.levels["A"]], rel=0.01)
    capacitance, rise, fall = offcap.written(results)
    assert capacitance * 1e3 == pytest.approx(expected[larger], rel=0.01)
    assert rise == max(result.rise for result in results)
    assert fall == max(result.fall for result in results)

    status, figures = run_check(capsys, netlist)
    assert status == 0
    for level, value in expected.items():
        assert figures[f"charge_a{level}_ff"] == pytest.approx(value, rel=0.01)
        assert figures[f"ac_a{level}_ff"] == pytest.approx(value, rel=0.01)
    assert figures["written_ff"] == pytest.approx(expected[larger], rel=0.01)
    assert figures["worst_difference_pct"] < 1.0


def test_result_comes_from_the_cache_the_second_time(build):
    first = characterise("offcap_linear.spice")
    assert len(cached_files(build)) == 1
    runs = list((build / "runs").rglob("deck.sp"))
    assert characterise("offcap_linear.spice") == first
    assert list((build / "runs").rglob("deck.sp")) == runs


def test_signoff_environment_sets_models_netlist_and_folder(build, tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(f'.lib "{CASES / "char_models_empty.lib"}" tt\n.temp 27\n')
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "offcap_linear.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", CORNER)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    assert check.main(arguments()) == 0
    out = capsys.readouterr().out
    assert "worst_difference_pct = " in out
    decks = sorted(path.parent.name for path in (tmp_path / "signoff" / "offcap").glob("*/deck.sp"))
    assert len(decks) == 3
    assert ".lib" not in (tmp_path / "signoff" / "offcap" / decks[0] / "deck.sp").read_text()


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------
def test_failing_simulation_stops_with_the_deck_and_writes_nothing(build, capsys):
    with pytest.raises(runner.SpiceError, match=r"deck\.sp"):
        characterise("offcap_broken.spice")
    assert not cached_files(build)
    with pytest.raises(runner.SpiceError, match=r"deck\.sp"):
        run_check(capsys, "offcap_broken.spice")
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("netlist, error", [("offcap_no_output.spice", runner.SpiceError),
                                            ("models_nokit_device.spice", ModelError),
                                            ("nokit.spice", FileNotFoundError)])
def test_missing_or_garbled_netlist_fails(build, capsys, netlist, error):
    with pytest.raises(error):
        run_check(capsys, netlist)
    assert capsys.readouterr().out == ""


def test_missing_extracted_netlist_or_corner_fails(build, capsys):
    with pytest.raises(FileNotFoundError, match="extract"):
        check.main(arguments("--corner", CORNER))
    with pytest.raises(KeyError, match="nokit"):
        check.main(arguments("--corner", "nokit", "--netlist", str(CASES / "offcap_linear.spice")))
    with pytest.raises(ValueError, match="corner"):
        check.main(arguments("--netlist", str(CASES / "offcap_linear.spice")))
    assert capsys.readouterr().out == ""


def test_header_with_a_different_temperature_fails(build, tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(f'.lib "{CASES / "char_models_empty.lib"}" tt\n.temp 150\n')
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(ValueError, match="150"):
        check.main(arguments("--corner", CORNER, "--header", str(header),
                             "--netlist", str(CASES / "offcap_linear.spice")))


@pytest.mark.parametrize("text", ["", "1e6 -1e-12\n", "1e6 -1e-12 -1.8e-8\n1e6 -1e-12 -1.8e-8\n",
                                  "1e6 -1e-12 garbled\n", "2e6 -1e-12 -1.8e-8\n"])
def test_missing_or_garbled_ac_result_fails(tmp_path, text):
    path = tmp_path / "p00.txt"
    if text:
        path.write_text(text)
    with pytest.raises(measure.MeasureError):
        check.ac_capacitance(path, 1e6)


def test_ac_result_and_non_positive_capacitance(tmp_path):
    # 3 fF at 1 MHz draws -j 2 pi 1e6 3e-15 A from a 1 V source
    path = tmp_path / "p00.txt"
    path.write_text(f"1e6 -1e-12 {-2 * math.pi * 1e6 * 3e-15:.9e}\n")
    assert check.ac_capacitance(path, 1e6) == pytest.approx(3e-15, rel=1e-6)
    path.write_text("1e6 -1e-12 1e-9\n")
    with pytest.raises(measure.MeasureError, match=r"deck\.sp"):
        check.read_sweep(tmp_path, [0.9], 1e6)


def test_missing_ramp_waveform_fails_with_the_deck(tmp_path):
    with pytest.raises(measure.MeasureError, match=r"deck\.sp"):
        offcap.read_states(tmp_path, CELL, "Z", LEVELS, 1.8)
