# ----------------------------------------------------------------------------
# __init__.py  netlist folders of each parasitics choice
# ----------------------------------------------------------------------------
from udwaveline.kit import paths

# Under the build folder. none is the kit's own SPICE netlist, staged as is.
PARASITICS = {
    "rc":   "extract",
    "c":    "extract_c",
    "none": "extract_none",
}


def check_parasitics(parasitics):
    if parasitics not in PARASITICS:
        raise ValueError(f"unknown parasitics {parasitics!r}, expected one of {', '.join(PARASITICS)}")
    return parasitics


def netlist_folder(parasitics):
    return paths.build_dir() / PARASITICS[check_parasitics(parasitics)]
