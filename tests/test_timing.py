# ----------------------------------------------------------------------------
# test_timing.py  deck timing figures on an ideal cell
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from udwaveline.characterize.cells import CellSpec
from udwaveline.kit import header, paths
from udwaveline.report import timing

CASES = Path(__file__).parent / "cases"
THRESHOLDS = {"input": 0.5, "output": 0.5, "slew_lower": 0.2, "slew_upper": 0.8, "derate": 1.0}


def test_timing_figures_on_the_ideal_buffer(tmp_path, monkeypatch):
    monkeypatch.setenv("UDWAVELINE_BUILD", str(tmp_path))
    monkeypatch.setattr(paths, "device_models", lambda: CASES / "char_models_empty.lib")
    monkeypatch.setattr(paths, "full_name", lambda name: name)
    monkeypatch.setattr(timing, "cell_spec", lambda name: CellSpec("rcbuf", ("A",), {"X": "A"}, {}))
    monkeypatch.setattr(timing, "netlist_path", lambda name, parasitics: CASES / "char_rc_buffer.spice")
    monkeypatch.setattr(timing, "thresholds_from_header", lambda value: {"rise": THRESHOLDS, "fall": THRESHOLDS})
    monkeypatch.setattr(header, "read_header", lambda: None)
    monkeypatch.setattr(header, "read_grid", lambda name: ([0.01, 0.1], [0.001, 0.1]))
    figures = timing.measure("rcbuf")
    assert set(figures) == {"model_load_s", "unit_fastest_s", "unit_slowest_s"}
    assert all(value > 0 for value in figures.values())
    # a unit holds two ngspice processes, so it can never beat one model load
    assert figures["unit_fastest_s"] > figures["model_load_s"]


def test_timing_without_an_extraction_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("UDWAVELINE_BUILD", str(tmp_path))
    with pytest.raises(FileNotFoundError, match="udwaveline extract"):
        timing.measure("buf_8")


def test_grid_unit_on_the_ideal_buffer(tmp_path, monkeypatch):
    monkeypatch.setenv("UDWAVELINE_BUILD", str(tmp_path))
    monkeypatch.setattr(paths, "device_models", lambda: CASES / "char_models_empty.lib")
    monkeypatch.setattr(paths, "full_name", lambda name: name)
    monkeypatch.setattr(timing, "cell_spec", lambda name: CellSpec("rcbuf", ("A",), {"X": "A"}, {}))
    monkeypatch.setattr(timing, "netlist_path", lambda name, parasitics: CASES / "char_rc_buffer.spice")
    monkeypatch.setattr(timing, "thresholds_from_header", lambda value: {"rise": THRESHOLDS, "fall": THRESHOLDS})
    monkeypatch.setattr(header, "read_header", lambda: None)
    monkeypatch.setattr(header, "read_grid", lambda name: ([0.01, 0.1], [0.001, 0.1]))
    figures = timing.grid_unit("rcbuf", "A->X", 0)
    assert figures["unit_points"] == 4 and figures["unit_edges"] == 2
    assert figures["seconds_per_point"] == pytest.approx(figures["unit_grid_s"] / 4)


def test_grid_unit_of_an_unknown_arc_or_state_fails():
    with pytest.raises(KeyError, match="nokit"):
        timing.arc_spec("nor3_1", "nokit->Y")
    with pytest.raises(ValueError, match="side states"):
        timing.grid_unit("nor3_1", "A->Y", 3)
