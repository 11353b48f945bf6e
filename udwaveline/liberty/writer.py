# ----------------------------------------------------------------------------
# writer.py  corner Liberty writer with ECSM waveform sets
# ----------------------------------------------------------------------------
import math
import os
import tempfile
from pathlib import Path

from udwaveline import __version__
from udwaveline.kit import corners, paths
from udwaveline.kit.header import PERCENT_KEYS, UNIT_KEYS
from udwaveline.liberty import syntax

DIGITS        = 6
INDENT        = "    "
TABLE_KINDS   = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ECSM_OF_TABLE = {"rise_transition": "ecsm_rise", "fall_transition": "ecsm_fall"}
ECSM_GROUP    = "ecsm_waveform_set"
GRID_MATCH    = 1e-9

#    name    pg_type           bias   at vdd
SUPPLIES = (
    ("VPWR", "primary_power",  "VPB", True),
    ("VGND", "primary_ground", "VNB", False),
    ("VPB",  "nwell",          None,  True),
    ("VNB",  "pwell",          None,  False),
)


# ----------------------------------------------------------------------------
# formatting
# ----------------------------------------------------------------------------
def number(value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"cannot write {value} to Liberty")
    text = f"{value:.{DIGITS}g}"
    return "0" if text == "-0" else text


def _quoted_rows(rows, width):
    return ['"' + ", ".join(item.rjust(width) for item in row) + '"' for row in rows]


def _list_attribute(name, rows, width, pad=""):
    """name ("..."[, \\ "..."]) with the rows lined up under each other."""
    quoted = _quoted_rows(rows, width)
    head   = f"{name}{pad} ("
    lines  = [head + quoted[0]]
    lines += [" " * len(head) + row for row in quoted[1:]]
    return [line + ", \\" for line in lines[:-1]] + [lines[-1] + ");"]


def _aligned(pairs):
    width = max(len(name) for name, _ in pairs)
    return [f"{name.ljust(width)} : {value};" for name, value in pairs]


def _indent(lines, depth=1):
    return [INDENT * depth + line if line else line for line in lines]


def _template_name(table):
    return f"delay_{len(table.index_1)}x{len(table.index_2)}"


# ----------------------------------------------------------------------------
# checks on the model
# ----------------------------------------------------------------------------
def _check_axis(axis, label, where):
    if not axis:
        raise ValueError(f"{where}: {label} is empty")
    for earlier, later in zip(axis, axis[1:]):
        if not later > earlier:
            raise ValueError(f"{where}: {label} is not strictly increasing: {axis}")


def _check_table(table, where):
    _check_axis(table.index_1, "index_1", where)
    _check_axis(table.index_2, "index_2", where)
    shape = (len(table.index_1), len(table.index_2))
    if len(table.values) != shape[0] or any(len(row) != shape[1] for row in table.values):
        raise ValueError(f"{where}: values do not match the {shape[0]}x{shape[1]} grid")


def _same_axis(first, second):
    return len(first) == len(second) and all(
        abs(a - b) <= GRID_MATCH * max(abs(a), abs(b), 1e-30) for a, b in zip(first, second))


def _check_ecsm(ecsm, table, where):
    if not (_same_axis(ecsm.index_1, table.index_1) and _same_axis(ecsm.index_2, table.index_2)):
        raise ValueError(f"{where}: ECSM grid differs from its transition table")
    _check_axis(ecsm.fractions, "fractions", where)
    count = len(ecsm.fractions)
    if len(ecsm.times) != len(table.index_1) or any(
            len(row) != len(table.index_2) or any(len(entry) != count for entry in row)
            for row in ecsm.times):
        raise ValueError(f"{where}: ECSM times do not match the grid and {count} fractions")


