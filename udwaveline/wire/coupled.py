# ----------------------------------------------------------------------------
# coupled.py  coupled-line TWA by even and odd modes
# ----------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from udwaveline.wire import coupled_ref, twa

MODES = ("even", "odd")

PEAK_SHARE = 0.05
PEAK_FLOOR = 5e-3         # V

# Peak search: regula falsi on the derivative inside each interval where it
# turns. TURN_STEPS only limits the count of steps.
TURN_STEPS = 80
TURN_SHARE = 1e-9
TURN_VOLTS = 1e-10        # V

# one-sided samples sit this share of their interval inside its ends
NUDGE = 1e-6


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
# Extremes
# ----------------------------------------------------------------------------
def _subdivided(points, spacing):
    """points with each gap longer than spacing cut into equal parts."""
    if spacing is None or points.size < 2:
        return points
    gaps  = np.diff(points)
    parts = np.maximum(np.ceil(gaps / spacing), 1.0).astype(int)
    owner = np.repeat(np.arange(gaps.size), parts)
    place = np.arange(owner.size) - np.repeat(np.cumsum(parts) - parts, parts)
    return np.append(points[owner] + place / parts[owner] * gaps[owner], points[-1])


def _turns(function, low, high, rising, falling, sign):
    """Largest sign * value near where sign * function's derivative falls
    through zero inside each [low, high], from the derivatives rising > 0
    at low and falling < 0 at high, both already times sign."""
    low, high, rising, falling = (np.array(part, dtype=float) for part in (low, high, rising, falling))
    best  = np.full(low.size, -np.inf)
    close = TURN_SHARE * (high - low)
    slope_low, slope_high = rising.copy(), falling.copy()
    moved = np.zeros(low.size)
    live  = np.arange(low.size)
    for _ in range(TURN_STEPS):
        if live.size == 0:
            break
        a, b, fa, fb = low[live], high[live], rising[live], falling[live]
        guess = (a * fb - b * fa) / (fb - fa)
        guess = np.where((guess > a) & (guess < b), guess, 0.5 * (a + b))
        value, change = function(guess)
        value, change = sign[live] * value, sign[live] * change
        best[live] = np.maximum(best[live], value)

        # An end kept twice running has its derivative scaled down
        # (Anderson-Bjorck), so that both ends close instead of one end
        # standing still.
        up, down = change > 0.0, change < 0.0
        with np.errstate(divide="ignore", invalid="ignore"):
            keep_high = np.where(up, 1.0 - change / fa, 0.5)
            keep_low  = np.where(down, 1.0 - change / fb, 0.5)
        keep_high = np.where(keep_high > 0.0, keep_high, 0.5)
        keep_low  = np.where(keep_low > 0.0, keep_low, 0.5)
        last = moved[live]
        low[live]     = np.where(down, a, guess)
        high[live]    = np.where(up, b, guess)
        rising[live]  = np.where(up, change, np.where(last < 0.0, keep_low * fa, fa))
        falling[live] = np.where(down, change, np.where(last > 0.0, keep_high * fb, fb))
        slope_low[live]  = np.where(down, slope_low[live], np.maximum(change, 0.0))
        slope_high[live] = np.where(up, slope_high[live], np.minimum(change, 0.0))
        moved[live] = np.where(up, 1.0, -1.0)

        # Done where the bracket is a negligible share of its interval, or
        # where the derivative at its ends cannot lift the peak above the
        # best value by TURN_VOLTS across it.
        width = high[live] - low[live]
        rise  = width * np.maximum(slope_low[live], -slope_high[live])
        live  = live[(width > close[live]) & (rise > TURN_VOLTS)]
    return best


