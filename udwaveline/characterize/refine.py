# ----------------------------------------------------------------------------
# refine.py  grid refinement by probes at interval thirds
# ----------------------------------------------------------------------------
BOUND_PCT    = 5.0       # Liberty against ngspice, percent
BOUND_PS     = 2.0       # the same, floor in ps
SPLIT_SHARE  = 0.5       # an interval splits above this share of the bound
ROUNDS       = 3


def thirds(low, high):
    width = high - low
    return (low + width / 3.0, low + 2.0 * width / 3.0)


def probe_points(axis):
    """Probe positions at one third and two thirds of every interval,
    keyed by interval index."""
    return {index: thirds(axis[index], axis[index + 1]) for index in range(len(axis) - 1)}


def bound_ns(simulated):
    return max(BOUND_PCT / 100.0 * abs(simulated), BOUND_PS * 1e-3)


def error_share(simulated, interpolated):
    """Interpolation error as a share of the 5% or 2 ps bound."""
    return abs(interpolated - simulated) / bound_ns(simulated)


def figures(record):
    """Flat list of the figures that the tables hold for one point."""
    values = []
    for edge in ("rise", "fall"):
        values.append(record[edge]["delay"])
        if "transition" in record[edge]:
            values.append(record[edge]["transition"])
        if "ecsm" in record[edge]:
            values.extend(record[edge]["ecsm"])
    return values


def worst_share(probe, low, high, position):
    """Worst error share of a probe record against linear interpolation
    between its two grid neighbours, position in [0, 1]. Returns the share,
    the error (ns) and the simulated value (ns) of the worst figure."""
    worst = (0.0, 0.0, 0.0)
    for simulated, left, right in zip(figures(probe), figures(low), figures(high)):
        interpolated = left + position * (right - left)
        share = error_share(simulated, interpolated)
        if share > worst[0]:
            worst = (share, interpolated - simulated, simulated)
    return worst


def axis_probes(slews, loads, slew_lines=None, load_lines=None):
    """Every probe point of a grid: (slew, load) -> (axis, interval index,
    neighbour points, position). Slew intervals are probed along load_lines
    and load intervals along slew_lines (by default every grid line)."""
    load_lines = loads if load_lines is None else load_lines
    slew_lines = slews if slew_lines is None else slew_lines
    probes = {}
    for index, points in probe_points(slews).items():
        low, high = slews[index], slews[index + 1]
        for point in points:
            for load in load_lines:
                probes[(point, load)] = ("slew", index, (low, load), (high, load),
                                         (point - low) / (high - low))
    for index, points in probe_points(loads).items():
        low, high = loads[index], loads[index + 1]
        for point in points:
            for slew in slew_lines:
                probes[(slew, point)] = ("load", index, (slew, low), (slew, high),
                                         (point - low) / (high - low))
    return probes


def assess(slews, loads, records, slew_lines=None, load_lines=None):
    """Worst share per interval of each axis, and the worst probe overall as
    (share, error ns, simulated ns, point). records maps (slew, load) to
    merged point records."""
    shares = {"slew": [0.0] * (len(slews) - 1), "load": [0.0] * (len(loads) - 1)}
    worst = (0.0, 0.0, 0.0, None)
    for point, (axis, index, low, high, position) in axis_probes(slews, loads, slew_lines,
                                                                  load_lines).items():
        share, error, simulated = worst_share(records[point], records[low], records[high], position)
        shares[axis][index] = max(shares[axis][index], share)
        if share > worst[0]:
            worst = (share, error, simulated, point)
    return shares, worst


def split(axis, interval_shares):
    """New axis with both third points of every interval above the split
    share."""
    points = set(axis)
    for index, share in enumerate(interval_shares):
        if share > SPLIT_SHARE:
            points.update(thirds(axis[index], axis[index + 1]))
    return sorted(points)
