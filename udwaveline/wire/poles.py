# ----------------------------------------------------------------------------
# poles.py  exact dominant poles and three-pole step response
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np

# The search runs in 1/ns and ns, so that poles and tolerances are of order one.
NS = 1e-9

ROOT_COUNT        = 6
ITERATIONS        = 80
STEP_TOLERANCE    = 1e-12
VALUE_TOLERANCE   = 1e-9
MERGE_TOLERANCE   = 1e-7
REAL_TOLERANCE    = 1e-7
SERIES_LIMIT      = 1.0
SERIES_TERMS      = 14
START_PAIRS       = 8
START_REALS       = 16
SCAN_POINTS       = 1000
LOSS_CAP          = 4.0
CONTOUR_POINTS    = 4096
CONTOUR_LIMIT     = 2 ** 18
WINDING_TOLERANCE = 0.05
PAIR_TOLERANCE    = 1e-12

RULE_REAL_PAIR    = "real and pair"
RULE_THREE_REAL   = "three real"
RULE_FITTED       = "pair and fitted real"
RULE_TWO_REAL_FITTED = "two real and fitted real"
RULE_MATCHED      = "matched lossless, one real"


class PoleError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Line totals in ns
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class _Totals:
    name:        str
    resistance:  float        # ohm
    inductance:  float        # ohm ns
    conductance: float        # S
    capacitance: float        # S ns
    source:      float        # ohm
    load:        float        # S ns


def _totals(line):
    values = (line.length, line.r, line.l, line.c, line.g, line.source_ohm, line.load)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise PoleError(f"{line.name}: line parameters {values} are not all finite numbers")
    length, r, l, c, g, source, load = values
    if length <= 0 or l <= 0 or c <= 0 or r < 0 or g < 0 or source < 0 or load < 0:
        raise PoleError(f"{line.name}: length, L and C must be positive and R, G, source and "
                        f"load not negative (got {values})")
    return _Totals(line.name, r * length, l * length / NS, g * length, c * length / NS,
                   source, load / NS)


# ----------------------------------------------------------------------------
# cosh(x), sinh(x) / x and its slope as functions of u = x^2
# ----------------------------------------------------------------------------
def _series(u, coefficients):
    total = np.zeros_like(u)
    for coefficient in reversed(coefficients):
        total = total * u + coefficient
    return total


_COSH_SERIES  = [1.0 / math.factorial(2 * n) for n in range(SERIES_TERMS)]
_SINHC_SERIES = [1.0 / math.factorial(2 * n + 1) for n in range(SERIES_TERMS)]
_SLOPE_SERIES = [(n + 1) / math.factorial(2 * n + 3) for n in range(SERIES_TERMS)]


def _even_parts(u):
    """cosh(x), sinh(x) / x and d(sinh(x) / x) / du for u = x^2. All three are
    entire in u, so the branch of the root does not matter."""
    u = np.asarray(u, dtype=complex)
    root = np.sqrt(u)
    with np.errstate(all="ignore"):
        cosh  = np.cosh(root)
        sinhc = np.sinh(root) / root
        slope = (cosh - sinhc) / (2.0 * u)
        small = np.abs(u) < SERIES_LIMIT
        cosh  = np.where(small, _series(u, _COSH_SERIES), cosh)
        sinhc = np.where(small, _series(u, _SINHC_SERIES), sinhc)
        slope = np.where(small, _series(u, _SLOPE_SERIES), slope)
    return cosh, sinhc, slope


# ----------------------------------------------------------------------------
# Denominator D(s) and its derivative
# ----------------------------------------------------------------------------
def _evaluate(totals, s):
    """D, the sum of the magnitudes of its two terms, and dD/ds, at s in
    1/ns."""
    s = np.asarray(s, dtype=complex)
    source, load = totals.source, totals.load
    series = totals.resistance + s * totals.inductance
    shunt  = totals.conductance + s * totals.capacitance
    cosh, sinhc, slope = _even_parts(series * shunt)

    with np.errstate(all="ignore"):
        near_factor = 1.0 + s * source * load
        far_factor  = source * shunt + s * load * series
        near, far   = near_factor * cosh, far_factor * sinhc
        du          = totals.inductance * shunt + totals.capacitance * series
        derivative  = (source * load * cosh
                       + near_factor * 0.5 * sinhc * du
                       + (source * totals.capacitance + load * series + s * load * totals.inductance) * sinhc
                       + far_factor * slope * du)
        return near + far, np.abs(near) + np.abs(far), derivative


