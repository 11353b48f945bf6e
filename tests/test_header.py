# ----------------------------------------------------------------------------
# test_header.py  shipped header and grid reader tests
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from udwaveline.kit import paths
from udwaveline.kit.header import HeaderError, read_grid, read_header

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "header_small.lib"


# ----------------------------------------------------------------------------
# header keys
# ----------------------------------------------------------------------------
def test_small_header_values():
    header = read_header(SMALL)
    assert header.input_threshold_pct_rise == 50.0
    assert header.slew_lower_threshold_pct_fall == 20.0
    assert header.slew_upper_threshold_pct_rise == 80.0
    assert header.slew_derate_from_library == 1.0
    assert header.time_unit.scale == pytest.approx(1e-9)
    assert header.time_unit.text == '"1ns"'
    assert header.pulling_resistance_unit.scale == pytest.approx(1e3)
    assert header.leakage_power_unit.scale == pytest.approx(1e-9)
    assert header.capacitive_load_unit.scale == pytest.approx(1e-12)
    assert header.capacitive_load_unit.text == '(1.0000000000, "pf")'
    assert header.value("output_threshold_pct_fall") == 50.0
    assert header.value("time_unit") == pytest.approx(1e-9)


def test_missing_key_is_named():
    with pytest.raises(HeaderError, match="slew_upper_threshold_pct_fall"):
        read_header(CASES / "header_missing_key.lib")


def test_garbled_number_is_named():
    with pytest.raises(HeaderError, match="input_threshold_pct_rise.*fifty"):
        read_header(CASES / "header_garbled_key.lib")


def test_garbled_unit_is_named():
    with pytest.raises(HeaderError, match="time_unit.*1parsec"):
        read_header(CASES / "header_garbled_unit.lib")


def test_header_error_is_kit_error():
    assert issubclass(HeaderError, paths.KitError)


def test_missing_file_names_path(tmp_path):
    missing = tmp_path / "nokit.lib"
    with pytest.raises(HeaderError, match="nokit.lib"):
        read_header(missing)
    with pytest.raises(HeaderError, match="nokit.lib"):
        read_grid("inv_1", missing)


def test_kit_header():
    header = read_header()
    assert header.time_unit.scale == pytest.approx(1e-9)
    assert header.capacitive_load_unit.scale == pytest.approx(1e-12)
    assert (header.slew_lower_threshold_pct_rise < header.output_threshold_pct_rise
            < header.slew_upper_threshold_pct_rise)


# ----------------------------------------------------------------------------
# grids
# ----------------------------------------------------------------------------
def test_grid_found_by_variable_name():
    slews, loads = read_grid("inv_1", SMALL)
    assert slews == [0.02, 0.4]
    assert loads == [0.001, 0.01, 0.1]


def test_grid_prefers_table_index():
    slews, loads = read_grid("sky130_fd_sc_hd__buf_1", SMALL)
    assert slews == [0.05, 0.5]
    assert loads == [0.002, 0.2]


def test_grid_missing_variable_is_named():
    with pytest.raises(HeaderError, match="nand2_1.*total_output_net_capacitance"):
        read_grid("nand2_1", SMALL)


def test_grid_missing_cell_is_named():
    with pytest.raises(HeaderError, match="sky130_fd_sc_hd__nor3_1"):
        read_grid("nor3_1", SMALL)


def test_kit_grid():
    slews, loads = read_grid("inv_1")
    assert len(slews) > 1 and len(loads) > 1
    assert all(later > earlier for earlier, later in zip(slews, slews[1:]))
    assert all(later > earlier for earlier, later in zip(loads, loads[1:]))
