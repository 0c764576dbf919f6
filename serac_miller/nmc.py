"""Small-signal model of the three-stage NMC amplifier, after Fig. 3 and Section 3.2 of "A three-stage NMC
operational amplifier with enhanced slew rate for switched-capacitor circuits"."""

import math
from dataclasses import dataclass, replace
from functools import lru_cache

import numpy as np
import sympy as sp
from scipy import optimize

s = sp.Symbol("s")
gm1, gm2, gm3 = sp.symbols("g_m1 g_m2 g_m3", positive=True)
R1, R2, R3 = sp.symbols("R_1 R_2 R_3", positive=True)
C1, C2, Cm1, Cm2, CL = sp.symbols("C_1 C_2 C_m1 C_m2 C_L", positive=True)
zeta, pm, wn, wu = sp.symbols("zeta phi_m omega_n omega_u", positive=True)
v1, v2, vout, vin = sp.symbols("v_1 v_2 v_out v_in")

# scale of the paper's assumptions: R_i grows as 1/eps, C_1 and C_2 shrink as eps
eps = sp.Symbol("epsilon", positive=True)
ASSUMED = {R1: R1 / eps, R2: R2 / eps, R3: R3 / eps, C1: eps * C1, C2: eps * C2}

# printed forms, as typeset in the paper
PRINTED_WN = sp.sqrt(gm2 * gm3 / (Cm2 * CL))
PRINTED_ZETA = sp.sqrt(Cm2 / CL * sp.sqrt(gm3 / gm2)) / 2
PRINTED_CM2 = 4 * zeta**2 * gm2 / gm3 * CL
PRINTED_CM1 = 2 * zeta * (zeta * sp.tan(pm) + sp.sqrt(zeta**2 * sp.tan(pm) ** 2 + 1)) * gm1 / gm3 * CL
PRINTED_NUMERATOR = 1 - Cm2 / gm3 * s - Cm1 * Cm2 / (gm2 * gm3) * s**2
PRINTED_DENOMINATOR = (1 + s * R1 * gm2 * R2 * gm3 * R3 * Cm1) * (
    1 + s * Cm2 * (gm3 - gm2) / (gm2 * gm3) + s**2 * Cm2 * CL / (gm2 * gm3)
)

PAPER_POINT = {"gm1": 1e-3, "gm2": 2e-3, "zeta": 0.7, "pm": 64.0, "cl": 2e-12}
PAPER_ROUNDED = {"gm3": 9.25e-3, "cm1": 1e-12, "cm2": 0.8e-12}
TABLE1_POINT = {"gm1": 0.62e-3, "gm2": 2.3e-3, "gm3": 10.1e-3, "cm1": 0.8e-12, "cm2": 0.5e-12, "cl": 2e-12}


class NmcError(ValueError):
    pass


def node_equations():
    """KCL at the stage-1 and stage-2 outputs and at the output, currents leaving each node."""
    return [
        sp.Eq(-gm1 * vin + v1 / R1 + s * C1 * v1 + s * Cm1 * (v1 - vout), 0),
        sp.Eq(-gm2 * v1 + v2 / R2 + s * C2 * v2 + s * Cm2 * (v2 - vout), 0),
        sp.Eq(gm3 * v2 + vout / R3 + s * CL * vout + s * Cm1 * (vout - v1) + s * Cm2 * (vout - v2), 0),
    ]


@lru_cache(maxsize=None)
def transfer():
    """A(s) = N(s)/D(s) with D(0) = 1, as coefficient lists in ascending powers of s."""
    solution = sp.solve(node_equations(), [v1, v2, vout], dict=True)[0]
    numerator, denominator = sp.fraction(sp.cancel(sp.together(solution[vout] / vin)))
    numerator = sp.Poly(sp.expand(numerator), s)
    denominator = sp.Poly(sp.expand(denominator), s)
    constant = denominator.coeff_monomial(1)
    num = [sp.factor(sp.cancel(numerator.coeff_monomial(s**k) / constant)) for k in range(numerator.degree() + 1)]
    den = [sp.factor(sp.cancel(denominator.coeff_monomial(s**k) / constant)) for k in range(denominator.degree() + 1)]
    return tuple(num), tuple(den)


