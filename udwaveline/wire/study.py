# ----------------------------------------------------------------------------
# study.py  line study set, N-step study and variants
# ----------------------------------------------------------------------------
import csv
import math
import statistics
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from udwaveline.spice import runner
from udwaveline.wire import lines, ltra, poles, twa

VARIANTS     = (("mix", "relax"), ("mix", "graded"), ("mix", "track"), ("mix", "ramped"), ("mix", "relax_v3"),
                ("blend", "relax_v3"), ("v3", "relax_v3"), ("lattice", "relax_v3"), ("follow", "relax_v3"),
                ("blend", "flat"), ("v3", "flat"), ("exp", "relax"), ("exp", "graded"), ("exp", "ramped"),
                ("charge", "graded"), ("wide", "graded"))
VARIANT_N    = 40
DENSE_POINTS = 200
DENSE_BLOCK  = 50000
DENSE_FILES  = ("tests/cases/lines_study_single.toml", "tests/cases/lines_heldout_single.toml",
                "tests/cases/lines_probe_single.toml")


def _case(line):
    dominant = poles.dominant(line)
    study    = twa.n_study(line, dominant=dominant)
    variants = {f"{edge}/{plateau}": twa.delay(line, VARIANT_N, dominant, edge, plateau)
                for edge, plateau in VARIANTS}
    return dominant.rule, study, variants


def run(cases, jobs=0):
    references = ltra.references(cases, jobs=jobs)
    models     = runner.run_pool(_case, cases, jobs=jobs, label="TWA N study")
    rows = []
    for line, reference, (rule, study, variants) in zip(cases, references, models):
        rows.append({"line": line, "rule": rule, "reference": reference.delay, "mode": reference.mode,
                     "study": study, "variants": variants})
    return rows


def n_step_misses(rows):
    """Cases where N = 5 is not within a fifth of the bound of the reference N."""
    return [row for row in rows if not row["study"].converged(twa.N_SMALLEST)]


def unsettled(rows):
    """Cases whose reference N is still not converged at the limit."""
    return [row for row in rows if not row["study"].settled]


def write_table(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    counts = twa.N_STUDY
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["case", "length_cm", "r_ohm_per_cm", "source_ohm", "load_ff", "rule", "mode", "ltra_ps",
                         "n_chosen", "twa_ps", "share", "n_reference", "reference_settled", "reference_ps",
                         "doubled_ps"] + [f"n{count}_ps" for count in counts]
                        + [f"{name}_share" for name in rows[0]["variants"]])
        for row in rows:
            line, study = row["line"], row["study"]
            writer.writerow([line.name, line.length_cm, f"{line.r_ohm_per_cm:g}", f"{line.source_ohm:g}",
                             f"{line.load_pf * 1e3:g}", row["rule"], row["mode"], f"{row['reference'] * 1e12:.3f}",
                             study.smallest, f"{study.delay * 1e12:.3f}",
                             f"{twa.share(study.delay, row['reference']):.4f}", study.reference, int(study.settled),
                             f"{study.delays[study.reference] * 1e12:.3f}", f"{study.doubled * 1e12:.3f}"]
                            + [f"{study.delays[count] * 1e12:.3f}" for count in counts]
                            + [f"{twa.share(value, row['reference']):.4f}" for value in row["variants"].values()])


def summary(rows):
    shares = [abs(twa.share(row["study"].delay, row["reference"])) for row in rows]
    print(f"cases {len(rows)}, within the bound {sum(value <= 1.0 for value in shares)}, "
          f"median share {statistics.median(shares):.3f}, worst {max(shares):.2f}")
    for name in rows[0]["variants"]:
        values = [abs(twa.share(row["variants"][name], row["reference"])) for row in rows]
        print(f"  variant {name:<14} at N = {VARIANT_N}: within {sum(value <= 1.0 for value in values):3d}, "
              f"median share {statistics.median(values):.3f}, worst {max(values):.2f}")
    chosen = {}
    for row in rows:
        chosen[row["study"].smallest] = chosen.get(row["study"].smallest, 0) + 1
    print("smallest converged N: " + ", ".join(f"N = {count}: {chosen[count]}" for count in sorted(chosen)))
    references = {}
    for row in rows:
        references[row["study"].reference] = references.get(row["study"].reference, 0) + 1
    print("reference N: " + ", ".join(f"N = {count}: {references[count]}" for count in sorted(references)))
    for row in unsettled(rows):
        study = row["study"]
        print(f"  reference not converged: {row['line'].name}, {study.doubled * 1e12:.2f} ps at N = "
              f"{study.reference // 2} against {study.delays[study.reference] * 1e12:.2f} ps at N = {study.reference}")
    for row in n_step_misses(rows):
        study = row["study"]
        print(f"  N = 5 not converged: {row['line'].name}, {study.delays[5] * 1e12:.2f} ps against "
              f"{study.delays[study.reference] * 1e12:.2f} ps at N = {study.reference}")
    for row in rows:
        value = twa.share(row["study"].delay, row["reference"])
        if abs(value) > 1.0:
            print(f"  miss: {row['line'].name}, TWA {row['study'].delay * 1e12:.2f} ps against LTRA "
                  f"{row['reference'] * 1e12:.2f} ps, {100 * (row['study'].delay / row['reference'] - 1):+.2f}%, "
                  f"share {value:+.2f}")