def extremes(function, breakpoints, spacing=None):
    """Largest and smallest value over the span of the breakpoints of a
    function that is smooth between them. function(t) gives the pair
    (values, derivatives). An interval whose derivative turns is searched for
    the turn, and spacing cuts longer intervals first, so that each part
    holds one turn at most."""
    points = np.unique(np.asarray(breakpoints, dtype=float))
    if points.size < 2:
        raise CoupledError("extremes need two or more breakpoints")
    points = _subdivided(points, spacing)
    values = function(points)[0]

    gaps  = np.diff(points)
    left  = function(points[:-1] + NUDGE * gaps)[1]
    right = function(points[1:] - NUDGE * gaps)[1]
    return sampled_extremes(function, points, values, left, right)


def sampled_extremes(function, points, values, left, right):
    """Extremes as above, from the values at the sorted points and the
    derivatives just right of each point but the last (left) and just left
    of each point but the first (right)."""
    if points.size < 2:
        raise CoupledError("extremes need two or more breakpoints")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(left)) and np.all(np.isfinite(right))):
        raise CoupledError("waveform holds a value that is not finite")

    # maxima and minima searched together
    highest, lowest = float(np.max(values)), float(np.min(values))
    peaks   = np.flatnonzero((left > 0.0) & (right < 0.0))
    troughs = np.flatnonzero((left < 0.0) & (right > 0.0))
    turning = np.concatenate((peaks, troughs))
    if turning.size:
        sign = np.concatenate((np.ones(peaks.size), -np.ones(troughs.size)))
        best = _turns(function, points[turning], points[turning + 1], sign * left[turning],
                      sign * right[turning], sign)
        if peaks.size:
            highest = max(highest, float(np.max(best[:peaks.size])))
        if troughs.size:
            lowest = min(lowest, -float(np.max(best[peaks.size:])))
    return highest, lowest


def lattice_sums(step, edges, last, count, spacing):
    """Response to the ramp's count steps at edge + t_k for each edge and
    each k up to last, with its derivatives from the right and from the
    left. t_k - t_j is (k - j) spacing, so each time sums the step response
    over count points of the lattice edge + i spacing, and one cumulative
    sum per edge gives every k at a cost of one lattice point each."""
    width   = 2 * count - 1
    lattice = edges[:, None] + (np.arange(width) - (count - 1)) * spacing
    used    = (np.arange(width) <= (np.asarray(last) + count - 1)[:, None]) & (lattice >= step.starts[0])

    # only a point on one of the step response's own edges has a left derivative of its own
    own    = np.sort(np.concatenate((step.starts, step.ends)))
    points = lattice[used]
    turned = own[np.minimum(np.searchsorted(own, points), own.size - 1)] == points
    value, rising, falling = (np.zeros(lattice.shape) for _ in range(3))
    value[used], change = step.step(points)
    change_left = change.copy()
    change_left[turned] = step.step(points[turned], side="left")[1]
    rising[used], falling[used] = change, change_left

    found = []
    for part in (value, rising, falling):
        total = np.zeros((edges.size, width + 1))
        total[:, 1:] = np.cumsum(part, axis=1)
        found.append((total[:, count:] - total[:, :count]) / count)
    return found


