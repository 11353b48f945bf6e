# ----------------------------------------------------------------------------
# twa.py  travelling-wave waveform approximation of one line
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np

from udwaveline.wire import poles

N_STUDY      = (1, 2, 3, 5, 10, 20, 40, 80, 160)
N_SMALLEST   = 5
N_REFERENCE  = 160
N_REFERENCE_LIMIT = 2560
BOUND_SHARE  = 0.05
BOUND_FLOOR  = 2e-12
CONVERGED    = 0.2

# weight of the travelling waves against V3, exp(-Cl / (LOAD_SCALE l C))
LOAD_SCALE = 0.1

EDGES    = ("mix", "blend", "v3", "lattice", "follow")
PLATEAUS = ("relax", "relax_v3", "flat")


class TwaError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Times and levels of the travelling waves
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Waves:
    flight:      float
    flight_eff:  float
    window:      float
    tau:         float
    source_gamma: float
    attenuation: float
    lattice_weight: float

    def arrival(self, n):
        return (2 * n - 1) * self.flight_eff

    def midpoint(self, n):
        return 2 * n * self.flight_eff

    def jump(self, n):
        """Far-end step of the n-th arrival on the reflection lattice of an
        open far end, with the loss as a first-order attenuation."""
        gamma, attenuation = self.source_gamma, self.attenuation
        return (1.0 - gamma) * attenuation * (gamma * attenuation ** 2) ** (n - 1)


def waves(line):
    if line.g_s_per_cm != 0.0:
        raise TwaError(f"{line.name}: the model holds G at 0, not {line.g_s_per_cm!r} S/cm, because the "
                       "lattice has no shunt loss")
    flight     = line.flight
    flight_eff = math.sqrt(line.length * line.l * (line.total_c + line.load))
    gamma      = (line.source_ohm - line.z0) / (line.source_ohm + line.z0)
    return Waves(flight       = flight,
                 flight_eff   = flight_eff,
                 window       = flight_eff - flight,
                 tau          = line.total_r * (line.total_c + line.load),
                 source_gamma = gamma,
                 attenuation  = math.exp(-line.total_r / (2.0 * line.z0)),
                 lattice_weight = math.exp(-line.load / (LOAD_SCALE * line.total_c)))


# ----------------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------------
def three_pole(dominant, t):
    return poles.step_response(dominant, np.asarray(t, dtype=float))


