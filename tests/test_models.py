# ----------------------------------------------------------------------------
# test_models.py  reduced device model file
# ----------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from udwaveline.characterize import arcs
from udwaveline.characterize.cells import cell_list, cell_spec
from udwaveline.characterize.flow import thresholds_from_header
from udwaveline.characterize.transient import ArcUnit, run_unit
from udwaveline.kit import models, paths
from udwaveline.kit.corners import corner
from udwaveline.kit.header import read_grid, read_header

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("UDWAVELINE_BUILD", str(tmp_path / "build"))
    return tmp_path / "build"



# ----------------------------------------------------------------------------
# Same figures under both model files
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("cell", cell_list("sample"))
def test_grid_point_equal_under_full_section_and_reduced_file(build, kit_cell, cell):
    netlist = kit_cell(cell)
    spec = cell_spec(cell)
    arc = arcs.derive_arcs(spec.inputs, spec.outputs, spec.three_state)[0]
    slews, loads = read_grid(paths.full_name(cell))
    point = (slews[1], loads[1])
    results = []
    for full in (True, False):
        unit = ArcUnit(cell=paths.full_name(cell), corner=corner("tt_027C_1v80"), arc=arc.key,
                       related_pin=arc.related_pin, pin=arc.pin, sense=arc.senses[0], state=arc.states[0],
                       netlist=str(netlist), thresholds=thresholds_from_header(read_header()),
                       points=[point], full_models=full, tag="_full" if full else "_reduced")
        results.append(run_unit(unit)[0])
    full, reduced = results
    for edge in ("rise", "fall"):
        for figure in ("delay", "transition"):
            assert reduced[edge][figure] == pytest.approx(full[edge][figure], rel=1e-6, abs=0)
        assert reduced[edge]["ecsm"] == pytest.approx(full[edge]["ecsm"], rel=1e-6, abs=0)


# ----------------------------------------------------------------------------
# Contents and name
# ----------------------------------------------------------------------------
def test_reduced_file_holds_exactly_the_named_devices(build, kit_cell):
    path = models.reduced_models("tt", [kit_cell("buf_8")])
    names = sorted(models.subcircuits(path.read_text()))
    assert names == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]


def test_netlist_naming_a_missing_device_fails_with_its_name(build):
    with pytest.raises(models.ModelError, match="nokit_nfet"):
        models.reduced_models("tt", [CASES / "models_nokit_device.spice"])


def test_missing_section_fails_with_its_name(build, kit_cell):
    with pytest.raises(models.ModelError, match="nokit"):
        models.reduced_models("nokit", [kit_cell("inv_1")])


def test_changed_kit_file_gives_a_new_name(build, kit_cell, tmp_path):
    netlist = kit_cell("inv_1")
    original = paths.device_models().parent
    copy = tmp_path / "combined"
    shutil.copytree(original, copy, ignore=shutil.ignore_patterns("corners", "rescap", "*.gds"))
    first = models.reduced_models("tt", [netlist], library=copy / "sky130.lib.spice", folder=tmp_path / "m")
    again = models.reduced_models("tt", [netlist], library=copy / "sky130.lib.spice", folder=tmp_path / "m2")
    assert first.name == again.name

    parameters = copy / "continuous" / "parameters_fet_tt.spice"
    parameters.write_text(parameters.read_text() + "\n.param nokit_changed = 1\n")
    changed = models.reduced_models("tt", [netlist], library=copy / "sky130.lib.spice", folder=tmp_path / "m")
    assert changed.name != first.name
    assert "nokit_changed" in changed.read_text()


def test_header_lib_line_becomes_the_reduced_include(build, kit_cell):
    header = f'.lib "{paths.device_models()}" tt\n.temp 27'
    text = models.reduce_header(header, [kit_cell("inv_1")])
    lines = text.splitlines()
    assert lines[0].startswith(".include ") and "build/models/sky130_tt_" in lines[0]
    assert lines[1] == ".temp 27"
