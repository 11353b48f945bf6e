# ----------------------------------------------------------------------------
# test_lists.py  cell and corner lists read from one place
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from udwaveline import cli
from udwaveline.characterize import cells
from udwaveline.kit import corners

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def test_command_line_prints_the_module_lists(capsys, monkeypatch):
    monkeypatch.setitem(cells.LISTS, "sample", ("inv_1", "nand2_1"))
    assert cli.main(["list", "cells", "sample"]) == 0
    assert capsys.readouterr().out.split() == ["inv_1", "nand2_1"]
    assert cli.main(["list", "corners", "library"]) == 0
    assert capsys.readouterr().out.split() == list(corners.LISTS["library"])


def test_playback_reads_the_same_sample_list(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("UDWAVELINE_BUILD", str(tmp_path / "build"))
    monkeypatch.setitem(cells.LISTS, "sample", ("nand2_1",))
    status = cli.main(["playback", "--liberty", str(CASES / "playback_inv_1.lib"), "--cells", "sample",
                       "--corner", "tt_027C_1v80"])
    assert status == 1
    assert "sky130_fd_sc_hd__nand2_1 is not in" in capsys.readouterr().err


def test_unknown_names_fail(capsys):
    assert cli.main(["list", "cells", "nokit_1"]) == 1
    assert "nokit_1" in capsys.readouterr().err
    assert cli.main(["list", "corners", "nokit_corner"]) == 1
    assert "nokit_corner" in capsys.readouterr().err


def test_lists_name_known_cells_and_corners_only():
    for names in cells.LISTS.values():
        assert set(names) <= set(cells.CELLS)
    for names in corners.LISTS.values():
        assert set(names) <= set(corners.CORNERS)
    assert set(cells.LISTS["sample"]) <= set(cells.LISTS["library"])
    assert set(cells.LISTS["committed"]) <= set(cells.LISTS["sample"])
    assert {cell for cell, arc, corner in cells.WHOLE_REFINEMENT} <= set(cells.LISTS["sample"])
    assert {corner for cell, arc, corner in cells.WHOLE_REFINEMENT} <= set(corners.LISTS["sample"])


def test_makefile_names_no_cell_or_corner():
    text = (ROOT / "Makefile").read_text()
    for name in list(cells.CELLS) + list(corners.CORNERS):
        assert not re.search(rf"\b{re.escape(name)}\b", text), f"the Makefile names {name}"


# ----------------------------------------------------------------------------
# Cells left out by their kit median
# ----------------------------------------------------------------------------
def test_list_drops_the_cells_that_the_median_table_leaves_out(capsys, monkeypatch, tmp_path):
    from udwaveline.characterize import kit_median
    table = tmp_path / "kit_median.csv"
    table.write_text("cell,corner,entries,median_pct\ninv_1,tt_027C_1v80,10,11.5\nnand2_1,tt_027C_1v80,10,9.9\n")
    monkeypatch.setattr(kit_median, "TABLE", table)
    monkeypatch.setitem(cells.LISTS, "sample", ("inv_1", "nand2_1"))
    assert cli.main(["list", "cells", "sample", "--corner", "tt_027C_1v80"]) == 0
    assert capsys.readouterr().out.split() == ["nand2_1"]
    assert cli.main(["list", "cells", "sample", "--corner", "tt_150C_1v80"]) == 0
    assert capsys.readouterr().out.split() == ["inv_1", "nand2_1"]


@pytest.mark.parametrize("config", ["sample.toml", "library.toml"])
def test_rows_that_read_the_liberty_skip_exactly_the_corners_that_leave_their_cell_out(config):
    import tomllib
    from udwaveline.characterize import kit_median
    from udwaveline.kit import paths
    data = tomllib.loads((ROOT / "signoff" / config).read_text())
    names = [corner["name"] for corner in data["corner"]]
    benches = {bench["name"]: bench for bench in data["bench"]}
    for row in data["spec"]:
        bench = benches[row["figure"].split(".")[0]]
        if "--liberty" not in bench["command"]:
            assert "corners" not in row, row["name"]
            continue
        cell = paths.short_name(bench["cell"])
        expected = [name for name in names
                    if cell not in kit_median.misses(ROOT / kit_median.TABLE, [cell], name)]
        assert row.get("corners", names) == expected, row["name"]