class StepResponse:
    """Far-end response to a unit step at t = 0.

    The travelling part is zero until the first arrival, a linear ramp over
    each window of width 2 delta around (2n - 1) tf0 from the level reached
    so far to the window's end level, and between windows an RC-like
    relaxation with time constant l R (l C + Cl) that passes through V3 at
    the plateau midpoint 2n tf0 (plateau "relax_v3"). Where the poles need a
    fitted real one, the default plateau ("relax") passes instead through
    A^(2n - 1) of the lattice's level plus the rest of V3. The window's end
    level is the lattice's
    wavefront (edge "lattice"), V3 at the window's end ("v3"), or a blend of
    the two by the load weight ("blend").

    The following part is zero until the first arrival, the chord of V3
    over each window, and V3 itself between windows. The default ("mix")
    weighs the travelling part with lattice edges by exp(-Cl / (0.1 l C))
    and the following part by the rest, so a light load gives the
    travelling waves and a heavy one the three-pole response."""

    def __init__(self, line, stop, dominant=None, edge="mix", plateau="relax"):
        if edge not in EDGES or plateau not in PLATEAUS:
            raise TwaError(f"{line.name}: unknown variant {edge}/{plateau}")
        self.wave     = wave = waves(line)
        self.weight   = {"mix": wave.lattice_weight, "follow": 0.0}.get(edge, 1.0)
        edge          = "lattice" if edge in ("mix", "follow") else edge
        self.line     = line
        self.plateau  = plateau
        self.dominant = dominant or poles.dominant(line)
        self.count    = count = int(max(stop, 0.0) / (2.0 * wave.flight_eff)) + 2

        numbers = np.arange(1, count + 1)
        self.starts = (2 * numbers - 1) * wave.flight_eff - wave.window
        self.ends   = (2 * numbers - 1) * wave.flight_eff + wave.window
        middles     = 2 * numbers * wave.flight_eff
        anchors     = three_pole(self.dominant, middles)
        at_ends     = three_pole(self.dominant, self.ends)

        # Behind a source below Z0 the pair's ringing overshoots the lattice's
        # plateaus (1.550 against 1.424 on the first of a 0.5 cm line behind
        # 25 ohm), so there the surviving share of each wavefront takes the
        # lattice's level, which also gives the staircase its first moment.
        if plateau == "relax" and self.dominant.rule == poles.RULE_FITTED:
            staircase = np.cumsum([wave.jump(n) for n in numbers])
            surviving = wave.attenuation ** (2 * numbers - 1)
            anchors   = surviving * staircase + (1.0 - surviving) * anchors

        self.levels = np.zeros(count)
        self.tops   = np.zeros(count)
        self.finals = np.zeros(count)
        level = 0.0
        for index, n in enumerate(numbers):
            lattice = level + wave.jump(n)
            if edge == "v3":
                top = at_ends[index]
            elif edge == "lattice":
                top = lattice
            else:
                top = wave.lattice_weight * lattice + (1.0 - wave.lattice_weight) * at_ends[index]

            if plateau == "flat" or wave.tau <= 0.0:
                final = level_next = anchors[index]
            else:
                decay = math.exp(-(middles[index] - self.ends[index]) / wave.tau)
                final = (anchors[index] - top * decay) / (1.0 - decay) if decay < 1.0 else anchors[index]
                level_next = final - (final - top) * math.exp(-2.0 * wave.flight / wave.tau)
            self.levels[index], self.tops[index], self.finals[index] = level, top, final
            level = level_next

    def __call__(self, t):
        t = np.asarray(t, dtype=float)
        if self.weight == 1.0:
            return self._travelling(t)
        if self.weight == 0.0:
            return self._following(t)
        return self.weight * self._travelling(t) + (1.0 - self.weight) * self._following(t)

    def _index(self, t):
        wave  = self.wave
        index = np.floor((t + wave.window + wave.flight_eff) / (2.0 * wave.flight_eff)).astype(int) - 1
        if np.any(index >= self.count):
            raise TwaError(f"{self.line.name}: time {t.max():.4g} s is past the {self.count} windows built")
        return index

    def _following(self, t):
        index  = self._index(t)
        live   = index >= 0
        result = np.zeros_like(t)
        time, index = t[live], index[live]
        value  = three_pole(self.dominant, time)

        start, end = self.starts[index], self.ends[index]
        inside = time < end
        if self.wave.window > 0.0 and np.any(inside):
            before = np.where(index[inside] == 0, 0.0, three_pole(self.dominant, np.maximum(start[inside], 0.0)))
            after  = three_pole(self.dominant, end[inside])
            value[inside] = before + (after - before) * (time[inside] - start[inside]) \
                / (end[inside] - start[inside])
        result[live] = value
        return result

    def _travelling(self, t):
        wave   = self.wave
        result = np.zeros_like(t)
        index  = self._index(t)
        live  = index >= 0
        index = index[live]
        time  = t[live]

        start, end = self.starts[index], self.ends[index]
        level, top, final = self.levels[index], self.tops[index], self.finals[index]
        inside = time < end
        value  = np.empty_like(time)
        if wave.window > 0.0:
            value[inside] = level[inside] + (top[inside] - level[inside]) * (time[inside] - start[inside]) \
                / (end[inside] - start[inside])
        else:
            value[inside] = top[inside]
        outside = ~inside
        if wave.tau > 0.0 and self.plateau != "flat":
            value[outside] = final[outside] - (final[outside] - top[outside]) \
                * np.exp(-(time[outside] - end[outside]) / wave.tau)
        else:
            value[outside] = final[outside]
        result[live] = value
        return result


def step_response(line, t, dominant=None, edge="mix", plateau="relax"):
    t = np.asarray(t, dtype=float)
    return StepResponse(line, float(t.max()) if t.size else 0.0, dominant, edge, plateau)(t)


# ----------------------------------------------------------------------------
# Ramp and waveform inputs as delayed steps
# ----------------------------------------------------------------------------
def ramp_steps(ramp, count):
    """Times and heights of count steps that sum to a 0 to 1 ramp of the
    given rise time, each placed at the midpoint of its slice."""
    if count < 1:
        raise TwaError(f"step count {count} is below 1")
    times   = (np.arange(count) + 0.5) * ramp / count
    heights = np.full(count, 1.0 / count)
    return times, heights


def waveform_steps(time, volts, count):
    """Times and heights of count steps for a sampled rising waveform: one
    step of height swing / count where the waveform crosses the midpoint of
    each of count equal voltage slices."""
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    if count < 1:
        raise TwaError(f"step count {count} is below 1")
    if time.size < 2 or time.size != volts.size or not np.all(np.isfinite(volts)):
        raise TwaError("waveform needs at least two finite samples of time and voltage")
    if np.any(np.diff(time) <= 0.0):
        raise TwaError("waveform times must increase")
    low, high = volts[0], volts[-1]
    if high <= low or np.any(np.diff(volts) < 0.0):
        raise TwaError("waveform must rise monotonically from its first to its last sample")
    levels = low + (np.arange(count) + 0.5) * (high - low) / count
    return np.interp(levels, volts, time), np.full(count, (high - low) / count)


