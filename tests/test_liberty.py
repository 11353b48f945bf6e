# ----------------------------------------------------------------------------
# test_liberty.py  Liberty writer, reader and interpolation tests
# ----------------------------------------------------------------------------
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from udwaveline import __version__
from udwaveline.characterize.model import ECSM_FRACTIONS, Arc, CellModel, EcsmTable, Pin, Table
from udwaveline.kit import corners
from udwaveline.kit.header import read_header
from udwaveline.liberty import syntax
from udwaveline.liberty.interp import interpolate, interpolate_ecsm
from udwaveline.liberty.reader import read_library
from udwaveline.liberty.writer import check_extrapolation_note, write_library

CASES     = Path(__file__).parent / "cases"
GENERATOR = "udwaveline liberty --corner {}"
ROOM      = corners.corner("tt_027C_1v80")
HOT       = corners.corner("tt_150C_1v80")
FLAGGED   = re.compile(r"warning|error", re.IGNORECASE)


# ----------------------------------------------------------------------------
# made-up cell models
# ----------------------------------------------------------------------------
def _table(slews, loads, offset):
    values = [[offset + 0.5 * slew + 3.0 * load + 2.0 * slew * load for load in loads]
              for slew in slews]
    return Table(list(slews), list(loads), values)


def _ecsm(table):
    times = [[[value * (0.2 + fraction) for fraction in ECSM_FRACTIONS] for value in row]
             for row in table.values]
    return EcsmTable(list(table.index_1), list(table.index_2), list(ECSM_FRACTIONS), times)


def _arc(related, pin, sense, slews, loads, ecsm=True, **extra):
    arc = Arc(related, pin, sense,
              cell_rise=_table(slews, loads, 0.031), cell_fall=_table(slews, loads, 0.027),
              rise_transition=_table(slews, loads, 0.019),
              fall_transition=_table(slews, loads, 0.013), **extra)
    if ecsm:
        arc.ecsm_rise = _ecsm(arc.rise_transition)
        arc.ecsm_fall = _ecsm(arc.fall_transition)
    return arc


def _cells():
    slews = [0.01, 0.0713, 0.4, 1.5]
    loads = [0.0005, 0.00731, 0.03, 0.12]
    inverter = CellModel(
        "sky130_fd_sc_hd__inv_1", 3.7536,
        [Pin("A", "input", capacitance=0.00232, rise_capacitance=0.00241, fall_capacitance=0.00223),
         Pin("Y", "output", function="(!A)")],
        [_arc("A", "Y", "negative_unate", slews, loads)])
    enable = CellModel(
        "sky130_fd_sc_hd__ebufn_2", 11.2608,
        [Pin("A", "input", capacitance=0.00182),
         Pin("TE_B", "input", capacitance=0.00408),
         Pin("Z", "output", function="(A)", three_state="(TE_B)")],
        [_arc("A", "Z", "positive_unate", slews[:3], loads),
         _arc("TE_B", "Z", "negative_unate", slews[:2], loads[1:], ecsm=False,
              timing_type="three_state_enable", when="A")])
    return [inverter, enable]


@pytest.fixture(scope="module")
def header():
    return read_header(CASES / "header_small.lib")


@pytest.fixture(scope="module")
def written(tmp_path_factory, header):
    path = tmp_path_factory.mktemp("liberty") / "udwaveline_tt_027C_1v80.lib"
    write_library(_cells(), ROOM, header, path, GENERATOR.format(ROOM.name))
    return path


# ----------------------------------------------------------------------------
# interpolation
# ----------------------------------------------------------------------------
# corners of the last interval: 0.30 at (0.5, 0.05), 0.70 at (0.5, 0.2),
# 0.45 at (1.0, 0.05), 1.10 at (1.0, 0.2)
GRID_SLEWS = [0.1, 0.5, 1.0]
GRID_LOADS = [0.01, 0.05, 0.2]
NLDM = Table(GRID_SLEWS, GRID_LOADS, [[0.05, 0.12, 0.40],
                                      [0.09, 0.30, 0.70],
                                      [0.16, 0.45, 1.10]])
ECSM = EcsmTable(GRID_SLEWS, GRID_LOADS, [0.2, 0.8], [
    [[0.01, 0.03], [0.02, 0.05], [0.08, 0.20]],
    [[0.03, 0.06], [0.30, 0.50], [0.70, 0.90]],
    [[0.05, 0.09], [0.45, 0.80], [1.10, 1.70]]])


def test_interpolate_last_interval():
    # slew 0.8 gives u = 0.6, load 0.1 gives v = 1/3
    # 0.4*2/3*0.30 + 0.4/3*0.70 + 0.6*2/3*0.45 + 0.6/3*1.10 = 0.08 + 0.09333 + 0.18 + 0.22
    assert interpolate(NLDM, 0.8, 0.1) == pytest.approx(0.573333333, abs=1e-9)


