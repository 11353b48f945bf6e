# ----------------------------------------------------------------------------
# models.py  reduced device model file for one process section
# ----------------------------------------------------------------------------
import hashlib
import os
import re
from pathlib import Path

from udwaveline.kit import paths

_LIB     = re.compile(r'^\s*\.lib\s+(\S+)\s*$', re.I)
_ENDL    = re.compile(r'^\s*\.endl\b', re.I)
_INCLUDE = re.compile(r'^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?', re.I)
_SUBCKT  = re.compile(r'^\s*\.subckt\s+(\S+)', re.I)
_ENDS    = re.compile(r'^\s*\.ends\b', re.I)
_LIB_USE = re.compile(r'^\s*\.lib\s+"?([^"\s]+)"?\s+(\S+)\s*$', re.I)


class ModelError(RuntimeError):
    pass


def _read(path):
    try:
        return Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise ModelError(f"model file {path} is missing") from None


def section(library, process):
    """Lines of the library's `.lib PROCESS` section, between its .lib and
    .endl lines."""
    lines = _read(library).splitlines()
    start = None
    for number, line in enumerate(lines):
        match = _LIB.match(line)
        if match and match.group(1).lower() == process.lower():
            start = number + 1
            break
    if start is None:
        raise ModelError(f"{library} has no section .lib {process}")
    for number in range(start, len(lines)):
        if _ENDL.match(lines[number]):
            return lines[start:number]
    raise ModelError(f"section {process} of {library} has no .endl")


def subcircuits(text):
    """Subcircuit name (lower case) to its lines, .subckt to .ends."""
    found = {}
    name, body = None, []
    for line in text.splitlines():
        match = _SUBCKT.match(line)
        if match and name is None:
            name, body = match.group(1).lower(), [line]
            continue
        if name is not None:
            body.append(line)
            if _ENDS.match(line):
                found.setdefault(name, body)
                name, body = None, []
    return found


def _called(body):
    """Subcircuits that a subcircuit body instantiates."""
    names = set()
    for line in body[1:]:
        stripped = line.strip()
        if not stripped or stripped[0] not in "xX":
            continue
        tokens = [token for token in stripped.split() if "=" not in token]
        if len(tokens) >= 2:
            names.add(tokens[-1].lower())
    return names


def netlist_devices(netlist_paths, cells=None):
    """Subcircuits that the netlists instantiate and do not define. With
    cells given, only those reached from the cells' own subcircuits."""
    bodies, top = {}, set()
    for path in netlist_paths:
        text = _read(path)
        for name, body in subcircuits(text).items():
            bodies.setdefault(name, body)
        inside = False
        for line in text.splitlines():
            if _SUBCKT.match(line):
                inside = True
            elif _ENDS.match(line):
                inside = False
            elif not inside:
                top |= _called(["top", line])
    if cells:
        queue = [cell.lower() for cell in cells]
        missing = [cell for cell in queue if cell not in bodies]
        if missing:
            raise ModelError(f"{', '.join(missing)} has no .subckt in {', '.join(map(str, netlist_paths))}")
    else:
        queue = sorted(set(bodies) | top)
    seen, devices = set(), set()
    while queue:
        name = queue.pop()
        if name in seen:
            continue
        seen.add(name)
        if name in bodies:
            queue += sorted(_called(bodies[name]))
        else:
            devices.add(name)
    return sorted(devices)


def reduce(library, process, devices):
    """Text of the reduced file and the kit files it was made from. The
    section's own .param lines and its parameter and global-model files are
    copied whole; of the device model files only the named subcircuits, and
    any subcircuit that they call, are copied unchanged."""
    library = Path(library)
    folder = library.parent
    sources = [library]
    head, whole, models = [], [], []
    for line in section(library, process):
        match = _INCLUDE.match(line)
        if not match:
            if line.strip() and not line.lstrip().startswith("*"):
                head.append(line)
            continue
        path = folder / match.group(1)
        if path.name.startswith("parameters_") or path.name == "models_global.spice":
            whole.append(path)
        elif path.name.startswith("models_"):
            models.append(path)

    available = {}
    for path in models:
        sources.append(path)
        for name, body in subcircuits(_read(path)).items():
            available.setdefault(name, (path, body))

    wanted, queue = [], [device.lower() for device in devices]
    while queue:
        name = queue.pop(0)
        if name in wanted:
            continue
        if name not in available:
            raise ModelError(f"device {name} is not in section {process} of {library}: "
                             f"the reduced model file cannot hold it")
        wanted.append(name)
        queue += sorted(_called(available[name][1]))

    out = [f"* reduced model file, section {process} of {library}",
           f"* written by udwaveline (kit/models.py) for: {', '.join(sorted(wanted))}",
           ""] + head + [""]
    for path in whole:
        sources.append(path)
        out += [f"* {path.name}", _read(path).rstrip(), ""]
    for name in sorted(wanted):
        path, body = available[name]
        out += [f"* {name} from {path.name}"] + body + [""]
    return "\n".join(out) + "\n", sources


# files already reduced in this process, with the size and time of each source
_known = {}


def _stamps(files):
    return [(Path(path).stat().st_mtime_ns, Path(path).stat().st_size) for path in files]


def _digest(sources, process, devices):
    digest = hashlib.sha256()
    for path in sources:
        digest.update(Path(path).name.encode() + b"\0")
        digest.update(Path(path).read_bytes())
    digest.update(process.encode() + b"\0" + " ".join(sorted(devices)).encode())
    return digest.hexdigest()[:16]


def reduced_models(process, netlist_paths, library=None, folder=None, cells=None):
    """Path of the reduced model file for the netlists (or for the given
    cells in them), written on first use into build/models/. Its name is a
    hash of the kit files read, the section and the devices."""
    key = (process, tuple(str(path) for path in netlist_paths),
           str(library or paths.device_models()), str(folder or paths.build_dir() / "models"),
           tuple(cells or ()))
    known = _known.get(key)
    if known and known[0] == _stamps(known[1]) and Path(known[2]).exists():
        return known[2]
    devices = netlist_devices(netlist_paths, cells)
    text, sources = reduce(key[2], process, devices)
    target = Path(key[3]) / f"sky130_{process}_{_digest(sources, process, devices)}.spice"
    _known[key] = (_stamps(sources + list(netlist_paths)), sources + list(netlist_paths), target)
    if not target.exists():
        target.parent.mkdir(parents=True, exist_ok=True)
        temporary = target.with_suffix(f".{os.getpid()}.tmp")
        temporary.write_text(text)
        os.replace(temporary, target)
    return target


def model_line(process, netlist_paths, cells=None, full=False):
    """Deck line that loads the models: the reduced file, or with full set
    the kit's whole section."""
    if full:
        return f'.lib "{paths.device_models()}" {process}'
    return f'.include "{reduced_models(process, netlist_paths, cells=cells)}"'


def reduce_header(text, netlist_paths, cells=None, folder=None):
    """A SPICE header with each `.lib FILE SECTION` line replaced by the
    include of its reduced file."""
    lines = []
    for line in text.splitlines():
        match = _LIB_USE.match(line)
        if match:
            path = reduced_models(match.group(2), netlist_paths, library=match.group(1), folder=folder,
                                  cells=cells)
            lines.append(f'.include "{path}"')
        else:
            lines.append(line)
    return "\n".join(lines)
