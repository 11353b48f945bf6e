# ----------------------------------------------------------------------------
# netgen.py  netgen match of an extracted cell against the kit
# ----------------------------------------------------------------------------
import shutil
import subprocess

from udwaveline.kit import paths

MATCHED = "Circuits match uniquely."
TIMEOUT = 300


class MatchError(RuntimeError):
    pass


def require(tool):
    path = shutil.which(tool)
    if path is None:
        raise MatchError(f"{tool} not found on PATH")
    return path


def final_results(report):
    results = []
    for line in report.splitlines():
        if line.startswith("Final result:"):
            text = line[len("Final result:"):].strip()
            results.append(text)
        elif results and results[-1] == "":
            results[-1] = line.strip()
    return results


def match(layout, cell, run_dir, schematic=None):
    """Compare layout's subcircuit with the kit netlist, raise on any difference."""
    name = paths.full_name(cell)
    schematic = (schematic or paths.cell_spice()).resolve()
    report = run_dir / "lvs.report"
    log = run_dir / "netgen.log"
    report.unlink(missing_ok=True)
    command = [require("netgen"), "-batch", "lvs",
               f"{layout.resolve()} {name}", f"{schematic} {name}",
               str(paths.netgen_setup().resolve()), str(report.resolve())]
    with open(log, "w") as stream:
        try:
            status = subprocess.run(command, cwd=run_dir, stdin=subprocess.DEVNULL,
                                    stdout=stream, stderr=subprocess.STDOUT, timeout=TIMEOUT).returncode
        except subprocess.TimeoutExpired:
            raise MatchError(f"{name}: netgen timed out after {TIMEOUT} s, log {log}") from None
    if status != 0 or not report.is_file():
        raise MatchError(f"{name}: netgen failed (exit {status}), log {log}")

    # netgen exits 0 on a mismatch, so the verdict is read from the report
    text = report.read_text(errors="replace")
    results = final_results(text)
    if not results:
        raise MatchError(f"{name}: no final result in netgen report {report}")
    if "Property errors were found" in text:
        results.append("Property errors were found.")
    if any(result != MATCHED for result in results):
        raise MatchError(f"{name}: layout does not match the kit netlist "
                         f"({' '.join(results)}), netgen report {report}")
    return report
