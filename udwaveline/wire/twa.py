# ----------------------------------------------------------------------------
# twa.py  travelling-wave waveform approximation of one line
# ----------------------------------------------------------------------------
import cmath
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

# crossing of the far end, closed well inside the 0.01 ps that the study reports
LEVEL              = 0.5
CROSSING_TOLERANCE = 0.001e-12
ROOT_ITERATIONS    = 200
CHUNK              = 64
CHUNK_GROWTH       = 2

# fixed cost of one call of the ramp's sums, in units of one time summed over one window
RUN_COST           = 3000
EPSILON            = np.finfo(float).eps

# weight of the travelling waves against V3, exp(-Cl / (LOAD_SCALE l C))
LOAD_SCALE = 0.1

EDGES    = ("mix", "blend", "v3", "lattice", "follow", "exp", "charge", "wide", "allpass")

# Charging edges: a wavefront that reaches a far-end load Cl through the
# line's Z0 charges it with time constant Z0 Cl. Edge "exp" bends the window
# of 4.1 to that exponential, "charge" also widens the window to CHARGE_SPAN
# time constants from its start, at most tf0, and "wide" takes that width with
# a linear edge. All three take the load weight of "mix".
CHARGE_SCALE  = 1.0
CHARGE_SPAN   = 3.0
CHARGE_SHAPED = ("exp", "charge")
CHARGE_WIDE   = ("charge", "wide")

PLATEAUS = ("relax", "relax_v3", "flat", "track", "graded", "ramped")

# form of the default call
DEFAULT_EDGE    = "allpass"
DEFAULT_PLATEAU = "ramped"

# Tracking plateau: the window end's offset from V3 decays over this share of
# tf0, longer where V3 holds a fitted real pole, because that V3 is the poorer
# shape just behind a wavefront.
TRACK_SCALE        = 0.2
TRACK_SCALE_FITTED = 0.4

# Graded plateau: a line whose attenuation A lies below this tracks V3, and
# one above it relaxes. The study set holds no mode between A = 0.900 and
# 0.979, so it cannot place the threshold inside that gap.
GRADED_ATTENUATION = 0.95

# Ramped plateau: the tracking plateau's share falls linearly in A from 1 at
# RAMP_TRACKING to 0 at RAMP_RELAXING, and the relaxation takes the rest.
# Both ends were chosen on the study set and its loss supplement together.
RAMP_TRACKING = 0.80
RAMP_RELAXING = 0.93

# All-pass edge: the lattice of 4.1 with each wavefront shaped by the far-end
# capacitor, weighed against the "exp" edge by a share that rises linearly in
# A from 0 at ALLPASS_LOSSY to 1 at ALLPASS_LOSSLESS. The n-th arrival's shape
# is 1 within 1e-12 from 35 + 2.5 n time constants Z0 Cl after it.
ALLPASS_LOSSY    = 0.92
ALLPASS_LOSSLESS = 0.97
ALLPASS_SETTLED  = (35.0, 2.5)

# The lattice settles at (1 - Gs) A / (1 - Gs A^2), not at 1, so its share
# also falls from 1 at ALLPASS_LEVEL_HIGH of that level to 0 at
# ALLPASS_LEVEL_LOW. Behind a weak source (Gs near 1) even a small loss
# leaves the lattice far below 1, and it would cost one arrival per round
# trip over the whole slow climb.
ALLPASS_LEVEL_LOW  = 0.85
ALLPASS_LEVEL_HIGH = 0.95

# Each live arrival costs a recurrence as long as its index, so the lattice's
# cost grows with the square of the round trips in the window. Its share
# falls from 1 at ALLPASS_TRIPS_FEW round trips to 0 at ALLPASS_TRIPS_MANY.
ALLPASS_TRIPS_FEW  = 40.0
ALLPASS_TRIPS_MANY = 80.0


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

    @property
    def lattice_level(self):
        """Level that the lattice's wavefronts add up to, (1 - Gs) A / (1 - Gs A^2)."""
        gamma, attenuation = self.source_gamma, self.attenuation
        return (1.0 - gamma) * attenuation / (1.0 - gamma * attenuation ** 2)

    def jump(self, n):
        """Far-end step of the n-th arrival on the reflection lattice of an
        open far end, with the loss as a first-order attenuation."""
        gamma, attenuation = self.source_gamma, self.attenuation
        return (1.0 - gamma) * attenuation * (gamma * attenuation ** 2) ** (n - 1)


def track_tau(wave, dominant):
    fitted = dominant.rule in (poles.RULE_FITTED, poles.RULE_TWO_REAL_FITTED)
    return (TRACK_SCALE_FITTED if fitted else TRACK_SCALE) * wave.flight_eff


def graded(wave):
    """The plateau that the graded variant takes on a line."""
    return "track" if wave.attenuation < GRADED_ATTENUATION else "relax"


def ramped(wave):
    """Share of the tracking plateau in the ramped plateau on a line."""
    if not RAMP_TRACKING < RAMP_RELAXING:
        raise TwaError(f"the ramp of the plateau runs from A = {RAMP_TRACKING!r} to {RAMP_RELAXING!r}, "
                       "and needs the first below the second")
    share = (RAMP_RELAXING - wave.attenuation) / (RAMP_RELAXING - RAMP_TRACKING)
    return min(max(share, 0.0), 1.0)


def allpass(wave, stop=None):
    """Share of the all-pass lattice in the "allpass" edge on a line, and
    over a window of stop where one is given."""
    if not ALLPASS_LOSSY < ALLPASS_LOSSLESS:
        raise TwaError(f"the all-pass share runs from A = {ALLPASS_LOSSY!r} to {ALLPASS_LOSSLESS!r}, "
                       "and needs the first below the second")
    if not ALLPASS_LEVEL_LOW < ALLPASS_LEVEL_HIGH:
        raise TwaError(f"the all-pass share runs from a lattice level of {ALLPASS_LEVEL_LOW!r} to "
                       f"{ALLPASS_LEVEL_HIGH!r}, and needs the first below the second")
    share = (wave.attenuation - ALLPASS_LOSSY) / (ALLPASS_LOSSLESS - ALLPASS_LOSSY)
    level = (wave.lattice_level - ALLPASS_LEVEL_LOW) / (ALLPASS_LEVEL_HIGH - ALLPASS_LEVEL_LOW)
    share = min(max(share, 0.0), 1.0) * min(max(level, 0.0), 1.0)
    if stop is None:
        return share
    if not ALLPASS_TRIPS_FEW < ALLPASS_TRIPS_MANY:
        raise TwaError(f"the all-pass share runs from {ALLPASS_TRIPS_FEW!r} to {ALLPASS_TRIPS_MANY!r} round "
                       "trips, and needs the first below the second")
    trips = (ALLPASS_TRIPS_MANY - stop / (2.0 * wave.flight)) / (ALLPASS_TRIPS_MANY - ALLPASS_TRIPS_FEW)
    return share * min(max(trips, 0.0), 1.0)