def response(line, t, count, dominant=None, edge="mix", plateau="relax", steps=None, model=None):
    t      = np.asarray(t, dtype=float)
    model  = model or StepResponse(line, float(t.max()) if t.size else 0.0, dominant, edge, plateau)
    times, heights = steps if steps is not None else ramp_steps(line.ramp, count)

    # the step response is zero before its step, so every shifted copy is taken at once
    shifted = t.reshape(-1, 1) - np.asarray(times).reshape(1, -1)
    values  = model(shifted.ravel()).reshape(shifted.shape)
    return (values @ np.asarray(heights)).reshape(t.shape)


# ----------------------------------------------------------------------------
# Delay
# ----------------------------------------------------------------------------
def window(line):
    return line.ramp + 4.0 * (line.elmore + line.flight)


def first_crossing(function, stop, level=0.5, points=4000):
    grid   = np.linspace(0.0, stop, points + 1)
    values = function(grid)
    above  = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    if above.size == 0:
        return None
    low, high = grid[above[0]], grid[above[0] + 1]
    for _ in range(50):
        middle = 0.5 * (low + high)
        if function(np.array([middle]))[0] >= level:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def delay(line, count, dominant=None, edge="mix", plateau="relax", model=None):
    """50% delay from the ramp's 50% point to the far end's first 50% crossing."""
    model    = model or StepResponse(line, window(line), dominant, edge, plateau)
    crossing = first_crossing(lambda t: response(line, t, count, model=model), window(line))
    if crossing is None:
        raise TwaError(f"{line.name}: the far end does not cross 50% within {window(line) * 1e9:.3g} ns "
                       f"at N = {count}")
    return crossing - 0.5 * line.ramp


# ----------------------------------------------------------------------------
# Convergence in N
# ----------------------------------------------------------------------------
def bound(reference):
    return max(BOUND_SHARE * abs(reference), BOUND_FLOOR)


def share(value, reference):
    """Error as a share of 5% or 2 ps, whichever is larger, signed."""
    return (value - reference) / bound(reference)


def converged(value, reference):
    """Whether a delay lies within a fifth of the bound of the reference N's."""
    return abs(share(value, reference)) <= CONVERGED


def reference_count(line):
    """N of the reference result: 160, doubled while the ramp's steps are
    longer than half the time of flight, because a slow ramp on a short line
    leaves a step pattern even at N = 160."""
    count = N_REFERENCE
    while line.ramp / count > 0.5 * line.flight:
        count *= 2
        if count > N_REFERENCE_LIMIT:
            raise TwaError(f"{line.name}: the {line.ramp * 1e12:.4g} ps ramp needs more than "
                           f"{N_REFERENCE_LIMIT} steps to resolve a {line.flight * 1e12:.4g} ps time of flight")
    return count


@dataclass(frozen=True)
class Study:
    name:      str
    delays:    dict
    smallest:  int | None
    reference: int = N_REFERENCE

    @property
    def delay(self):
        if self.smallest is None:
            raise TwaError(f"{self.name}: no N from {N_SMALLEST} up is within a fifth of the bound of N = "
                           f"{self.reference}")
        return self.delays[self.smallest]

    def converged(self, count):
        return converged(self.delays[count], self.delays[self.reference])


def smallest_converged(delays, reference=N_REFERENCE):
    """Smallest N of the study, N_SMALLEST or more, whose delay lies within
    a fifth of the bound of the reference delay (N = 160 unless the ramp
    needs more)."""
    for count in sorted(delays):
        if count >= N_SMALLEST and converged(delays[count], delays[reference]):
            return count
    return None


def n_study(line, counts=N_STUDY, dominant=None, edge="mix", plateau="relax"):
    model     = StepResponse(line, window(line), dominant, edge, plateau)
    reference = reference_count(line)
    delays    = {count: delay(line, count, model=model) for count in sorted(set(counts) | {reference})}
    return Study(line.name, delays, smallest_converged(delays, reference), reference)


def default_study(line):
    """The reference N, then N from 5 up until one is converged."""
    model     = StepResponse(line, window(line))
    reference = reference_count(line)
    delays    = {reference: delay(line, reference, model=model)}
    for count in N_STUDY:
        if N_SMALLEST <= count < reference:
            delays[count] = delay(line, count, model=model)
            if converged(delays[count], delays[reference]):
                break
    return Study(line.name, delays, smallest_converged(delays, reference), reference)


def default_delay(line):
    """The delay users get: at the smallest converged N, never below 5."""
    study = default_study(line)
    return study.delay, study.smallest


# ----------------------------------------------------------------------------
# Model range
# ----------------------------------------------------------------------------
def in_range(line):
    """Whether the line lies inside the model's range, with the reason when
    it does not. The study set shows no region of lines that the model
    misses as a whole (its misses are spread over loss, length, source and
    load), so the range is not narrowed and every line lies inside it."""
    return True, ""
