# ----------------------------------------------------------------------------
# coupled_bench.py  coupled TWA against the modal LTRA reference
# ----------------------------------------------------------------------------
import csv
import json
import os
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from udwaveline.spice import runner
from udwaveline.wire import coupled, coupled_ref, lines, ltra, twa
from udwaveline.wire.study import VARIANT_N, VARIANTS, n_step_misses

SHARE_GATE    = 0.9
SWING         = ltra.SWING
STUDY_TABLE   = "build/lines/study_coupled.csv"
SINGLE_TABLE  = "build/lines/study_single.csv"
FIGURE_LABELS = {"delay": "aggressor delay", "peak_positive": "far-end victim peak, positive",
                 "peak_negative": "far-end victim peak, negative"}


# ----------------------------------------------------------------------------
# Case results
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class CplCheck:
    figures: coupled.Figures | None
    reason:  str = ""

    @property
    def failed(self):
        return self.figures is None


@dataclass(frozen=True)
class Result:
    case:          str
    inside:        bool
    modes:         str
    reference:     coupled.Figures
    near_positive: float
    near_negative: float
    cpl:           CplCheck
    model:         coupled.Figures | None = None
    count:         int = 0
    n5:            coupled.Figures | None = None
    at_reference:  coupled.Figures | None = None
    n_ref:         int = twa.N_REFERENCE
    settled:       bool = True
    last:          coupled.Figures | None = None     # at half the reference N, when unsettled

    @property
    def shares(self):
        return coupled.shares(self.model, self.reference)

    @property
    def worst_share(self):
        return max(abs(value) for value in self.shares)

    @property
    def within(self):
        return self.worst_share <= 1.0

    @property
    def n5_converged(self):
        return coupled.converged(self.n5, self.at_reference)


def _difference(figures, reference, name):
    return getattr(figures, name) - getattr(reference, name)


def error_entry(check, case, name, value, reference, text):
    """A misses-file entry: the error in % and in ps (delay) or mV (peak).
    A peak's % is of the reference peak, or of the swing where that is 0."""
    error = value - reference
    entry = {"check": check, "case": case}
    if name == "delay":
        entry["error_pct"] = round(abs(100.0 * error / reference), 2)
        entry["error_ps"]  = round(abs(error) * 1e12, 2)
    else:
        entry["error_pct"] = round(abs(100.0 * error / (abs(reference) if reference != 0.0 else SWING)), 2)
        entry["error_mv"]  = round(abs(error) * 1e3, 2)
    entry["reason"] = text
    return entry


def _text(name, value):
    return f"{value * 1e12:.2f} ps" if name == "delay" else f"{value * 1e3:+.2f} mV"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def _inside(results):
    inside = [result for result in results if result.inside]
    if not inside:
        raise ValueError("no case lies inside the model's range, so no share can be given")
    return inside


def within_share(results):
    """Share of the cases inside the range whose three figures are all
    within their bounds."""
    inside = _inside(results)
    return sum(result.within for result in inside) / len(inside)


def worst(results, name=None):
    """The case inside the range with the largest error share, over the
    three figures or over the named one, by magnitude."""
    if name is None:
        return max(_inside(results), key=lambda result: result.worst_share)
    index = coupled.FIGURE_NAMES.index(name)
    return max(_inside(results), key=lambda result: abs(result.shares[index]))


def misses(results):
    return [result for result in results if result.inside and not result.within]


def cpl_differences(results):
    """CPL less the modal reference: delays in ps and far-end peaks in mV,
    over the cases where CPL ran."""
    ran = [result for result in results if not result.cpl.failed]
    delays = [_difference(result.cpl.figures, result.reference, "delay") * 1e12 for result in ran]
    peaks  = [_difference(result.cpl.figures, result.reference, name) * 1e3 for result in ran
              for name in ("peak_positive", "peak_negative")]
    return delays, peaks


