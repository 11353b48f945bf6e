# ----------------------------------------------------------------------------
# write_twa_before.py  writes the TWA delays of the grid crossing
# ----------------------------------------------------------------------------
import csv
import sys
from pathlib import Path

from udwaveline.wire import lines, twa

FOLDER = Path(__file__).resolve().parent
FILES  = ("lines_study_single.toml", "lines_heldout_single.toml", "lines_probe_single.toml")
OUTPUT = FOLDER / "twa_delays_before.csv"
COMMIT = "13835dd"

HEADER = f"""\
# TWA delays of the single-line study, held-out and probe cases, written by
# tests/cases/write_twa_before.py at commit {COMMIT}, before the crossing was
# bracketed at the response's breakpoints. Each case has its delay at every N
# of the N-step study and at its reference N (twa.n_study), in ps from the
# ramp's 50% point to the far end's first 50% crossing on the grid of
# first_crossing (4,000 intervals closed by 50 bisections).
"""


def main():
    # The table holds the grid crossing's figures, so a checkout whose twa
    # has no grid crossing must not write it again.
    if not hasattr(twa, "first_crossing"):
        print(f"write_twa_before.py: udwaveline.wire.twa has no first_crossing, so this is not commit {COMMIT}; "
              "the table is left as committed", file=sys.stderr)
        return 1
    rows = []
    for name in FILES:
        for line in lines.load_single(FOLDER / name):
            study = twa.n_study(line)
            for count in sorted(study.delays):
                rows.append((name, line.name, study.reference, count, f"{study.delays[count] * 1e12:.4f}"))
            print(f"{line.name}: reference N = {study.reference}", flush=True)

    with open(OUTPUT, "w", newline="") as handle:
        handle.write(HEADER)
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["file", "case", "reference_n", "n", "delay_ps"])
        writer.writerows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
