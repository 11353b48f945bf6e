# ----------------------------------------------------------------------------
# model.py  characterised cell data shared by writer and checks
# ----------------------------------------------------------------------------
import json
import os
from dataclasses import asdict, dataclass, field
from pathlib import Path

ECSM_FRACTIONS = (0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98)


@dataclass
class Table:
    index_1: list          # input_net_transition (ns)
    index_2: list          # total_output_net_capacitance (pF)
    values:  list          # values[i][j] (ns)


@dataclass
class EcsmTable:
    index_1:   list        # input_net_transition (ns)
    index_2:   list        # total_output_net_capacitance (pF)
    fractions: list        # voltage as a share of the swing
    times:     list        # times[i][j][k] (ns) after the input's 50% crossing


@dataclass
class Arc:
    related_pin:     str
    pin:             str
    timing_sense:    str
    timing_type:     str = "combinational"
    when:            str | None = None
    side_state:      dict = field(default_factory=dict)
    cell_rise:       Table | None = None
    cell_fall:       Table | None = None
    rise_transition: Table | None = None
    fall_transition: Table | None = None
    ecsm_rise:       EcsmTable | None = None
    ecsm_fall:       EcsmTable | None = None

    @property
    def key(self):
        name = f"{self.related_pin}->{self.pin}"
        if self.timing_type != "combinational":
            name += f":{self.timing_type}"
        if self.when:
            name += f"[{self.when}]"
        return name


@dataclass
class Pin:
    name:             str
    direction:        str
    function:         str | None = None
    three_state:      str | None = None
    capacitance:      float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None


@dataclass
class CellModel:
    name:  str
    area:  float
    pins:  list
    arcs:  list

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KeyError(f"{self.name} has no pin {name}")


# ----------------------------------------------------------------------------
# JSON round trip
# ----------------------------------------------------------------------------
def _table(data, kind):
    return None if data is None else kind(**data)


def cell_from_dict(data):
    arcs = []
    for arc in data["arcs"]:
        arc = dict(arc)
        for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            arc[key] = _table(arc.get(key), Table)
        for key in ("ecsm_rise", "ecsm_fall"):
            arc[key] = _table(arc.get(key), EcsmTable)
        arcs.append(Arc(**arc))
    return CellModel(name=data["name"], area=data["area"],
                     pins=[Pin(**pin) for pin in data["pins"]], arcs=arcs)


def save_cell(cell, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(path.suffix + ".tmp")
    temporary.write_text(json.dumps(asdict(cell), indent=1))
    os.replace(temporary, path)


def load_cell(path):
    return cell_from_dict(json.loads(Path(path).read_text()))
