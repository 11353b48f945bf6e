# ----------------------------------------------------------------------------
# test_plain.py  kit-netlist build and the parasitics option
# ----------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest

from udwaveline import cli, library
from udwaveline.characterize import arcs, flow
from udwaveline.characterize.cells import cell_spec
from udwaveline.extract import check_parasitics, netlist, plain
from udwaveline.kit import paths
from udwaveline.kit.corners import corner
from udwaveline.kit.header import read_header
from udwaveline.spice import runner

CASES = Path(__file__).parent / "cases"
GRIDS = paths.project_root() / "lib" / "grids"
POINT = (0.122474, 0.00952062)
TOLERANCE = 0.005


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("UDWAVELINE_BUILD", str(tmp_path / "build"))
    return tmp_path / "build"


# ----------------------------------------------------------------------------
# Staged netlist
# ----------------------------------------------------------------------------
def test_staged_netlist_is_the_kit_subckt_in_kit_port_order(build):
    path = plain.stage_cells(["inv_1", "ebufn_2"])["ebufn_2"]
    assert path == build / "extract_none" / "sky130_fd_sc_hd__ebufn_2.spice"
    assert flow.netlist_path("ebufn_2", "none") == path
    staged = netlist.read_subckt(path, "sky130_fd_sc_hd__ebufn_2")
    kit = netlist.kit_subckt("ebufn_2")
    assert staged.ports == kit.ports
    assert [(device.nodes, device.model, device.params) for device in staged.elements] == \
        [(device.nodes, device.model, device.params) for device in kit.elements]
    assert not staged.resistors() and not staged.capacitors()


def test_unstaged_netlist_names_the_command(build):
    with pytest.raises(FileNotFoundError, match="extract --parasitics none"):
        flow.netlist_path("inv_1", "none")


# ----------------------------------------------------------------------------
# One grid point against a hand deck
# ----------------------------------------------------------------------------
def hand_deck(tmp_path):
    text = (CASES / "plain_inv_1.sp").read_text().replace("@MODELS@", str(paths.device_models()))
    deck = tmp_path / "hand.sp"
    deck.write_text(text)
    result = subprocess.run([runner.ngspice(), "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    delays = {}
    for edge in ("rise", "fall"):
        found = re.search(rf"^output_{edge}\s*=\s*(\S+)", result.stdout, re.MULTILINE)
        assert found, f"no output_{edge} in the hand deck's output:\n{result.stdout}\n{result.stderr}"
        delays[edge] = float(found.group(1)) * 1e9
    return delays


def test_inv_1_plain_build_against_hand_deck(build, tmp_path):
    plain.stage_cell("inv_1")
    spec = cell_spec("inv_1")
    arc = arcs.all_arcs(spec.inputs, spec.outputs, spec.three_state)[0]
    slews, loads = [0.0531329, POINT[0], 0.282311], [0.00356533, POINT[1], 0.0254232]
    job = flow.ArcJob(cell=paths.full_name("inv_1"), spec=arc, netlist=str(flow.netlist_path("inv_1", "none")),
                      slews=slews, loads=loads, kit_slews=slews, kit_loads=loads)
    thresholds = flow.thresholds_from_header(read_header())
    record = flow.simulate([job], [[POINT]], corner("tt_027C_1v80"), thresholds, 1)[(0, POINT)]
    hand = hand_deck(tmp_path)

    # inv_1's edges differ by far more than the tolerance, so a swap fails
    assert abs(hand["rise"] / hand["fall"] - 1) > 10 * TOLERANCE
    for edge in ("rise", "fall"):
        assert record[edge]["delay"] == pytest.approx(hand[edge], rel=TOLERANCE)


# ----------------------------------------------------------------------------
# Grids of a plain build
# ----------------------------------------------------------------------------
class Stop(Exception):
    pass


def captured_jobs(monkeypatch, parasitics):
    found = []

    def capture(jobs, *rest):
        found.extend(jobs)
        raise Stop

    monkeypatch.setattr(flow, "refine_all", capture)
    with pytest.raises(Stop):
        flow.characterize(["buf_8"], "tt_027C_1v80", parasitics=parasitics, grids=GRIDS)
    return {job.spec.key: job.committed for job in found}


def test_plain_build_replays_every_extracted_grid(build, monkeypatch):
    plain.stage_cell("buf_8")
    assert captured_jobs(monkeypatch, "none") == {"A->X": True}


def test_extracted_build_still_refines_buf_8_whole(build, monkeypatch):
    folder = build / "extract"
    folder.mkdir(parents=True)
    plain.stage_cell("buf_8").rename(folder / "sky130_fd_sc_hd__buf_8.spice")
    assert captured_jobs(monkeypatch, "rc") == {"A->X": False}


# ----------------------------------------------------------------------------
# Values of --parasitics
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("command", ["extract", "characterize", "liberty"])
def test_command_line_refuses_an_unknown_parasitics(command, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main([command, "--parasitics", "nokit"])
    assert stop.value.code == 2
    assert "nokit" in capsys.readouterr().err


@pytest.mark.parametrize("call", [
    lambda: check_parasitics("nokit"),
    lambda: flow.netlist_path("inv_1", "nokit"),
    lambda: flow.characterize(["inv_1"], "tt_027C_1v80", parasitics="nokit"),
    lambda: library.characterize(["inv_1"], "tt_027C_1v80", parasitics="nokit"),
    lambda: library.write_liberty(["inv_1"], "tt_027C_1v80", parasitics="nokit")])
def test_library_call_refuses_an_unknown_parasitics(build, call):
    with pytest.raises(ValueError, match="'nokit'.*rc, c, none"):
        call()


@pytest.mark.parametrize("parasitics", ["c", "none"])
def test_whole_library_of_another_build_is_refused(build, parasitics):
    with pytest.raises(ValueError, match=f"a '{parasitics}' build writes every cell to its own folder"):
        library.write_liberty(["inv_1"], "tt_027C_1v80", parasitics=parasitics, whole=True)


def test_every_known_parasitics_passes():
    assert [check_parasitics(value) for value in ("rc", "c", "none")] == ["rc", "c", "none"]
