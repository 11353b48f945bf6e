# ----------------------------------------------------------------------------
# coupled_ref.py  modal LTRA and CPL references for coupled pairs
# ----------------------------------------------------------------------------
import functools
import math
from dataclasses import dataclass, replace

import numpy as np

from udwaveline.spice import measure, runner
from udwaveline.wire import ltra

NETWORK_TEMPLATE = "line_ltra_modal.sp"
CPL_TEMPLATE     = "line_cpl.sp"
WAVES            = ltra.WAVES
MODES            = ("even", "odd")
FORMS            = ("direct", "network", "cpl")
CPL_MODE         = "pair"


class ReferenceError(ltra.ReferenceError):
    """A modal LTRA reference that could not be run or measured. It is never
    a TWA miss."""


class CplError(RuntimeError):
    pass


@dataclass
class PairReference:
    name:               str
    form:               str
    modes:              dict      # mode name -> 'rlc' or 'rc'
    stop:               float     # s
    step:               float     # s, TMAX
    time:               np.ndarray
    v_in:               np.ndarray
    aggressor_near:     np.ndarray
    aggressor_far:      np.ndarray
    victim_near:        np.ndarray
    victim_far:         np.ndarray
    delay:              float     # s, aggressor far end 50% less input 50%
    far_peak_positive:  float     # V
    far_peak_negative:  float     # V
    near_peak_positive: float     # V
    near_peak_negative: float     # V


@dataclass
class FailedRun:
    name:   str
    form:   str
    reason: str


# ----------------------------------------------------------------------------
# Peaks
# ----------------------------------------------------------------------------
def peaks(voltage):
    """Greatest and least value of a waveform as (positive, negative), each
    taken as 0 where the waveform never goes that way."""
    try:
        voltage = np.asarray(voltage, dtype=float)
    except (TypeError, ValueError) as error:
        raise measure.MeasureError(f"waveform does not parse as numbers ({error})") from None
    if voltage.ndim != 1 or voltage.size < 2:
        raise measure.MeasureError(f"waveform of shape {voltage.shape} is not one row of two or more points")
    if not np.all(np.isfinite(voltage)):
        raise measure.MeasureError("waveform holds a value that is not finite")
    return max(0.0, float(voltage.max())), min(0.0, float(voltage.min()))


def difference(reference, other):
    """Figures of other less those of reference, delay in s and peaks in V."""
    return {field: getattr(other, field) - getattr(reference, field)
            for field in ("delay", "far_peak_positive", "far_peak_negative",
                          "near_peak_positive", "near_peak_negative")}


def _figures(name, form, modes, stop, step, time, v_in, near1, far1, near2, far2, error):
    try:
        measured = ltra.delay(time, v_in, far1)
        far  = peaks(far2)
        near = peaks(near2)
    except measure.MeasureError as failure:
        raise error(f"{name}: {form} reference within {stop * 1e9:.2f} ns: {failure}") from None
    return PairReference(name, form, dict(modes), stop, step, time, v_in, near1, far1, near2, far2,
                         measured, far[0], far[1], near[0], near[1])


# ----------------------------------------------------------------------------
# Window, step and modes
# ----------------------------------------------------------------------------
def _mode_lines(pair):
    try:
        return {which: pair.mode(which) for which in MODES}
    except ValueError as error:
        raise ReferenceError(str(error)) from None


def ramp_points(pair, pwl=None):
    line = replace(pair.mode("even"), name=pair.name)
    try:
        return ltra.ramp_points(line, pwl)
    except ltra.ReferenceError as error:
        raise ReferenceError(str(error)) from None


def stop_time(pair, pwl=None):
    """The larger of the two modes' LTRA windows."""
    ramp_points(pair, pwl)
    return max(ltra.stop_time(line, pwl) for line in _mode_lines(pair).values())


def modes(pair, stop, pwl=None):
    """'rlc' or 'rc' for each mode, from that mode's own LTRA limit."""
    return {which: ltra.mode(line, pwl, stop) for which, line in _mode_lines(pair).items()}


def _window(pair, pwl, stop):
    if stop is None:
        stop = stop_time(pair, pwl)
    elif isinstance(stop, bool) or not isinstance(stop, (int, float)) or not (math.isfinite(stop) and stop > 0.0):
        raise ReferenceError(f"{pair.name}: stop {stop!r} must be a number above 0")
    return float(stop), ltra.max_step(stop)


# ----------------------------------------------------------------------------
# Direct combination of two modal runs
# ----------------------------------------------------------------------------
def _direct(pair, pwl, stop):
    stop, step = _window(pair, pwl, stop)
    kinds = modes(pair, stop, pwl)
    runs = {}
    for which, line in _mode_lines(pair).items():
        try:
            runs[which] = ltra.reference(line, mode=kinds[which], pwl=pwl, step=step, stop=stop)
        except ltra.ReferenceError as error:
            raise ReferenceError(str(error)) from None

    even, odd = runs["even"], runs["odd"]
    time = np.union1d(even.time, odd.time)
    time = time[time <= min(even.time[-1], odd.time[-1])]

    def both(field):
        return (np.interp(time, even.time, getattr(even, field)),
                np.interp(time, odd.time, getattr(odd, field)))

    v_in = np.interp(time, even.time, even.v_in)
    near_even, near_odd = both("v_near")
    far_even, far_odd = both("v_far")
    return _figures(pair.name, "direct", kinds, stop, step, time, v_in,
                    0.5 * (near_even + near_odd), 0.5 * (far_even + far_odd),
                    0.5 * (near_even - near_odd), 0.5 * (far_even - far_odd), ReferenceError)