def speed(line, repeats=5):
    """Wall times, from the same process, of one TWA evaluation at the case's
    chosen N (pole search included), of the default call (which also runs
    N = 160 to choose N), and of one LTRA run of the same case."""
    count = twa.default_study(line).smallest

    started = time.perf_counter()
    for _ in range(repeats):
        twa.delay(line, count)
    single = (time.perf_counter() - started) / repeats

    started = time.perf_counter()
    for _ in range(repeats):
        twa.default_delay(line)
    default = (time.perf_counter() - started) / repeats

    started = time.perf_counter()
    for _ in range(repeats):
        ltra.reference(line)
    reference = (time.perf_counter() - started) / repeats
    return count, single, default, reference


# ----------------------------------------------------------------------------
# Crossing against a dense grid
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Dense:
    case:     str
    count:    int
    crossing: float           # s
    early:    float | None    # s, earliest grid time at or above the level before the crossing
    value:    float | None

    @property
    def passed(self):
        return self.early is None


def dense_violation(function, breakpoints, crossing, points=DENSE_POINTS, level=twa.LEVEL,
                    tolerance=twa.CROSSING_TOLERANCE):
    """Earliest time of a grid of points parts between every two
    breakpoints, no part shorter than tolerance, up to crossing less
    tolerance, where function is at or above level, with its value, or
    (None, None)."""
    breakpoints = np.asarray(breakpoints, dtype=float)
    if breakpoints.ndim != 1 or breakpoints.size == 0 or not np.all(np.isfinite(breakpoints)) \
            or np.any(np.diff(breakpoints) < 0.0):
        raise ValueError("breakpoints must be a sorted list of finite times")
    if not math.isfinite(crossing) or points < 1:
        raise ValueError(f"crossing {crossing!r} or points {points!r} is not usable")
    last  = crossing - tolerance
    edges = np.append(breakpoints[breakpoints < last], last)
    parts = np.clip(np.ceil(np.diff(edges) / tolerance), 1, points).astype(int)
    owner = np.repeat(np.arange(parts.size), parts)
    place = np.arange(owner.size) - np.repeat(np.cumsum(parts) - parts, parts)
    grid  = edges[owner] + place / parts[owner] * np.diff(edges)[owner]
    for start in range(0, grid.size, DENSE_BLOCK):
        block  = grid[start:start + DENSE_BLOCK]
        values = np.asarray(function(block), dtype=float)
        if values.shape != block.shape or not np.all(np.isfinite(values)):
            raise ValueError(f"function gives values that are not finite, or not one per time, at {block.size} times")
        above = np.flatnonzero(values >= level)
        if above.size:
            return float(block[above[0]]), float(values[above[0]])
    return None, None


def dense_check(line, count, model=None, points=DENSE_POINTS):
    """The crossing of twa.delay at N = count against a dense grid over the
    same breakpoints."""
    stop  = twa.window(line)
    model = model or twa.StepResponse(line, stop)
    crossing = twa.delay(line, count, model=model) + 0.5 * line.ramp
    times, _ = twa.ramp_steps(line.ramp, count)
    early, value = dense_violation(lambda t: model.ramp(t, line.ramp, count),
                                   twa.breakpoints(model, times, crossing), crossing, points)
    return Dense(line.name, count, crossing, early, value)


def _dense_case(line):
    model  = twa.StepResponse(line, twa.window(line))
    counts = sorted(set(twa.N_STUDY) | set(twa.settle(line, model).figures))
    return [dense_check(line, count, model) for count in counts]


def dense_main(files, jobs):
    failed = 0
    for path in files:
        cases   = lines.load_single(path)
        results = [item for found in runner.run_pool(_dense_case, cases, jobs=jobs, label="dense grid")
                   for item in found]
        wrong   = [result for result in results if not result.passed]
        print(f"{path}: {len(cases)} cases, {len(results)} crossings, {DENSE_POINTS} points between "
              f"breakpoints (none closer than {twa.CROSSING_TOLERANCE * 1e12:g} ps), {len(wrong)} with a grid "
              f"point at or above 50% before the crossing")
        for result in wrong:
            print(f"  {result.case} at N = {result.count}: {result.value:.9f} at {result.early * 1e12:.4f} ps, "
                  f"crossing at {result.crossing * 1e12:.4f} ps")
        failed += len(wrong)
    print(f"dense_violations = {failed}")
    return 1 if failed else 0


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def add_arguments(parser):
    parser.add_argument("--cases", default="tests/cases/lines_study_single.toml")
    parser.add_argument("--table", default="build/lines/study_single.csv")
    parser.add_argument("--speed", default="tests/cases/paper_single.toml",
                        help="case file whose first case is timed against its LTRA run")
    parser.add_argument("--dense", nargs="*", default=None, metavar="FILE",
                        help="only check the TWA crossing against a dense grid, at every N of the study and the "
                             "reference N, on these case files (default: the study, held-out and probe files)")
    parser.add_argument("--jobs", type=int, default=0)


def main(args):
    if args.dense is not None:
        return dense_main(args.dense or DENSE_FILES, args.jobs)
    if lines.kind(args.cases) == "coupled":
        from udwaveline.wire import coupled_bench
        return coupled_bench.study_main(args)
    cases = lines.load_single(args.cases)
    rows  = run(cases, jobs=args.jobs)
    write_table(rows, args.table)
    print(f"{args.cases}: table in {args.table}")
    summary(rows)

    line = lines.load_single(args.speed)[0]
    count, single, default, reference = speed(line)
    print(f"speed on {line.name}: TWA at N = {count} {single * 1e3:.1f} ms, default call {default * 1e3:.1f} ms, "
          f"LTRA {reference * 1e3:.1f} ms; LTRA over TWA {reference / single:.2f} at N = {count}, "
          f"{reference / default:.2f} for the default call")
    return 0