def figures(prefix, results):
    found = {f"{prefix}_cases": len(results),
             f"{prefix}_outside_range": sum(not result.inside for result in results),
             f"{prefix}_misses": len(misses(results)),
             f"{prefix}_within_share": within_share(results),
             f"{prefix}_worst_share": worst(results).worst_share}
    for index, name in enumerate(coupled.FIGURE_NAMES):
        found[f"{prefix}_{name}_worst_share"] = abs(worst(results, name).shares[index])

    # CPL has no worst figure when it failed on every case, so only the count is given then
    delays, peaks = cpl_differences(results)
    if delays:
        found[f"{prefix}_cpl_delay_worst_ps"] = max(abs(value) for value in delays)
        found[f"{prefix}_cpl_peak_worst_mv"]  = max(abs(value) for value in peaks)
    found[f"{prefix}_cpl_failed"] = sum(result.cpl.failed for result in results)
    return found


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def cpl_check(pair):
    """CPL's figures on a pair, or the reason its run failed."""
    try:
        found = coupled_ref.cpl(pair)
    except coupled_ref.CplError as error:
        return CplCheck(None, str(error))
    return CplCheck(coupled.Figures(found.delay, found.far_peak_positive, found.far_peak_negative))


def _model(pair):
    inside, _ = coupled.in_range(pair)
    return coupled.default_study(pair) if inside else None


def _reference_figures(reference):
    return coupled.Figures(reference.delay, reference.far_peak_positive, reference.far_peak_negative)


def _modes(reference):
    return "/".join(reference.modes[which] for which in coupled.MODES)


def evaluate(pairs, jobs=0):
    references = coupled_ref.references(pairs, form="direct", jobs=jobs)
    checks     = runner.run_pool(cpl_check, pairs, jobs=jobs, label="CPL")
    models     = runner.run_pool(_model, pairs, jobs=jobs, label="coupled TWA")
    results    = []
    for pair, reference, check, study in zip(pairs, references, checks, models):
        common = dict(case=pair.name, modes=_modes(reference), reference=_reference_figures(reference),
                      near_positive=reference.near_peak_positive, near_negative=reference.near_peak_negative,
                      cpl=check)
        if study is None:
            results.append(Result(inside=False, **common))
            continue
        half = study.reference // 2
        results.append(Result(inside=True, model=study.chosen, count=study.smallest,
                              n5=study.figures[twa.N_SMALLEST], at_reference=study.figures[study.reference],
                              n_ref=study.reference, settled=study.settled,
                              last=None if study.settled else study.figures.get(half), **common))
    return results


# ----------------------------------------------------------------------------
# Misses file and table
# ----------------------------------------------------------------------------
def miss_entries(result, label):
    """The misses-file entries of one case: aggressor delay, the worse
    far-end peak, N = 5 and the reference N."""
    if not result.inside:
        return []
    entries = []
    shares  = result.shares
    if abs(shares[0]) > 1.0:
        entries.append(error_entry("line", result.case, "delay", result.model.delay, result.reference.delay,
                                   f"{label}: TWA {_text('delay', result.model.delay)} against the modal "
                                   f"reference {_text('delay', result.reference.delay)}"))

    missed = [index for index in (1, 2) if abs(shares[index]) > 1.0]
    if missed:
        index = max(missed, key=lambda index: abs(shares[index]))
        name  = coupled.FIGURE_NAMES[index]
        text  = "; ".join(f"{FIGURE_LABELS[coupled.FIGURE_NAMES[other]]} TWA "
                          f"{_text('peak', getattr(result.model, coupled.FIGURE_NAMES[other]))} against "
                          f"{_text('peak', getattr(result.reference, coupled.FIGURE_NAMES[other]))}"
                          for other in missed)
        entries.append(error_entry("peak", result.case, name, getattr(result.model, name),
                                   getattr(result.reference, name), f"{label}: {text}"))

    entry = _unconverged_entry("n_step", result.case, result.n5, result.at_reference,
                               f"{label}: N = 5 against N = {result.n_ref}")
    if entry:
        entries.append(entry)
    if not result.settled and result.last is not None:
        entry = _unconverged_entry("n_reference", result.case, result.last, result.at_reference,
                                   f"{label}: reference unsettled, N = {result.n_ref // 2} against "
                                   f"N = {result.n_ref}", always=True)
        entries.append(entry)
    return entries


