# ----------------------------------------------------------------------------
# reader.py  read back the project's own Liberty files
# ----------------------------------------------------------------------------
from udwaveline.characterize.model import Arc, CellModel, EcsmTable, Pin, Table
from udwaveline.kit.header import LOAD_VARIABLE, SLEW_VARIABLE, header_from_library
from udwaveline.liberty import syntax
from udwaveline.liberty.writer import ECSM_GROUP, ECSM_OF_TABLE, TABLE_KINDS

PIN_NUMBERS = ("capacitance", "rise_capacitance", "fall_capacitance")


class _Context:
    def __init__(self, path, templates):
        self.path      = path
        self.templates = templates

    def fail(self, line, message):
        raise syntax.LibertyError(f"{self.path}:{line}: {message}")

    def numbers(self, attribute, what):
        if attribute is None:
            return None
        if not attribute.complex:
            self.fail(attribute.line, f"{what} must be written as {what} (\"...\")")
        try:
            return [syntax.numbers(row) for row in attribute.value]
        except ValueError:
            self.fail(attribute.line, f"{what} holds a value that is not a number")

    def number(self, group, name):
        attribute = group.get(name)
        if attribute is None:
            return None
        try:
            return float(attribute.value)
        except (TypeError, ValueError):
            self.fail(attribute.line, f"{name} is not a number: {attribute.value!r}")


# ----------------------------------------------------------------------------
# tables
# ----------------------------------------------------------------------------
def _axes(context, table):
    template = context.templates.get(table.name)
    if template is None:
        context.fail(table.line, f"{table.kind} uses unknown template {table.name}")
    order = {template.value(f"variable_{number}"): number for number in (1, 2)}
    if set(order) != {SLEW_VARIABLE, LOAD_VARIABLE}:
        context.fail(template.line, f"template {table.name} must use {SLEW_VARIABLE} "
                                    f"and {LOAD_VARIABLE}")

    axes = {}
    for variable, number in order.items():
        attribute = table.get(f"index_{number}") or template.get(f"index_{number}")
        rows = context.numbers(attribute, f"index_{number}")
        if rows is None or len(rows) != 1:
            context.fail(table.line, f"{table.kind} needs one index_{number} list")
        axes[variable] = rows[0]
    return axes[SLEW_VARIABLE], axes[LOAD_VARIABLE], order[SLEW_VARIABLE] == 2


def _table(context, group):
    slews, loads, swapped = _axes(context, group)
    rows = context.numbers(group.get("values"), "values")
    if rows is None:
        context.fail(group.line, f"{group.kind} has no values")
    shape = (len(loads), len(slews)) if swapped else (len(slews), len(loads))
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        context.fail(group.line, f"{group.kind} values do not match the {shape[0]}x{shape[1]} grid")
    values = [list(column) for column in zip(*rows)] if swapped else rows
    return Table(index_1=slews, index_2=loads, values=values)


def _ecsm(context, group, table):
    sets = group.children(ECSM_GROUP)
    if not sets:
        return None
    if len(sets) > 1:
        context.fail(group.line, f"{group.kind} holds more than one {ECSM_GROUP}")
    waveform  = sets[0]
    fractions = context.numbers(waveform.get("index_1"), "index_1")
    rows      = context.numbers(waveform.get("values"), "values")
    if fractions is None or rows is None or len(fractions) != 1:
        context.fail(waveform.line, f"{ECSM_GROUP} needs one index_1 and values")
    fractions = fractions[0]

    columns = len(table.index_2)
    if len(rows) != len(table.index_1) * columns or any(len(row) != len(fractions) for row in rows):
        context.fail(waveform.line, f"{ECSM_GROUP} values need one row of {len(fractions)} "
                                    f"per entry of the transition table")
    times = [rows[start:start + columns] for start in range(0, len(rows), columns)]
    return EcsmTable(index_1=list(table.index_1), index_2=list(table.index_2),
                     fractions=fractions, times=times)


# ----------------------------------------------------------------------------
# cells
# ----------------------------------------------------------------------------
def _arc(context, timing, pin):
    related = timing.value("related_pin")
    sense   = timing.value("timing_sense")
    if related is None or sense is None:
        context.fail(timing.line, f"timing on pin {pin} needs related_pin and timing_sense")

    arc = Arc(related_pin=related, pin=pin, timing_sense=sense,
              timing_type=timing.value("timing_type", "combinational"),
              when=timing.value("when"))
    for kind in TABLE_KINDS:
        groups = timing.children(kind)
        if len(groups) > 1:
            context.fail(groups[1].line, f"timing on pin {pin} holds {kind} twice")
        if groups:
            table = _table(context, groups[0])
            setattr(arc, kind, table)
            if kind in ECSM_OF_TABLE:
                setattr(arc, ECSM_OF_TABLE[kind], _ecsm(context, groups[0], table))
    return arc


def _cell(context, group):
    area = context.number(group, "area")
    if area is None:
        context.fail(group.line, f"cell {group.name} has no area")

    pins, arcs = [], []
    for pin in group.children("pin"):
        direction = pin.value("direction")
        if direction is None:
            context.fail(pin.line, f"pin {pin.name} of {group.name} has no direction")
        pins.append(Pin(name=pin.name, direction=direction, function=pin.value("function"),
                        three_state=pin.value("three_state"),
                        **{key: context.number(pin, key) for key in PIN_NUMBERS}))
        arcs += [_arc(context, timing, pin.name) for timing in pin.children("timing")]
    return CellModel(name=group.name, area=area, pins=pins, arcs=arcs)


def _header_info(context, library, text):
    info = {"library":  library.name,
            "comment":  syntax.leading_comment(text),
            "header":   header_from_library(library, context.path)}
    for key in ("nom_process", "nom_voltage", "nom_temperature"):
        info[key] = context.number(library, key)
    info["delay_model"] = library.value("delay_model")
    info["default_operating_conditions"] = library.value("default_operating_conditions")

    conditions = library.children("operating_conditions")
    info["operating_conditions"] = {
        group.name: {key: context.number(group, key) for key in ("process", "voltage", "temperature")}
        for group in conditions}

    info["voltage_map"] = {}
    for attribute in library.attributes:
        if attribute.name == "voltage_map":
            if len(attribute.value) != 2:
                context.fail(attribute.line, "voltage_map needs a name and a voltage")
            try:
                info["voltage_map"][attribute.value[0]] = float(attribute.value[1])
            except ValueError:
                context.fail(attribute.line, f"voltage_map {attribute.value[0]} is not a number")
    return info


def read_library(path):
    text, library = syntax.load_library(path)
    templates = {group.name: group for group in library.children("lu_table_template")}
    context   = _Context(path, templates)
    cells     = [_cell(context, group) for group in library.children("cell")]
    return _header_info(context, library, text), cells
