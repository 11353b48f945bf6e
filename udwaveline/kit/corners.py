# ----------------------------------------------------------------------------
# corners.py  characterised process, voltage and temperature corners
# ----------------------------------------------------------------------------
from dataclasses import dataclass

EXTRAPOLATION_NOTE = "150 C extrapolates the kit's device models"


@dataclass(frozen=True)
class Corner:
    name:        str
    process:     str
    vdd:         float
    temp:        float
    kit_table:   str | None

    @property
    def extrapolated(self):
        return self.temp > 125

    @property
    def note(self):
        return EXTRAPOLATION_NOTE if self.extrapolated else ""


# name              process  vdd   temp   kit table compared
CORNERS = {corner.name: corner for corner in [
    Corner("tt_n40C_1v80", "tt", 1.80, -40.0, None),
    Corner("tt_027C_1v80", "tt", 1.80,  27.0, "tt_025C_1v80"),
    Corner("tt_125C_1v80", "tt", 1.80, 125.0, None),
    Corner("tt_150C_1v80", "tt", 1.80, 150.0, None),
]}


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise KeyError(f"unknown corner {name!r}, expected one of {', '.join(CORNERS)}") from None


# corner lists read by the Makefile and the command line
LISTS = {
    "all":       tuple(CORNERS),
    "library":   tuple(CORNERS),
    "sample":    ("tt_027C_1v80", "tt_150C_1v80"),
    "study":     ("tt_027C_1v80",),
    "reference": tuple(name for name, corner in CORNERS.items() if corner.kit_table),
}


def corner_list(text):
    if text in LISTS:
        return list(LISTS[text])
    names = [name for name in text.split(",") if name]
    if not names:
        raise ValueError("no corner named")
    for name in names:
        corner(name)
    return names