def allpass_shape(n, theta):
    """Step response E_n of (1 - s tau)^(n - 1) / (1 + s tau)^n at theta =
    t / tau > 0, and tau times its derivative.

    With F_k = exp(-theta) L_k(2 theta) (Laguerre) the derivative is
    (-1)^(n - 1) F_(n - 1), and G_k, the integral of F_k from 0, follows
    G_k = F_(k - 1) - F_k - G_(k - 1) from G_0 = 1 - exp(-theta), so
    E_n = (-1)^(n - 1) G_(n - 1). Both recurrences carry rounding without
    growth."""
    theta = np.asarray(theta, dtype=float)
    x = 2.0 * theta
    before, laguerre = np.zeros_like(theta), np.exp(-theta)
    integral = -np.expm1(-theta)
    for k in range(1, n):
        before, laguerre = laguerre, ((2 * k - 1 - x) * laguerre - (k - 1) * before) / k
        integral = before - laguerre - integral
    sign = -1.0 if n % 2 == 0 else 1.0
    return sign * integral, sign * laguerre


def charge_tau(line):
    """Time constant of a far-end load charged through the line, Z0 Cl
    times CHARGE_SCALE."""
    return CHARGE_SCALE * line.z0 * line.load


def charge_width(line, wave):
    """Width of a charging window: CHARGE_SPAN Z0 Cl, at most tf0 and never
    below the 2 delta of 4.1. Below tf0 + delta its end stays ahead of the
    plateau's midpoint."""
    return max(2.0 * wave.window, min(CHARGE_SPAN * charge_tau(line), wave.flight_eff))