def _unconverged_entry(check, case, figures, reference, text, always=False):
    shares = coupled.shares(figures, reference)
    apart  = [index for index, value in enumerate(shares) if abs(value) > twa.CONVERGED]
    if not apart and not always:
        return None
    index = max(apart or range(3), key=lambda index: abs(shares[index]))
    name  = coupled.FIGURE_NAMES[index]
    listed = ", ".join(f"{FIGURE_LABELS[coupled.FIGURE_NAMES[other]]} "
                       f"{_text(coupled.FIGURE_NAMES[other], getattr(figures, coupled.FIGURE_NAMES[other]))} "
                       f"against {_text(coupled.FIGURE_NAMES[other], getattr(reference, coupled.FIGURE_NAMES[other]))}"
                       for other in (apart or [index]))
    return error_entry(check, case, name, getattr(figures, name), getattr(reference, name), f"{text}, {listed}")


def write_misses(results, path, label):
    entries = [entry for result in results for entry in miss_entries(result, label)]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f"{path.name}.{os.getpid()}.tmp")
    temporary.write_text(json.dumps({"set": label, "cases": [result.case for result in results],
                                     "misses": entries}, indent=1) + "\n")
    os.replace(temporary, path)


def _row_figures(figures, scale_delay=1e12, scale_peak=1e3):
    if figures is None:
        return ["", "", ""]
    return [f"{figures.delay * scale_delay:.3f}", f"{figures.peak_positive * scale_peak:.3f}",
            f"{figures.peak_negative * scale_peak:.3f}"]


def write_table(results, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["case", "inside", "modes", "ref_delay_ps", "ref_peak_positive_mv", "ref_peak_negative_mv",
                         "ref_near_positive_mv", "ref_near_negative_mv", "twa_delay_ps", "twa_peak_positive_mv",
                         "twa_peak_negative_mv", "n", "n_ref", "delay_share", "peak_positive_share",
                         "peak_negative_share", "cpl_delay_ps", "cpl_peak_positive_mv", "cpl_peak_negative_mv",
                         "cpl_failure"])
        for result in results:
            shares = [f"{value:.4f}" for value in result.shares] if result.inside else ["", "", ""]
            writer.writerow([result.case, int(result.inside), result.modes] + _row_figures(result.reference)
                            + [f"{result.near_positive * 1e3:.3f}", f"{result.near_negative * 1e3:.3f}"]
                            + _row_figures(result.model) + [result.count, result.n_ref] + shares
                            + _row_figures(result.cpl.figures) + [result.cpl.reason])


# ----------------------------------------------------------------------------
# Printed table
# ----------------------------------------------------------------------------
def print_results(results):
    print(f"{'case':<20} {'modes':<7} {'ref ps':>8} {'TWA ps':>8} {'share':>6} {'ref +mV':>8} {'TWA +mV':>8} "
          f"{'share':>6} {'ref -mV':>8} {'TWA -mV':>8} {'share':>6} {'N':>4} {'near +mV':>8} {'near -mV':>8}  CPL")
    for result in results:
        reference = result.reference
        near = f"{result.near_positive * 1e3:8.2f} {result.near_negative * 1e3:8.2f}"
        if result.cpl.failed:
            cpl = f"failed: {result.cpl.reason}"
        else:
            cpl = (f"{_difference(result.cpl.figures, reference, 'delay') * 1e12:+.2f} ps, "
                   f"{_difference(result.cpl.figures, reference, 'peak_positive') * 1e3:+.2f} mV, "
                   f"{_difference(result.cpl.figures, reference, 'peak_negative') * 1e3:+.2f} mV")
        if not result.inside:
            print(f"{result.case:<20} {result.modes:<7} {reference.delay * 1e12:8.2f} {'outside range':>15} "
                  f"{reference.peak_positive * 1e3:8.2f} {'':>15} {reference.peak_negative * 1e3:8.2f} {'':>15} "
                  f"{'':>4} {near}  {cpl}")
            continue
        model, shares = result.model, result.shares
        flag = ("" if result.within else "  miss") + ("" if result.n5_converged else "  N = 5 not converged") \
            + ("" if result.settled else f"  reference unsettled at N = {result.n_ref}")
        print(f"{result.case:<20} {result.modes:<7} {reference.delay * 1e12:8.2f} {model.delay * 1e12:8.2f} "
              f"{shares[0]:6.2f} {reference.peak_positive * 1e3:8.2f} {model.peak_positive * 1e3:8.2f} "
              f"{shares[1]:6.2f} {reference.peak_negative * 1e3:8.2f} {model.peak_negative * 1e3:8.2f} "
              f"{shares[2]:6.2f} {result.count:4d} {near}  {cpl}{flag}")


