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


def run(*liberty):
    parser = argparse.ArgumentParser()
    mapping.add_arguments(parser)
    return mapping.main(parser.parse_args(["--liberty", *map(str, liberty)]))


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
