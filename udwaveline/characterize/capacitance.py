# ----------------------------------------------------------------------------
# capacitance.py  pin capacitance by charge over the swing
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from udwaveline.characterize.cells import port_nodes, subckt_ports
from udwaveline.kit import models, paths
from udwaveline.spice import measure, runner

START_NS   = 0.05
SETTLE_NS  = 2.0
STEP_NS    = 1e-3


def _ports(netlist, cell, pin, output, side):
    named = {port: f"side_{port}" for port in side} | ({output: "out"} if output else {}) | {pin: "in"}
    return " ".join(port_nodes(subckt_ports(netlist, cell), named, lambda port: f"open_{port}"))


def deck(cell, corner, netlist, pin, side, output, load_pf, slew_ns, thresholds):
    vdd = corner.vdd
    ramp = slew_ns * thresholds["derate"] / (thresholds["slew_upper"] - thresholds["slew_lower"])
    begin, end = START_NS * 1e-9, (START_NS + ramp) * 1e-9
    stop = end + SETTLE_NS * 1e-9
    sides = "\n".join(f"Vside_{name} side_{name} 0 {vdd if level else 0}"
                      for name, level in sorted(side.items()))
    load = f"Cload out 0 {load_pf * 1e-12:.6e}" if output else ""
    return runner.render(
        "char_cap.sp", cell=cell, pin=pin, corner=corner.name,
        models=models.model_line(corner.process, [netlist], cells=[cell]),
        netlist=Path(netlist).resolve(), temp=f"{corner.temp:g}", vdd=f"{vdd:g}",
        rise_pwl=f"0 0 {begin:.6e} 0 {end:.6e} {vdd}", fall_pwl=f"0 {vdd} {begin:.6e} {vdd} {end:.6e} 0",
        side_sources=sides, ports=_ports(netlist, cell, pin, output, side), load=load,
        options=runner.option_line(runner.OPTIONS), step=f"{STEP_NS * 1e-9:.4e}", stop=f"{stop:.6e}")


def charge(path):
    """Charge delivered by the input source (C), from an ngspice current trace."""
    time, (current,) = measure.read_wrdata(path, 1)
    # ngspice reports a source's current flowing into its positive node
    return -float(np.trapezoid(current, time))


def measure_pin(cell, corner, netlist, pin, side, output, load_pf, slew_ns, thresholds):
    """Rise and fall capacitance (pF) of one input pin."""
    text = deck(cell, corner, netlist, pin, side, output, load_pf, slew_ns, thresholds)
    key = runner.content_hash("cap", text, Path(netlist).read_text())
    cached = runner.cache_get(key)
    if cached is not None:
        return cached["rise"], cached["fall"]
    folder = runner.run_deck(text, f"{paths.short_name(cell)}_{pin}_{corner.name}_cap")
    rise = charge(folder / "rise.txt") / corner.vdd * 1e12
    fall = -charge(folder / "fall.txt") / corner.vdd * 1e12
    for value, edge in ((rise, "rise"), (fall, "fall")):
        if not value > 0:
            raise measure.MeasureError(f"{cell} pin {pin}: {edge} capacitance {value:.4g} pF "
                                       f"is not positive in {folder / 'deck.sp'}")
    runner.cache_put(key, {"rise": rise, "fall": fall})
    return rise, fall