# ----------------------------------------------------------------------------
# Bench command
# ----------------------------------------------------------------------------
def main(args):
    if args.every < 1:
        raise ValueError(f"--every {args.every} is below 1")
    pairs  = lines.load_coupled(args.cases)[::args.every]
    prefix = args.name or Path(args.cases).stem
    print(f"{prefix}: {len(pairs)} pairs from {args.cases}, every {args.every}", flush=True)

    results = evaluate(pairs, jobs=args.jobs)
    print_results(results)
    if args.table:
        write_table(results, args.table)
    if args.misses:
        write_misses(results, args.misses, prefix)

    for index, name in enumerate(coupled.FIGURE_NAMES):
        case = worst(results, name)
        value = getattr(case.model, name) - getattr(case.reference, name)
        print(f"worst {FIGURE_LABELS[name]} inside the range: {case.case}, {_text(name, value)} off, "
              f"share {case.shares[index]:+.2f}")
    for name, value in figures(prefix, results).items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()
    return 0


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------
def _study_case(pair):
    model    = coupled.PairModel(pair)
    variants = {f"{edge}/{plateau}": coupled.PairModel(pair, model.stop, edge, plateau, model.dominant)
                .figures(VARIANT_N) for edge, plateau in VARIANTS}
    return coupled.n_study(pair, model=model), variants


def run_study(pairs, jobs=0):
    references = coupled_ref.references(pairs, form="direct", jobs=jobs)
    checks     = runner.run_pool(cpl_check, pairs, jobs=jobs, label="CPL")
    studies    = runner.run_pool(_study_case, pairs, jobs=jobs, label="coupled TWA N study")
    return [{"pair": pair, "reference": reference, "figures": _reference_figures(reference), "cpl": check,
             "study": found, "variants": variants}
            for pair, reference, check, (found, variants) in zip(pairs, references, checks, studies)]