def _value(totals, s):
    return _evaluate(totals, s)[0]


def _slope(totals, s):
    return _evaluate(totals, s)[2]


def denominator(line, s):
    """D(s) = (1 + s Rs Cl) cosh(gl) + (Rs / Z0 + s Cl Z0) sinh(gl), s in 1/s,
    so that H(s) = 1 / D(s) from the source to the far end."""
    return _value(_totals(line), np.asarray(s) * NS)


def derivative(line, s):
    """dD/ds in seconds, s in 1/s."""
    return _slope(_totals(line), np.asarray(s) * NS) * NS


# ----------------------------------------------------------------------------
# Root search
# ----------------------------------------------------------------------------
def starts(line):
    """Newton starting points in 1/s. Complex points lie near the lossless
    line's poles, -a / tf + j m pi / (2 tf), at two loss levels a. Real points
    are spread over the negative real axis from the RC time scale to the
    flight time scale (and to R / L), with one more at each sign change of D
    found on a finer scan of that span."""
    totals = _totals(line)
    flight = line.flight / NS
    z0     = line.z0

    # loss estimate, reflection at the source plus attenuation along the line
    mismatch   = abs(z0 - line.source_ohm)
    reflection = LOSS_CAP if mismatch == 0 else 0.5 * math.log((z0 + line.source_ohm) / mismatch)
    loss       = min(reflection + totals.resistance / (2.0 * z0), LOSS_CAP)

    points = []
    for m in range(1, 2 * START_PAIRS + 1):
        for factor in (1.0, 0.5):
            points.append(complex(-factor * loss / flight, m * math.pi / (2.0 * flight)))

    # real axis
    rc_rate     = 1.0 / (line.elmore / NS)
    flight_rate = 1.0 / flight
    low  = 0.3 * min(rc_rate, flight_rate)
    high = 10.0 * max(rc_rate, flight_rate, totals.resistance / totals.inductance)
    points.extend(complex(-rate) for rate in np.geomspace(low, high, START_REALS))

    # sign changes, a start by linear interpolation in each
    scan  = -np.geomspace(low, high, SCAN_POINTS)
    value = _evaluate(totals, scan)[0].real
    sign = np.sign(value)
    for index in np.flatnonzero(sign[:-1] * sign[1:] < 0.0):
        left, right = scan[index], scan[index + 1]
        share = value[index] / (value[index] - value[index + 1])
        points.append(complex(left + share * (right - left) if math.isfinite(share) else 0.5 * (left + right)))

    return [point / NS for point in points]


def _newton(totals, points, iterations):
    s = np.array(points, dtype=complex)
    moving = np.ones(len(s), dtype=bool)
    settled = np.zeros(len(s), dtype=bool)

    for _ in range(iterations):
        index = np.flatnonzero(moving)
        if len(index) == 0:
            break
        value, _, slope = _evaluate(totals, s[index])
        with np.errstate(all="ignore"):
            step = value / slope
            s[index] -= step
            done = np.abs(step) <= STEP_TOLERANCE * np.abs(s[index])
        lost = ~np.isfinite(s[index])
        settled[index[done & ~lost]] = True
        moving[index[done | lost]] = False

    return s[settled]


def _confirm(totals, found):
    """Keeps each root once, in the upper half plane or on the real axis,
    after checking |D| against the size of its two terms."""
    found = np.where(found.imag < 0.0, found.conjugate(), found)
    real = np.abs(found.imag) <= REAL_TOLERANCE * np.abs(found)
    found[real] = found[real].real

    # a root on the axis is polished as a real number, so that its pair does not split
    for _ in range(3):
        value, _, slope = _evaluate(totals, found[real])
        with np.errstate(all="ignore"):
            found[real] = (found[real] - value / slope).real

    value, scale, _ = _evaluate(totals, found)
    kept = []
    for root, small in zip(found, np.abs(value) <= VALUE_TOLERANCE * scale):
        if small and not any(abs(root - other) <= MERGE_TOLERANCE * abs(root) for other in kept):
            kept.append(complex(root))
    return kept


