# ----------------------------------------------------------------------------
# runner.py  ngspice batch runs in per-worker folders
# ----------------------------------------------------------------------------
import hashlib
import json
import os
import shutil
import string
import subprocess
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from udwaveline.kit import paths

# Step control and count limits shared by every characterisation deck
OPTIONS = {
    "method": "gear",
    "reltol": 1e-3,
    "trtol":  0.15,
    "itl1":   200,
    "itl2":   100,
    "itl4":   40,
}


class SpiceError(RuntimeError):
    pass


def ngspice():
    tool = shutil.which("ngspice")
    if tool is None:
        raise SpiceError("ngspice is not on PATH")
    return tool


def option_line(options):
    return "option " + " ".join(f"{key}={value}" for key, value in options.items())


def render(template_name, **fields):
    text = (paths.templates_dir() / template_name).read_text()
    try:
        return string.Template(text).substitute(fields)
    except KeyError as error:
        raise SpiceError(f"template {template_name} needs field {error}") from None


def content_hash(*parts):
    digest = hashlib.sha256()
    for part in parts:
        digest.update(str(part).encode())
        digest.update(b"\0")
    return digest.hexdigest()[:24]


def worker_folder():
    folder = paths.build_dir() / "runs" / f"worker{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_deck(deck_text, name, folder=None):
    """Run one deck with one thread; return its folder. A non-zero exit or
    an ngspice error line stops with the deck's path."""
    folder = Path(folder) if folder else worker_folder() / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run([ngspice(), "-b", "-n", "deck.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT, env=environment)
    text = (folder / "ngspice.log").read_text(errors="replace")
    failure = _error_line(text)
    if result.returncode != 0 or failure:
        raise SpiceError(f"ngspice failed on {deck}: {failure or f'exit {result.returncode}'}")
    return folder


def _error_line(text):
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered \
                or "singular matrix" in lowered or "no such vector" in lowered:
            return line.strip()
    return None


# ----------------------------------------------------------------------------
# Result cache
# ----------------------------------------------------------------------------
def cache_path(key):
    return paths.build_dir() / "cache" / key[:2] / f"{key}.json"


def cache_get(key):
    path = cache_path(key)
    if path.exists():
        return json.loads(path.read_text())
    return None


def cache_put(key, value):
    path = cache_path(key)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(f".{os.getpid()}.tmp")
    temporary.write_text(json.dumps(value))
    os.replace(temporary, path)


# ----------------------------------------------------------------------------
# Process pool
# ----------------------------------------------------------------------------
def default_jobs(jobs=0):
    return jobs if jobs and jobs > 0 else (os.cpu_count() or 1)


def run_pool(function, units, jobs=0, label="units"):
    """Run function(unit) over units in a local pool, printing progress.
    Results come back in the order of units."""
    jobs = min(default_jobs(jobs), max(1, len(units)))
    results = [None] * len(units)
    if not units:
        return results
    if jobs == 1:
        for index, unit in enumerate(units):
            results[index] = function(unit)
            print(f"  [{index + 1}/{len(units)}] {label}: {_describe(unit)}", flush=True)
        return results
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(function, unit): index for index, unit in enumerate(units)}
        done = 0
        for future in as_completed(futures):
            index = futures[future]
            results[index] = future.result()
            done += 1
            print(f"  [{done}/{len(units)}] {label}: {_describe(units[index])}", flush=True)
    return results


def _describe(unit):
    return getattr(unit, "name", str(unit))
