# ----------------------------------------------------------------------------
# measure.py  crossing, delay and slew measurement on waveforms
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np


VERSION = 3


class MeasureError(RuntimeError):
    pass


def read_wrdata(path, columns):
    """Read an ngspice wrdata file holding `columns` vectors; return time and
    one array per vector."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"missing waveform {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"unreadable waveform {path}: {error}") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 3:
        raise MeasureError(f"waveform {path} has shape {data.shape}, expected {2 * columns} columns")
    time = data[:, 0]
    return time, [data[:, 2 * index + 1] for index in range(columns)]


def crossing(time, voltage, level, rising, after=None, last=False):
    """First (or last) time the waveform crosses level in the given
    direction, by linear interpolation between simulated points."""
    time = np.asarray(time)
    voltage = np.asarray(voltage)
    if rising:
        hits = np.nonzero((voltage[:-1] < level) & (voltage[1:] >= level))[0]
    else:
        hits = np.nonzero((voltage[:-1] > level) & (voltage[1:] <= level))[0]
    if after is not None:
        hits = hits[time[hits + 1] > after]
    if hits.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasureError(f"no {direction} crossing of {level:.4g} V")
    index = hits[-1] if last else hits[0]
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edge_levels(fraction, rising, low, high):
    """Voltage reached when `fraction` of the transition is done."""
    swing = high - low
    return low + fraction * swing if rising else high - fraction * swing


def settled(voltage, rising, low, high, tolerance=0.01):
    target = high if rising else low
    return abs(voltage[-1] - target) <= tolerance * (high - low)


def settle_time(time, voltage, rising, low, high, tolerance=0.01):
    """Last time the waveform lies outside the band around its final rail."""
    target = high if rising else low
    outside = np.nonzero(np.abs(np.asarray(voltage) - target) > tolerance * (high - low))[0]
    if outside.size == 0:
        return float(time[0])
    index = outside[-1]
    return float(time[min(index + 1, len(time) - 1)])


def measure_edge(time, input_voltage, output_voltage, input_rising, output_rising,
                 low, high, thresholds, fractions):
    """Delay, transition and ECSM crossing times of one output edge.

    thresholds holds input and output delay thresholds and the slew pair as
    shares of the swing, and the slew derate. Times come back in seconds."""
    swing = high - low
    source, target = (low, high) if output_rising else (high, low)
    if abs(output_voltage[0] - source) > 0.01 * swing:
        raise MeasureError(f"output starts at {output_voltage[0]:.4g} V, not within 1% of {source:.4g} V")
    if not settled(output_voltage, output_rising, low, high):
        raise MeasureError(f"output ends at {output_voltage[-1]:.4g} V, not within 1% of {target:.4g} V")

    input_level = edge_levels(thresholds["input"], input_rising, low, high)
    reference = crossing(time, input_voltage, input_level, input_rising)

    # The last crossing of each level is taken, because the input edge couples
    # a brief bump of a few percent onto the output before it switches.
    def output_time(fraction):
        level = edge_levels(fraction, output_rising, low, high)
        return crossing(time, output_voltage, level, output_rising, last=True)

    delay = output_time(thresholds["output"]) - reference
    lower, upper = thresholds["slew_lower"], thresholds["slew_upper"]
    transition = (output_time(upper) - output_time(lower)) / thresholds["derate"]
    ecsm = [output_time(fraction) - reference for fraction in fractions]
    return {"delay": delay, "transition": transition, "ecsm": ecsm}


def measure_onset(time, input_voltage, output_voltage, input_rising, output_rising, low, high, thresholds,
                  fractions):
    """Delay and the ECSM crossing times of the given fractions from a run
    that ends early in the output edge. The output must start within 1% of
    its rail and pass the last fraction."""
    swing = high - low
    source = low if output_rising else high
    if abs(output_voltage[0] - source) > 0.01 * swing:
        raise MeasureError(f"output starts at {output_voltage[0]:.4g} V, not within 1% of {source:.4g} V")
    reference = crossing(time, input_voltage, edge_levels(thresholds["input"], input_rising, low, high),
                         input_rising)

    def output_time(fraction):
        level = edge_levels(fraction, output_rising, low, high)
        return crossing(time, output_voltage, level, output_rising, last=True)

    return {"delay": output_time(thresholds["output"]) - reference,
            "ecsm": [output_time(fraction) - reference for fraction in fractions]}