def _ordered(upper):
    listed = []
    for root in upper:
        listed.append(root)
        if root.imag != 0.0:
            listed.append(root.conjugate())
    return sorted(listed, key=lambda root: (abs(root), -root.imag))


def _winding(totals, radius, points):
    turn  = np.exp(2j * math.pi * np.arange(points) / points)
    value, _, slope = _evaluate(totals, radius * turn)
    with np.errstate(all="ignore"):
        return np.mean(slope / value * radius * turn)


def roots(line, count=ROOT_COUNT, iterations=ITERATIONS, points=None):
    """The count roots of D nearest the origin, in 1/s, sorted by |s| with
    both members of each pair listed (one more root where count would split
    a pair). points, in 1/s, replaces the starting points of starts().

    The roots found are checked for a gap by counting the roots inside a
    circle between the last one returned and the next one found."""
    totals = _totals(line)
    points = starts(line) if points is None else list(points)
    found  = _newton(totals, [point * NS for point in points], iterations)
    if len(found) == 0:
        raise PoleError(f"{line.name}: Newton search did not converge from any of "
                        f"{len(points)} starting points in {iterations} iterations")

    listed = _ordered(_confirm(totals, found))
    if len(listed) < count:
        raise PoleError(f"{line.name}: root search found {len(listed)} roots of D, "
                        f"{count} are needed")
    unstable = [root for root in listed if root.real >= 0.0]
    if unstable:
        raise PoleError(f"{line.name}: root {unstable[0] / NS:.6g} 1/s of a passive line is not "
                        "in the left half plane")
    if listed[count - 1].imag > 0.0:
        count += 1

    # gap check, on a circle in the first gap wide enough for the quadrature
    moduli = [abs(root) for root in listed[count - 1:]] + [math.inf]
    gaps   = [(inner, outer) for inner, outer in zip(moduli, moduli[1:])
              if outer > inner * (1.0 + MERGE_TOLERANCE)]
    for inner, outer in gaps:
        radius = 0.5 * (inner + outer) if math.isfinite(outer) else 1.4 * inner
        points = 2 ** math.ceil(math.log2(max(CONTOUR_POINTS, 20.0 * radius / (outer - inner))))
        if points <= CONTOUR_LIMIT:
            break
    counted = _winding(totals, radius, points)
    inside = sum(1 for root in listed if abs(root) < radius)
    if not (abs(counted.real - inside) < WINDING_TOLERANCE and abs(counted.imag) < WINDING_TOLERANCE):
        raise PoleError(f"{line.name}: {counted.real:.2f} roots of D lie within {radius / NS:.6g} 1/s "
                        f"but the search found {inside}")

    return [root / NS for root in listed[:count]]


# ----------------------------------------------------------------------------
# Dominant poles
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Dominant:
    case:     str
    rule:     str
    poles:    tuple           # 1/s
    residues: tuple           # 1/s
    dc:       float = 1.0     # H(0)
    delay:    float = 0.0     # s, zero response before it

    def __post_init__(self):
        expected = 1 if self.rule == RULE_MATCHED else 3
        if len(self.poles) != expected or len(self.residues) != expected:
            raise PoleError(f"{self.case}: {len(self.poles)} poles and {len(self.residues)} "
                            f"residues, expected {expected} of each")
        for pole, residue in zip(self.poles, self.residues):
            if not pole.real < 0.0:
                raise PoleError(f"{self.case}: pole {pole:.6g} 1/s is not stable")
            mates = [index for index, other in enumerate(self.poles)
                     if abs(other - pole.conjugate()) <= PAIR_TOLERANCE * abs(pole)
                     and abs(self.residues[index] - residue.conjugate()) <= PAIR_TOLERANCE * abs(residue)]
            if not mates:
                raise PoleError(f"{self.case}: pole {pole:.6g} 1/s has no conjugate with a "
                                "conjugate residue")


