# ----------------------------------------------------------------------------
# grids.py  committed final grids of the refined arcs
# ----------------------------------------------------------------------------
import json
import math
import os
from pathlib import Path

from udwaveline.kit import paths

VERSION = 2


class GridError(ValueError):
    pass


def grid_path(folder, corner_name, cell):
    return Path(folder) / corner_name / f"{paths.full_name(cell)}.json"


def write_grids(folder, corner_name, cell, parasitics, arcs, generator):
    """arcs: arc key -> dict with index_1, index_2, worst_share, error_ps,
    value_ps and left_out."""
    path = grid_path(folder, corner_name, cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    document = {
        "generator": generator,
        "about": "final (slew, load) grids of each arc after refinement, read back by "
                 "udwaveline characterize --grids to rebuild without the probe rounds",
        "version": VERSION,
        "cell": paths.full_name(cell),
        "corner": corner_name,
        "parasitics": parasitics,
        "arcs": {key: arcs[key] for key in sorted(arcs)},
    }
    temporary = path.with_suffix(f".{os.getpid()}.tmp")
    temporary.write_text(_dump(document) + "\n")
    os.replace(temporary, path)
    return path


def _dump(document):
    """JSON with one line an arc, so that a grid change reads as one line."""
    lines = ["{"]
    for key, value in document.items():
        if key != "arcs":
            lines.append(f"  {json.dumps(key)}: {json.dumps(value)},")
    lines.append('  "arcs": {')
    arcs = list(document["arcs"].items())
    for number, (key, value) in enumerate(arcs):
        comma = "," if number < len(arcs) - 1 else ""
        lines.append(f"    {json.dumps(key)}: {json.dumps(value)}{comma}")
    lines += ["  }", "}"]
    return "\n".join(lines)


def _axis(path, key, name, values, kit):
    if not isinstance(values, list) or not values:
        raise GridError(f"{path}: arc {key} has no {name}")
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               and value > 0 for value in values):
        raise GridError(f"{path}: arc {key} {name} holds a value that is not a positive number")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise GridError(f"{path}: arc {key} {name} does not increase")
    missing = [value for value in kit if not any(math.isclose(value, other, rel_tol=1e-9) for other in values)]
    if missing:
        raise GridError(f"{path}: arc {key} {name} lacks the kit grid's {missing[0]:g}, "
                        f"so it is not a refinement of the kit grid")
    return [float(value) for value in values]


def _made(path, key, made, slews, loads, kit_slews, kit_loads):
    """Round and step-cap neighbours of every grid point off the kit grid.
    A neighbour must be a grid point simulated in an earlier round."""
    if not isinstance(made, list):
        raise GridError(f"{path}: arc {key} has no made list")
    kit = {(slew, load) for slew in kit_slews for load in kit_loads}
    grid = {(slew, load) for slew in slews for load in loads}
    rounds = {point: 0 for point in kit}
    result = []
    for item in made:
        try:
            slew, load, number, around = item
            point = (float(slew), float(load))
            around = [(float(other[0]), float(other[1])) for other in around]
            number = int(number)
        except (TypeError, ValueError, IndexError):
            raise GridError(f"{path}: arc {key} made entry {item!r} is garbled") from None
        if point not in grid or point in kit or point in rounds or number < 1:
            raise GridError(f"{path}: arc {key} made entry {item!r} is not a new grid point of a round")
        rounds[point] = number
        result.append((point, number, around))
    missing = grid - set(rounds)
    if missing:
        raise GridError(f"{path}: arc {key} grid point {min(missing)} has no made entry")
    for point, number, around in result:
        for other in around:
            if other not in rounds or rounds[other] >= number:
                raise GridError(f"{path}: arc {key} point {point} takes its step from {other}, "
                                f"which is not a grid point of an earlier round")
    return [[point[0], point[1], number, [list(other) for other in around]] for point, number, around in result]


def read_grids(folder, corner_name, cell, parasitics, keys, kit_slews, kit_loads):
    """Committed grids of the cell's arcs. A missing or garbled file, or one
    for another cell, corner, extraction or arc set, stops with its path."""
    path = grid_path(folder, corner_name, cell)
    if not path.is_file():
        raise GridError(f"{path} is missing: run make library to write the committed grids")
    try:
        document = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise GridError(f"{path} is garbled: {error}") from None
    if not isinstance(document, dict):
        raise GridError(f"{path} is garbled: not a grid file")
    for field, expected in (("version", VERSION), ("cell", paths.full_name(cell)),
                            ("corner", corner_name), ("parasitics", parasitics)):
        if document.get(field) != expected:
            raise GridError(f"{path}: {field} is {document.get(field)!r}, expected {expected!r}")
    arcs = document.get("arcs")
    if not isinstance(arcs, dict):
        raise GridError(f"{path} is garbled: no arcs")
    if sorted(arcs) != sorted(keys):
        raise GridError(f"{path}: arcs {', '.join(sorted(arcs))} differ from the cell's "
                        f"{', '.join(sorted(keys))}")
    result = {}
    for key in keys:
        entry = arcs[key]
        if not isinstance(entry, dict):
            raise GridError(f"{path}: arc {key} is garbled")
        try:
            figures = {name: float(entry[name]) for name in ("worst_share", "error_ps", "value_ps")}
            left_out = entry["left_out"]
        except (KeyError, TypeError, ValueError):
            raise GridError(f"{path}: arc {key} lacks its refinement figures") from None
        if not isinstance(left_out, bool):
            raise GridError(f"{path}: arc {key} left_out is not true or false")
        index_1 = _axis(path, key, "index_1", entry.get("index_1"), kit_slews)
        index_2 = _axis(path, key, "index_2", entry.get("index_2"), kit_loads)
        made = _made(path, key, entry.get("made"), index_1, index_2, kit_slews, kit_loads)
        where = entry.get("where")
        if where is not None and (not isinstance(where, list) or len(where) != 2):
            raise GridError(f"{path}: arc {key} where is not a (slew, load) point")
        groups = entry.get("groups")
        if not isinstance(groups, list) or not groups:
            raise GridError(f"{path}: arc {key} has no groups list")
        for group in groups:
            try:
                share, error, value, spot = group
                numbers = [float(share), float(error), float(value)]
            except (TypeError, ValueError):
                raise GridError(f"{path}: arc {key} group {group!r} is garbled") from None
            if not all(math.isfinite(number) for number in numbers) or \
                    (spot is not None and (not isinstance(spot, list) or len(spot) != 2)):
                raise GridError(f"{path}: arc {key} group {group!r} is garbled")
        result[key] = dict(figures, left_out=left_out, where=where, index_1=index_1, index_2=index_2,
                           made=made, groups=groups)
    return result
