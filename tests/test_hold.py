# ----------------------------------------------------------------------------
# test_hold.py  holding resistance states, chords and table
# ----------------------------------------------------------------------------
import argparse
import math
from pathlib import Path

import pytest

from udwaveline.characterize import hold
from udwaveline.characterize.cells import CellSpec, cell_spec
from udwaveline.kit import paths
from udwaveline.kit.corners import EXTRAPOLATION_NOTE, corner
from udwaveline.spice import measure, runner

CASES = Path(__file__).parent / "cases"

# ideal cells of hold_ideal.spice
SPECS = {spec.name: spec for spec in [
    CellSpec("holdinv",           ("A",),         {"Y": "!A"},      {}),
    CellSpec("holdsquare",        ("A",),         {"Y": "!A"},      {}),
    CellSpec("holdnand",          ("A", "B"),     {"Y": "!(A&B)"},  {}),
    CellSpec("holdebuf",          ("A", "TE_B"),  {"Z": "A"},       {"Z": "TE_B"}),
    CellSpec("holdoffset_inside", ("A",),         {"Y": "!A"},      {}),
    CellSpec("holdoffset_past",   ("A",),         {"Y": "!A"},      {}),
]}


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("UDWAVELINE_BUILD", str(tmp_path / "build"))
    monkeypatch.setattr(paths, "device_models", lambda: CASES / "char_models_empty.lib")
    return tmp_path / "build"


def unit(cell, level, spec=None, netlist="hold_ideal.spice", corner_name="tt_027C_1v80"):
    return hold.HoldUnit(cell=cell, spec=spec or SPECS[cell], corner=corner(corner_name),
                         netlist=str(CASES / netlist), level=level)


def cached_files(build):
    return list((build / "cache").rglob("*.json")) if (build / "cache").exists() else []


# ----------------------------------------------------------------------------
# Holding states
# ----------------------------------------------------------------------------
def test_nor3_holds_high_in_one_state_and_low_in_seven():
    spec = cell_spec("nor3_1")
    assert hold.holding_states(spec, "Y", "high") == [{"A": 0, "B": 0, "C": 0}]
    low = hold.holding_states(spec, "Y", "low")
    assert len(low) == 7 and {"A": 0, "B": 0, "C": 0} not in low


def test_three_state_output_is_held_in_its_enabled_states_only():
    spec = cell_spec("ebufn_2")
    assert hold.holding_states(spec, "Z", "low") == [{"A": 0, "TE_B": 0}]
    assert hold.holding_states(spec, "Z", "high") == [{"A": 1, "TE_B": 0}]


def test_unknown_level_fails():
    with pytest.raises(ValueError, match="neither low nor high"):
        hold.holding_states(cell_spec("inv_1"), "Y", "mid")


@pytest.mark.parametrize("values, expected", [([1.82, 1.95], 1), ([1.95, 1.82], 0), ([0.3, 13.0, 2.0], 1)])
def test_weakest_state_in_both_orders(values, expected):
    assert hold.weakest_state(values) == expected


@pytest.mark.parametrize("values", [[], [1.0, 0.0], [1.0, -2.0], [1.0, math.nan], [1.0, math.inf], [1.0, None]])
def test_weakest_state_without_usable_values_fails(values):
    with pytest.raises(ValueError):
        hold.weakest_state(values)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def test_chord_on_the_resistor_cell_against_hand_calculation(build):
    # 100 mV over 2 kohm to VGND and over 3 kohm to VPWR
    low = hold.run_unit(unit("holdinv", "low"))
    high = hold.run_unit(unit("holdinv", "high"))
    assert (low.rhold_kohm, low.state) == (pytest.approx(2.0, rel=1e-3), "A=1")
    assert (high.rhold_kohm, high.state) == (pytest.approx(3.0, rel=1e-3), "A=0")
    assert low.excursion_mv == 100 and low.note == ""