# ----------------------------------------------------------------------------
# groups
# ----------------------------------------------------------------------------
def _table_lines(kind, table, ecsm, where):
    _check_table(table, where)
    slews  = [number(value) for value in table.index_1]
    loads  = [number(value) for value in table.index_2]
    values = [[number(value) for value in row] for row in table.values]

    # Refuse grid points that six digits cannot tell apart, because they would merge.
    _check_axis([float(item) for item in slews], "printed index_1", where)
    _check_axis([float(item) for item in loads], "printed index_2", where)

    width  = max(len(item) for item in loads + [item for row in values for item in row])

    body  = _list_attribute("index_1", [slews], max(len(item) for item in slews))
    body += _list_attribute("index_2", [loads], width)
    body += _list_attribute("values", values, width, pad=" ")

    if ecsm is not None:
        _check_ecsm(ecsm, table, where)
        fractions = [number(value) for value in ecsm.fractions]
        times     = [[number(value) for value in entry] for row in ecsm.times for entry in row]
        width     = max(len(item) for item in fractions + [item for row in times for item in row])
        body += [f'{ECSM_GROUP} ("ecsm_{len(fractions)}") {{']
        body += _indent(_list_attribute("index_1", [fractions], width)
                        + _list_attribute("values", times, width, pad=" "))
        body += ["}"]

    return [f'{kind} ("{_template_name(table)}") {{'] + _indent(body) + ["}"]


def _timing_lines(arc, where):
    pairs = [("related_pin", f'"{arc.related_pin}"'),
             ("timing_sense", arc.timing_sense),
             ("timing_type", arc.timing_type)]
    if arc.when:
        pairs.append(("when", f'"{arc.when}"'))
    body = _aligned(pairs)

    for kind in TABLE_KINDS:
        table = getattr(arc, kind)
        ecsm  = getattr(arc, ECSM_OF_TABLE[kind]) if kind in ECSM_OF_TABLE else None
        if table is None:
            if ecsm is not None:
                raise ValueError(f"{where}: {ECSM_OF_TABLE[kind]} given without {kind}")
            continue
        body += _table_lines(kind, table, ecsm, f"{where} {kind}")

    return ["timing () {"] + _indent(body) + ["}"]


def _pin_lines(pin, arcs, cell_name):
    pairs = [("direction", pin.direction)]
    if pin.function:
        pairs.append(("function", f'"{pin.function}"'))
    if pin.three_state:
        pairs.append(("three_state", f'"{pin.three_state}"'))
    for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
        if getattr(pin, key) is not None:
            pairs.append((key, number(getattr(pin, key))))
    pairs += [("related_power_pin", '"VPWR"'), ("related_ground_pin", '"VGND"')]

    body = _aligned(pairs)
    for arc in arcs:
        body += _timing_lines(arc, f"{cell_name} {arc.key}")
    return [f'pin ("{pin.name}") {{'] + _indent(body) + ["}"]


def _supply_lines():
    lines = []
    for name, kind, bias, _ in SUPPLIES:
        pairs = [("pg_type", kind)]
        if bias:
            pairs.append(("related_bias_pin", f'"{bias}"'))
        else:
            pairs.append(("physical_connection", "device_layer"))
        pairs.append(("voltage_name", f'"{name}"'))
        lines += [f'pg_pin ("{name}") {{'] + _indent(_aligned(pairs)) + ["}"]
    return lines


def _cell_lines(cell):
    name  = paths.full_name(cell.name)
    names = [pin.name for pin in cell.pins]
    for arc in cell.arcs:
        for pin in (arc.pin, arc.related_pin):
            if pin not in names:
                raise ValueError(f"{name}: arc {arc.key} names pin {pin}, which the cell lacks")

    body = [f"area : {number(cell.area)};"] + _supply_lines()
    for pin in cell.pins:
        body += _pin_lines(pin, [arc for arc in cell.arcs if arc.pin == pin.name], name)
    return [f'cell ("{name}") {{'] + _indent(body) + ["}"]


def _template_lines(cells):
    sizes = sorted({(len(table.index_1), len(table.index_2))
                    for cell in cells for arc in cell.arcs for kind in TABLE_KINDS
                    if (table := getattr(arc, kind)) is not None})
    lines = []
    for rows, columns in sizes:
        body = _aligned([("variable_1", "input_net_transition"),
                         ("variable_2", "total_output_net_capacitance")])
        body += [f'index_1 ("{", ".join(str(item + 1) for item in range(rows))}");',
                 f'index_2 ("{", ".join(str(item + 1) for item in range(columns))}");']
        lines += [f'lu_table_template ("delay_{rows}x{columns}") {{'] + _indent(body) + ["}"]
    return lines


