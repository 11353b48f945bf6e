# ----------------------------------------------------------------------------
# coupled.py  coupled-line TWA by even and odd modes
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np

from udwaveline.wire import coupled_ref, twa

MODES = ("even", "odd")

PEAK_SHARE = 0.05
PEAK_FLOOR = 5e-3         # V

# Peak search: interior samples per breakpoint interval, and golden-section
# steps on each local extremum. 48 steps shrink the bracket by 1e-10.
PEAK_SAMPLES = 4
GOLDEN_STEPS = 48
GOLDEN       = 0.5 * (math.sqrt(5.0) - 1.0)

CROSSING_TOLERANCE = 0.01e-12
CROSSING_STEPS     = 200

# Each evaluation takes every time point against every shifted step at once,
# so long windows are taken in blocks of this many point-step products to
# hold the memory of one worker to a few hundred MB.
BLOCK = 4_000_000


class CoupledError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Modal combination
# ----------------------------------------------------------------------------
def combine(even, odd):
    """Aggressor and victim of the up-and-zero case from the two modal
    responses, each mode driven by the full step."""
    even, odd = np.asarray(even, dtype=float), np.asarray(odd, dtype=float)
    return 0.5 * (even + odd), 0.5 * (even - odd)


def modes(pair):
    return {which: pair.mode(which) for which in MODES}


def stop_time(pair):
    """The reference's window, the longer of the two modes' LTRA windows."""
    return coupled_ref.stop_time(pair)


# ----------------------------------------------------------------------------
# Figures and their bounds
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Figures:
    delay:         float      # s
    peak_positive: float      # V, >= 0
    peak_negative: float      # V, <= 0

    def values(self):
        return (self.delay, self.peak_positive, self.peak_negative)


FIGURE_NAMES = ("delay", "peak_positive", "peak_negative")


def peak_bound(reference):
    return max(PEAK_SHARE * abs(reference), PEAK_FLOOR)


def peak_share(value, reference):
    """Peak error as a share of 5% of the reference peak or 5 mV, whichever
    is larger, signed."""
    return (value - reference) / peak_bound(reference)


def shares(figures, reference):
    """Signed error shares of delay, positive and negative peak."""
    return (twa.share(figures.delay, reference.delay),
            peak_share(figures.peak_positive, reference.peak_positive),
            peak_share(figures.peak_negative, reference.peak_negative))


def converged(figures, reference):
    """Whether every figure lies within a fifth of its bound of the
    reference's."""
    return all(abs(value) <= twa.CONVERGED for value in shares(figures, reference))


# ----------------------------------------------------------------------------
# Breakpoints, crossing and extremes
# ----------------------------------------------------------------------------
def _breakpoints(model, times, stop):
    edges = np.concatenate([model.starts, model.ends])
    found = (np.asarray(times).reshape(-1, 1) + edges.reshape(1, -1)).ravel()
    found = np.concatenate([found, times, [0.0, stop]])
    return np.unique(found[(found >= 0.0) & (found <= stop)])


def _earliest_crossing(function, breakpoints, level=0.5, tolerance=CROSSING_TOLERANCE):
    values = function(breakpoints) - level
    rising = np.nonzero((values[:-1] < 0.0) & (values[1:] >= 0.0))[0]
    if rising.size == 0:
        return None
    low, high = breakpoints[rising[0]], breakpoints[rising[0] + 1]
    for _ in range(CROSSING_STEPS):
        if high - low <= tolerance:
            break
        middle = 0.5 * (low + high)
        if function(np.array([middle]))[0] >= level:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def _golden(function, low, high):
    """Largest value of function inside each bracket [low, high], by a
    vectorised golden-section search."""
    left, right = high - GOLDEN * (high - low), low + GOLDEN * (high - low)
    at_left, at_right = function(left), function(right)
    for _ in range(GOLDEN_STEPS):
        keep_left = at_left >= at_right
        low, high = np.where(keep_left, low, left), np.where(keep_left, right, high)
        left, right = (np.where(keep_left, high - GOLDEN * (high - low), right),
                       np.where(keep_left, left, low + GOLDEN * (high - low)))
        value = function(np.where(keep_left, left, right))
        at_left, at_right = np.where(keep_left, value, at_right), np.where(keep_left, at_left, value)
    return np.maximum(at_left, at_right)


def extremes(function, breakpoints, samples=PEAK_SAMPLES):
    """Largest and smallest value of a function that is smooth between
    consecutive breakpoints, over their span."""
    edges = np.unique(np.asarray(breakpoints, dtype=float))
    if edges.size < 2:
        raise CoupledError("extremes need two or more breakpoints")
    fractions = np.arange(1, samples + 1) / (samples + 1)
    inner = edges[:-1].reshape(-1, 1) + np.diff(edges).reshape(-1, 1) * fractions.reshape(1, -1)
    grid  = np.concatenate([edges[:-1].reshape(-1, 1), inner], axis=1).ravel()
    grid  = np.append(grid, edges[-1])
    interior = np.ones(grid.size, dtype=bool)
    interior[::samples + 1] = False
    values = function(grid)
    if not np.all(np.isfinite(values)):
        raise CoupledError("waveform holds a value that is not finite")

    found = []
    for sign in (1.0, -1.0):
        signed = sign * values
        best   = signed.max()
        middle = signed[1:-1]
        local  = np.nonzero(interior[1:-1] & (middle >= signed[:-2]) & (middle >= signed[2:]))[0] + 1

        # Refine only the local extrema that can reach the best sample. A
        # smooth peak lies above its best sample by less than the second
        # difference there, so twice that is kept as margin.
        curvature = np.abs(signed[local - 1] - 2.0 * signed[local] + signed[local + 1])
        local = local[signed[local] + 2.0 * curvature >= best]
        if local.size:
            best = max(best, _golden(lambda t: sign * function(t), grid[local - 1], grid[local + 1]).max())
        found.append(sign * best)
    return found[0], found[1]


