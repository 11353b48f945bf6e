# ----------------------------------------------------------------------------
# write_line_cases.py  writes the line study and held-out case files
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy

FOLDER = Path(__file__).resolve().parent

# study set axes
STUDY_LENGTHS_CM  = [0.5, 1.7, 5.0]
STUDY_RESISTANCES = ["paper", 30.0, 300.0]
STUDY_SOURCES     = [25.0, 50.0, 100.0, 200.0]
STUDY_LOADS_FF    = [10.0, 100.0, 1000.0]
STUDY_RAMP_PS     = 50.0

# held-out axes, every value away from the study set's
HELDOUT_LENGTHS_CM  = [0.3, 0.8, 1.2, 2.5, 3.6, 7.0]
HELDOUT_RESISTANCES = [2.0, 12.0, 45.0, 110.0]
HELDOUT_SOURCES     = [15.0, 40.0, 75.0, 140.0, 330.0, 820.0, 2200.0, 5600.0, 13920.0]
HELDOUT_LOADS_FF    = [3.0, 30.0, 300.0, 2000.0]
HELDOUT_RAMPS_PS    = [30.0, 80.0, 150.0]
HELDOUT_COUNT       = 36
HELDOUT_SEEDS       = {"single": 20261220, "coupled": 20261221}

PAPER_SINGLE = """\
# The paper's L and C, as L11 and C11 + C12, are used (Table II of the first
# reference paper, measured column, read from its copy in tests/fixtures/)."""

PAPER_COUPLED = """\
# The paper's L and C and its coupling terms R12, L12 and C12 are used (Table
# II of the first reference paper, measured column, read from its copy in
# tests/fixtures/)."""

STUDY_HEADER = """\
# {kind} line study set, written by tests/cases/write_line_cases.py
#
{paper}
# Lengths are 0.5, 1.7 and 5 cm, each with the paper's R11 and with R raised
# to 30 and 300 ohm/cm, sources of 25, 50, 100 and 200 ohm and loads of 10 fF,
# 100 fF and 1 pF, under a 50 ps ramp: 108 cases.
#
# Cases run by length, then resistance. Each length and resistance holds its
# twelve source and load pairs in source-major order, rotated to start at the
# pair whose number is the block's (0 to 8), so that the CI sample, which is
# every sixth case from the first, meets every source and every load. The
# order and the sample were fixed before any result on these lines existed.
"""

HELDOUT_HEADER = """\
# {kind} held-out line cases, written by tests/cases/write_line_cases.py
#
{paper}
# Lengths, per-cm resistances, sources and loads all differ from every value
# of the study set (0.5, 1.7 and 5 cm; 0.52, 30 and 300 ohm/cm; 25, 50, 100
# and 200 ohm; 10 fF, 100 fF and 1 pF).
#
# Values:
#   length       0.3, 0.8, 1.2, 2.5, 3.6 and 7.0 cm
#   resistance   2 ohm/cm (low loss), 12, 45 and 110 ohm/cm; l R runs from
#                0.6 to 770 ohm over the cases, past twice Z0 (about 125 ohm)
#   source       15, 40, 75, 140, 330, 820, 2200, 5600 and 13920 ohm
#   load         3, 30, 300 and 2000 fF
#   ramp         30, 80 and 150 ps
#
# The largest source, 13.92 kohm, is the largest holding resistance of the
# eight cells at any corner: nor3_1 held high at tt_n40C_1v80 in
# lib/holding_resistance.csv (a 100 mV chord of a DC sweep of the output),
# first committed in 534933a and written again, unchanged, by make library
# at commit bbfe513.
#
# Each value appears equally often over the {count} cases, and the axes are
# paired by independent shuffles (numpy default_rng, seed {seed}). The
# points were chosen and committed before any TWA figure on them existed,
# and none is added, moved or dropped after a result is known.
"""


def _number(value):
    return f'"{value}"' if isinstance(value, str) else f"{value:g}"


def _case_line(name, length, resistance, source, load, ramp):
    return (f'name = "{name}", length_cm = {_number(length)}, r_ohm_per_cm = {_number(resistance)}, '
            f'source_ohm = {_number(source)}, load_ff = {_number(load)}, ramp_ps = {_number(ramp)}')


def _write(path, header, kind, cases):
    lines = [header, f'kind       = "{kind}"', 'parameters = "paper"', ""]
    for case in cases:
        lines.append("[[case]]")
        lines.extend(part.strip() for part in _case_line(*case).split(", "))
        lines.append("")
    path.write_text("\n".join(lines))


def study_cases(prefix):
    pairs = [(source, load) for source in STUDY_SOURCES for load in STUDY_LOADS_FF]
    cases, block = [], 0
    for length in STUDY_LENGTHS_CM:
        for resistance in STUDY_RESISTANCES:
            for offset in range(len(pairs)):
                source, load = pairs[(block + offset) % len(pairs)]
                cases.append((f"{prefix}_{len(cases) + 1:03d}", length, resistance, source, load, STUDY_RAMP_PS))
            block += 1
    return cases


def heldout_cases(prefix, seed):
    generator = numpy.random.default_rng(seed)
    columns   = []
    for values in (HELDOUT_LENGTHS_CM, HELDOUT_RESISTANCES, HELDOUT_SOURCES, HELDOUT_LOADS_FF, HELDOUT_RAMPS_PS):
        repeated = [values[index % len(values)] for index in range(HELDOUT_COUNT)]
        columns.append([repeated[index] for index in generator.permutation(HELDOUT_COUNT)])
    return [(f"{prefix}_{number + 1:02d}",) + tuple(column[number] for column in columns)
            for number in range(HELDOUT_COUNT)]


def main():
    paper = {"single": PAPER_SINGLE, "coupled": PAPER_COUPLED}
    for kind in ("single", "coupled"):
        _write(FOLDER / f"lines_study_{kind}.toml",
               STUDY_HEADER.format(kind=kind.capitalize(), paper=paper[kind]), kind,
               study_cases(f"study_{kind}"))
        _write(FOLDER / f"lines_heldout_{kind}.toml",
               HELDOUT_HEADER.format(kind=kind.capitalize(), paper=paper[kind], count=HELDOUT_COUNT,
                                     seed=HELDOUT_SEEDS[kind]),
               kind, heldout_cases(f"heldout_{kind}", HELDOUT_SEEDS[kind]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
