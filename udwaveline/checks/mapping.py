# ----------------------------------------------------------------------------
# mapping.py  Yosys and ABC mapping onto written Liberty files
# ----------------------------------------------------------------------------
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from udwaveline.kit import paths
from udwaveline.kit.paths import KitError
from udwaveline.liberty.reader import read_library

DESIGN   = Path(__file__).with_name("mapping_design.v")
TOP      = "mapping_design"
SCRIPT   = "map.ys"
LOG      = "yosys.log"
NETLIST  = "mapped.json"

# ABC stops with an assertion on a library that has no inverter and no
# two-input gate, and its &nf mapper crashes on one without a buffer. Either
# way Yosys only reports "ABC failed with status B", so these are checked first.
REQUIRED = ("inv_1", "nand2_1")
BUFFERS  = ("buf_8", "clkbuf_4")

# Yosys's abc hangs when TERM is unset or dumb and TMPDIR is long.
ENVIRONMENT = {"TMPDIR": "/tmp", "TERM": "xterm"}

# Yosys writes "ERROR:" and "Warning:", ABC also "Error:", "Warnings:" and
# "cmd error:". The colon keeps a folder or library name from matching.
FLAGGED = re.compile(r"\b(error|warnings?)\s*:", re.IGNORECASE)

# ABC prints this for every purely combinational network, on any library.
HARMLESS = ('ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").',)


class MappingError(KitError):
    pass


# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------
def identifier(library_name):
    name = re.sub(r"\W+", "_", library_name).strip("_")
    if not name:
        raise MappingError(f"library name {library_name!r} gives no figure name")
    return name


def missing_groups(cells):
    """The needed groups of cells of which the library holds none."""
    groups = [[paths.full_name(name)] for name in REQUIRED] + [[paths.full_name(name) for name in BUFFERS]]
    return [group for group in groups if not any(name in cells for name in group)]


def missing_cells(cells):
    return [group[0] if len(group) == 1 else "a buffer (" + " or ".join(group) + ")"
            for group in missing_groups(cells)]


def library_cells(liberty):
    info, models = read_library(liberty)
    return info["library"], {model.name for model in models}


def require_cells(liberty, cells):
    missing = missing_cells(cells)
    if missing:
        listed = missing[-1] if len(missing) == 1 else ", ".join(missing[:-1]) + " and " + missing[-1]
        raise MappingError(f"{liberty} lacks {listed}, without which ABC cannot map")


# ----------------------------------------------------------------------------
# Yosys run
# ----------------------------------------------------------------------------
def script_text(liberty, design, top=TOP):
    return "\n".join([
        f'read_liberty -lib "{liberty}"',
        f'read_verilog "{design}"',
        f"synth -flatten -top {top}",
        f'abc -liberty "{liberty}"',
        "opt_clean",
        "check -assert",
        f'stat -liberty "{liberty}"',
        f"write_json {NETLIST}",
        ""])


def prepare_folder(liberty, name):
    folder = paths.build_dir() / "mapping" / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # Yosys caches the ABC form of a Liberty file under TMPDIR, keyed by its
    # path and whole-second time stamp, so a file rewritten within a second
    # would be mapped onto its old cells. A copy named by its content avoids it.
    data = Path(liberty).read_bytes()
    copy = folder / f"liberty_{hashlib.sha256(data).hexdigest()[:16]}.lib"
    copy.write_bytes(data)

    (folder / SCRIPT).write_text(script_text(copy.resolve(), DESIGN.resolve()))
    return folder