# ----------------------------------------------------------------------------
# Modal network deck
# ----------------------------------------------------------------------------
_number = ltra._number


def _pwl_text(points):
    return " ".join(f"{_number(time)} {_number(volts)}" for time, volts in points)


def network_deck(pair, pwl=None, stop=None):
    stop, step = _window(pair, pwl, stop)
    kinds = modes(pair, stop, pwl)
    lines = _mode_lines(pair)
    fields = {}
    for which, line in lines.items():
        fields[f"r_{which}"] = _number(line.r)
        fields[f"l_{which}"] = _number(line.l if kinds[which] == "rlc" else 0.0)
        fields[f"c_{which}"] = _number(line.c)
    label = ", ".join(f"{which} {kind}" for which, kind in kinds.items())
    return runner.render(
        NETWORK_TEMPLATE,
        title  = f"{pair.name} ({label})",
        pwl    = _pwl_text(ramp_points(pair, pwl)),
        source = _number(pair.source_ohm),
        length = _number(lines["even"].length),
        load   = _number(lines["even"].load),
        step   = _number(step),
        stop   = _number(stop),
        waves  = WAVES,
        **fields)


def _run_pair_deck(name, form, text, stop, error):
    folder = runner.worker_folder() / f"{form}_{name}"
    return ltra.run_waves(text, folder, stop, f"{name}: {form} reference", error, columns=5, far=3,
                          what="aggressor far end")


def _network(pair, pwl, stop):
    stop, step = _window(pair, pwl, stop)
    kinds = modes(pair, stop, pwl)
    lines = _mode_lines(pair)
    for which, line in lines.items():
        try:
            ltra._check_line(line, kinds[which])
        except ltra.ReferenceError as error:
            raise ReferenceError(str(error)) from None
    points = stop / min(step, *(line.flight for line in lines.values()))
    if points > ltra.POINT_LIMIT:
        raise ReferenceError(f"{pair.name}: network reference would take about {points:.0f} time points "
                             f"over {stop * 1e9:.3g} ns, above the limit of {ltra.POINT_LIMIT}")

    text = network_deck(pair, pwl, stop)
    time, (v_in, near1, near2, far1, far2) = _run_pair_deck(pair.name, "network", text, stop, ReferenceError)
    return _figures(pair.name, "network", kinds, stop, step, time, v_in, near1, far1, near2, far2,
                    ReferenceError)


# ----------------------------------------------------------------------------
# CPL
# ----------------------------------------------------------------------------
def cpl_deck(pair, pwl=None, stop=None):
    stop, step = _window(pair, pwl, stop)
    per_metre = 100.0
    return runner.render(
        CPL_TEMPLATE,
        title    = f"{pair.name} (CPL)",
        pwl      = _pwl_text(ramp_points(pair, pwl)),
        source   = _number(pair.source_ohm),
        r11      = _number(pair.r11_ohm_per_cm * per_metre),
        r12      = _number(pair.r12_ohm_per_cm * per_metre),
        l11      = _number(pair.l11_nh_per_cm * 1e-9 * per_metre),
        l12      = _number(pair.l12_nh_per_cm * 1e-9 * per_metre),
        c_self   = _number((pair.c11_pf_per_cm + pair.c12_pf_per_cm) * 1e-12 * per_metre),
        c_mutual = _number(-pair.c12_pf_per_cm * 1e-12 * per_metre),
        length   = _number(pair.length_cm / per_metre),
        load     = _number(pair.load_pf * 1e-12),
        step     = _number(step),
        stop     = _number(stop),
        waves    = WAVES)


def cpl(pair, stop=None, pwl=None):
    """The pair through ngspice's CPL element, over the modal window and at
    the modal TMAX unless stop is given. A run that fails raises CplError
    with its reason."""
    # CPL keeps the modal TMAX. Its figures move with the step and do not
    # settle (paper_coupled delay 124.20 ps at 1 ps and 124.45 ps at 0.1 ps,
    # study_coupled_079 diverging at 0.5 ps), so no finer step is used.
    stop, step = _window(pair, pwl, stop)
    text = cpl_deck(pair, pwl, stop)
    time, (v_in, near1, near2, far1, far2) = _run_pair_deck(pair.name, "cpl", text, stop, CplError)
    return _figures(pair.name, "cpl", {CPL_MODE: "rlc"}, stop, step, time, v_in, near1, far1, near2, far2,
                    CplError)


# ----------------------------------------------------------------------------
# Entry points
# ----------------------------------------------------------------------------
def reference(pair, form="direct", pwl=None, stop=None):
    """The modal LTRA reference of a symmetric pair, as two runs combined
    ('direct') or one deck with the modal network ('network'), or the CPL
    run ('cpl')."""
    if form == "direct":
        return _direct(pair, pwl, stop)
    if form == "network":
        return _network(pair, pwl, stop)
    if form == "cpl":
        return cpl(pair, stop, pwl)
    raise ReferenceError(f"{pair.name}: form {form!r} is not one of {', '.join(FORMS)}")


def _one(pair, form):
    if form != "cpl":
        return reference(pair, form)
    try:
        return cpl(pair)
    except CplError as error:
        return FailedRun(pair.name, form, str(error))


def references(pairs, form="direct", jobs=0):
    """References of many pairs in a local pool, in the order of pairs. A
    failed modal run stops the set, and a failed CPL run comes back as a
    FailedRun with its reason."""
    if form not in FORMS:
        raise ReferenceError(f"form {form!r} is not one of {', '.join(FORMS)}")
    return runner.run_pool(functools.partial(_one, form=form), list(pairs), jobs=jobs,
                           label=f"{form} pair references")