def _leading(expression):
    """Lowest-order term in eps once the paper's assumptions are substituted."""
    scaled = sp.expand(sp.cancel(expression.subs(ASSUMED, simultaneous=True)))
    series = sp.Poly(sp.expand(scaled * eps**6), eps)
    power = min(monomial[0] for monomial in series.monoms())
    return sp.factor(series.coeff_monomial(eps**power))


@lru_cache(maxsize=None)
def factored():
    """Dominant pole, the second-order factor 1 + a s + b s^2, and the zeros, to leading order."""
    num, den = transfer()
    d1, d2, d3 = (_leading(den[k]) for k in (1, 2, 3))
    dc = _leading(num[0])
    n1, n2 = (sp.factor(_leading(num[k]) / dc) for k in (1, 2))
    return {
        "dc": dc,
        "p1": sp.factor(1 / d1),
        "a": sp.factor(d2 / d1),
        "b": sp.factor(d3 / d1),
        "numerator": 1 + n1 * s + n2 * s**2,
    }


@lru_cache(maxsize=None)
def derived():
    """Natural frequency and damping from the second-order factor, exact and for gm3 >> gm2."""
    parts = factored()
    natural = sp.sqrt(1 / parts["b"])
    exact = sp.simplify(parts["a"] * natural / 2)
    ratio = sp.Symbol("delta", positive=True)
    small = sp.simplify(exact.subs(gm2, ratio * gm3))
    leading = sp.simplify(sp.series(small, ratio, 0, 0).removeO().subs(ratio, gm2 / gm3))
    cm2_exact = sp.solve(sp.Eq(exact, zeta), Cm2)
    cm2_leading = sp.solve(sp.Eq(leading, zeta), Cm2)
    cm2_printed = sp.solve(sp.Eq(PRINTED_ZETA, zeta), Cm2)
    if not (len(cm2_exact) == len(cm2_leading) == len(cm2_printed) == 1):
        raise NmcError("the damping forms do not give a single Cm2")

    # phase margin of wu/s over the second-order factor, zeros neglected, with y = wn/wu
    y = sp.Symbol("y", positive=True)
    tangent = sp.Symbol("t", positive=True)
    reciprocal = sp.expand((s * (1 + 2 * zeta * s / wn + s**2 / wn**2) / wu).subs(s, sp.I * wu).subs(wn, y * wu))
    condition = sp.im(reciprocal) + tangent * sp.re(reciprocal)
    roots = sp.solve(sp.Eq(sp.numer(sp.together(condition)), 0), y)
    roots = [root for root in roots if root.subs({tangent: 1, zeta: 1}).evalf() > 0]
    if len(roots) != 1:
        raise NmcError("the phase condition does not give a single wn/wu")
    wn_over_wu = roots[0].subs(tangent, sp.tan(pm))
    cm1_general = wn_over_wu * gm1 / wn
    cm1_eq9 = sp.factor(cm1_general.subs(wn, natural).subs(Cm2, cm2_leading[0]))
    return {
        "wn": natural,
        "zeta_exact": exact,
        "zeta_leading": leading,
        "cm2_exact": sp.factor(cm2_exact[0]),
        "cm2_leading": sp.factor(cm2_leading[0]),
        "cm2_printed": sp.factor(cm2_printed[0]),
        "wn_over_wu": wn_over_wu,
        "cm1_general": cm1_general,
        "cm1_eq9": cm1_eq9,
    }


@lru_cache(maxsize=None)
def _numeric(name):
    expression = derived()[name]
    arguments = [gm1, gm2, gm3, Cm1, Cm2, CL, zeta, pm, wn]
    return sp.lambdify(arguments, expression, "math")


