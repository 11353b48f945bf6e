# ----------------------------------------------------------------------------
# test_mapping.py  Yosys mapping check and its failures
# ----------------------------------------------------------------------------
import argparse
import re
import shutil
from pathlib import Path

import pytest

from udwaveline.checks import mapping

CASES  = Path(__file__).parent / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("UDWAVELINE_BUILD", str(tmp_path / "build"))
    return tmp_path / "build"


@pytest.fixture
def no_yosys(monkeypatch):
    def refuse(folder):
        raise AssertionError("yosys was run")
    monkeypatch.setattr(mapping, "run_yosys", refuse)


def run(*liberty, pending=None):
    parser = argparse.ArgumentParser()
    mapping.add_arguments(parser)
    extra = ["--pending", str(pending)] if pending else []
    return mapping.main(parser.parse_args(["--liberty", *map(str, liberty), *extra]))


def pending_list(tmp_path, library):
    path = tmp_path / "pending"
    path.write_text(f"udwaveline:mapping:{library}  miss: inv_1 left out at this corner (11.5%)\n")
    return path


def figures(text):
    return {match[1]: float(match[2]) for match in map(FIGURE.match, text.splitlines()) if match}


# ----------------------------------------------------------------------------
# Failures before Yosys
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("case, cell", [("no_inv", "sky130_fd_sc_hd__inv_1"),
                                        ("no_nand", "sky130_fd_sc_hd__nand2_1"),
                                        ("no_buffer", "sky130_fd_sc_hd__buf_8")])
def test_missing_cell_fails_before_yosys(case, cell, build, no_yosys, capsys):
    assert run(CASES / f"mapping_{case}.lib") == 1
    output = capsys.readouterr()
    assert cell in output.err
    assert "FAIL" in output.out
    assert not figures(output.out)
    assert not (build / "mapping").exists()


def corner_copy(tmp_path, case, library):
    path = tmp_path / f"{library}.lib"
    path.write_text((CASES / f"mapping_{case}.lib").read_text()
                    .replace(f'library ("mapping_{case}")', f'library ("{library}")'))
    return path


def left_out(tmp_path, cells, corner="tt_027C_1v80"):
    from udwaveline.pending import write_left_out
    return write_left_out([{"kind": "cell", "cell": f"sky130_fd_sc_hd__{cell}", "corner": corner, "arc": None,
                            "error_pct": 11.5, "error_ps": 0.0, "reason": "kit median"} for cell in cells],
                          tmp_path / "left_out.json")


def run_listed(tmp_path, *liberty, library="udwaveline_tt_027C_1v80"):
    parser = argparse.ArgumentParser()
    mapping.add_arguments(parser)
    return mapping.main(parser.parse_args(["--liberty", *map(str, liberty), "--pending",
                                           str(pending_list(tmp_path, library)),
                                           "--left-out", str(tmp_path / "left_out.json")]))


def test_library_lacking_a_left_out_inverter_is_a_listed_miss(tmp_path, build, monkeypatch, capsys):
    monkeypatch.setattr(mapping, "check_liberty", lambda liberty, name, cells: None)
    left_out(tmp_path, ["inv_1"])
    listed = corner_copy(tmp_path, "no_inv", "udwaveline_tt_027C_1v80")
    assert run_listed(tmp_path, listed, CASES / "mapping_good.lib") == 0
    output = capsys.readouterr().out
    assert "listed miss" in output and "1 of 2 Liberty files map" in output


def test_listed_miss_needs_the_missing_cell_left_out_at_that_corner(tmp_path, build, no_yosys, capsys):
    left_out(tmp_path, ["inv_1"], corner="tt_150C_1v80")
    assert run_listed(tmp_path, corner_copy(tmp_path, "no_inv", "udwaveline_tt_027C_1v80")) == 1
    assert "not left out at tt_027C_1v80" in capsys.readouterr().err


def test_listed_miss_does_not_excuse_another_missing_cell(tmp_path, build, no_yosys, capsys):
    left_out(tmp_path, ["inv_1", "nand2_1"])
    assert run_listed(tmp_path, corner_copy(tmp_path, "no_buffer", "udwaveline_tt_027C_1v80")) == 1
    assert "sky130_fd_sc_hd__buf_8 or sky130_fd_sc_hd__clkbuf_4 not left out" in capsys.readouterr().err


def test_listed_row_of_another_library_does_not_cover_a_miss(tmp_path, build, no_yosys, capsys):
    left_out(tmp_path, ["inv_1"])
    listed = corner_copy(tmp_path, "no_inv", "udwaveline_tt_027C_1v80")
    assert run_listed(tmp_path, listed, library="udwaveline_tt_150C_1v80") == 1
    error = capsys.readouterr().err
    assert "sky130_fd_sc_hd__inv_1" in error and "was not mapped here" in error