def waves(line):
    if line.g_s_per_cm != 0.0:
        raise TwaError(f"{line.name}: the model holds G at 0, not {line.g_s_per_cm!r} S/cm, because the "
                       "lattice has no shunt loss")
    flight     = line.flight
    flight_eff = math.sqrt(line.length * line.l * (line.total_c + line.load))
    gamma      = (line.source_ohm - line.z0) / (line.source_ohm + line.z0)
    # without a load the two flights differ by rounding alone, so the window is held at 0, never below
    return Waves(flight       = flight,
                 flight_eff   = flight_eff,
                 window       = max(flight_eff - flight, 0.0),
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

    The tracking plateau ("track") is V3 plus the window end's offset from
    it, decaying over 0.2 tf0 (0.4 tf0 where V3 holds a fitted real pole),
    so a lossy line's climb behind each wavefront takes V3's shape. The
    graded plateau ("graded") tracks on lines with A below 0.95 and relaxes
    on the others. The ramped plateau ("ramped") weighs the two whole
    responses by a share of tracking that falls linearly from 1 at A = 0.80
    to 0 at A = 0.93 (RampedResponse).

    The following part is zero until the first arrival, the chord of V3
    over each window, and V3 itself between windows. The default ("mix")
    weighs the travelling part with lattice edges by exp(-Cl / (0.1 l C))
    and the following part by the rest, so a light load gives the
    travelling waves and a heavy one the three-pole response.

    The charging edge ("exp") bends both parts' lines in each window to the
    charge of the load through Z0, exp(-u / (Z0 Cl)) from the window's
    start, and keeps the window and its levels. "charge" bends them over a
    window that ends 3 Z0 Cl after its start (at most tf0 after), at the
    level that the plateau of the narrow window reaches there, and "wide"
    takes that window with straight lines. The all-pass edge ("allpass")
    blends a lattice of capacitor-shaped wavefronts with "exp" by A
    (AllpassResponse)."""

    def __new__(cls, line, stop, dominant=None, edge=DEFAULT_EDGE, plateau=DEFAULT_PLATEAU, share=None):
        if edge == "allpass":
            return AllpassResponse(line, stop, dominant, plateau, share)
        if plateau == "ramped":
            return RampedResponse(line, stop, dominant, edge)
        return super().__new__(cls)

    def __init__(self, line, stop, dominant=None, edge=DEFAULT_EDGE, plateau=DEFAULT_PLATEAU, share=None):
        if edge not in EDGES or plateau not in PLATEAUS:
            raise TwaError(f"{line.name}: unknown variant {edge}/{plateau}")
        if share is not None:
            raise TwaError(f"{line.name}: a share of the all-pass lattice needs edge allpass, not {edge}")
        self.wave     = wave = waves(line)
        plateau       = graded(wave) if plateau == "graded" else plateau
        self.weight   = {"follow": 0.0, **dict.fromkeys(("mix",) + CHARGE_SHAPED + CHARGE_WIDE,
                                                       wave.lattice_weight)}.get(edge, 1.0)
        self.shape    = charge_tau(line) if edge in CHARGE_SHAPED else 0.0
        wide          = edge in CHARGE_WIDE
        edge          = "lattice" if edge in ("mix", "follow") + CHARGE_SHAPED + CHARGE_WIDE else edge
        self.line     = line
        self.plateau  = plateau
        self.dominant = dominant or poles.dominant(line)
        self.count    = count = int(max(stop, 0.0) / (2.0 * wave.flight_eff)) + 2

        numbers = np.arange(1, count + 1)
        self.starts = (2 * numbers - 1) * wave.flight_eff - wave.window
        self.ends   = (2 * numbers - 1) * wave.flight_eff + wave.window
        middles     = 2 * numbers * wave.flight_eff
        anchors, at_ends, before = three_pole(self.dominant, np.concatenate(
            (middles, self.ends, np.maximum(self.starts, 0.0)))).reshape(3, count)

        # Behind a source below Z0 the pair's ringing overshoots the lattice's
        # plateaus (1.550 against 1.424 on the first of a 0.5 cm line behind
        # 25 ohm), so there the surviving share of each wavefront takes the
        # lattice's level, which also gives the staircase its first moment.
        if plateau == "relax" and self.dominant.rule == poles.RULE_FITTED:
            staircase = np.cumsum([wave.jump(n) for n in numbers.tolist()])
            surviving = wave.attenuation ** (2 * numbers - 1)
            anchors   = surviving * staircase + (1.0 - surviving) * anchors

        self.levels = np.zeros(count)
        self.tops   = np.zeros(count)
        self.finals = np.zeros(count)
        tracking    = plateau == "track"
        self.tau    = track_tau(wave, self.dominant) if tracking else wave.tau
        if tracking:
            following = three_pole(self.dominant, np.append(self.starts[1:], self.starts[-1] + 2.0 * wave.flight_eff))
        level = 0.0
        for index, n in enumerate(numbers.tolist()):
            lattice = level + wave.jump(n)
            if edge == "v3":
                top = at_ends[index]
            elif edge == "lattice":
                top = lattice
            else:
                top = wave.lattice_weight * lattice + (1.0 - wave.lattice_weight) * at_ends[index]

            # the tracking plateau keeps the offset from V3 in finals
            if tracking:
                final = top - at_ends[index]
                level_next = following[index] + final * math.exp(-2.0 * wave.flight / self.tau)
            elif plateau == "flat" or wave.tau <= 0.0:
                final = level_next = anchors[index]
            else:
                decay = math.exp(-(middles[index] - self.ends[index]) / wave.tau)
                final = (anchors[index] - top * decay) / (1.0 - decay) if decay < 1.0 else anchors[index]
                level_next = final - (final - top) * math.exp(-2.0 * wave.flight / wave.tau)
            self.levels[index], self.tops[index], self.finals[index] = level, top, final
            level = level_next

        # A charging window keeps the start of 4.1 and ends CHARGE_SPAN Z0 Cl
        # later, where the plateau of the window of 4.1 has got to. Levels and
        # plateaus stay those of 4.1, because a plateau anchored at 2n tf0 and
        # run from a later end to the next start would grow from window to
        # window on a line whose tau passes its round trip.
        if wide:
            shift     = charge_width(line, wave) - 2.0 * wave.window
            self.ends = self.starts + charge_width(line, wave)
            at_ends   = three_pole(self.dominant, self.ends)
            if tracking:
                self.finals = self.finals * math.exp(-shift / self.tau)
                self.tops   = at_ends + self.finals
            elif plateau == "flat" or wave.tau <= 0.0:
                self.tops = self.finals.copy()
            else:
                self.tops = self.finals - (self.finals - self.tops) * math.exp(-shift / wave.tau)

        self._coefficients(at_ends, before)

    def _coefficients(self, at_ends, before):
        """Coefficients of both parts together, per window and plateau, for
        the closed-form sums of ramp(). before is V3 at each window's start."""
        wave, weight = self.wave, self.weight
        before = before.copy()
        before[0] = 0.0
        width = self.ends - self.starts
        with np.errstate(all="ignore"):
            rise = (weight * (self.tops - self.levels) + (1.0 - weight) * (at_ends - before)) / width

        # A charging edge is open + rise shape (1 - exp(-u / shape)), with rise
        # its slope at the start, which tends to the line as shape grows.
        self._open   = weight * self.levels + (1.0 - weight) * before
        self._rise   = np.where(width > 0.0, rise, 0.0)
        self._fall   = np.ones(self.count)
        if self.shape > 0.0:
            self._rise *= width / (-self.shape * np.expm1(-width / self.shape))
            self._fall  = np.exp(-width / self.shape)
        if self.plateau == "track":
            self._settle = np.full(self.count, self.dominant.dc)
            self._relax  = True
            self._decay  = weight * self.finals
        else:
            self._settle = weight * self.finals + (1.0 - weight) * self.dominant.dc
            self._relax  = wave.tau > 0.0 and self.plateau != "flat"
            self._decay  = -weight * (self.finals - self.tops)
        self.horizon = self.starts[-1] + 2.0 * wave.flight_eff
        self._edges  = np.append(np.column_stack((self.starts, self.ends)).ravel(), self.horizon)

        # V3's terms r / p exp(p t), a pair as twice the real part of its upper pole's
        self._follow = 1.0 if self.plateau == "track" else 1.0 - weight
        terms = [(complex(pole), complex(residue / pole)) for pole, residue in
                 zip(self.dominant.poles, self.dominant.residues)]
        self._reals = [(pole.real, term.real) for pole, term in terms if pole.imag == 0.0]
        self._pairs = [(pole, 2.0 * term) for pole, term in terms if pole.imag > 0.0]

        self._gains_for, self._gains_held = None, None

        # the same, as Python numbers for _point
        self._edge_list = self._edges.tolist()
        self._rows = list(zip(self.starts.tolist(), self.ends.tolist(), self._open.tolist(), self._rise.tolist(),
                              self._settle.tolist(), self._decay.tolist()))

        # each step's own time and window edges, with the turn of the step response's derivative there
        closing, opening = self._plateau_slopes(self.ends), self._plateau_slopes(self.starts[1:])
        opening = np.concatenate(([0.0], opening))
        rise    = np.where(width > 0.0, self._rise, closing)
        self._offsets = np.concatenate(([0.0], self.starts, self.ends))
        self._turns   = np.concatenate(([0.0], rise - opening,
                                        closing - np.where(width > 0.0, self._rise * self._fall, opening)))

    def _plateau_slopes(self, u):
        """Derivative of the step response at u[j], a time on plateau j."""
        index = np.arange(u.size)
        slope = np.zeros(u.size)
        if self._relax:
            slope -= self._decay[index] * np.exp(-(u - self.ends[index]) / self.tau) / self.tau
        if self._follow > 0.0:
            after = u - self.dominant.delay
            for pole, term in self._reals:
                slope += self._follow * pole * term * np.exp(pole * after)
            for pole, term in self._pairs:
                slope += self._follow * (pole * term * np.exp(pole * after)).real
        return slope

    @property
    def resolution(self):
        """An eighth of the shortest period of V3's ringing, where the
        response follows V3, else None. Between windows the response can
        turn only with that ringing or once against a relaxation."""
        ringing = [abs(pole.imag) for pole in self.dominant.poles if pole.imag != 0.0]
        if not ringing or self._follow == 0.0:
            return None
        return math.pi / (4.0 * max(ringing))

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

    def _share(self, inside, width):
        """Share of a window's step reached inside it."""
        if self.shape > 0.0:
            return np.expm1(-inside / self.shape) / np.expm1(-width / self.shape)
        return inside / width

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
            value[inside] = before + (after - before) * self._share(time[inside] - start[inside],
                                                                    end[inside] - start[inside])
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
            value[inside] = level[inside] + (top[inside] - level[inside]) * self._share(time[inside] - start[inside],
                                                                                        end[inside] - start[inside])
        else:
            value[inside] = top[inside]
        outside = ~inside
        if self.plateau == "track":
            value[outside] = three_pole(self.dominant, time[outside]) \
                + final[outside] * np.exp(-(time[outside] - end[outside]) / self.tau)
        elif wave.tau > 0.0 and self.plateau != "flat":
            value[outside] = final[outside] - (final[outside] - top[outside]) \
                * np.exp(-(time[outside] - end[outside]) / wave.tau)
        else:
            value[outside] = final[outside]
        result[live] = value
        return result


    def ramp(self, t, ramp, count, slope=False):
        """Response to a 0 to 1 ramp of rise time ramp, taken as count steps
        of 1/count at the midpoints of its slices (ramp_steps), and with
        slope the pair (response, time derivative), the derivative taken
        from the right at a breakpoint.

        The steps are equally spaced, so at any time the steps whose shifted
        time lies in one window, or on one plateau, are a run of consecutive
        k. Over such a run the windows' lines sum as an arithmetic series and
        the plateaus' exponentials as geometric ones, so the cost grows with
        the windows that the ramp's steps span, not with count. Each
        geometric sum is taken from its largest term, so no exponential of a
        positive number is formed."""
        t = np.asarray(t, dtype=float)
        if count < 1:
            raise TwaError(f"step count {count} is below 1")
        spacing = ramp / count
        x = t.reshape(-1) - 0.5 * spacing
        if x.size and float(x.max()) >= self.horizon:
            raise TwaError(f"{self.line.name}: time {float(x.max()):.4g} s is past the {self.count} windows built")

        # A root search asks for one time at a time, where numpy's cost per call
        # would outweigh the sums, so a single time takes a loop of its own.
        if x.size == 1:
            value, change = self._point(float(x[0]), spacing, count)
            value, change = np.full(t.shape, value), np.full(t.shape, change)
        else:
            value, change = self._sums_at(x, spacing, count)
            value, change = value.reshape(t.shape), change.reshape(t.shape)
        return (value, change) if slope else value

    def _reach(self, low, high, spacing, count):
        """First and last window (plus one) that steps shifted to times
        between low and high can reach. The oldest step is placed one
        spacing early, so that rounding never leaves it out where it sits
        on an edge."""
        last  = int(np.searchsorted(self.starts, high, side="right"))
        first = max(int(np.searchsorted(self.starts, low - count * spacing, side="right")) - 1, 0)
        return first, last

    def _sums_at(self, x, spacing, count):
        """The sums for many times. Each time costs as much as the windows
        that the steps of its call reach, and each call a fixed amount, so a
        wide spread of times is cut into runs of consecutive times, as many
        as balance the two."""
        if x.size == 0:
            return self._run_sums(x, spacing, count)
        first, last = self._reach(float(x.min()), float(x.max()), spacing, count)
        runs = int(round(math.sqrt(x.size * max(last - first, 1) / RUN_COST)))
        if runs <= 1:
            return self._run_sums(x, spacing, count)
        order = np.argsort(x, kind="stable")
        value, change = np.empty(x.size), np.empty(x.size)
        for part in np.array_split(order, runs):
            value[part], change[part] = self._run_sums(x[part], spacing, count)
        return value, change

    def _gains(self, spacing, count):
        """Per run length m = 0 to count: the geometric sums' factors
        (q^m - 1) / (q - 1) of the relaxation and of each real pole, and
        q^m - 1 of each pair's upper pole, and the factor of a charging
        edge, all from expm1."""
        if self._gains_for != (spacing, count):
            runs  = np.arange(count + 1) * spacing
            tau   = self.tau if self._relax else 1.0
            relax = np.expm1(-runs / tau) / math.expm1(-spacing / tau)
            reals = [np.expm1(pole * runs) / math.expm1(pole * spacing) for pole, _ in self._reals]
            pairs = [np.expm1(pole * runs) for pole, _ in self._pairs]
            shape = self.shape or 1.0
            edge  = np.expm1(-runs / shape) / math.expm1(-spacing / shape)
            self._gains_for, self._gains_held = (spacing, count), (relax, reals, pairs, edge)
        return self._gains_held

    def _run_sums(self, x, spacing, count):
        value, change = np.zeros(x.size), np.zeros(x.size)
        if x.size == 0:
            return value, change
        first, last = self._reach(float(x.min()), float(x.max()), spacing, count)
        if last == 0:
            return value, change

        # Latest step k on or past each edge, -1 for none. A window or plateau
        # holds the steps between its two edges' latest steps, and only the
        # ones that hold some are summed.
        edges  = self._edges[2 * first:2 * last + 1]
        latest = np.minimum(np.maximum(np.floor((x[:, None] - edges) / spacing), -1.0), count - 1.0)
        held   = latest[:, :-1] - latest[:, 1:]
        times, places = np.nonzero(held)
        runs   = held[times, places]
        top    = latest[times, places]
        since  = x[times] - top * spacing
        region = first + (places >> 1)
        plateau = (places & 1).astype(bool)

        # windows, an arithmetic sum from the latest step's place
        window  = ~plateau
        index   = region[window]
        length  = runs[window]
        rise    = self._rise[index]
        if self.shape > 0.0:
            charge = rise * np.exp(-(since[window] - self.starts[index]) / self.shape) \
                * self._gains(spacing, count)[3][length.astype(int)]
            terms  = length * (self._open[index] + rise * self.shape) - self.shape * charge
            slopes = charge
        else:
            terms  = length * self._open[index] + rise * (length * (since[window] - self.starts[index])
                                                          + 0.5 * spacing * length * (length - 1.0))
            slopes = length * rise
        value  += np.bincount(times[window], terms, x.size)
        change += np.bincount(times[window], slopes, x.size)

        # plateaus, geometric sums from the latest step, whose term is largest
        at, index = times[plateau], region[plateau]
        length    = runs[plateau].astype(int)
        since     = since[plateau]
        relax_gain, real_gains, pair_gains, _ = self._gains(spacing, count)
        terms = length * self._settle[index]
        slopes = np.zeros(at.size)
        if self._relax:
            relax   = self._decay[index] * np.exp(-(since - self.ends[index]) / self.tau) * relax_gain[length]
            terms  += relax
            slopes -= relax / self.tau
        if self._follow > 0.0:
            after = since - self.dominant.delay
            for (pole, term), gain in zip(self._reals, real_gains):
                tail    = self._follow * term * np.exp(pole * after) * gain[length]
                terms  += tail
                slopes += pole * tail
            for (pole, term), gain in zip(self._pairs, pair_gains):
                tail    = (self._follow * term / _expm1(pole * spacing)) * np.exp(pole * after) * gain[length]
                terms  += tail.real
                slopes += (pole * tail).real
        value  += np.bincount(at, terms, x.size)
        change += np.bincount(at, slopes, x.size)
        return value / count, change / count

    def _point(self, x, spacing, count):
        """The sums of _run_sums for one time, in Python numbers."""
        first, last = self._reach(x, x, spacing, count)
        edges, rows = self._edge_list, self._rows
        tau, follow, delay, shape = self.tau, self._follow, self.dominant.delay, self.shape
        ratio = math.expm1(-spacing / tau) if self._relax else 1.0
        bend  = math.expm1(-spacing / shape) if shape > 0.0 else 1.0
        reals = [(pole, term / math.expm1(pole * spacing)) for pole, term in self._reals]
        pairs = [(pole, term / _expm1(pole * spacing)) for pole, term in self._pairs]

        def reached(edge):
            return min(max(math.floor((x - edge) / spacing), -1), count - 1)

        value = change = 0.0
        bottom = reached(edges[2 * first])
        for index in range(first, last):
            start, end, opening, rise, settle, decay = rows[index]
            top, bottom = bottom, reached(edges[2 * index + 1])
            runs = top - bottom
            if runs > 0:
                inside  = x - top * spacing - start
                if shape > 0.0:
                    charge  = rise * math.exp(-inside / shape) * math.expm1(-runs * spacing / shape) / bend
                    value  += runs * (opening + rise * shape) - shape * charge
                    change += charge
                else:
                    value  += runs * opening + rise * (runs * inside + 0.5 * spacing * runs * (runs - 1))
                    change += runs * rise

            top, bottom = bottom, reached(edges[2 * index + 2])
            runs = top - bottom
            if runs <= 0:
                continue
            since  = x - top * spacing
            value += runs * settle
            if self._relax:
                relax   = decay * math.exp(-(since - end) / tau) * math.expm1(-runs * spacing / tau) / ratio
                value  += relax
                change -= relax / tau
            if follow > 0.0:
                after = since - delay
                for pole, scale in reals:
                    tail    = scale * math.exp(pole * after) * math.expm1(pole * runs * spacing)
                    value  += follow * tail
                    change += follow * pole * tail
                for pole, scale in pairs:
                    tail    = scale * (cmath.exp(pole * (after + runs * spacing)) - cmath.exp(pole * after))
                    value  += follow * tail.real
                    change += follow * (pole * tail).real
        return value / count, change / count


    def step(self, u, side="right"):
        """Step response and its time derivative at u, one step at a time,
        from the side given where u falls on an edge."""
        u = np.asarray(u, dtype=float)
        place = np.searchsorted(self._edges, u, side=side) - 1
        value, change = np.zeros(u.shape), np.zeros(u.shape)
        live = (place >= 0) & (place < self._edges.size - 1)
        if np.any(place >= self._edges.size - 1):
            raise TwaError(f"{self.line.name}: time {float(u.max()):.4g} s is past the {self.count} windows built")
        region = place >> 1

        window = live & ((place & 1) == 0)
        index  = region[window]
        inside = u[window] - self.starts[index]
        if self.shape > 0.0:
            bent = np.exp(-inside / self.shape)
            value[window]  = self._open[index] - self._rise[index] * self.shape * np.expm1(-inside / self.shape)
            change[window] = self._rise[index] * bent
        else:
            value[window]  = self._open[index] + self._rise[index] * inside
            change[window] = self._rise[index]

        plateau = live & ((place & 1) == 1)
        index, since = region[plateau], u[plateau]
        level, slope = self._settle[index].copy(), np.zeros(index.size)
        if self._relax:
            relax  = self._decay[index] * np.exp(-(since - self.ends[index]) / self.tau)
            level += relax
            slope -= relax / self.tau
        if self._follow > 0.0:
            after = since - self.dominant.delay
            for pole, term in self._reals:
                tail   = self._follow * term * np.exp(pole * after)
                level += tail
                slope += pole * tail
            for pole, term in self._pairs:
                tail   = self._follow * term * np.exp(pole * after)
                level += tail.real
                slope += (pole * tail).real
        value[plateau], change[plateau] = level, slope
        return value, change

    def ramp_breakpoints(self, ramp, count, low, high):
        """Every breakpoint of the ramp's count steps in [low, high), with the
        response there and its derivatives from the right and from the left.

        The breakpoints of one edge e are e + t_m, m = 0 to count - 1, and
        the response there is the sum of the step response over the lattice
        e + i spacing, i = m - count + 1 to m, so one cumulative sum over the
        lattice gives them all at a cost of one step response each. Only the
        step that sits on the edge itself has a derivative that differs from
        the left."""
        spacing = ramp / count
        first   = 0.5 * spacing
        top     = np.minimum(np.ceil((high - self._offsets - first) / spacing) - 1.0, count - 1.0)
        bottom  = np.maximum(np.ceil((low - self._offsets - first) / spacing), 0.0)
        keep    = top >= bottom
        offsets, turns = self._offsets[keep], self._turns[keep]
        top, bottom = top[keep].astype(int), bottom[keep].astype(int)
        if offsets.size == 0:
            return (np.zeros(0),) * 4

        # lattice of each edge from the first step that can reach it, or from the first sum's oldest step
        reach = np.ceil((self.starts[0] - offsets) / spacing).astype(int)
        lows  = np.maximum(np.maximum(bottom - count + 1, reach), -(count - 1))
        lows  = np.minimum(lows, bottom)
        sizes = top - lows + 1
        owner = np.repeat(np.arange(offsets.size), sizes)
        place = np.arange(owner.size) - np.repeat(np.cumsum(sizes) - sizes, sizes) + lows[owner]
        value, change = self.step(offsets[owner] + place * spacing)

        # Moving sums of count terms. Each edge's lattice is summed in a row of
        # its own, so that the rounding of a sum grows with that lattice alone.
        column = place - lows[owner] + 1
        total  = np.zeros((offsets.size, int(sizes.max()) + 1))
        rate   = np.zeros(total.shape)
        total[owner, column], rate[owner, column] = value, change
        total, rate = np.cumsum(total, axis=1), np.cumsum(rate, axis=1)
        runs   = top - bottom + 1
        wanted = np.repeat(np.arange(offsets.size), runs)
        steps  = np.arange(wanted.size) - np.repeat(np.cumsum(runs) - runs, runs) + bottom[wanted]
        upper  = steps - lows[wanted] + 1
        lower  = np.maximum(steps - count + 1, lows[wanted]) - lows[wanted]
        values = (total[wanted, upper] - total[wanted, lower]) / count
        rising = (rate[wanted, upper] - rate[wanted, lower]) / count

        # the step on the edge turns from the left
        falling = rising - turns[wanted] / count
        times   = offsets[wanted] + first + steps * spacing
        order   = np.argsort(times, kind="stable")
        return times[order], values[order], rising[order], falling[order]


class RampedResponse:
    """The ramped plateau: the tracking and relaxing step responses weighed
    by ramped(A) and its rest. Both have the same windows, so each sum,
    breakpoint and derivative is the same weighted sum of the two, and a
    line outside the ramp builds one of them alone."""

    def __init__(self, line, stop, dominant=None, edge=DEFAULT_EDGE):
        if edge not in EDGES:
            raise TwaError(f"{line.name}: unknown variant {edge}/ramped")
        dominant   = dominant or poles.dominant(line)
        self.share = share = ramped(waves(line))
        self.parts = [(weight, StepResponse(line, stop, dominant, edge, plateau))
                      for weight, plateau in ((share, "track"), (1.0 - share, "relax")) if weight > 0.0]

        first = self.parts[0][1]
        self.line, self.wave, self.dominant, self.plateau = line, first.wave, first.dominant, "ramped"
        self.count, self.starts, self.ends, self.horizon = first.count, first.starts, first.ends, first.horizon

    def _sum(self, found):
        """Weighted sum of the parts' results, each an array or a tuple of them."""
        single = not isinstance(found[0], tuple)
        rows   = [(part,) if single else part for part in found]
        total  = tuple(sum(weight * row[index] for (weight, _), row in zip(self.parts, rows))
                       for index in range(len(rows[0])))
        return total[0] if single else total

    @property
    def resolution(self):
        found = [model.resolution for _, model in self.parts if model.resolution is not None]
        return min(found) if found else None

    def __call__(self, t):
        return self._sum([model(t) for _, model in self.parts])

    def step(self, u, side="right"):
        return self._sum([model.step(u, side) for _, model in self.parts])

    def ramp(self, t, ramp, count, slope=False):
        return self._sum([model.ramp(t, ramp, count, slope) for _, model in self.parts])

    def ramp_breakpoints(self, ramp, count, low, high):
        found = [model.ramp_breakpoints(ramp, count, low, high) for _, model in self.parts]
        if any(not np.array_equal(part[0], found[0][0]) for part in found):
            raise TwaError(f"{self.line.name}: the two plateaus of the ramp give different breakpoints")
        values, rising, falling = self._sum([part[1:] for part in found])
        return found[0][0], values, rising, falling


class AllpassResponse:
    """The all-pass edge: the lattice of 4.1 whose n-th wavefront arrives at
    (2n - 1) l sqrt(LC) with the shape E_n of the far-end capacitor's transmission
    and n - 1 all-pass reflections, weighed by allpass(A) against the "exp"
    edge on the same plateau, which takes the rest.

    The lattice has no windows and no plateaus, so its ramp is summed step
    by step, and its arrivals join the other part's edges in ends, which
    twa.breakpoints and the pair model read as edges only. Where the share
    is 1, starts and ends both hold the arrivals alone."""

    def __init__(self, line, stop, dominant=None, plateau="relax", share=None):
        if plateau not in PLATEAUS:
            raise TwaError(f"{line.name}: unknown variant allpass/{plateau}")
        if share is not None and not 0.0 <= share <= 1.0:
            raise TwaError(f"{line.name}: share {share!r} of the all-pass lattice lies outside 0 to 1")
        self.other  = other = StepResponse(line, stop, dominant, "exp", plateau)
        self.line, self.wave, self.dominant, self.plateau = line, other.wave, other.dominant, plateau
        self.count, self.starts, self.horizon = other.count, other.starts, other.horizon
        self.share  = allpass(self.wave, stop) if share is None else float(share)
        self.tau    = line.z0 * line.load

        arrivals = (2 * np.arange(1, int(self.horizon / (2.0 * self.wave.flight)) + 2) - 1) * self.wave.flight
        self.arrivals = arrivals[arrivals < self.horizon] if self.share > 0.0 else np.zeros(0)
        self.jumps    = np.array([self.wave.jump(n) for n in range(1, self.arrivals.size + 1)])
        self.levels   = np.concatenate(([0.0], np.cumsum(self.jumps)))
        self.settled  = self.arrivals + self.tau * (ALLPASS_SETTLED[0] + ALLPASS_SETTLED[1]
                                                    * np.arange(1, self.arrivals.size + 1))
        self.ends     = np.union1d(other.ends, self.arrivals[1:]) if self.share > 0.0 else other.ends

        # the lattice alone bends at its arrivals only
        if self.share == 1.0:
            self.starts = self.ends = self.arrivals

        # every edge with the turn of the step response's derivative there, for ramp_breakpoints
        self._offsets = np.union1d([0.0], np.concatenate((self.starts, self.ends)))
        self._turns   = self.step(self._offsets)[1] - self.step(self._offsets, "left")[1]
        self._turns[0] = 0.0

    @property
    def resolution(self):
        return self.other.resolution

    def lattice(self, u, side="right"):
        """The lattice alone at times u, with its derivative from the side given."""
        u = np.asarray(u, dtype=float)
        flat = u.reshape(-1)
        if flat.size and float(flat.max()) >= self.horizon:
            raise TwaError(f"{self.line.name}: time {float(flat.max()):.4g} s is past the {self.count} windows built")
        value, change = np.zeros(flat.size), np.zeros(flat.size)
        if self.arrivals.size == 0:
            return value.reshape(u.shape), change.reshape(u.shape)

        # A wavefront long past its arrival has the shape 1 within rounding, so
        # the settled ones add their jumps alone.
        reached = np.searchsorted(self.arrivals, flat, side="right" if side == "right" else "left")
        settled = np.searchsorted(self.settled, flat, side="left") if self.tau > 0.0 else reached
        settled = np.minimum(settled, reached)
        value   = self.levels[settled]

        # the rest, one arrival at a time
        if np.any(reached > settled):
            for n in range(int(settled.min()), int(reached.max())):
                live = np.flatnonzero((settled <= n) & (reached > n))
                if live.size == 0:
                    continue
                shape, rate = allpass_shape(n + 1, (flat[live] - self.arrivals[n]) / self.tau)
                value[live]  += self.jumps[n] * shape
                change[live] += self.jumps[n] * rate / self.tau
        return value.reshape(u.shape), change.reshape(u.shape)

    def __call__(self, t):
        if self.share == 0.0:
            return self.other(t)
        if self.share == 1.0:
            return self.lattice(t)[0]
        return self.share * self.lattice(t)[0] + (1.0 - self.share) * self.other(t)

    def step(self, u, side="right"):
        if self.share == 0.0:
            return self.other.step(u, side)
        own = self.lattice(u, side)
        if self.share == 1.0:
            return own
        found = self.other.step(u, side)
        return tuple(self.share * mine + (1.0 - self.share) * theirs for mine, theirs in zip(own, found))

    def ramp(self, t, ramp, count, slope=False):
        found = self.other.ramp(t, ramp, count, slope=True) if self.share < 1.0 else (0.0, 0.0)
        if self.share > 0.0:
            t = np.asarray(t, dtype=float)
            if count < 1:
                raise TwaError(f"step count {count} is below 1")
            spacing = ramp / count
            times   = t.reshape(-1, 1) - (np.arange(count) + 0.5) * spacing
            value, change = (part.reshape(times.shape).sum(axis=1).reshape(t.shape) / count
                             for part in self.lattice(times.ravel()))
            found = tuple(self.share * mine + (1.0 - self.share) * theirs
                          for mine, theirs in zip((value, change), found))
        return found if slope else found[0]

    def ramp_breakpoints(self, ramp, count, low, high):
        if self.share == 0.0:
            return self.other.ramp_breakpoints(ramp, count, low, high)
        return StepResponse.ramp_breakpoints(self, ramp, count, low, high)


def _expm1(z):
    """exp(z) - 1 for a complex z, accurate near z = 0."""
    return complex(math.expm1(z.real) * math.cos(z.imag) - 2.0 * math.sin(0.5 * z.imag) ** 2,
                   math.exp(z.real) * math.sin(z.imag))


def step_response(line, t, dominant=None, edge=DEFAULT_EDGE, plateau=DEFAULT_PLATEAU):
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


def response(line, t, count, dominant=None, edge=DEFAULT_EDGE, plateau=DEFAULT_PLATEAU, steps=None, model=None):
    """Far-end response at t. A ramp (steps None) is summed in closed form
    by StepResponse.ramp. A list of (times, heights), signed or unequally
    spaced, is summed step by step."""
    t      = np.asarray(t, dtype=float)
    model  = model or StepResponse(line, float(t.max()) if t.size else 0.0, dominant, edge, plateau)
    if steps is None:
        return model.ramp(t, line.ramp, count)
    times, heights = steps

    # the step response is zero before its step, so every shifted copy is taken at once
    shifted = t.reshape(-1, 1) - np.asarray(times).reshape(1, -1)
    values  = model(shifted.ravel()).reshape(shifted.shape)
    return (values @ np.asarray(heights)).reshape(t.shape)


# ----------------------------------------------------------------------------
# Delay
# ----------------------------------------------------------------------------
def window(line):
    return line.ramp + 4.0 * (line.elmore + line.flight)


def breakpoints(model, times, stop):
    """Every time up to stop at which the response to steps at times can
    bend or jump: each step's own time and each window edge after it,
    sorted. The response is smooth between two of them."""
    times = np.asarray(times, dtype=float).reshape(-1)
    if times.size and stop - times.min() >= model.horizon:
        raise TwaError(f"{model.line.name}: {stop:.4g} s is past the {model.count} windows built "
                       f"for a step at {times.min():.4g} s")
    edges  = np.concatenate(([0.0], model.starts, model.ends))
    points = (times[:, None] + edges).ravel()
    return np.unique(points[points <= stop])


def _root(function, low, high, below, above, tolerance):
    """Brent's method on [low, high] for function(t) = 0, with function(low)
    = below < 0 <= above = function(high). The root lies within tolerance of
    the time returned."""
    a, b, fa, fb = low, high, below, above
    c, fc = a, fa
    d = e = b - a
    for _ in range(ROOT_ITERATIONS):
        if (fb > 0.0) == (fc > 0.0) and fb != 0.0:
            c, fc = a, fa
            d = e = b - a
        if abs(fc) < abs(fb):
            a, b, c = b, c, b
            fa, fb, fc = fb, fc, fb

        limit  = 2.0 * EPSILON * abs(b) + 0.5 * tolerance
        middle = 0.5 * (c - b)
        if abs(middle) <= limit or fb == 0.0:
            return b

        # inverse quadratic or secant step where it stays inside, else bisection
        if abs(e) >= limit and abs(fa) > abs(fb):
            ratio = fb / fa
            if a == c:
                p, q = 2.0 * middle * ratio, 1.0 - ratio
            else:
                q, r = fa / fc, fb / fc
                p = ratio * (2.0 * middle * q * (q - r) - (b - a) * (r - 1.0))
                q = (q - 1.0) * (r - 1.0) * (ratio - 1.0)
            if p > 0.0:
                q = -q
            p = abs(p)
            if 2.0 * p < min(3.0 * middle * q - abs(limit * q), abs(e * q)):
                e, d = d, p / q
            else:
                d = e = middle
        else:
            d = e = middle

        a, fa = b, fb
        b += d if abs(d) > limit else math.copysign(limit, middle)
        fb = function(b)
    raise TwaError(f"root search between {low:.6g} and {high:.6g} s did not close in {ROOT_ITERATIONS} steps")


def _subdivided(points, spacing):
    """points with each gap longer than spacing cut into equal parts."""
    if spacing is None or points.size < 2:
        return points
    gaps  = np.diff(points)
    parts = np.maximum(np.ceil(gaps / spacing), 1.0).astype(int)
    if parts.max() == 1:
        return points
    owner = np.repeat(np.arange(gaps.size), parts)
    place = np.arange(owner.size) - np.repeat(np.cumsum(parts) - parts, parts)
    return np.append(points[owner] + place / parts[owner] * gaps[owner], points[-1])


class _Scan:
    """Earliest crossing over samples taken in time order, block by block.

    A sample holds a time, the value there and the derivative from the
    right and from the left. The first sample at or above level closes the
    interval from the one before it. An earlier interval whose derivative
    turns from rising to falling is searched for its maximum, and a maximum
    at or above level closes the interval before it instead. value(t) and
    slope(t) give the function and its derivative at one time inside an
    interval."""

    def __init__(self, value, slope, level, tolerance):
        self.value, self.slope = value, slope
        self.level, self.tolerance = level, tolerance
        self.before = None

    def crossing(self, low, high, below, above):
        return _root(lambda time: self.value(time) - self.level, low, high,
                     below - self.level, above - self.level, self.tolerance)

    def block(self, times, values, rising, falling):
        """The crossing among these samples and the ones before, or None."""
        if self.before is None:
            if values.size and values[0] >= self.level:
                raise ValueError(f"function is already at or above {self.level:g} at the first breakpoint "
                                 f"{times[0]:.6g}, so no upward crossing can be bracketed")
        else:
            times, values, rising, falling = (np.concatenate(([first], rest)) for first, rest in
                                              zip(self.before, (times, values, rising, falling)))
        if times.size == 0:
            return None

        above = np.flatnonzero(values >= self.level)
        end   = int(above[0]) if above.size else times.size - 1
        if self.slope is not None:
            turning = np.flatnonzero((rising[:end] > 0.0) & (falling[1:end + 1] < 0.0) & (times[1:end + 1] > times[:end]))
            for index in turning:
                peak = _root(lambda time: -self.slope(time), times[index], times[index + 1],
                             -rising[index], -falling[index + 1], self.tolerance)
                highest = self.value(peak)
                if highest >= self.level:
                    return self.crossing(times[index], peak, values[index], highest)
        if above.size:
            return self.crossing(times[end - 1], times[end], values[end - 1], values[end])
        self.before = (times[-1], values[-1], rising[-1], falling[-1])
        return None


def earliest_crossing(function, breakpoints, level=0.5, tolerance=0.01e-12, slope=False, spacing=None):
    """Earliest upward crossing of level by function (vectorised in t),
    bracketed on the sorted breakpoints, or None where nothing reaches it.

    The first breakpoint at or above level closes the interval from the one
    before it, and the crossing in it is found to within tolerance. With
    slope, function(t) gives the pair (values, derivatives), every interval
    is sampled just inside both of its ends, and one whose derivative turns
    from rising to falling is searched for its maximum, which brackets the
    crossing where it reaches level. spacing first cuts longer intervals into
    equal parts, so that a swing inside one is seen at its parts' ends.
    function must be smooth between breakpoints. The breakpoints are
    evaluated in blocks of growing size, so that those past the crossing are
    seldom evaluated."""
    points = np.asarray(breakpoints, dtype=float)
    if points.ndim != 1 or points.size == 0:
        raise ValueError("earliest_crossing needs a one-dimensional list of one or more breakpoints")
    if not np.all(np.isfinite(points)) or np.any(np.diff(points) < 0.0):
        raise ValueError("breakpoints must be finite and sorted")
    if not tolerance > 0.0:
        raise ValueError(f"tolerance {tolerance!r} must be above 0")
    if spacing is not None and not spacing > 0.0:
        raise ValueError(f"spacing {spacing!r} must be above 0")
    points = _subdivided(points, spacing)

    def evaluate(times):
        found = function(times) if slope else (function(times), np.zeros(times.shape))
        values, changes = (np.asarray(part, dtype=float).reshape(-1) for part in found)
        if values.shape != times.shape or changes.shape != times.shape \
                or not (np.all(np.isfinite(values)) and np.all(np.isfinite(changes))):
            raise ValueError(f"function gives values that are not finite, or not one per time, at {times.size} times")
        return values, changes

    scan = _Scan(lambda time: float(evaluate(np.array([time]))[0][0]),
                 (lambda time: float(evaluate(np.array([time]))[1][0])) if slope else None, level, tolerance)
    start, size = 0, CHUNK
    while start < points.size:
        block = points[start:start + size + 1]

        # with slope, just right of each breakpoint and just left of the next, so every derivative is one-sided
        if slope:
            nudge = 1e-6 * np.diff(block)
            times = np.column_stack((block[:-1] + nudge, block[1:] - nudge)).ravel()
            times = np.append(times, block[-1]) if start + block.size >= points.size else times
        else:
            times = block if start == 0 else block[1:]
        values, changes = evaluate(times)
        found = scan.block(times, values, changes, changes)
        if found is not None:
            return found
        start += size
        size  *= CHUNK_GROWTH
    return None


def sampled_crossing(value, slope, times, values, rising, falling, level=LEVEL, tolerance=CROSSING_TOLERANCE):
    """Earliest upward crossing of level over samples in time order, each
    with its value and derivatives from the right and from the left, or
    None. value(t) and slope(t) give the function and its derivative at one
    time inside an interval, for the root and peak searches."""
    times, values, rising, falling = (np.asarray(part, dtype=float) for part in (times, values, rising, falling))
    if not times.shape == values.shape == rising.shape == falling.shape or times.ndim != 1:
        raise ValueError("samples need one value and two derivatives per time")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(rising)) and np.all(np.isfinite(falling))):
        raise ValueError("samples hold a value that is not finite")
    return _Scan(value, slope, level, tolerance).block(times, values, rising, falling)