def test_interpolate_ecsm_last_interval():
    # first point as above, second 0.4*2/3*0.50 + 0.4/3*0.90 + 0.6*2/3*0.80 + 0.6/3*1.70
    times = interpolate_ecsm(ECSM, 0.8, 0.1)
    assert times == pytest.approx([0.573333333, 0.913333333], abs=1e-9)


def test_interpolate_on_grid_points():
    assert interpolate(NLDM, 0.1, 0.01) == pytest.approx(0.05)
    assert interpolate(NLDM, 1.0, 0.2) == pytest.approx(1.10)
    assert interpolate_ecsm(ECSM, 0.5, 0.05) == pytest.approx([0.30, 0.50])


@pytest.mark.parametrize("slew, load", [(0.09, 0.1), (1.01, 0.1), (0.8, 0.009), (0.8, 0.21),
                                        (math.nan, 0.1)])
def test_interpolate_outside_grid_fails(slew, load):
    with pytest.raises(ValueError):
        interpolate(NLDM, slew, load)
    with pytest.raises(ValueError):
        interpolate_ecsm(ECSM, slew, load)


# ----------------------------------------------------------------------------
# writer
# ----------------------------------------------------------------------------
def test_failed_write_leaves_no_file(tmp_path, header):
    cells = _cells()
    cells[1].arcs[0].cell_rise.values[1][2] = math.nan
    path = tmp_path / "udwaveline_tt_027C_1v80.lib"

    with pytest.raises(ValueError):
        write_library(cells, ROOM, header, path, GENERATOR.format(ROOM.name))
    assert list(tmp_path.iterdir()) == []

    path.write_text("previous\n")
    with pytest.raises(ValueError):
        write_library(cells, ROOM, header, path, GENERATOR.format(ROOM.name))
    assert list(tmp_path.iterdir()) == [path]
    assert path.read_text() == "previous\n"


def test_extrapolation_note(tmp_path, header, written):
    path = tmp_path / "udwaveline_tt_150C_1v80.lib"
    write_library(_cells()[:1], HOT, header, path, GENERATOR.format(HOT.name))
    text = path.read_text()
    assert corners.EXTRAPOLATION_NOTE in syntax.leading_comment(text)
    check_extrapolation_note(path, HOT)
    check_extrapolation_note(written, ROOM)

    stripped = tmp_path / "stripped.lib"
    stripped.write_text(text.replace(corners.EXTRAPOLATION_NOTE, "extrapolation"))
    with pytest.raises(syntax.LibertyError, match="lacks the note"):
        check_extrapolation_note(stripped, HOT)
    with pytest.raises(syntax.LibertyError):
        check_extrapolation_note(path, ROOM)


def test_generator_in_comment(written):
    comment = syntax.leading_comment(written.read_text())
    assert f"udwaveline {__version__}, " + GENERATOR.format(ROOM.name) in comment
    assert corners.EXTRAPOLATION_NOTE not in comment


# ----------------------------------------------------------------------------
# reader
# ----------------------------------------------------------------------------
def _close(first, second):
    if isinstance(first, list):
        return len(first) == len(second) and all(map(_close, first, second))
    if isinstance(first, float) and isinstance(second, float):
        return second == pytest.approx(first, rel=1e-5, abs=1e-12)
    if hasattr(first, "__dataclass_fields__"):
        return type(first) is type(second) and all(
            _close(getattr(first, name), getattr(second, name)) for name in first.__dataclass_fields__)
    return first == second


def test_round_trip(written, header):
    info, cells = read_library(written)
    assert info["library"] == "udwaveline_tt_027C_1v80"
    assert info["header"] == header
    assert info["nom_voltage"] == ROOM.vdd and info["nom_temperature"] == ROOM.temp
    assert info["voltage_map"] == {"VPWR": ROOM.vdd, "VGND": 0.0, "VPB": ROOM.vdd, "VNB": 0.0}

    expected = _cells()
    assert [cell.name for cell in cells] == [cell.name for cell in expected]
    for cell, model in zip(cells, expected):
        for arc, original in zip(cell.arcs, model.arcs):
            assert _close(arc, original), arc.key
        assert _close(cell, model), cell.name


def test_reader_follows_template_order():
    _, cells = read_library(CASES / "liberty_swapped_axes.lib")
    table = cells[0].arcs[0].cell_rise
    assert table.index_1 == [0.02, 0.4]
    assert table.index_2 == [0.001, 0.01, 0.1]
    assert table.values == [[0.11, 0.21, 0.31], [0.12, 0.22, 0.32]]


