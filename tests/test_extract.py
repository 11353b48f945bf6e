# ----------------------------------------------------------------------------
# test_extract.py  extraction, port order and netgen match
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from udwaveline.extract import magic, netgen, netlist, resistance
from udwaveline.extract.netlist import Element, NetlistError, Subckt
from udwaveline.kit import paths

CASES = Path(__file__).parent / "cases"
GOOD  = CASES / "extract_inv_1_rc.spice"


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------
def test_spice_values():
    assert netlist.spice_value("0.04768f") == pytest.approx(4.768e-17)
    assert netlist.spice_value("650000u") == pytest.approx(0.65)
    assert netlist.spice_value("1.2meg") == pytest.approx(1.2e6)
    with pytest.raises(NetlistError):
        netlist.spice_value("w=1")


def test_total_capacitance():
    text = GOOD.read_text()
    values = re.findall(r"^C\d+ \S+ \S+ ([0-9.e+-]+)f", text, re.MULTILINE)
    assert len(values) == 24
    assert magic.total_capacitance_ff(GOOD) == pytest.approx(sum(float(value) for value in values))


def test_floating_mark_is_dropped():
    subckts = netlist.read_subckts(".subckt x a b\nC1 a b 1f **FLOATING\n.ends\n")
    assert subckts["x"].capacitors()[0].nodes == ["a", "b"]


# ----------------------------------------------------------------------------
# Port order
# ----------------------------------------------------------------------------
def test_port_order_accepted():
    assert netlist.check_ports(GOOD, "inv_1") == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_port_order_rejected():
    with pytest.raises(NetlistError, match=r"sky130_fd_sc_hd__inv_1: port order VPB VNB"):
        netlist.check_ports(CASES / "extract_inv_1_ports_swapped.spice", "inv_1")


# ----------------------------------------------------------------------------
# netgen
# ----------------------------------------------------------------------------
def test_netgen_matches_copy(tmp_path):
    report = magic.match_netlist(GOOD, "inv_1", tmp_path)
    assert "Circuits match uniquely." in report.read_text()


def test_netgen_mismatch_raises(tmp_path):
    with pytest.raises(netgen.MatchError) as caught:
        magic.match_netlist(CASES / "extract_inv_1_gate_moved.spice", "inv_1", tmp_path)
    assert "sky130_fd_sc_hd__inv_1" in str(caught.value)
    assert str(tmp_path / "lvs.report") in str(caught.value)


def test_lvs_view_merges_subnodes():
    view = netlist.lvs_view(netlist.read_subckt(GOOD, "sky130_fd_sc_hd__inv_1"))
    assert [device.nodes for device in view.devices()] == [["Y", "A", "VGND", "VNB"], ["Y", "A", "VPWR", "VPB"]]
    assert not view.capacitors() and not view.resistors()