def delay(line, count, dominant=None, edge=DEFAULT_EDGE, plateau=DEFAULT_PLATEAU, model=None):
    """50% delay from the ramp's 50% point to the far end's earliest 50%
    crossing, bracketed on every breakpoint of the ramp's steps (and on
    parts of the longer gaps between them where V3 rings)."""
    stop     = window(line)
    model    = model or StepResponse(line, stop, dominant, edge, plateau)
    times, _ = ramp_steps(line.ramp, count)
    scan     = _Scan(lambda t: model.ramp(np.array([t]), line.ramp, count)[0],
                     lambda t: model.ramp(np.array([t]), line.ramp, count, slope=True)[1][0],
                     LEVEL, CROSSING_TOLERANCE)

    # Nothing moves before the first step's first arrival, so the scan starts
    # from the first step's own time and the horizon doubles from the arrival.
    scan.block(*(np.array([value]) for value in (times[0], 0.0, 0.0, 0.0)))
    low  = min(times[0] + model.starts[0], stop)
    span = line.ramp + 2.0 * (line.elmore + line.flight)
    while True:
        high = min(low + span, stop)
        samples = model.ramp_breakpoints(line.ramp, count, low, high)
        if high == stop:
            value, change = model.ramp(np.array([stop]), line.ramp, count, slope=True)
            samples = tuple(np.append(part, extra) for part, extra in zip(samples, (stop, value[0], change[0], change[0])))
        samples = _refined(model, line.ramp, count, scan.before, *samples)
        crossing = scan.block(*samples)
        if crossing is not None:
            return crossing - 0.5 * line.ramp
        if high == stop:
            raise TwaError(f"{line.name}: the far end does not cross 50% within {stop * 1e9:.3g} ns "
                           f"at N = {count}")
        low, span = high, 2.0 * span