def test_chord_is_not_the_slope(build):
    # the current doubles over the excursion: chord 1 kohm, slopes 2 and 0.667 kohm
    assert hold.run_unit(unit("holdsquare", "low")).rhold_kohm == pytest.approx(1.0, rel=1e-3)


def test_weakest_holding_state_is_reported(build):
    # high: both pull-ups 2.4 kohm, A alone 4 kohm, B alone 6 kohm
    high = hold.run_unit(unit("holdnand", "high"))
    assert (high.rhold_kohm, high.state) == (pytest.approx(6.0, rel=1e-3), "A=1 B=0")
    low = hold.run_unit(unit("holdnand", "low"))
    assert (low.rhold_kohm, low.state) == (pytest.approx(2.0, rel=1e-3), "A=1 B=1")


def test_disabled_three_state_leak_is_not_a_holding_state(build):
    low = hold.run_unit(unit("holdebuf", "low"))
    high = hold.run_unit(unit("holdebuf", "high"))
    assert (low.rhold_kohm, low.state) == (pytest.approx(2.0, rel=1e-3), "A=0 TE_B=0")
    assert (high.rhold_kohm, high.state) == (pytest.approx(3.0, rel=1e-3), "A=1 TE_B=0")


def test_current_just_inside_and_past_zero(build):
    # 1 mV left over 2 kohm is 0.5 uA, so 100 mV / 0.5 uA
    inside = hold.run_unit(unit("holdoffset_inside", "low"))
    assert inside.rhold_kohm == pytest.approx(200.0, rel=1e-3)
    before = cached_files(build)
    with pytest.raises(measure.MeasureError, match=r"not positive .*deck\.sp"):
        hold.run_unit(unit("holdoffset_past", "low"))
    assert cached_files(build) == before


def test_failing_deck_stops_with_its_path_and_writes_nothing(build):
    spec = CellSpec("broken", ("A",), {"X": "A"}, {})
    with pytest.raises(runner.SpiceError, match=r"deck\.sp"):
        hold.run_unit(unit("broken", "low", spec=spec, netlist="char_broken.spice"))
    assert cached_files(build) == []


def test_port_outside_the_spec_fails(build):
    spec = CellSpec("holdnand", ("A",), {"Y": "!A"}, {})
    with pytest.raises(runner.SpiceError, match="port B"):
        hold.run_unit(unit("holdnand", "low", spec=spec))



def test_inv_1_held_low_on_the_kit_netlist(tmp_path, monkeypatch, kit_cell):
    monkeypatch.setenv("UDWAVELINE_BUILD", str(tmp_path / "build"))
    netlist = kit_cell("inv_1")
    row = hold.run_unit(hold.HoldUnit(cell=paths.full_name("inv_1"), spec=cell_spec("inv_1"),
                                      corner=corner("tt_027C_1v80"), netlist=str(netlist), level="low"))
    assert 1.5 < row.rhold_kohm < 2.2 and row.state == "A=1"


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
@pytest.fixture
def ideal_cells(build, monkeypatch):
    monkeypatch.setattr(paths, "full_name", lambda name: name)
    monkeypatch.setattr(hold, "cell_list", lambda text: text.split(","))
    monkeypatch.setattr(hold, "cell_spec", lambda name: SPECS[name])
    monkeypatch.setattr(hold, "netlist_path", lambda name, parasitics: CASES / "hold_ideal.spice")


def arguments(text):
    parser = argparse.ArgumentParser()
    hold.add_arguments(parser)
    return parser.parse_args(text.split())


def test_command_writes_the_table(ideal_cells, tmp_path):
    output = tmp_path / "hold.csv"
    args = arguments(f"--cells holdinv,holdnand --corners tt_027C_1v80,tt_150C_1v80 --output {output} --jobs 1")
    assert hold.main(args) == 0
    first = output.read_text().splitlines()[0]
    assert first.startswith("# generated by udwaveline hold --cells holdinv,holdnand "
                            "--corners tt_027C_1v80,tt_150C_1v80")
    rows = hold.read_table(output)
    assert [(row.cell, row.corner, row.level) for row in rows][:4] == [
        ("holdinv", "tt_027C_1v80", "low"), ("holdinv", "tt_027C_1v80", "high"),
        ("holdinv", "tt_150C_1v80", "low"), ("holdinv", "tt_150C_1v80", "high")]
    assert len(rows) == 8
    assert all(row.note == (EXTRAPOLATION_NOTE if row.corner == "tt_150C_1v80" else "") for row in rows)
    assert (hold.largest(rows).cell, hold.largest(rows).rhold_kohm) == ("holdnand", 6.0)