# ----------------------------------------------------------------------------
# Pair model
# ----------------------------------------------------------------------------
class PairModel:
    """Both modes' single-line step responses over the reference's window."""

    def __init__(self, pair, stop=None, edge=twa.DEFAULT_EDGE, plateau=twa.DEFAULT_PLATEAU, dominant=None):
        pair.check_symmetric()
        self.pair  = pair
        self.modes = modes(pair)
        self.stop  = stop or stop_time(pair)
        dominant   = dominant or {}

        # Both modes take the lossier mode's all-pass share, because unequal
        # shares put the difference of two edge shapes on the victim.
        share = None
        if edge == "allpass":
            share = min(twa.allpass(twa.waves(line), self.stop) for line in self.modes.values())
        self.steps = {which: twa.StepResponse(line, self.stop, dominant.get(which), edge, plateau, share)
                      for which, line in self.modes.items()}

    @property
    def dominant(self):
        return {which: step.dominant for which, step in self.steps.items()}

    def far(self, t, count, slope=False):
        """Far-end aggressor and victim at N = count, and with slope the
        pairs (values, derivatives) of each."""
        ramp  = self.pair.ramp_ps * 1e-12
        modal = {which: self.steps[which].ramp(t, ramp, count, slope=True) for which in MODES}
        values = combine(modal["even"][0], modal["odd"][0])
        if not slope:
            return values
        slopes = combine(modal["even"][1], modal["odd"][1])
        return (values[0], slopes[0]), (values[1], slopes[1])

    def breakpoints(self, count):
        times, _ = twa.ramp_steps(self.pair.ramp_ps * 1e-12, count)
        found = [twa.breakpoints(self.steps[which], times, self.stop) for which in MODES]
        return np.union1d(np.union1d(*found), [self.stop])

    def samples(self, count):
        """Every breakpoint of both modes up to stop, stop itself and the
        parts of longer intervals (peak_spacing), with the aggressor and the
        victim there, each as (values, derivatives from the right,
        derivatives from the left)."""
        ramp     = self.pair.ramp_ps * 1e-12
        times, _ = twa.ramp_steps(ramp, count)
        edges = np.unique(np.concatenate([np.concatenate(([0.0], step.starts, step.ends))
                                          for step in self.steps.values()]))
        grid  = edges[:, None] + times
        keep  = grid <= self.stop
        rows  = np.flatnonzero(keep.any(axis=1))
        edges, grid, keep = edges[rows], grid[rows], keep[rows]
        last  = keep.sum(axis=1) - 1

        even, odd = (lattice_sums(self.steps[which], edges, last, count, ramp / count) for which in MODES)
        points, first = np.unique(grid[keep], return_index=True)
        found = [combine(high[keep][first], low[keep][first]) for high, low in zip(even, odd)]
        aggressor, victim = [[part[line] for part in found] for line in (0, 1)]

        # both modes are smooth at stop and at the parts, so one derivative serves both sides
        cut   = _subdivided(np.union1d(points, [self.stop]), self.peak_spacing)
        extra = np.setdiff1d(cut, points)
        if extra.size:
            order = np.argsort(np.concatenate((points, extra)), kind="stable")
            (aggressor_value, aggressor_change), (victim_value, victim_change) = self.far(extra, count, slope=True)
            aggressor = [np.concatenate((part, more))[order] for part, more in
                         zip(aggressor, (aggressor_value, aggressor_change, aggressor_change))]
            victim = [np.concatenate((part, more))[order] for part, more in
                      zip(victim, (victim_value, victim_change, victim_change))]
            points = np.concatenate((points, extra))[order]
        return points, aggressor, victim

    @property
    def resolution(self):
        """The finer of the two modes' ringing resolutions, or None."""
        found = [step.resolution for step in self.steps.values() if step.resolution is not None]
        return min(found) if found else None

    @property
    def peak_spacing(self):
        """Longest part of a breakpoint interval that the peak search takes
        whole: the ringing resolution, and at most an eighth of the shorter
        round trip."""
        trip = min(2.0 * step.wave.flight_eff for step in self.steps.values()) / 8.0
        return min(trip, self.resolution or trip)

    def figures(self, count):
        points, aggressor, victim = self.samples(count)

        def value(t):
            return float(self.far(np.array([t]), count)[0][0])

        def slope(t):
            return float(self.far(np.array([t]), count, slope=True)[0][1][0])

        crossing = twa.sampled_crossing(value, slope, points, *aggressor, tolerance=twa.CROSSING_TOLERANCE)
        if crossing is None:
            raise CoupledError(f"{self.pair.name}: the aggressor's far end does not cross 50% within "
                               f"{self.stop * 1e9:.3g} ns at N = {count}")
        values, rising, falling = victim
        highest, lowest = sampled_extremes(lambda t: self.far(t, count, slope=True)[1], points, values,
                                           rising[:-1], falling[1:])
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


def _settle(model):
    return twa.settle_reference(model.figures, converged)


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
    """The figures users get: at the smallest converged N, never below 5. A
    pair outside the model's range is refused."""
    inside, reason = in_range(pair)
    if not inside:
        raise CoupledError(f"{pair.name}: outside the model's range: {reason}")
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