def _refined(model, ramp, count, before, times, values, rising, falling):
    """Samples with the gaps longer than the model's resolution cut into
    parts, whose values and derivatives come from the closed-form sums."""
    spacing = model.resolution
    if spacing is None or times.size == 0:
        return times, values, rising, falling
    edges = np.concatenate(([before[0]], times)) if before else times
    cut   = _subdivided(edges, spacing)
    extra = np.setdiff1d(cut, edges)
    if extra.size == 0:
        return times, values, rising, falling
    value, change = model.ramp(extra, ramp, count, slope=True)
    order = np.argsort(np.concatenate((times, extra)), kind="stable")
    return tuple(np.concatenate(pair)[order] for pair in
                 ((times, extra), (values, value), (rising, change), (falling, change)))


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


@dataclass(frozen=True)
class Reference:
    count:     int       # accepted N, or the limit where none was
    figures:   dict      # the figures at every N evaluated
    converged: bool


def settle_reference(evaluate, close, start=N_REFERENCE, limit=N_REFERENCE_LIMIT):
    """The reference N: start, doubled until doubling it moves every figure
    by at most a fifth of its bound. evaluate(count) gives the figures at N =
    count, and close(at_n, at_2n) says whether a doubling moved them by no
    more. Where N = limit / 2 and limit are still not close, limit is
    returned as unconverged."""
    if start < 1 or limit < 2 * start:
        raise ValueError(f"reference N from {start} to {limit} leaves no doubling to judge")
    count   = start
    figures = {count: evaluate(count)}
    while 2 * count <= limit:
        figures[2 * count] = evaluate(2 * count)
        if close(figures[count], figures[2 * count]):
            return Reference(count, figures, True)
        count *= 2
    return Reference(count, figures, False)