# ----------------------------------------------------------------------------
# Missing tools
# ----------------------------------------------------------------------------
def test_missing_magic(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(magic.ExtractError, match="magic"):
        magic.extract_cells(["inv_1"], "c", jobs=1)


def test_missing_netgen(monkeypatch, tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "magic").symlink_to(shutil.which("magic"))
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(magic.ExtractError, match="netgen"):
        magic.extract_cells(["inv_1"], "c", jobs=1)
    with pytest.raises(netgen.MatchError, match="netgen"):
        magic.match_netlist(GOOD, "inv_1", tmp_path)


def test_unknown_cell():
    with pytest.raises(NetlistError, match="nokit"):
        netlist.kit_subckt("nokit")


# ----------------------------------------------------------------------------
# extresist repair
# ----------------------------------------------------------------------------
def test_repair_keeps_lumped_capacitance():
    # net n is replaced by subnodes n.t0 and n.t1 ("killnode"), net a keeps its name
    rc = Subckt("cell", ["a", "sub"], [
        Element("X0", ["n.t0", "a.t0", "sub", "sub"], model="nfet"),
        Element("R0", ["n.t0", "n.t1"], value=50.0),
        Element("R1", ["a", "a.t0"], value=100.0),
        Element("C0", ["a", "sub"], value=9e-15),
    ])
    lumped = Subckt("cell", ["a", "sub"], [
        Element("X0", ["n", "a", "sub", "sub"], model="nfet"),
        Element("C0", ["a", "n"], value=1e-15),
        Element("C1", ["a", "sub"], value=2e-15),
        Element("C2", ["n", "sub"], value=4e-15),
    ])
    weights = {"a": 1.0, "a.t0": 3.0, "n.t0": 1.0, "n.t1": 0.0}
    repaired = resistance.repair(rc, lumped, "sub", weights, {"n"})
    values = {tuple(capacitor.nodes): capacitor.value for capacitor in repaired.capacitors()}
    assert values == pytest.approx({("a", "n.t0"): 1e-15, ("a", "sub"): 0.5e-15,
                                    ("a.t0", "sub"): 1.5e-15, ("n.t0", "sub"): 4e-15})


# ----------------------------------------------------------------------------
# Real extraction
# ----------------------------------------------------------------------------
def _switches(path, tmp_path):
    name = paths.full_name("inv_1")
    deck = tmp_path / "switch.sp"
    deck.write_text(f"""* inverter transient of the extracted {name}
.lib {paths.device_models()} tt
.include {path}
Vdd  vdd 0 1.8
Vin  in  0 pulse(0 1.8 100p 50p 50p 1n 2.2n)
X1   in 0 0 vdd vdd out {name}
Cout out 0 5f
.tran 1p 2.2n
.control
run
meas tran before find v(out) at=90p
meas tran during find v(out) at=1000p
meas tran after  find v(out) at=2150p
quit
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    values = dict(re.findall(r"^(before|during|after)\s*=\s*(\S+)", run.stdout, re.MULTILINE))
    assert set(values) == {"before", "during", "after"}, run.stdout + run.stderr
    return [float(values[key]) for key in ("before", "during", "after")]


def test_extract_inv_1(monkeypatch, tmp_path):
    monkeypatch.setenv("UDWAVELINE_BUILD", str(tmp_path))
    name = "sky130_fd_sc_hd__inv_1"
    path = magic.extract_cells(["inv_1"], "rc", jobs=1)["inv_1"]
    folder = tmp_path / "runs" / "extract" / "rc" / name
    assert path == tmp_path / "extract" / f"{name}.spice"
    assert (folder / "magic.log").is_file()

    assert netlist.check_ports(path, "inv_1")
    assert "include" not in path.read_text().lower()
    subckt = netlist.read_subckt(path, name)
    assert sorted(device.model for device in subckt.devices()) == \
        ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]
    assert subckt.resistors()
    before, during, after = _switches(path, tmp_path)
    assert before > 1.7 and during < 0.1 and after > 1.7

    # the same run's lumped netlist is what the C-only mode writes
    lumped = folder / f"{name}.c.spice"
    assert 0.5 < magic.total_capacitance_ff(lumped) < 5.0
    assert magic.total_capacitance_ff(path) == pytest.approx(magic.total_capacitance_ff(lumped), rel=1e-4)


def test_canonical_order_does_not_depend_on_the_written_order():
    from udwaveline.extract.netlist import Element, Subckt, canonical, subckt_text
    elements = [Element("X0", ["Y", "A", "VGND", "VNB"], model="sky130_fd_pr__nfet_01v8"),
                Element("C5", ["Y", "A"], value=2e-16), Element("R3", ["A", "A.n0"], value=120.0),
                Element("C2", ["A", "VGND"], value=1e-16), Element("R9", ["Y", "Y.n0"], value=80.0)]
    forward = Subckt("cell", ["A", "Y"], elements)
    backward = Subckt("cell", ["A", "Y"], [elements[0]] + elements[:0:-1])
    assert subckt_text(canonical(forward), []) == subckt_text(canonical(backward), [])
    assert [element.name for element in canonical(forward).elements] == ["X0", "R0", "R1", "C0", "C1"]