def _call(name, **values):
    order = ("gm1", "gm2", "gm3", "cm1", "cm2", "cl", "zeta", "pm", "wn")
    return float(_numeric(name)(*(values.get(key, 0.0) for key in order)))


# checked inputs

def positive(field, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise NmcError(f"{field}: expected a number, found {value!r}")
    if value <= 0:
        raise NmcError(f"{field}: must be above 0, found {value:g}")
    return float(value)


def mirror_pole(value):
    """The input stage's mirror pole in Hz; infinity leaves it out."""
    if value == math.inf:
        return value
    return positive("mirror", value)


def not_negative(field, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise NmcError(f"{field}: expected a number, found {value!r}")
    if value < 0:
        raise NmcError(f"{field}: must not be negative, found {value:g}")
    return float(value)


def margin_degrees(field, value):
    value = positive(field, value)
    if value >= 90:
        raise NmcError(f"{field}: must lie between 0 and 90 deg, found {value:g}")
    return value


def _above_gm2(gm2_value, gm3_value):
    if gm3_value <= gm2_value:
        raise NmcError(f"gm3: the exact damping needs gm3 above gm2, found gm3 = {gm3_value:g} and gm2 = {gm2_value:g}")


# closed forms, numeric

def natural_frequency(gm2_value, gm3_value, cm2_value, cl_value):
    """Equation (6), which the derivation reproduces; rad/s."""
    return _call("wn", gm2=gm2_value, gm3=gm3_value, cm2=cm2_value, cl=cl_value)


def damping(form, gm2_value, gm3_value, cm2_value, cl_value):
    values = {"gm2": gm2_value, "gm3": gm3_value, "cm2": cm2_value, "cl": cl_value}
    if form == "exact":
        _above_gm2(gm2_value, gm3_value)
        return _call("zeta_exact", **values)
    if form == "leading":
        return _call("zeta_leading", **values)
    if form == "printed":
        return float(sp.N(PRINTED_ZETA.subs({gm2: gm2_value, gm3: gm3_value, Cm2: cm2_value, CL: cl_value})))
    raise NmcError(f"damping form: expected exact, leading or printed, found {form!r}")


def cm2_for(form, zeta_value, gm2_value, gm3_value, cl_value):
    values = {"gm2": gm2_value, "gm3": gm3_value, "cl": cl_value, "zeta": zeta_value}
    if form == "exact":
        _above_gm2(gm2_value, gm3_value)
    if form not in ("exact", "leading", "printed"):
        raise NmcError(f"damping form: expected exact, leading or printed, found {form!r}")
    return _call(f"cm2_{form}", **values)


def gm3_eq9(gm1_value, cm1_value, cl_value, zeta_value, pm_degrees):
    """Equation (9) solved for gm3."""
    cm1_per_gm3 = _call("cm1_eq9", gm1=gm1_value, gm3=1.0, cl=cl_value, zeta=zeta_value, pm=math.radians(pm_degrees))
    return cm1_per_gm3 / cm1_value


def cm1_eq9(gm1_value, gm3_value, cl_value, zeta_value, pm_degrees):
    return _call("cm1_eq9", gm1=gm1_value, gm3=gm3_value, cl=cl_value, zeta=zeta_value, pm=math.radians(pm_degrees))


def pm_eq9(gm1_value, gm3_value, cm1_value, cl_value, zeta_value):
    """The phase margin that equation (9) promises for a given Cm1, in degrees."""
    k = cm1_value * gm3_value / (2 * zeta_value * gm1_value * cl_value)
    return math.degrees(math.atan((k * k - 1) / (2 * zeta_value * k)))


# full response

@dataclass(frozen=True)
class Point:
    gm1: float
    gm2: float
    gm3: float
    cm1: float
    cm2: float
    cl: float
    r1: float
    r2: float
    r3: float
    c1: float = 0.0
    c2: float = 0.0
    mirror: float = math.inf

    @classmethod
    def with_gains(cls, gains_db, **values):
        if len(gains_db) == 1:
            gains_db = tuple(gains_db) * 3
        if len(gains_db) != 3:
            raise NmcError(f"stage_gain: expected one value or three, found {len(gains_db)}")
        for gain in gains_db:
            positive("stage_gain", gain)
        gains = [10 ** (gain / 20) for gain in gains_db]
        return cls(
            r1=gains[0] / values["gm1"], r2=gains[1] / values["gm2"], r3=gains[2] / values["gm3"], **values
        )

    def check(self):
        for field in ("gm1", "gm2", "gm3", "cm1", "cm2", "cl", "r1", "r2", "r3"):
            positive(field, getattr(self, field))
        for field in ("c1", "c2"):
            not_negative(field, getattr(self, field))
        mirror_pole(self.mirror)
        return self


@lru_cache(maxsize=None)
def _coefficient_functions():
    num, den = transfer()
    arguments = [gm1, gm2, gm3, R1, R2, R3, C1, C2, Cm1, Cm2, CL]
    return (
        [sp.lambdify(arguments, coefficient, "math") for coefficient in num],
        [sp.lambdify(arguments, coefficient, "math") for coefficient in den],
    )


def coefficients(point, mirror=True):
    """Numerator and denominator of A(s), highest power first, for numpy.polyval.

    The mirror pole of the input stage (Hz) divides gm1 by 1 + s/wm; mirror=False leaves it out.
    """
    point.check()
    values = (point.gm1, point.gm2, point.gm3, point.r1, point.r2, point.r3, point.c1, point.c2, point.cm1, point.cm2, point.cl)
    num, den = _coefficient_functions()
    num = np.array([function(*values) for function in reversed(num)])
    den = np.array([function(*values) for function in reversed(den)])
    if mirror and math.isfinite(point.mirror):
        den = np.polymul(den, [1 / (2 * np.pi * point.mirror), 1.0])
    return num, den


def loop_gain(point, frequencies):
    """Unity-feedback loop gain -A(j 2 pi f) of the unfactored model."""
    num, den = coefficients(point)
    jw = 2j * np.pi * np.asarray(frequencies, dtype=float)
    return -np.polyval(num, jw) / np.polyval(den, jw)


@dataclass(frozen=True)
class Margin:
    gain_db: float
    ugf: float
    pm: float


class LoopError(NmcError):
    pass


START_PHASE_LIMIT = 45.0


def margin(frequencies, gain):
    """Gain, unity-gain frequency and phase margin of a sampled loop gain.

    The phase is unwrapped from the first point, which must lie near 0 deg.  The margin is the least of
    180 deg plus the phase at every unity crossing, and it is negative when the phase reaches -180 deg
    while the magnitude is still above 1.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequencies.ndim != 1 or frequencies.shape != gain.shape or len(frequencies) < 2:
        raise LoopError("loop gain: expected two equal-length sweeps of at least two points")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gain))):
        raise LoopError("loop gain: the sweep holds a value that is not finite")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise LoopError("loop gain: frequencies must be positive and rising")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > START_PHASE_LIMIT:
        raise LoopError(
            f"loop gain: phase at {frequencies[0]:g} Hz is {phase[0]:.1f} deg, not near 0 deg, so the loop sign is wrong"
        )
    magnitude_db = 20 * np.log10(np.abs(gain))
    if magnitude_db[0] <= 0:
        raise LoopError(f"loop gain: {magnitude_db[0]:.2f} dB at {frequencies[0]:g} Hz, so it never crosses 1")
    above = magnitude_db > 0
    if above[-1]:
        raise LoopError(f"loop gain: still above 1 at {frequencies[-1]:g} Hz, the end of the sweep")

    crossings = np.nonzero(above[:-1] != above[1:])[0]
    logf = np.log10(frequencies)
    crossing_f, crossing_phase = [], []
    for index in crossings:
        fraction = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
        crossing_f.append(10 ** (logf[index] + fraction * (logf[index + 1] - logf[index])))
        crossing_phase.append(phase[index] + fraction * (phase[index + 1] - phase[index]))
    worst = 180 + min(crossing_phase)
    last = crossings[-1]
    lowest = 180 + phase[: last + 1][above[: last + 1]].min()
    if lowest <= 0:
        worst = min(worst, lowest)
    return Margin(gain_db=float(magnitude_db[0]), ugf=float(crossing_f[0]), pm=float(worst))


POINTS_PER_DECADE = 400


def full_response(point):
    """Margin of the unfactored loop gain, swept from 1 Hz or from well below the dominant pole."""
    num, den = coefficients(point)
    dc = -num[-1] / den[-1]
    if dc <= 0:
        raise LoopError(f"loop gain: {dc:g} at DC, so the loop sign is wrong")
    singular = np.abs(np.concatenate([np.roots(num), np.roots(den)])) / (2 * np.pi)
    singular = singular[singular > 0]
    start = min(1.0, singular.min() / 100)
    stop = singular.max() * 100
    decades = math.log10(stop / start)
    frequencies = np.logspace(math.log10(start), math.log10(stop), int(decades * POINTS_PER_DECADE) + 1)
    result = margin(frequencies, loop_gain(point, frequencies))
    return replace(result, gain_db=float(20 * math.log10(dc)))


# acceptance: equations (6) to (9)

def acceptance(gm1_value, gm2_value, zeta_value, pm_degrees, cl_value, cm1_value=None, gbw=None, c1=0.0, c2=0.0, gains_db=(40.0,)):
    """gm3 from equation (9), Cm2 in three forms, and the phase margin of the full response."""
    gm1_value = positive("gm1", gm1_value)
    gm2_value = positive("gm2", gm2_value)
    zeta_value = positive("zeta", zeta_value)
    pm_degrees = margin_degrees("pm", pm_degrees)
    cl_value = positive("cl", cl_value)
    c1 = not_negative("c1", c1)
    c2 = not_negative("c2", c2)
    if (cm1_value is None) == (gbw is None):
        raise NmcError("cm1: give either cm1 or gbw")
    if gbw is not None:
        cm1_value = gm1_value / (2 * math.pi * positive("gbw", gbw))
    cm1_value = positive("cm1", cm1_value)

    gm3_value = gm3_eq9(gm1_value, cm1_value, cl_value, zeta_value, pm_degrees)
    _above_gm2(gm2_value, gm3_value)
    results = {
        "gm1": gm1_value,
        "gm2": gm2_value,
        "gm3": gm3_value,
        "cm1": cm1_value,
        "cm2": cm2_for("leading", zeta_value, gm2_value, gm3_value, cl_value),
        "cm2_exact": cm2_for("exact", zeta_value, gm2_value, gm3_value, cl_value),
        "cm2_printed": cm2_for("printed", zeta_value, gm2_value, gm3_value, cl_value),
    }
    for form in ("leading", "exact", "printed"):
        results[f"zeta_{form}"] = damping(form, gm2_value, gm3_value, results["cm2"], cl_value)
    results["wn"] = natural_frequency(gm2_value, gm3_value, results["cm2"], cl_value)
    results["gbw"] = gm1_value / (2 * math.pi * cm1_value)
    results["pm_eq9"] = pm_eq9(gm1_value, gm3_value, cm1_value, cl_value, zeta_value)

    values = dict(gm1=gm1_value, gm2=gm2_value, gm3=gm3_value, cm1=cm1_value, cl=cl_value, c1=c1, c2=c2)
    full = full_response(Point.with_gains(gains_db, cm2=results["cm2"], **values))
    exact = full_response(Point.with_gains(gains_db, cm2=results["cm2_exact"], **values))
    results.update(gain_db=full.gain_db, ugf_full=full.ugf, pm_full=full.pm, ugf_full_exact=exact.ugf, pm_full_exact=exact.pm)
    return results


def is_paper_point(gm1_value, gm2_value, zeta_value, pm_degrees, cl_value):
    given = {"gm1": gm1_value, "gm2": gm2_value, "zeta": zeta_value, "pm": pm_degrees, "cl": cl_value}
    return all(math.isclose(given[key], PAPER_POINT[key], rel_tol=1e-9) for key in PAPER_POINT)


# search on the full response

def damping_full(point):
    """Damping of the two non-dominant poles of the unfactored denominator (above 1 when both are real)."""
    _, den = coefficients(point, mirror=False)
    poles = np.roots(den)
    poles = poles[np.argsort(np.abs(poles))]
    if len(poles) != 3 or np.any(poles.real >= 0) or abs(poles[0].imag) > 1e-9 * abs(poles[0]):
        raise LoopError("denominator: expected a real dominant pole and two more in the left half-plane")
    second, third = poles[1], poles[2]
    return float(np.real(-(second + third) / (2 * np.sqrt(second * third))))


@dataclass(frozen=True)
class Design:
    ratio: float
    gm2: float
    cm1: float
    cm2: float
    ugf: float
    pm: float
    gain_db: float
    zeta: float


BRACKET_STEPS = 60
FIT_ITERATIONS = 40
RATIO_GRID = 24
RATIO_ITERATIONS = 40


class SearchError(NmcError):
    pass


def _rising_root(field, function, start):
    """Where a rising function crosses 0, bracketed by halving or doubling from start."""
    low = high = start
    if function(start) >= 0:
        for _ in range(BRACKET_STEPS):
            low = high / 2
            if function(low) < 0:
                break
            high = low
        else:
            raise SearchError(f"{field}: still above the target at {low:g} F")
    else:
        for _ in range(BRACKET_STEPS):
            low, high = high, high * 2
            if function(high) >= 0:
                break
        else:
            raise SearchError(f"{field}: no value up to {high:g} F reaches the target")
    return optimize.brentq(function, low, high, xtol=low * 1e-12, rtol=1e-10, maxiter=200)


def design_at(ratio, gm1_value, gm3_value, cl_value, zeta_value, pm_target, c1=0.0, c2=0.0, gains_db=(40.0,), mirror=math.inf):
    """For one gm3/gm2, the least Cm1 that reaches the margin and the Cm2 that gives the damping, both on the full response."""
    if ratio <= 1:
        raise NmcError(f"ratio: the exact damping needs gm3 above gm2, found gm3/gm2 = {ratio:g}")
    gm2_value = gm3_value / ratio

    def make_point(cm1_value, cm2_value):
        return Point.with_gains(
            gains_db, gm1=gm1_value, gm2=gm2_value, gm3=gm3_value, cm1=cm1_value, cm2=cm2_value, cl=cl_value, c1=c1, c2=c2,
            mirror=mirror,
        )

    def least_cm1(cm1_value, cm2_value):
        return _rising_root("cm1", lambda value: full_response(make_point(value, cm2_value)).pm - pm_target, cm1_value)

    cm1_value = cm1_eq9(gm1_value, gm3_value, cl_value, zeta_value, pm_target)
    cm2_value = cm2_for("exact", zeta_value, gm2_value, gm3_value, cl_value)
    for _ in range(FIT_ITERATIONS):
        cm1_value = least_cm1(cm1_value, cm2_value)
        previous = cm2_value
        cm2_value = _rising_root("cm2", lambda value: damping_full(make_point(cm1_value, value)) - zeta_value, cm2_value)
        if abs(cm2_value / previous - 1) < 1e-7:
            break
    else:
        raise SearchError(f"cm2: margin and damping do not settle together at gm3/gm2 = {ratio:g}")
    cm1_value = least_cm1(cm1_value, cm2_value)
    point = make_point(cm1_value, cm2_value)
    full = full_response(point)
    return Design(
        ratio=ratio,
        gm2=gm2_value,
        cm1=cm1_value,
        cm2=cm2_value,
        ugf=full.ugf,
        pm=full.pm,
        gain_db=full.gain_db,
        zeta=damping_full(point),
    )


def fastest(designs):
    """The design with the highest unity-gain frequency; the first one on a tie."""
    designs = list(designs)
    if not designs:
        raise SearchError("ratio: no gm3/gm2 in the range reaches the margin and damping")
    best = designs[0]
    for design in designs[1:]:
        if design.ugf > best.ugf:
            best = design
    return best


def search(gm1_value, gm3_value, cl_value, zeta_value, pm_target, c1=0.0, c2=0.0, gains_db=(40.0,), ratio=None, ratio_range=(1.25, 100.0), mirror=math.inf):
    """Cm1, gm3/gm2 and Cm2 that reach the margin and damping with the highest unity-gain frequency."""
    gm1_value = positive("gm1", gm1_value)
    gm3_value = positive("gm3", gm3_value)
    cl_value = positive("cl", cl_value)
    zeta_value = positive("zeta", zeta_value)
    pm_target = margin_degrees("pm", pm_target)
    c1 = not_negative("c1", c1)
    c2 = not_negative("c2", c2)
    arguments = (gm1_value, gm3_value, cl_value, zeta_value, pm_target, c1, c2, gains_db, mirror_pole(mirror))
    if ratio is not None:
        return design_at(positive("ratio", ratio), *arguments)

    low, high = ratio_range
    grid = np.geomspace(low, high, RATIO_GRID)
    designs = []
    for value in grid:
        try:
            designs.append(design_at(float(value), *arguments))
        except SearchError:
            continue
    best = fastest(designs)
    index = int(np.argmin(np.abs(grid - best.ratio)))
    bounds = (grid[max(index - 1, 0)], grid[min(index + 1, len(grid) - 1)])
    refined = optimize.minimize_scalar(
        lambda value: -design_at(value, *arguments).ugf,
        bounds=bounds,
        method="bounded",
        options={"maxiter": RATIO_ITERATIONS, "xatol": 1e-4},
    )
    return fastest([best, design_at(float(refined.x), *arguments)])


# slew, in the device names of Fig. 2

def slew_rates(i17, i15, i1_peak, cm2_value, cl_value):
    """SR2 = I(M17)/Cm2 and SR3 = (2 I(M15) - I1,peak - I(M17))/CL, in V/s."""
    i17 = positive("i17", i17)
    i15 = positive("i15", i15)
    i1_peak = not_negative("i1_peak", i1_peak)
    cm2_value = positive("cm2", cm2_value)
    cl_value = positive("cl", cl_value)
    sr2 = i17 / cm2_value
    sr3 = (2 * i15 - i1_peak - i17) / cl_value
    if sr3 <= 0:
        raise NmcError(f"i15: 2 I(M15) must exceed I1,peak + I(M17), found {2 * i15:g} A against {i1_peak + i17:g} A")
    return sr2, sr3, min(sr2, sr3)


def rise_time(step, slew_rate, tau):
    """10 to 90 % time of a step that slews at slew_rate until its slope matches a settling of time constant tau."""
    step = positive("step", step)
    slew_rate = positive("slew_rate", slew_rate)
    tau = positive("tau", tau)
    linear = slew_rate * tau
    end_of_slew = max(step - linear, 0.0)
    remaining = min(linear, step)
    start = end_of_slew / slew_rate

    def time_at(level):
        if level <= end_of_slew:
            return level / slew_rate
        return start + tau * math.log(remaining / (step - level))

    return time_at(0.9 * step) - time_at(0.1 * step)


def slew_vus(step, slew_rate, tau):
    """The bench's figure: 0.8 times the step over the 10 to 90 % time, in V/us."""
    return 0.8 * step / rise_time(step, slew_rate, tau) * 1e-6