@dataclass(frozen=True)
class Study:
    name:      str
    delays:    dict
    smallest:  int | None
    reference: int = N_REFERENCE
    settled:   bool = True    # whether doubling the reference N moved its delay by a fifth of the bound or less

    @property
    def delay(self):
        if self.smallest is None:
            raise TwaError(f"{self.name}: no N from {N_SMALLEST} up is within a fifth of the bound of N = "
                           f"{self.reference}")
        return self.delays[self.smallest]

    @property
    def doubled(self):
        """Delay at twice the reference N, or at half of it where the
        reference did not settle, NaN where the study holds neither."""
        return self.delays.get(2 * self.reference if self.settled else self.reference // 2, math.nan)

    def converged(self, count):
        return converged(self.delays[count], self.delays[self.reference])


def smallest_converged(delays, reference=N_REFERENCE):
    """Smallest N of the study, N_SMALLEST or more, whose delay lies within
    a fifth of the bound of the reference delay."""
    for count in sorted(delays):
        if count >= N_SMALLEST and converged(delays[count], delays[reference]):
            return count
    return None


def settle(line, model=None):
    """The settled reference N of the line's delay, with the delays at every
    N tried."""
    model = model or StepResponse(line, window(line))
    return settle_reference(lambda count: delay(line, count, model=model), converged)


def n_study(line, counts=N_STUDY, dominant=None, edge=DEFAULT_EDGE, plateau=DEFAULT_PLATEAU):
    model  = StepResponse(line, window(line), dominant, edge, plateau)
    found  = settle(line, model)
    delays = dict(found.figures)
    delays.update({count: delay(line, count, model=model) for count in sorted(set(counts) - set(delays))})
    return Study(line.name, delays, smallest_converged(delays, found.count), found.count, found.converged)


def default_study(line):
    """The reference N, then N from 5 up until one is converged."""
    model  = StepResponse(line, window(line))
    found  = settle(line, model)
    delays = dict(found.figures)
    for count in N_STUDY:
        if N_SMALLEST <= count < found.count:
            if count not in delays:
                delays[count] = delay(line, count, model=model)
            if converged(delays[count], delays[found.count]):
                break
    return Study(line.name, delays, smallest_converged(delays, found.count), found.count, found.converged)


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