def write_study_table(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    counts = twa.N_STUDY
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        header = ["case", "length_cm", "r_ohm_per_cm", "source_ohm", "load_ff", "modes",
                  "ref_delay_ps", "ref_peak_positive_mv", "ref_peak_negative_mv", "ref_near_positive_mv",
                  "ref_near_negative_mv", "cpl_delay_ps", "cpl_peak_positive_mv", "cpl_peak_negative_mv",
                  "cpl_failure", "n_ref", "n_ref_settled", "n_chosen", "twa_delay_ps", "twa_peak_positive_mv",
                  "twa_peak_negative_mv", "delay_share", "peak_positive_share", "peak_negative_share"]
        for count in counts + ("ref",):
            header += [f"n{count}_delay_ps", f"n{count}_peak_positive_mv", f"n{count}_peak_negative_mv"]
        for name in rows[0]["variants"]:
            header += [f"{name}_{figure}_share" for figure in coupled.FIGURE_NAMES]
        writer.writerow(header)
        for row in rows:
            pair, study, reference = row["pair"], row["study"], row["reference"]
            chosen = study.chosen
            writer.writerow([pair.name, pair.length_cm, f"{pair.r11_ohm_per_cm:g}", f"{pair.source_ohm:g}",
                             f"{pair.load_pf * 1e3:g}", _modes(reference)] + _row_figures(row["figures"])
                            + [f"{reference.near_peak_positive * 1e3:.3f}", f"{reference.near_peak_negative * 1e3:.3f}"]
                            + _row_figures(row["cpl"].figures) + [row["cpl"].reason, study.reference,
                                                                   int(study.settled), study.smallest]
                            + _row_figures(chosen) + [f"{value:.4f}" for value in coupled.shares(chosen, row["figures"])]
                            + [value for count in counts for value in _row_figures(study.figures[count])]
                            + _row_figures(study.figures[study.reference])
                            + [f"{value:.4f}" for figures in row["variants"].values()
                               for value in coupled.shares(figures, row["figures"])])


def _median_worst(values):
    return statistics.median(values), max(values)


def study_summary(rows):
    shares = [[abs(value) for value in coupled.shares(row["study"].chosen, row["figures"])] for row in rows]
    within = sum(max(values) <= 1.0 for values in shares)
    print(f"cases {len(rows)}, within the bound on all three figures {within}")
    for index, name in enumerate(coupled.FIGURE_NAMES):
        values = [values[index] for values in shares]
        middle, largest = _median_worst(values)
        worst_row = rows[values.index(largest)]
        print(f"  {FIGURE_LABELS[name]:<32} within {sum(value <= 1.0 for value in values):3d}, "
              f"median share {middle:.3f}, worst {largest:.2f} ({worst_row['pair'].name})")

    for name in rows[0]["variants"]:
        found = [[abs(value) for value in coupled.shares(row["variants"][name], row["figures"])] for row in rows]
        medians = " ".join(f"{statistics.median(values[index] for values in found):.3f}" for index in range(3))
        worsts  = " ".join(f"{max(values[index] for values in found):.2f}" for index in range(3))
        print(f"  variant {name:<16} at N = {VARIANT_N}: within {sum(max(values) <= 1.0 for values in found):3d}, "
              f"median shares {medians}, worst {worsts}")

    missed = [(row, values) for row, values in zip(rows, shares) if max(values) > 1.0]
    print(f"misses: {len(missed)}")
    for row, values in missed:
        chosen, reference = row["study"].chosen, row["figures"]
        parts = [f"{FIGURE_LABELS[name]} TWA {_text(name, getattr(chosen, name))} against "
                 f"{_text(name, getattr(reference, name))} (share {coupled.shares(chosen, reference)[index]:+.2f})"
                 for index, name in enumerate(coupled.FIGURE_NAMES) if values[index] > 1.0]
        print(f"  miss: {row['pair'].name}, N = {row['study'].smallest}, " + "; ".join(parts))

    chosen = {}
    for row in rows:
        chosen[row["study"].smallest] = chosen.get(row["study"].smallest, 0) + 1
    print("smallest converged N: " + ", ".join(f"N = {count}: {chosen[count]}" for count in sorted(chosen)))
    for row in n_step_misses(rows):
        study = row["study"]
        at_5, at_reference = study.figures[twa.N_SMALLEST], study.figures[study.reference]
        print(f"  N = 5 not converged: {row['pair'].name}, " + ", ".join(
            f"{FIGURE_LABELS[name]} {_text(name, getattr(at_5, name))} against "
            f"{_text(name, getattr(at_reference, name))}" for name in coupled.FIGURE_NAMES)
            + f" at N = {study.reference}")
    for row in rows:
        if not row["study"].settled:
            print(f"  reference unsettled: {row['pair'].name} at N = {row['study'].reference}")

    delays, peaks = [], []
    failed = []
    for row in rows:
        if row["cpl"].failed:
            failed.append(row)
            continue
        delays.append(abs(_difference(row["cpl"].figures, row["figures"], "delay")) * 1e12)
        peaks += [abs(_difference(row["cpl"].figures, row["figures"], name)) * 1e3
                  for name in ("peak_positive", "peak_negative")]
    if delays:
        print(f"CPL against the modal reference on {len(delays)} cases: delay median {statistics.median(delays):.2f} "
              f"ps, worst {max(delays):.4g} ps; far-end peaks median {statistics.median(peaks):.2f} mV, "
              f"worst {max(peaks):.4g} mV")
    print(f"CPL failed on {len(failed)} cases")
    for row in failed:
        print(f"  CPL failed: {row['cpl'].reason}")


def study_main(args):
    # line-study's --table default names the single-line table
    table = STUDY_TABLE if args.table == SINGLE_TABLE else args.table
    pairs = lines.load_coupled(args.cases)
    rows  = run_study(pairs, jobs=args.jobs)
    write_study_table(rows, table)
    print(f"{args.cases}: table in {table}")
    study_summary(rows)
    return 0