# ----------------------------------------------------------------------------
# Pair model
# ----------------------------------------------------------------------------
class PairModel:
    """Both modes' single-line step responses over the reference's window."""

    def __init__(self, pair, stop=None, edge="mix", plateau="relax", dominant=None):
        pair.check_symmetric()
        self.pair  = pair
        self.modes = modes(pair)
        self.stop  = stop or stop_time(pair)
        dominant   = dominant or {}
        self.steps = {which: twa.StepResponse(line, self.stop, dominant.get(which), edge, plateau)
                      for which, line in self.modes.items()}

    @property
    def dominant(self):
        return {which: step.dominant for which, step in self.steps.items()}

    def far(self, t, count):
        """Far-end aggressor and victim at N = count."""
        t    = np.asarray(t, dtype=float)
        flat = t.ravel()
        size = max(1, BLOCK // count)
        modal = {which: np.concatenate([twa.response(self.modes[which], flat[start:start + size], count,
                                                     model=self.steps[which])
                                        for start in range(0, flat.size, size)] or [flat])
                 for which in MODES}
        return tuple(value.reshape(t.shape) for value in combine(modal["even"], modal["odd"]))

    def aggressor(self, t, count):
        return self.far(t, count)[0]

    def victim(self, t, count):
        return self.far(t, count)[1]

    def breakpoints(self, count):
        times, _ = twa.ramp_steps(self.pair.ramp_ps * 1e-12, count)
        return np.unique(np.concatenate([_breakpoints(self.steps[which], times, self.stop) for which in MODES]))

    def figures(self, count):
        edges    = self.breakpoints(count)
        crossing = _earliest_crossing(lambda t: self.aggressor(t, count), edges)
        if crossing is None:
            raise CoupledError(f"{self.pair.name}: the aggressor's far end does not cross 50% within "
                               f"{self.stop * 1e9:.3g} ns at N = {count}")
        highest, lowest = extremes(lambda t: self.victim(t, count), edges)
        return Figures(crossing - 0.5 * self.pair.ramp_ps * 1e-12, max(highest, 0.0), min(lowest, 0.0))


# ----------------------------------------------------------------------------
# Convergence in N
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Study:
    name:      str
    figures:   dict           # N -> Figures
    smallest:  int | None
    reference: int
    settled:   bool = True

    @property
    def chosen(self):
        if self.smallest is None:
            raise CoupledError(f"{self.name}: no N from {twa.N_SMALLEST} up is within a fifth of the bound "
                               f"of N = {self.reference}")
        return self.figures[self.smallest]

    def converged(self, count):
        return converged(self.figures[count], self.figures[self.reference])


def smallest_converged(figures, reference):
    for count in sorted(figures):
        if count >= twa.N_SMALLEST and converged(figures[count], figures[reference]):
            return count
    return None


@dataclass(frozen=True)
class Settled:
    count:     int
    figures:   dict
    converged: bool


def _settle(model):
    figures = {twa.N_REFERENCE: model.figures(twa.N_REFERENCE)}
    count = twa.N_REFERENCE
    while True:
        figures[2 * count] = model.figures(2 * count)
        if converged(figures[count], figures[2 * count]):
            return Settled(count, figures, True)
        if 2 * count >= twa.N_REFERENCE_LIMIT:
            return Settled(2 * count, figures, False)
        count *= 2


def n_study(pair, counts=twa.N_STUDY, model=None):
    model   = model or PairModel(pair)
    settled = _settle(model)
    figures = dict(settled.figures)
    for count in counts:
        if count not in figures:
            figures[count] = model.figures(count)
    return Study(pair.name, figures, smallest_converged(figures, settled.count), settled.count,
                 settled.converged)


def default_study(pair):
    """The settled reference N, then N from 5 up until every figure is
    converged."""
    model   = PairModel(pair)
    settled = _settle(model)
    figures = dict(settled.figures)
    for count in twa.N_STUDY:
        if twa.N_SMALLEST <= count < settled.count:
            if count not in figures:
                figures[count] = model.figures(count)
            if converged(figures[count], figures[settled.count]):
                break
    return Study(pair.name, figures, smallest_converged(figures, settled.count), settled.count,
                 settled.converged)


def default_figures(pair):
    """The figures users get: at the smallest converged N, never below 5."""
    study = default_study(pair)
    return study.chosen, study.smallest


# ----------------------------------------------------------------------------
# Model range
# ----------------------------------------------------------------------------
def in_range(pair):
    """Whether the pair lies inside the model's range, with the reason when
    it does not. The coupled study set shows no region of pairs that the
    model misses as a whole (its misses gather behind sources below the
    modal Z0, where paper_coupled lies within its bounds), so a pair is
    outside only where one of its modes is outside the single-line range."""
    for line in modes(pair).values():
        inside, reason = twa.in_range(line)
        if not inside:
            return False, reason
    return True, ""