def test_reader_missing_file_names_path(tmp_path):
    with pytest.raises(syntax.LibertyError, match="nokit.lib"):
        read_library(tmp_path / "nokit.lib")
    with pytest.raises(syntax.LibertyError, match="nokit.lib"):
        check_extrapolation_note(tmp_path / "nokit.lib", HOT)


# ----------------------------------------------------------------------------
# OpenSTA and Yosys
# ----------------------------------------------------------------------------
def _run(command, folder):
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not on PATH")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    flagged = [line for line in output.splitlines() if FLAGGED.search(line)]
    assert not flagged, "\n".join(flagged)
    return output


def test_opensta_reads_without_warning(written):
    folder = written.parent
    (folder / "top.v").write_text(
        "module top (a, y);\n  input a;\n  output y;\n"
        "  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y));\nendmodule\n")
    (folder / "read.tcl").write_text(
        f"read_liberty {written.name}\n"
        "read_verilog top.v\n"
        "link_design top\n"
        "set_input_transition 0.3 [get_ports a]\n"
        "set_load 0.05 [get_ports y]\n"
        'puts "rise [get_property [get_pins u1/Y] slew_max_rise]"\n'
        'puts "fall [get_property [get_pins u1/Y] slew_max_fall]"\n')
    output = _run(["sta", "-no_init", "-no_splash", "-exit", "read.tcl"], folder)

    # the transition tables must survive the ECSM sets nested inside them
    arc = _cells()[0].arcs[0]
    slews = dict(re.findall(r"^(rise|fall) ([-0-9.eE+]+)$", output, re.M))
    assert float(slews["rise"]) == pytest.approx(interpolate(arc.rise_transition, 0.3, 0.05), abs=2e-6)
    assert float(slews["fall"]) == pytest.approx(interpolate(arc.fall_transition, 0.3, 0.05), abs=2e-6)


def test_yosys_reads_without_warning(written):
    output = _run(["yosys", "-p", f"read_liberty -lib {written.name}"], written.parent)
    assert "Imported 2 cell types" in output


# ----------------------------------------------------------------------------
# Cells left out by their kit median
# ----------------------------------------------------------------------------
def test_liberty_leaves_out_the_cells_that_miss_their_kit_median(tmp_path, monkeypatch):
    import json
    from udwaveline import library
    from udwaveline.characterize import cells, flow
    from udwaveline.characterize.model import save_cell

    build = tmp_path / "build"
    monkeypatch.setenv("UDWAVELINE_BUILD", str(build))
    monkeypatch.setitem(cells.LISTS, "committed", ("inv_1", "ebufn_2"))
    for corner in ("tt_027C_1v80", "tt_150C_1v80"):
        folder = flow.char_dir("rc", corner)
        folder.mkdir(parents=True)
        for model in _cells():
            save_cell(model, folder / f"{model.name}.json")
    table = tmp_path / "kit_median.csv"
    table.write_text("cell,corner,entries,median_pct\n"
                     "inv_1,tt_027C_1v80,10,10.000400\nebufn_2,tt_027C_1v80,10,10.000000\n")
    names = ["inv_1", "ebufn_2"]

    def written(folder, corner):
        return [model.name for model in read_library(build / folder / corner / f"udwaveline_{corner}.lib")[1]]

    library.write_liberty(names, "tt_027C_1v80", table=table)
    assert written("lib", "tt_027C_1v80") == ["sky130_fd_sc_hd__ebufn_2"]
    sample = read_library(build / "lib" / "sample" / "udwaveline_sample_tt_027C_1v80.lib")[1]
    assert [model.name for model in sample] == ["sky130_fd_sc_hd__ebufn_2"]
    items = json.loads((build / "left_out.json").read_text())
    assert [(item["kind"], item["cell"], item["corner"], item["error_pct"]) for item in items] == \
        [("cell", "sky130_fd_sc_hd__inv_1", "tt_027C_1v80", 10.0004)]

    # every cell goes to lib_whole, and a corner without a kit table keeps both
    library.write_liberty(names, "tt_027C_1v80", whole=True, table=table)
    assert written("lib_whole", "tt_027C_1v80") == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__ebufn_2"]
    library.write_liberty(names, "tt_150C_1v80", table=table)
    assert written("lib", "tt_150C_1v80") == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__ebufn_2"]

    # a corner that would keep no cell stops
    table.write_text("cell,corner,entries,median_pct\ninv_1,tt_027C_1v80,10,12\nebufn_2,tt_027C_1v80,10,11\n")
    with pytest.raises(RuntimeError, match="every cell"):
        library.write_liberty(names, "tt_027C_1v80", table=table)
