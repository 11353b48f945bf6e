# ----------------------------------------------------------------------------
# test_disable.py  disable arcs against a hand calculation
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from udwaveline.characterize import arcs, transient
from udwaveline.checks import disable
from udwaveline.characterize.model import Arc, Table
from udwaveline.kit import paths
from udwaveline.kit.corners import corner
from udwaveline.spice import runner

CASES = Path(__file__).parent / "cases"
THRESHOLDS = {"input": 0.5, "output": 0.5, "slew_lower": 0.2, "slew_upper": 0.8, "derate": 1.0}
NETLIST = CASES / "disable_ideal_ebuf.spice"
LOAD_PF = 0.1


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("UDWAVELINE_BUILD", str(tmp_path / "build"))
    monkeypatch.setattr(paths, "device_models", lambda: CASES / "char_models_empty.lib")
    return tmp_path / "build"


def hand_delay_ps():
    # 1 kohm switch against the 10 kohm pull resistor sets the driven level;
    # once open, the output relaxes through 10 kohm and the load, and the
    # switch opens at the enable pin's 50% point
    driven = 1.8 * 1.0 / 11.0
    tau = transient.PULL_KOHM * 1e3 * LOAD_PF * 1e-12
    return -tau * math.log(1 - 0.1 * 1.8 / (1.8 - driven)) * 1e12


def spec():
    return arcs.disable_arcs(("A", "TE_B"), {"Z": "A"}, {"Z": "TE_B"})[0]


def test_disable_arc_rises_from_a_low_output_and_falls_from_a_high_one():
    found = spec()
    assert found.key == "TE_B->Z:three_state_disable" and found.timing_sense == "positive_unate"
    assert found.input_edges == (True,)
    assert [(state["A"], sense) for state, sense in zip(found.states, found.senses)] == \
        [(0, "positive"), (1, "negative")]


@pytest.mark.parametrize("state_index, edge", [(0, "rise"), (1, "fall")])
def test_characterised_disable_delay_against_hand_calculation(build, state_index, edge):
    found = spec()
    unit = transient.ArcUnit(cell="idealebuf", corner=corner("tt_027C_1v80"), arc=found.key, related_pin="TE_B",
                             pin="Z", sense=found.senses[state_index], state=found.states[state_index],
                             netlist=str(NETLIST), thresholds={"rise": THRESHOLDS, "fall": THRESHOLDS},
                             points=[(0.01, LOAD_PF)], input_edges=found.input_edges, disable=True)
    record = transient.run_unit(unit)[0][edge]
    assert record["delay"] * 1e3 == pytest.approx(hand_delay_ps(), rel=0.01)
    # 20% to 80% of an exponential move takes its time constant times ln 4
    tau_ns = transient.PULL_KOHM * 1e3 * LOAD_PF * 1e-12 * 1e9
    assert record["transition"] == pytest.approx(tau_ns * math.log(4), rel=0.01)
    assert set(record) == {"edge", "delay", "transition"}


@pytest.mark.parametrize("state_index", [0, 1])
def test_second_simulation_against_hand_calculation(build, state_index):
    found = spec()
    models = f'.lib "{CASES / "char_models_empty.lib"}" tt\n.temp 27'
    text = disable.deck("idealebuf", str(NETLIST), corner("tt_027C_1v80"), models, found,
                        found.states[state_index], found.senses[state_index], 0.01, LOAD_PF, THRESHOLDS)
    folder = runner.run_deck(text, f"disable_ideal_{state_index}")
    assert disable.second_delay(folder) == pytest.approx(hand_delay_ps(), rel=0.01)


def test_ratio_just_inside_and_past_the_bound():
    inside = disable.Entry("rise", 0.1, 0.01, table_ps=104.9, second_ps=100.0)
    past = disable.Entry("rise", 0.1, 0.01, table_ps=105.1, second_ps=100.0)
    below = disable.Entry("fall", 0.1, 0.01, table_ps=94.9, second_ps=100.0)
    assert inside.ratio < 1.0 < past.ratio and below.ratio > 1.0
    # under 40 ps the 2 ps floor governs
    assert disable.Entry("rise", 0.1, 0.01, table_ps=11.9, second_ps=10.0).ratio < 1.0
    assert disable.Entry("rise", 0.1, 0.01, table_ps=12.1, second_ps=10.0).ratio > 1.0


def _arc(timing_type, when=None):
    table = Table(index_1=[0.01, 0.1, 1.0], index_2=[0.001, 0.01, 0.1], values=[[0.1] * 3] * 3)
    return Arc(related_pin="TE_B", pin="Z", timing_sense="positive_unate", timing_type=timing_type, when=when,
               cell_rise=table, cell_fall=table)


def test_the_disable_group_must_be_there_once():
    class Model:
        name = "sky130_fd_sc_hd__ebufn_2"
        arcs = []
    with pytest.raises(disable.DisableError, match="0 three_state_disable"):
        disable.disable_arc(Model)
    Model.arcs = [_arc("three_state_disable"), _arc("three_state_disable")]
    with pytest.raises(disable.DisableError, match="2 three_state_disable"):
        disable.disable_arc(Model)
    Model.arcs = [_arc("three_state_disable"), _arc("three_state_enable")]
    assert disable.disable_arc(Model).timing_type == "three_state_disable"
    assert disable.entry_point(Model.arcs[0]) == (1, 1)


@pytest.mark.parametrize("text", ["", "delay_ps = \n", "delay_ps = nokit\n", "delay_ps = 1\ndelay_ps = 2\n"])
def test_missing_or_garbled_second_result_fails(tmp_path, text):
    (tmp_path / "ngspice.log").write_text(text)
    with pytest.raises(disable.DisableError):
        disable.second_delay(tmp_path)