def select(found, case):
    """The dominant poles among roots sorted or not, and the rule used.

    Roots are taken by |s|, a pair as one step of two. Where the three
    nearest form a set closed under conjugation (a real root and a pair, or
    three real roots), they are the dominant poles. Where the third would
    split a pair, only the nearest two are kept (a pair, or two real roots)
    and a real pole is fitted to them. A real root is listed before a pair.
    """
    found = sorted(found, key=abs)
    kept  = []
    for root in found:
        if root.imag < 0.0:
            continue
        group = [root] if root.imag == 0.0 else [root, root.conjugate()]
        if len(kept) + len(group) > 3:
            break
        kept += group
        if len(kept) == 3:
            break
    if len(kept) < 2:
        raise PoleError(f"{case}: {len(found)} roots found, at least two are needed")

    reals = [root for root in kept if root.imag == 0.0]
    pairs = [root for root in kept if root.imag != 0.0]
    if len(kept) == 3:
        rule = RULE_THREE_REAL if len(reals) == 3 else RULE_REAL_PAIR
        return rule, tuple(reals + pairs)
    return (RULE_FITTED if pairs else RULE_TWO_REAL_FITTED), tuple(kept)


def fitted_pole(kept, residues, moment, case, dc=1.0):
    """Real pole and residue that, with the kept poles and their residues,
    give V3(0) = 0 and the first moment of H: sum r / p = -dc and
    sum r / p^2 = moment, where moment = -H'(0). All in consistent units."""
    first  = -dc - sum((residue / pole).real for pole, residue in zip(kept, residues))
    second = moment - sum((residue / pole ** 2).real for pole, residue in zip(kept, residues))
    if first == 0.0 or second == 0.0:
        raise PoleError(f"{case}: fitted real pole is degenerate (r/p = {first:.6g}, "
                        f"r/p^2 = {second:.6g})")
    pole = first / second
    if not pole < 0.0:
        raise PoleError(f"{case}: fitted real pole {pole:.6g} is not negative")
    return complex(pole, 0.0), complex(first * pole, 0.0)


def dominant(line, iterations=ITERATIONS, points=None):
    """The three dominant poles of the line and their residues, chosen by
    select() from the roots of D. Exact roots take r = 1 / D'(p). A pair or
    two real roots kept alone get the real pole of fitted_pole()."""
    # A lossless line behind Rs = Z0 has D = exp(s tf) (1 + s Z0 Cl), whose
    # one root is the load's, so the search for three would find none. Its
    # response is that pole's, delayed by the time of flight.
    if line.r == 0.0 and line.g == 0.0 and math.isclose(line.source_ohm, line.z0, rel_tol=1e-12):
        if not line.load > 0.0:
            raise PoleError(f"{line.name}: a matched lossless line with no load has no pole")
        pole = -1.0 / (line.z0 * line.load)
        return Dominant(line.name, RULE_MATCHED, (complex(pole, 0.0),), (complex(-pole, 0.0),),
                        delay=line.flight)

    totals = _totals(line)
    found  = [root * NS for root in roots(line, ROOT_COUNT, iterations, points)]
    rule, poles = select(found, line.name)

    residues = []
    for pole in poles:
        if pole.imag < 0.0:
            residues.append(residues[poles.index(pole.conjugate())].conjugate())
        elif pole.imag == 0.0:
            residues.append(complex((1.0 / _slope(totals, pole)).real, 0.0))
        else:
            residues.append(complex(1.0 / _slope(totals, pole)))

    origin = _value(totals, 0.0).real
    dc = 1.0 / origin
    if rule in (RULE_FITTED, RULE_TWO_REAL_FITTED):
        moment = _slope(totals, 0.0).real / origin ** 2
        pole, residue = fitted_pole(poles, residues, moment, line.name, dc)
        poles, residues = poles + (pole,), residues + [residue]

    return Dominant(line.name, rule, tuple(complex(pole) / NS for pole in poles),
                    tuple(complex(residue) / NS for residue in residues), dc)


# ----------------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------------
def step_response(dominant, t):
    """V3(t) = H(0) + sum r / p exp(p (t - delay)) for a unit step, t in s,
    and zero before the delay where there is one."""
    t = np.asarray(t, dtype=float) - dominant.delay
    total = np.full(t.shape, complex(dominant.dc))
    for pole, residue in zip(dominant.poles, dominant.residues):
        total = total + residue / pole * np.exp(pole * t)
    if dominant.delay > 0.0:
        total = np.where(t < 0.0, 0.0, total)
    return total.real
