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
