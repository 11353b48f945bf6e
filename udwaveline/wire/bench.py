# ----------------------------------------------------------------------------
# bench.py  TWA delay against LTRA over a case file
# ----------------------------------------------------------------------------
import csv
import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from udwaveline.spice import runner
from udwaveline.wire import lines, ltra, twa

SHARE_GATE = 0.9


@dataclass(frozen=True)
class Result:
    case:       str
    inside:     bool
    mode:       str
    reference:  float
    model:      float
    count:      int
    n5:         float = math.nan
    at_reference: float = math.nan
    n_ref:      int = 160
    settled:    bool = True        # reference N converged under doubling
    doubled:    float = math.nan   # delay at 2 N_ref, or at N_ref / 2 where not settled

    @property
    def n5_converged(self):
        return twa.converged(self.n5, self.at_reference)

    @property
    def share(self):
        return twa.share(self.model, self.reference)

    @property
    def error_pct(self):
        return 100.0 * (self.model - self.reference) / self.reference

    @property
    def error_ps(self):
        return (self.model - self.reference) * 1e12

    @property
    def within(self):
        return abs(self.share) <= 1.0


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def within_share(results):
    """Share of the cases inside the model's range whose delay is within the
    bound. A set with no case inside the range has no share and fails."""
    inside = [result for result in results if result.inside]
    if not inside:
        raise ValueError("no case lies inside the model's range, so no share can be given")
    return sum(result.within for result in inside) / len(inside)


def worst(results):
    """The case inside the range with the largest error share, by magnitude."""
    inside = [result for result in results if result.inside]
    if not inside:
        raise ValueError("no case lies inside the model's range")
    return max(inside, key=lambda result: abs(result.share))


def misses(results):
    """Cases inside the range whose delay misses the bound. A case outside
    the range has no model figure and is counted on its own."""
    return [result for result in results if result.inside and not result.within]


def figures(prefix, results):
    found = {f"{prefix}_cases": len(results),
             f"{prefix}_outside_range": sum(not result.inside for result in results),
             f"{prefix}_misses": len(misses(results))}
    found[f"{prefix}_within_share"] = within_share(results)
    found[f"{prefix}_worst_share"]  = abs(worst(results).share)
    return found


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def _model(line):
    inside, reason = twa.in_range(line)
    if not inside:
        return None
    return twa.default_study(line)


def evaluate(cases, jobs=0):
    references = ltra.references(cases, jobs=jobs)
    models     = runner.run_pool(_model, cases, jobs=jobs, label="TWA")
    results    = []
    for line, reference, study in zip(cases, references, models):
        if study is None:
            results.append(Result(line.name, False, reference.mode, reference.delay, math.nan, 0))
            continue
        results.append(Result(line.name, True, reference.mode, reference.delay, study.delay, study.smallest,
                              study.delays[twa.N_SMALLEST], study.delays[study.reference], study.reference,
                              study.settled, study.doubled))
    return results


def write_misses(results, path, label):
    """The cases run and the ones that miss, on delay, on N = 5 or on a
    reference N still not converged at the limit, for the pending list's
    agreement check."""
    entries = []
    for result in results:
        if result.inside and not result.within:
            entries.append({"check": "line", "case": result.case, "error_pct": round(abs(result.error_pct), 2),
                            "error_ps": round(abs(result.error_ps), 2),
                            "reason": f"{label}: TWA {result.model * 1e12:.2f} ps against LTRA "
                                      f"{result.reference * 1e12:.2f} ps"})
        if result.inside and not result.n5_converged:
            entries.append({"check": "n_step", "case": result.case,
                            "error_pct": round(abs(100.0 * (result.n5 / result.at_reference - 1.0)), 2),
                            "error_ps": round(abs(result.n5 - result.at_reference) * 1e12, 2),
                            "reason": f"{label}: N = 5 gives {result.n5 * 1e12:.2f} ps against "
                                      f"{result.at_reference * 1e12:.2f} ps at N = {result.n_ref}"})
        if result.inside and not result.settled:
            entries.append({"check": "n_reference", "case": result.case,
                            "error_pct": round(abs(100.0 * (result.doubled / result.at_reference - 1.0)), 2),
                            "error_ps": round(abs(result.doubled - result.at_reference) * 1e12, 2),
                            "reason": f"{label}: N = {result.n_ref // 2} gives {result.doubled * 1e12:.2f} ps against "
                                      f"{result.at_reference * 1e12:.2f} ps at N = {result.n_ref}, more than a "
                                      "fifth of the bound apart"})
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    # signoff runs a bench once per corner, so two runs may write the same file
    temporary = path.with_name(f"{path.name}.{os.getpid()}.tmp")
    temporary.write_text(json.dumps({"set": label, "cases": [result.case for result in results],
                                     "misses": entries}, indent=1) + "\n")
    os.replace(temporary, path)


def write_table(results, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["case", "inside", "mode", "ltra_ps", "twa_ps", "n", "error_pct", "share"])
        for result in results:
            writer.writerow([result.case, int(result.inside), result.mode, f"{result.reference * 1e12:.3f}",
                             f"{result.model * 1e12:.3f}", result.count, f"{result.error_pct:.3f}",
                             f"{result.share:.4f}"])


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def add_arguments(parser):
    parser.add_argument("--cases", required=True, help="single-line case file")
    parser.add_argument("--every", type=int, default=1, help="take every K-th case from the first")
    parser.add_argument("--name", default=None, help="prefix of the printed figures (default: the file's stem)")
    parser.add_argument("--misses", default=None, help="JSON file to write the missing cases to")
    parser.add_argument("--table", default=None, help="CSV file to write every case's figures to")
    parser.add_argument("--jobs", type=int, default=0)


def main(args):
    if lines.kind(args.cases) == "coupled":
        from udwaveline.wire import coupled_bench
        return coupled_bench.main(args)
    if args.every < 1:
        raise ValueError(f"--every {args.every} is below 1")
    cases  = lines.load_single(args.cases)[::args.every]
    prefix = args.name or Path(args.cases).stem
    print(f"{prefix}: {len(cases)} cases from {args.cases}, every {args.every}", flush=True)

    results = evaluate(cases, jobs=args.jobs)
    print(f"{'case':<20} {'mode':<4} {'LTRA ps':>10} {'TWA ps':>10} {'N':>4} {'error %':>8} {'share':>7}")
    for result in results:
        if not result.inside:
            print(f"{result.case:<20} {result.mode:<4} {result.reference * 1e12:10.2f} {'outside range':>10}")
            continue
        flag = ("" if result.within else "  miss") + ("" if result.n5_converged else "  N = 5 not converged") \
            + ("" if result.settled else f"  N = {result.n_ref} not converged")
        print(f"{result.case:<20} {result.mode:<4} {result.reference * 1e12:10.2f} {result.model * 1e12:10.2f} "
              f"{result.count:4d} {result.error_pct:8.2f} {result.share:7.2f}{flag}")

    if args.table:
        write_table(results, args.table)
    if args.misses:
        write_misses(results, args.misses, prefix)

    worst_case = worst(results)
    print(f"worst inside the range: {worst_case.case}, {worst_case.error_pct:+.2f}% "
          f"({worst_case.error_ps:+.2f} ps), share {worst_case.share:+.2f}")
    for name, value in figures(prefix, results).items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()
    return 0
