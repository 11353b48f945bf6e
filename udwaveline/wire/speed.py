# ----------------------------------------------------------------------------
# speed.py  TWA evaluation cost against its LTRA run
# ----------------------------------------------------------------------------
import math
import os
import statistics
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from udwaveline.wire import coupled, coupled_ref, lines, ltra, twa

REPEATS = 3

# goals of the median ratio, LTRA time over TWA time
GOALS = {
    "single": {"default": 20.0, "n5": 50.0},
    "coupled": {"default": 10.0, "n5": 25.0},
}


class SpeedError(RuntimeError):
    pass


@dataclass(frozen=True)
class Timing:
    case:      str
    reference: float          # s, one LTRA run (both modal runs for a pair)
    default:   float          # s, one default call
    n5:        float          # s, one N = 5 evaluation with its pole search

    @property
    def default_ratio(self):
        return ratio(self.reference, self.default)

    @property
    def n5_ratio(self):
        return ratio(self.reference, self.n5)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def ratio(reference, model):
    """LTRA time over TWA time. Both must be positive, finite times."""
    for name, value in (("reference", reference), ("model", model)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0.0:
            raise SpeedError(f"{name} time {value!r} is not a positive, finite number of seconds")
    return reference / model


def median_and_worst(ratios):
    """Median and smallest of the ratios. An empty list has neither."""
    ratios = list(ratios)
    if not ratios:
        raise SpeedError("no case was timed, so there is no ratio")
    return statistics.median(ratios), min(ratios)


def figures(prefix, timings):
    found = {f"{prefix}_cases": len(timings)}
    for which in ("default", "n5"):
        median, worst = median_and_worst(getattr(timing, f"{which}_ratio") for timing in timings)
        found[f"{prefix}_{which}_median_ratio"] = median
        found[f"{prefix}_{which}_worst_ratio"]  = worst
        found[f"{prefix}_{which}_median_ms"]    = 1e3 * statistics.median(getattr(timing, which)
                                                                        for timing in timings)
    found[f"{prefix}_ltra_median_ms"] = 1e3 * statistics.median(timing.reference for timing in timings)
    return found


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
def one_core():
    """Pin this process, and the ngspice runs it starts, to the first core
    that it may use, so that both sides are timed on one core."""
    cores = sorted(os.sched_getaffinity(0))
    os.sched_setaffinity(0, {cores[0]})
    return cores[0]


def timed(function, argument, repeats=REPEATS):
    """Median wall time of repeats calls, after one call that is not timed."""
    function(argument)
    times = []
    for _ in range(repeats):
        started = time.perf_counter()
        function(argument)
        times.append(time.perf_counter() - started)
    return statistics.median(times)


def _single_n5(line):
    return twa.delay(line, twa.N_SMALLEST)


def _single_default(line):
    return twa.default_delay(line)


def _single_reference(line):
    return ltra.reference(line)


def time_single(line, repeats=REPEATS):
    return Timing(line.name, timed(_single_reference, line, repeats), timed(_single_default, line, repeats),
                  timed(_single_n5, line, repeats))


def _pair_n5(pair):
    return coupled.PairModel(pair).figures(twa.N_SMALLEST)


def _pair_default(pair):
    return coupled.default_figures(pair)


def _pair_reference(pair):
    return coupled_ref.reference(pair, form="direct")


def time_pair(pair, repeats=REPEATS):
    return Timing(pair.name, timed(_pair_reference, pair, repeats), timed(_pair_default, pair, repeats),
                  timed(_pair_n5, pair, repeats))


def time_cases(path, every=1, repeats=REPEATS):
    """The kind of the case file and the timing of every K-th case. A pair
    is timed with its two modal LTRA runs against one coupled call."""
    kind = lines.kind(path)
    if kind == "coupled":
        return kind, [time_pair(pair, repeats) for pair in lines.load_coupled(path)[::every]]
    return kind, [time_single(line, repeats) for line in lines.load_single(path)[::every]]


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def add_arguments(parser):
    parser.add_argument("--cases", default="tests/cases/lines_study_single.toml")
    parser.add_argument("--every", type=int, default=6, help="take every K-th case from the first")
    parser.add_argument("--name", default=None, help="prefix of the printed figures (default: the file's stem)")
    parser.add_argument("--repeats", type=int, default=REPEATS, help="timed calls of each kind per case")


def main(args):
    if args.every < 1:
        raise ValueError(f"--every {args.every} is below 1")
    if args.repeats < 1:
        raise ValueError(f"--repeats {args.repeats} is below 1")
    prefix = args.name or Path(args.cases).stem
    core   = one_core()
    print(f"{prefix}: timing one case in {args.every} of {args.cases} on core {core}, median of "
          f"{args.repeats} calls after one untimed call", flush=True)

    kind, timings = time_cases(args.cases, args.every, args.repeats)
    print(f"{'case':<20} {'LTRA ms':>9} {'default ms':>11} {'N = 5 ms':>9} {'default x':>10} {'N = 5 x':>8}")
    for timing in timings:
        print(f"{timing.case:<20} {1e3 * timing.reference:9.1f} {1e3 * timing.default:11.2f} "
              f"{1e3 * timing.n5:9.2f} {timing.default_ratio:10.1f} {timing.n5_ratio:8.1f}")

    found = figures(prefix, timings)
    for which, goal in GOALS[kind].items():
        median = found[f"{prefix}_{which}_median_ratio"]
        verdict = "meets" if median >= goal else "is below"
        print(f"{which} call: median ratio {median:.1f} {verdict} its goal of {goal:g}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()
    return 0
