# ----------------------------------------------------------------------------
# header.py  shipped Liberty header and grid reader
# ----------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass

from udwaveline.kit import paths
from udwaveline.liberty import syntax

PERCENT_KEYS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)

# key                        base unit
UNIT_KEYS = {
    "time_unit":               "s",
    "voltage_unit":            "V",
    "current_unit":            "A",
    "pulling_resistance_unit": "ohm",
    "leakage_power_unit":      "W",
}

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6}

SLEW_VARIABLE  = "input_net_transition"
LOAD_VARIABLE  = "total_output_net_capacitance"
DELAY_TABLES   = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
GRID_TOLERANCE = 1e-6


class HeaderError(syntax.LibertyError):
    pass


@dataclass(frozen=True)
class Unit:
    scale: float           # one unit in SI
    text:  str             # value exactly as written in the source


@dataclass(frozen=True)
class Header:
    input_threshold_pct_rise:      float
    input_threshold_pct_fall:      float
    output_threshold_pct_rise:     float
    output_threshold_pct_fall:     float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library:      float
    time_unit:                     Unit
    voltage_unit:                  Unit
    current_unit:                  Unit
    pulling_resistance_unit:       Unit
    leakage_power_unit:            Unit
    capacitive_load_unit:          Unit

    def value(self, key):
        """A threshold or derate as written, or a unit as its SI scale."""
        item = getattr(self, key)
        return item.scale if isinstance(item, Unit) else item


# ----------------------------------------------------------------------------
# value parsing
# ----------------------------------------------------------------------------
def _attribute(library, key, source):
    attribute = library.get(key)
    if attribute is None:
        raise HeaderError(f"{source}: library header has no {key}")
    return attribute


def _number(text, key, source):
    try:
        value = float(text)
    except (TypeError, ValueError):
        value = math.nan
    if not math.isfinite(value):
        raise HeaderError(f"{source}: {key} is not a number: {text!r}")
    return value


def _percent(library, key, source):
    attribute = _attribute(library, key, source)
    if attribute.complex:
        raise HeaderError(f"{source}: {key} must be a simple attribute")
    value = _number(attribute.value, key, source)
    if not 0.0 <= value <= 100.0:
        raise HeaderError(f"{source}: {key} is outside 0 to 100: {attribute.value}")
    return value


def _scale(text, base, key, source):
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([A-Za-z]+)\s*", text)
    if match and match.group(2).lower().endswith(base.lower()):
        prefix = match.group(2)[:len(match.group(2)) - len(base)]
        if prefix in PREFIXES:
            return float(match.group(1)) * PREFIXES[prefix]
    raise HeaderError(f"{source}: {key} is not a unit of {base}: {text!r}")


def _unit(library, key, source):
    attribute = _attribute(library, key, source)
    if attribute.complex:
        raise HeaderError(f"{source}: {key} must be a simple attribute")
    return Unit(_scale(attribute.value, UNIT_KEYS[key], key, source), attribute.text)


def _load_unit(library, source):
    key = "capacitive_load_unit"
    attribute = _attribute(library, key, source)
    if not attribute.complex or len(attribute.value) != 2:
        raise HeaderError(f"{source}: {key} must be written as {key} (number, unit)")
    number, unit = attribute.value
    factor = _number(number, key, source)
    if factor <= 0.0:
        raise HeaderError(f"{source}: {key} is not positive: {number}")
    return Unit(factor * _scale("1" + unit, "f", key, source), f"({attribute.text})")


def header_from_library(library, source):
    values = {key: _percent(library, key, source) for key in PERCENT_KEYS}

    derate = _attribute(library, "slew_derate_from_library", source)
    values["slew_derate_from_library"] = _number(derate.value, "slew_derate_from_library", source)
    if values["slew_derate_from_library"] <= 0.0:
        raise HeaderError(f"{source}: slew_derate_from_library is not positive: {derate.value}")

    for key in UNIT_KEYS:
        values[key] = _unit(library, key, source)
    values["capacitive_load_unit"] = _load_unit(library, source)
    return Header(**values)


# ----------------------------------------------------------------------------
# shipped Liberty
# ----------------------------------------------------------------------------
def _load(path, keep_cell=None):
    path = paths.shipped_liberty() if path is None else path

    def skip(group):
        return group.kind == "cell" and group.name != keep_cell

    try:
        _, library = syntax.load_library(path, skip)
    except HeaderError:
        raise
    except syntax.LibertyError as error:
        raise HeaderError(str(error)) from None
    return path, library


def read_header(path=None):
    path, library = _load(path)
    return header_from_library(library, path)


def _axis(table, template, number, cell, source):
    index = table.get(f"index_{number}") or template.get(f"index_{number}")
    if index is None:
        raise HeaderError(f"{source}: {cell} table {table.kind} ({table.name}) has no index_{number}")
    try:
        if not index.complex or len(index.value) != 1:
            raise ValueError
        return syntax.numbers(index.value[0])
    except ValueError:
        raise HeaderError(f"{source}:{index.line}: {cell} index_{number} is not a list of numbers") from None


def _grid(table, templates, cell, source):
    template = templates.get(table.name)
    if template is None:
        raise HeaderError(f"{source}: {cell} table {table.kind} uses unknown template {table.name}")

    variables = {template.value(f"variable_{number}"): number for number in (1, 2, 3)}
    for variable in (SLEW_VARIABLE, LOAD_VARIABLE):
        if variable not in variables:
            raise HeaderError(f"{source}: {cell} table {table.kind} template {table.name} "
                              f"has no variable {variable}")
    slews = _axis(table, template, variables[SLEW_VARIABLE], cell, source)
    loads = _axis(table, template, variables[LOAD_VARIABLE], cell, source)
    return slews, loads


def _same(first, second):
    return len(first) == len(second) and all(
        abs(a - b) <= GRID_TOLERANCE * max(abs(a), abs(b)) for a, b in zip(first, second))


def read_grid(cell, path=None, pin=None):
    """Slews (ns) and loads (pF) of a cell's delay tables, optionally for one output pin."""
    name = paths.full_name(cell)
    path, library = _load(path, keep_cell=name)

    group = library.child("cell", name)
    if group is None:
        raise HeaderError(f"{path}: cell {name} not found")
    templates = {template.name: template for template in library.children("lu_table_template")}

    # delay tables of every timing arc
    grids = []
    for output in group.children("pin"):
        if pin is not None and output.name != pin:
            continue
        for timing in output.children("timing"):
            for kind in DELAY_TABLES:
                for table in timing.children(kind):
                    if table.name == "scalar":
                        continue
                    grids.append((output.name, _grid(table, templates, name, path)))

    if not grids:
        where = f" pin {pin}" if pin is not None else ""
        raise HeaderError(f"{path}: {name}{where} has no delay table with {SLEW_VARIABLE} "
                          f"and {LOAD_VARIABLE}")

    first_pin, (slews, loads) = grids[0]
    for other_pin, (other_slews, other_loads) in grids[1:]:
        if not (_same(slews, other_slews) and _same(loads, other_loads)):
            raise HeaderError(f"{path}: {name} delay tables on pins {first_pin} and {other_pin} "
                              f"use different grids, name the pin")
    return slews, loads