def test_listed_library_that_has_its_cells_fails(tmp_path, build, no_yosys, capsys):
    left_out(tmp_path, ["inv_1"])
    assert run_listed(tmp_path, CASES / "mapping_good.lib", library="mapping_good") == 1
    assert "lists it as a miss" in capsys.readouterr().err


def test_only_listed_misses_fail(tmp_path, build, no_yosys, capsys):
    left_out(tmp_path, ["inv_1"])
    assert run_listed(tmp_path, corner_copy(tmp_path, "no_inv", "udwaveline_tt_027C_1v80")) == 1
    assert "no Liberty file was mapped" in capsys.readouterr().err


@pytest.mark.parametrize("path, message", [(CASES / "mapping_garbled.lib", "not closed"),
                                           (CASES / "nokit.lib", "nokit.lib")])
def test_garbled_or_missing_liberty_fails(path, message, build, no_yosys, capsys):
    assert run(path) == 1
    assert message in capsys.readouterr().err


def test_shared_library_name_fails(tmp_path, build, monkeypatch, capsys):
    checked = []
    monkeypatch.setattr(mapping, "check_liberty", lambda liberty, name, cells: checked.append(liberty))
    copy = shutil.copy(CASES / "mapping_good.lib", tmp_path / "copy.lib")
    assert run(CASES / "mapping_good.lib", copy) == 1
    assert "both library mapping_good" in capsys.readouterr().err
    assert checked == [str(CASES / "mapping_good.lib")]


def test_missing_yosys_fails(tmp_path, build, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert run(CASES / "mapping_good.lib") == 1
    assert "yosys is not on PATH" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Netlist and log checks
# ----------------------------------------------------------------------------
NETLIST = {"modules": {
    "sky130_fd_sc_hd__inv_1": {"attributes": {"blackbox": "00000000000000000000000000000001"},
                               "cells": {}},
    "mapping_design": {"attributes": {"top": "00000000000000000000000000000001"},
                       "cells": {"u1": {"type": "sky130_fd_sc_hd__inv_1"},
                                 "u2": {"type": "$_AND_"},
                                 "u3": {"type": "sky130_fd_sc_hd__nand2_1"}}}}}


def test_foreign_cell_is_found():
    cells = mapping.netlist_cells(NETLIST)
    library = {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"}
    assert len(cells) == 3
    assert mapping.foreign_cells(cells, library) == [("mapping_design", "u2", "$_AND_")]


@pytest.mark.parametrize("text", ["{}", '{"modules": {"other": {"cells": {}}}}'])
def test_netlist_without_top_fails(tmp_path, text):
    path = tmp_path / "mapped.json"
    path.write_text(text)
    with pytest.raises(mapping.MappingError, match="no module mapping_design"):
        mapping.netlist_cells(mapping.read_netlist(path))


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "mapped.json"
    path.write_text('{"modules": {')
    with pytest.raises(mapping.MappingError, match="not a JSON netlist"):
        mapping.read_netlist(path)


def test_log_problems():
    lines = [
        "Imported 4 cell types from liberty file.",
        "-- Executing script file `build/mapping/error_warning/map.ys' --",
        'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").',
        "Warning: Found unsupported expression 'A^' in pin attribute of cell 'x'",
        "ABC: Warnings: genlib library reader cannot detect the buffer gate.",
        "ABC: ** cmd error: aborting 'source abc.script'",
        "ERROR: ABC failed with status B"]
    assert mapping.log_problems("\n".join(lines)) == lines[3:]


# ----------------------------------------------------------------------------
# Mapping with Yosys
# ----------------------------------------------------------------------------
def need_yosys():
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")


def test_good_liberty_maps(build, capsys):
    need_yosys()
    assert run(CASES / "mapping_good.lib") == 0
    output = capsys.readouterr().out
    values = figures(output)
    assert values["mapping_mapping_good_cells"] > 0
    assert values["mapping_mapping_good_foreign_cells"] == 0
    assert "mapping: pass" in output
    assert (build / "mapping" / "mapping_good" / "mapped.json").is_file()


@pytest.mark.parametrize("design, message", [
    ("module mapping_design (a, y);\n    input a\n", "yosys failed"),
    ("module mapping_design (clock, d, q);\n    input clock, d;\n    output reg q;\n"
     "    always @(posedge clock) q <= d;\nendmodule\n", "not in the library"),
])
def test_bad_design_fails(design, message, tmp_path, build, monkeypatch, capsys):
    need_yosys()
    path = tmp_path / "design.v"
    path.write_text(design)
    monkeypatch.setattr(mapping, "DESIGN", path)
    assert run(CASES / "mapping_good.lib") == 1
    assert message in capsys.readouterr().err