def _comment_lines(corner, generator, library_name):
    if "*/" in generator:
        raise ValueError("generator text must not close the header comment")
    package = f"udwaveline {__version__}"
    if not generator.startswith(package):
        generator = f"{package}, {generator}"
    lines = ["/*",
             f" * {library_name}",
             f" * Generated by {generator}",
             f" * Corner {corner.name}: process {corner.process}, "
             f"{number(corner.vdd)} V, {number(corner.temp)} C"]
    if corner.extrapolated:
        lines.append(f" * {corners.EXTRAPOLATION_NOTE}")
    return lines + [" */"]


def _library_lines(cells, corner, header, library_name, generator):
    yield from _comment_lines(corner, generator, library_name)
    yield f'library ("{library_name}") {{'

    # units and thresholds
    pairs  = [("delay_model", "table_lookup")]
    pairs += [(key, getattr(header, key).text) for key in UNIT_KEYS]
    pairs += [(key, number(getattr(header, key))) for key in PERCENT_KEYS]
    pairs += [("slew_derate_from_library", number(header.slew_derate_from_library)),
              ("nom_process", "1"),
              ("nom_voltage", number(corner.vdd)),
              ("nom_temperature", number(corner.temp))]
    yield from _indent(_aligned(pairs))
    yield from _indent([f"capacitive_load_unit {header.capacitive_load_unit.text};", ""])

    # operating conditions and supplies
    conditions = _aligned([("process", "1"), ("voltage", number(corner.vdd)),
                           ("temperature", number(corner.temp))])
    yield from _indent([f'operating_conditions ("{corner.name}") {{']
                       + _indent(conditions) + ["}",
                       f'default_operating_conditions : "{corner.name}";', ""])
    for name, _, _, rail in SUPPLIES:
        voltage = number(corner.vdd) if rail else "0"
        yield from _indent([f'voltage_map ("{name}",{" " * (5 - len(name))}{voltage});'])
    yield ""

    yield from _indent(_template_lines(cells))
    for cell in cells:
        yield ""
        yield from _indent(_cell_lines(cell))
    yield "}"


# ----------------------------------------------------------------------------
# file
# ----------------------------------------------------------------------------
def write_library(cells, corner, header, path, generator, library_name=None):
    path = Path(path)
    library_name = library_name or f"udwaveline_{corner.name}"
    path.parent.mkdir(parents=True, exist_ok=True)

    # The file is built under a temporary name in the same folder and renamed
    # at the end, so a failure leaves the previous file or none at all.
    handle = tempfile.NamedTemporaryFile("w", dir=path.parent, prefix=f".{path.name}.",
                                         suffix=".tmp", delete=False)
    try:
        with handle:
            for line in _library_lines(cells, corner, header, library_name, generator):
                handle.write(line + "\n")
            handle.flush()
            os.fsync(handle.fileno())
        # temporary files are created private, so open the result to readers
        os.chmod(handle.name, 0o644)
        os.replace(handle.name, path)
    except BaseException:
        Path(handle.name).unlink(missing_ok=True)
        raise
    return path


def check_extrapolation_note(path, corner):
    """Raise LibertyError unless the header comment carries the note exactly when needed."""
    comment = syntax.leading_comment(syntax.read_text(path))
    if comment is None:
        raise syntax.LibertyError(f"{path}: no header comment")
    if corner.name not in comment:
        raise syntax.LibertyError(f"{path}: header comment does not name corner {corner.name}")

    present = corners.EXTRAPOLATION_NOTE in comment
    if corner.extrapolated and not present:
        raise syntax.LibertyError(f"{path}: {corner.name} header comment lacks the note "
                                  f"'{corners.EXTRAPOLATION_NOTE}'")
    if present and not corner.extrapolated:
        raise syntax.LibertyError(f"{path}: {corner.name} is not extrapolated but carries "
                                  f"the extrapolation note")