def run_yosys(folder):
    yosys = shutil.which("yosys")
    if yosys is None:
        raise MappingError("yosys is not on PATH")
    if not DESIGN.is_file():
        raise MappingError(f"design not found: {DESIGN}")

    environment = dict(os.environ, **ENVIRONMENT)
    with open(folder / LOG, "w") as stream:
        status = subprocess.run([yosys, "-s", SCRIPT], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    problems = log_problems((folder / LOG).read_text(errors="replace"))
    if status != 0 or problems:
        detail = problems[0] if problems else f"exit {status}"
        raise MappingError(f"yosys failed ({detail}), log {folder / LOG}")
    return folder / NETLIST


def log_problems(text):
    return [line.strip() for line in text.splitlines()
            if FLAGGED.search(line) and line.strip() not in HARMLESS]


# ----------------------------------------------------------------------------
# Mapped netlist
# ----------------------------------------------------------------------------
def read_netlist(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise MappingError(f"yosys wrote no netlist: {path}") from None
    except json.JSONDecodeError as error:
        raise MappingError(f"{path}: not a JSON netlist ({error})") from None


def netlist_cells(netlist, top=TOP):
    """(module, instance, type) of every cell in the modules that are not
    library black boxes."""
    modules = netlist.get("modules") if isinstance(netlist, dict) else None
    if not isinstance(modules, dict) or top not in modules:
        raise MappingError(f"mapped netlist has no module {top}")

    cells = []
    for module_name, module in modules.items():
        if str(module.get("attributes", {}).get("blackbox", "0")).strip("0"):
            continue
        for instance, cell in module.get("cells", {}).items():
            if "type" not in cell:
                raise MappingError(f"cell {instance} of {module_name} has no type")
            cells.append((module_name, instance, cell["type"]))
    return cells


def foreign_cells(cells, library):
    return [cell for cell in cells if cell[2] not in library]


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------
def check_liberty(liberty, name, library):
    folder = prepare_folder(liberty, name)
    cells = netlist_cells(read_netlist(run_yosys(folder)))
    foreign = foreign_cells(cells, library)

    print(f"mapping_{name}_cells = {len(cells)}", flush=True)
    print(f"mapping_{name}_foreign_cells = {len(foreign)}", flush=True)
    if not cells:
        raise MappingError(f"{liberty}: the mapped netlist holds no cell, log {folder / LOG}")
    if foreign:
        listed = ", ".join(sorted({kind for _, _, kind in foreign}))
        raise MappingError(f"{liberty}: the mapped netlist holds cells that are not in the "
                           f"library ({listed}), netlist {folder / NETLIST}")


def library_corner(library_name):
    from udwaveline.kit.corners import CORNERS
    found = [name for name in CORNERS if library_name.endswith(name)]
    if len(found) != 1:
        raise MappingError(f"library {library_name} names no single corner")
    return found[0]


def excused(library_name, cells, left_out_path):
    """Whether every missing group of cells was left out at the library's
    corner, by build/left_out.json. Returns the reason when not."""
    from udwaveline.pending import read_left_out
    corner = library_corner(library_name)
    dropped = {item.cell for item in read_left_out(left_out_path) if item.kind == "cell" and item.corner == corner}
    unexplained = [group for group in missing_groups(cells) if not set(group) <= dropped]
    if unexplained:
        return f"{' and '.join(' or '.join(group) for group in unexplained)} not left out at {corner} by {left_out_path}"
    return None


def listed_misses(pending_path):
    """{library name: row text} of the miss rows udwaveline:mapping:LIBRARY."""
    from udwaveline.pending import read_pending
    rows, problems = read_pending(pending_path)
    if problems:
        raise MappingError(f"{pending_path}: {problems[0]}")
    return {row.item: row.reason for row in rows
            if (row.name, row.check, row.status) == ("udwaveline", "mapping", "miss") and row.item}


def add_arguments(parser):
    parser.add_argument("--liberty", nargs="+", required=True, help="written Liberty files")
    parser.add_argument("--pending", default=None,
                        help="unmet-figure list whose udwaveline:mapping:LIBRARY miss rows name "
                             "libraries that are known not to map")
    parser.add_argument("--left-out", default=None,
                        help="left-out list that must name the cells a listed library lacks "
                             "(default build/left_out.json)")


def main(args):
    failed = []
    listed = listed_misses(args.pending) if args.pending else {}
    left_out = Path(args.left_out) if args.left_out else paths.build_dir() / "left_out.json"

    # every library is read before the first run
    libraries, missed, seen = {}, [], set()
    for liberty in args.liberty:
        try:
            library_name, cells = library_cells(liberty)
            name = identifier(library_name)
        except (KitError, KeyError, ValueError) as error:
            print(f"mapping: error: {liberty}: {error}", file=sys.stderr, flush=True)
            failed.append(liberty)
            continue
        seen.add(library_name)
        try:
            require_cells(liberty, cells)
        except KitError as error:
            reason = "not listed"
            if library_name in listed:
                try:
                    reason = excused(library_name, cells, left_out)
                except (KitError, FileNotFoundError, ValueError) as problem:
                    reason = str(problem)
            if reason is None:
                print(f"mapping: listed miss: {error} (udwaveline:mapping:{library_name} "
                      f"{listed[library_name]})", flush=True)
                missed.append(library_name)
            else:
                print(f"mapping: error: {error}" + (f" ({reason})" if library_name in listed else ""),
                      file=sys.stderr, flush=True)
                failed.append(liberty)
            continue
        if library_name in listed:
            print(f"mapping: error: {liberty} holds every cell that ABC needs, but "
                  f"udwaveline:mapping:{library_name} lists it as a miss", file=sys.stderr, flush=True)
            failed.append(liberty)
            continue
        if name in libraries:
            print(f"mapping: error: {liberty} and {libraries[name][0]} are both library "
                  f"{library_name}, so their figures would share names", file=sys.stderr, flush=True)
            failed.append(liberty)
            continue
        libraries[name] = (liberty, cells)

    # mapping
    for name, (liberty, cells) in libraries.items():
        try:
            check_liberty(liberty, name, cells)
        except KitError as error:
            print(f"mapping: error: {error}", file=sys.stderr, flush=True)
            failed.append(liberty)

    for name in sorted(listed):
        if name not in seen:
            print(f"mapping: error: udwaveline:mapping:{name} lists a library that was not mapped here",
                  file=sys.stderr, flush=True)
            failed.append(name)

    total = len(args.liberty)
    if not failed and len(missed) == total:
        print("mapping: error: no Liberty file was mapped", file=sys.stderr, flush=True)
        failed.append("none mapped")
    if failed:
        print(f"mapping: FAIL, {len(failed)} of {total} Liberty files", flush=True)
        return 1
    mapped = total - len(missed)
    print(f"mapping: pass, {mapped} of {total} Liberty files map onto their own cells"
          + (f", {len(missed)} listed as misses on the pending list" if missed else ""), flush=True)
    return 0
