# ----------------------------------------------------------------------------
# library.py  a corner's library from characterised cells
# ----------------------------------------------------------------------------
import json
from pathlib import Path

from udwaveline import pending
from udwaveline.characterize import flow, kit_median
from udwaveline.characterize.cells import cell_list
from udwaveline.characterize.grids import GridError
from udwaveline.characterize.model import load_cell
from udwaveline.kit import paths
from udwaveline.kit.corners import corner as find_corner, corner_list
from udwaveline.kit.header import read_header
from udwaveline.liberty.writer import write_library

GRIDS = "lib/grids"


# ----------------------------------------------------------------------------
# Left-out items
# ----------------------------------------------------------------------------
def committed_arc_items(folder=None):
    """Left-out arcs that the committed grids record, at every corner and for
    every cell, so that a build of a few cells lists the same arcs as make
    library. Only the fields read here are checked, because a full check
    reads the kit's Liberty for every cell."""
    folder = Path(folder) if folder else paths.project_root() / GRIDS
    items = []
    for path in sorted(folder.glob("*/*.json")):
        corner_name, cell = path.parent.name, path.stem
        try:
            arcs = json.loads(path.read_text())["arcs"]
            for key, entry in arcs.items():
                if not isinstance(entry["left_out"], bool):
                    raise TypeError(f"left_out of {key} is {entry['left_out']!r}")
                if not entry["left_out"]:
                    continue
                groups = entry["groups"]
                index = max(range(len(groups)), key=lambda number: groups[number][0])
                share, error_ps, value_ps, where = groups[index]
                items.append(flow.arc_item(cell, corner_name, key, float(share), error_ps / 1e3, value_ps / 1e3,
                                           where, f"number {index + 1}", f" (committed grid {path})"))
        except (ValueError, KeyError, TypeError, IndexError, AttributeError) as error:
            raise GridError(f"{path}: unreadable left-out record ({error})") from None
    return items


def gather_left_out(grids=None):
    items = []
    for piece in sorted((paths.build_dir() / "left_out").glob("*/*.json")):
        items.extend(json.loads(piece.read_text()))
    built = {(item["cell"], item["corner"], item["arc"]) for item in items if item["kind"] == "arc"}
    items += [item for item in committed_arc_items(grids)
              if (item["cell"], item["corner"], item["arc"]) not in built]
    pending.write_left_out(items, paths.build_dir() / "left_out.json")
    return items


# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------
def characterize(cells, corner_name, parasitics="rc", jobs=0, grids=None, write_grids=None):
    """Characterise the cells at one corner, then gather the left-out items
    of every corner built so far."""
    flow.characterize(cells, corner_name, parasitics=parasitics, jobs=jobs, grids=grids,
                      write_grids=write_grids)
    if parasitics == "rc":
        gather_left_out()


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------
def kept_cells(cells, corner_name, table=None):
    """The cells whose kit median does not leave them out at the corner. A
    corner that would keep none stops the build, because signoff's
    reference check would then have nothing to judge."""
    dropped = kit_median.misses(table or paths.project_root() / kit_median.TABLE, cells, corner_name)
    kept = [cell for cell in cells if paths.short_name(cell) not in dropped]
    if cells and not kept:
        raise RuntimeError(f"every cell of {', '.join(cells)} is left out at {corner_name} by its kit median")
    return kept


def write_liberty(cells, corner_name, parasitics="rc", whole=False, table=None):
    """Write the corner's Liberty. Cells whose median against the kit's
    tables misses are left out and listed, unless whole is set, which writes
    every characterised cell to lib_whole for the measurement of those
    medians."""
    corner = find_corner(corner_name)
    header = read_header()
    folder = flow.char_dir(parasitics, corner.name)
    if whole and parasitics != "rc":
        raise ValueError(f"--whole writes build/lib_whole for the extracted build's kit medians, and a "
                         f"{parasitics!r} build writes every cell to its own folder already")
    table = table or paths.project_root() / kit_median.TABLE
    written = cells if whole or parasitics != "rc" else kept_cells(cells, corner.name, table)
    models = []
    for cell in written:
        path = folder / f"{paths.full_name(cell)}.json"
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing: run udwaveline characterize first")
        model = load_cell(path)
        if model.arcs:
            models.append(model)
    library = "lib_whole" if whole else {"rc": "lib", "c": "lib_c", "none": "lib_none"}[parasitics]
    target = paths.build_dir() / library / corner.name / f"udwaveline_{corner.name}.lib"
    command = f"udwaveline liberty --cells {','.join(cells)} --corner {corner.name} --parasitics {parasitics}" \
              + " --whole" * whole
    write_library(models, corner, header, target, generator=command)
    print(f"liberty: {target} ({len(models)} cells)")
    for cell in cells:
        if cell not in written:
            print(f"liberty: {paths.full_name(cell)} left out at {corner.name} by its kit median ({table})")
    if parasitics != "rc" or whole:
        return

    # left-out list
    pieces = paths.build_dir() / "left_out" / corner.name
    pieces.mkdir(parents=True, exist_ok=True)
    (pieces / "kit_median.json").write_text(json.dumps(kit_median.left_out_items(table, corner.name)
                                                       if corner.kit_table else [], indent=1))
    gather_left_out()

    # committed sample
    if corner.name in corner_list("sample"):
        wanted = [paths.full_name(cell) for cell in kept_cells(cell_list("committed"), corner.name, table)]
        sample = [model for model in models if model.name in wanted]
        missing = sorted(set(wanted) - {model.name for model in sample})
        if missing:
            raise RuntimeError(f"{', '.join(missing)} not in the written library, so no sample can be written")
        target = paths.build_dir() / "lib" / "sample" / f"udwaveline_sample_{corner.name}.lib"
        write_library(sample, corner, header, target, generator=command + " (the committed sample cells)",
                      library_name=f"udwaveline_sample_{corner.name}")
        print(f"liberty: {target} (sample)")
