# ----------------------------------------------------------------------------
# interp.py  bilinear lookup in NLDM and ECSM tables
# ----------------------------------------------------------------------------
import math

# Points this close to a grid edge are taken as on it, because grids pass
# through six-digit Liberty text and would otherwise miss their own ends.
EDGE_TOLERANCE = 1e-9


def _bracket(axis, point, label):
    if not math.isfinite(point):
        raise ValueError(f"{label} {point} is not a finite number")
    if not axis:
        raise ValueError(f"{label} axis is empty")
    if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
        raise ValueError(f"{label} axis is not strictly increasing: {axis}")

    low, high = axis[0], axis[-1]
    slack = EDGE_TOLERANCE * max(abs(low), abs(high), 1e-30)
    if point < low - slack or point > high + slack:
        raise ValueError(f"{label} {point:g} is outside the grid {low:g} to {high:g}")
    if len(axis) == 1:
        return 0, 0, 0.0

    point = min(max(point, low), high)
    upper = 1
    while upper < len(axis) - 1 and axis[upper] < point:
        upper += 1
    lower = upper - 1
    return lower, upper, (point - axis[lower]) / (axis[upper] - axis[lower])


def _blend(corner, i, j, u, k, l, v):
    return ((1 - u) * (1 - v) * corner(i, k) + (1 - u) * v * corner(i, l)
            + u * (1 - v) * corner(j, k) + u * v * corner(j, l))


def interpolate(table, slew, load):
    i, j, u = _bracket(table.index_1, slew, "slew")
    k, l, v = _bracket(table.index_2, load, "load")
    return _blend(lambda row, column: table.values[row][column], i, j, u, k, l, v)


def interpolate_ecsm(table, slew, load):
    i, j, u = _bracket(table.index_1, slew, "slew")
    k, l, v = _bracket(table.index_2, load, "load")
    return [_blend(lambda row, column: table.times[row][column][point], i, j, u, k, l, v)
            for point in range(len(table.fractions))]
