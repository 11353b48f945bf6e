# ----------------------------------------------------------------------------
# study.py  line study set, N-step study and variants
# ----------------------------------------------------------------------------
import csv
import statistics
import time
from pathlib import Path

from udwaveline.spice import runner
from udwaveline.wire import lines, ltra, poles, twa

VARIANTS     = (("mix", "relax"), ("mix", "relax_v3"), ("blend", "relax_v3"), ("v3", "relax_v3"),
                ("lattice", "relax_v3"), ("follow", "relax_v3"), ("blend", "flat"), ("v3", "flat"))
VARIANT_N    = 40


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
    """Cases where N = 5 is not within a fifth of the bound of N = 160."""
    return [row for row in rows if not row["study"].converged(twa.N_SMALLEST)]


def write_table(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    counts = twa.N_STUDY
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["case", "length_cm", "r_ohm_per_cm", "source_ohm", "load_ff", "rule", "mode", "ltra_ps",
                         "n_chosen", "twa_ps", "share"] + [f"n{count}_ps" for count in counts]
                        + [f"{name}_share" for name in rows[0]["variants"]])
        for row in rows:
            line, study = row["line"], row["study"]
            writer.writerow([line.name, line.length_cm, f"{line.r_ohm_per_cm:g}", f"{line.source_ohm:g}",
                             f"{line.load_pf * 1e3:g}", row["rule"], row["mode"], f"{row['reference'] * 1e12:.3f}",
                             study.smallest, f"{study.delay * 1e12:.3f}",
                             f"{twa.share(study.delay, row['reference']):.4f}"]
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
# Command
# ----------------------------------------------------------------------------
def add_arguments(parser):
    parser.add_argument("--cases", default="tests/cases/lines_study_single.toml")
    parser.add_argument("--table", default="build/lines/study_single.csv")
    parser.add_argument("--speed", default="tests/cases/paper_single.toml",
                        help="case file whose first case is timed against its LTRA run")
    parser.add_argument("--jobs", type=int, default=0)


def main(args):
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