def test_command_writes_no_table_when_a_cell_fails(ideal_cells, tmp_path):
    output = tmp_path / "hold.csv"
    args = arguments(f"--cells holdinv,holdoffset_past --corners tt_027C_1v80 --output {output} --jobs 1")
    with pytest.raises(measure.MeasureError, match=r"deck\.sp"):
        hold.main(args)
    assert not output.exists()


def test_command_defaults():
    args = arguments("")
    assert (args.cells, args.corners, args.output, args.jobs) == (
        "library", "library", "lib/holding_resistance.csv", 0)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
def rows_of(*values):
    return [hold.HoldRow(cell=f"cell{index}", corner="tt_027C_1v80", level="low", rhold_kohm=value,
                         state="A=1", excursion_mv=100.0, note="") for index, value in enumerate(values)]


@pytest.mark.parametrize("values, expected", [((1.82, 13.8), "cell1"), ((13.8, 1.82), "cell0")])
def test_largest_in_both_orders(values, expected):
    assert hold.largest(rows_of(*values)).cell == expected


def test_largest_of_no_rows_fails():
    with pytest.raises(ValueError):
        hold.largest([])


def test_table_keeps_values_and_the_corner_note(tmp_path):
    rows = rows_of(1.823616, 0.3401) + [hold.HoldRow("nor3_1", "tt_150C_1v80", "high", 13.5, "A=0 B=0 C=0",
                                                     100.0, EXTRAPOLATION_NOTE)]
    path = hold.write_table(tmp_path / "hold.csv", rows, "udwaveline hold --cells test")
    back = hold.read_table(path)
    assert [row.rhold_kohm for row in back] == [1.824, 0.3401, 13.5]
    assert back[2].note == EXTRAPOLATION_NOTE and back[2].state == "A=0 B=0 C=0"


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="missing.csv"):
        hold.read_table(tmp_path / "missing.csv")


GOOD = ("# generated by udwaveline hold\n"
        "cell,corner,level,rhold_kohm,state,excursion_mv,note\n"
        "inv_1,tt_027C_1v80,low,1.824,A=1,100,\n"
        "nor3_1,tt_150C_1v80,high,13.5,A=0 B=0 C=0,100,150 C extrapolates the kit's device models\n")


def test_good_table_reads(tmp_path):
    path = tmp_path / "hold.csv"
    path.write_text(GOOD)
    assert [row.cell for row in hold.read_table(path)] == ["inv_1", "nor3_1"]


@pytest.mark.parametrize("old, new, line", [
    ("# generated by udwaveline hold\n", "", 1),
    (",note\n", ",remark\n", 2),
    ("low,1.824", "low,1.8.24", 3),
    ("low,1.824", "low,0", 3),
    ("low,1.824", "low,-1.824", 3),
    ("low,1.824", "low,nan", 3),
    ("low,1.824", "middle,1.824", 3),
    ("A=1,100", "A=1,", 3),
    ("A=1,100", "A:1,100", 3),
    ("tt_027C_1v80", "nokit", 3),
    (",100,\n", ",100\n", 3),
    (",100,150 C extrapolates the kit's device models\n", ",100,\n", 4),
])
def test_garbled_table_fails_with_its_line(tmp_path, old, new, line):
    path = tmp_path / "hold.csv"
    assert old in GOOD
    path.write_text(GOOD.replace(old, new, 1))
    with pytest.raises(hold.TableError, match=rf"hold\.csv line {line}"):
        hold.read_table(path)
