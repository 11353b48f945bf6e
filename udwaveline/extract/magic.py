# ----------------------------------------------------------------------------
# magic.py  Magic extraction and netgen match of kit cells
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path
from string import Template

from udwaveline.extract import netgen, netlist, netlist_folder, resistance
from udwaveline.extract.netlist import NetlistError, total_capacitance_ff
from udwaveline.kit import paths

MODES   = ("rc", "c")
TITLES  = {"rc": "Magic RC extraction (extresist, coupling capacitance)",
           "c":  "Magic C extraction (coupling capacitance, no resistance)"}
UNITS   = "w, l, ad, as, pd and ps in um, scaled by the kit models' scale=1u option"
TIMEOUT = 600

__all__ = ["ExtractError", "Result", "extract_cell", "extract_cells", "match_netlist",
           "output_path", "total_capacitance_ff"]


class ExtractError(RuntimeError):
    pass


class TclTemplate(Template):
    delimiter = "@"


@dataclass
class Result:
    cell:        str
    path:        Path
    seconds:     float
    devices:     int
    capacitance: float


def output_path(cell, parasitics="rc"):
    return netlist_folder(parasitics) / f"{paths.full_name(cell)}.spice"


def run_dir(cell, parasitics="rc"):
    return paths.build_dir() / "runs" / "extract" / parasitics / paths.full_name(cell)


def require(tool):
    if shutil.which(tool) is None:
        raise ExtractError(f"{tool} not found on PATH")


# ----------------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------------
def match_netlist(path, cell, folder):
    # Parasitic capacitors are dropped and resistor-joined subnodes merged
    # into their net, because netgen would count both as extra devices.
    name = paths.full_name(cell)
    view = netlist.lvs_view(netlist.read_subckt(path, name))
    lvs = folder / f"{name}.lvs.spice"
    lvs.write_text(netlist.subckt_text(view, [f"{name}  LVS view of {path.name}"]))
    return netgen.match(lvs, cell, folder)


def _write_script(folder, name, ports, parasitics):
    template = TclTemplate((paths.templates_dir() / "extract_cell.tcl").read_text())
    script = folder / "extract_cell.tcl"
    script.write_text(template.substitute(
        gds=paths.cell_gds().resolve(),
        cell=name,
        ports=" ".join(ports),
        parasitics=parasitics,
        lumped=f"{name}.c.spice",
        distributed=f"{name}.rc.spice",
    ))
    return script


def _run_magic(folder, name, script):
    log = folder / "magic.log"
    command = [shutil.which("magic"), "-dnull", "-noconsole", "-rcfile", str(paths.magicrc().resolve()), script.name]
    environment = dict(os.environ, PDK_ROOT=str(paths.pdk_root().resolve().parent))
    with open(log, "w") as stream:
        try:
            status = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                    stdout=stream, stderr=subprocess.STDOUT, timeout=TIMEOUT).returncode
        except subprocess.TimeoutExpired:
            raise ExtractError(f"{name}: magic timed out after {TIMEOUT} s, log {log}") from None
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.startswith("EXTRACT ERROR:")]
    if status != 0 or errors:
        detail = errors[0][len("EXTRACT ERROR:"):].strip() if errors else f"exit {status}"
        raise ExtractError(f"{name}: magic failed ({detail}), log {log}")
    return log


def _netlist(folder, name, parasitics, log):
    lumped_path = folder / f"{name}.c.spice"
    if not lumped_path.is_file():
        raise ExtractError(f"{name}: magic wrote no netlist, log {log}")
    lumped = netlist.canonical(netlist.read_subckt(lumped_path, name))
    if parasitics == "c":
        return lumped

    distributed_path = folder / f"{name}.rc.spice"
    res_ext = folder / f"{name}.res.ext"
    if not distributed_path.is_file() or not res_ext.is_file():
        raise ExtractError(f"{name}: extresist wrote no netlist, log {log}")
    return netlist.canonical(resistance.repair(
        netlist.read_subckt(distributed_path, name), lumped,
        resistance.substrate_node(folder / f"{name}.ext"),
        resistance.rnode_weights(res_ext), resistance.killed_nodes(res_ext)))


def extract_cell(cell, parasitics="rc"):
    if parasitics not in MODES:
        raise ExtractError(f"unknown parasitics {parasitics!r} for Magic, expected rc or c")
    require("magic")
    start = time.monotonic()
    name = paths.full_name(cell)
    folder = run_dir(cell, parasitics)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    ports = netlist.kit_subckt(cell).ports

    # magic
    script = _write_script(folder, name, ports, parasitics)
    log = _run_magic(folder, name, script)
    try:
        subckt = _netlist(folder, name, parasitics, log)
    except NetlistError as error:
        raise ExtractError(f"{error}, log {log}") from None
    staged = folder / f"{name}.spice"
    staged.write_text(netlist.subckt_text(subckt, [f"{name}  {TITLES[parasitics]}", UNITS]))
    try:
        netlist.check_ports(staged, cell)
    except NetlistError as error:
        raise ExtractError(f"{error}, log {log}") from None

    # netgen on the file the simulator will read
    match_netlist(staged, cell, folder)

    output = output_path(cell, parasitics)
    output.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(staged, output)
    return Result(name, output, time.monotonic() - start, len(subckt.devices()),
                  total_capacitance_ff(output))


# ----------------------------------------------------------------------------
# Pool
# ----------------------------------------------------------------------------
def extract_cells(cells, parasitics="rc", jobs=0):
    if parasitics not in MODES:
        raise ExtractError(f"unknown parasitics {parasitics!r} for Magic, expected rc or c")
    for tool in ("magic", "netgen"):
        require(tool)
    for kit_file in (paths.cell_gds(), paths.cell_spice(), paths.magicrc(), paths.netgen_setup()):
        if not kit_file.is_file():
            raise ExtractError(f"kit file not found: {kit_file}")
    names = list(dict.fromkeys(paths.short_name(cell) for cell in cells))
    if not names:
        raise ExtractError("no cells to extract")
    for cell in names:
        netlist.kit_subckt(cell)

    workers = max(1, min(jobs or os.cpu_count() or 1, len(names)))
    results = {}
    failures = []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(extract_cell, cell, parasitics): cell for cell in names}
        for future in as_completed(futures):
            cell = futures[future]
            try:
                result = future.result()
            except (ExtractError, netgen.MatchError, NetlistError, paths.KitError) as error:
                failures.append(str(error))
                print(f"extract {parasitics:<2}  {cell:<10}  FAILED", flush=True)
                continue
            results[cell] = result.path
            print(f"extract {parasitics:<2}  {cell:<10}  {result.seconds:6.1f} s  "
                  f"{result.devices:3d} devices  {result.capacitance:8.3f} fF", flush=True)
    if failures:
        raise ExtractError("; ".join(failures))
    return {cell: results[cell] for cell in names}
