"""The loop bench's loop gain fitted to equation (3) of "A three-stage NMC operational amplifier with enhanced slew
rate for switched-capacitor circuits" (Section 3.2), with the input stage's mirror pole as in the tool's own model."""

import itertools
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from . import nmc

# a prediction stands when it lies within this fraction of the bench
AGREEMENT = 0.25

HEADER = ("frequency", "loop_gain", "loop_gain")
BAND_DECADES = 1.0
BAND_POINTS = 50
RMS_LIMIT = 0.01
EVALUATIONS = 400
BOUND_MARGIN = 1e-3
NAMES = ("gain", "dominant", "natural", "zeta", "rhp_zero", "lhp_zero", "mirror")


class FitError(ValueError):
    pass


def read_loop_gain(path):
    """Frequency and complex loop gain from the bench's wrdata file (one scale column, real and imaginary parts)."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FitError(f"{path}: cannot be read ({error.strerror})") from None
    if not lines or tuple(lines[0].split()) != HEADER:
        raise FitError(f"{path}: expected the header '{' '.join(HEADER)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 3:
            raise FitError(f"{path}: line {number} holds {len(fields)} values, 3 expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"{path}: line {number} is not three numbers: '{line.strip()}'") from None
    if len(rows) < 2:
        raise FitError(f"{path}: fewer than two points")
    data = np.array(rows)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def response(parameters, frequency):
    """Equation (3) as a loop gain at unity feedback, with gm1 over 1 + s/wm; parameters in NAMES order, in Hz."""
    gain, dominant, natural, zeta, rhp_zero, lhp_zero, mirror = parameters
    s = 1j * np.asarray(frequency, dtype=float)
    numerator = (1 - s / rhp_zero) * (1 + s / lhp_zero)
    denominator = (1 + s / dominant) * (1 + 2 * zeta * s / natural + (s / natural) ** 2) * (1 + s / mirror)
    return gain * numerator / denominator


@dataclass(frozen=True)
class Fit:
    gain: float
    dominant: float
    natural: float
    zeta: float
    rhp_zero: float
    lhp_zero: float
    mirror: float
    ugf: float
    rms: float
    band: tuple

    def equation3(self):
        """The ratios of equation (3) that the fit fixes: gm3/gm2, Cm1/Cm2, CL/Cm2 and gm1/Cm1 in Hz.

        The numerator 1 - (Cm2/gm3) s - (Cm1 Cm2/(gm2 gm3)) s^2 has its right half-plane zero below the other one.
        """
        wz, wl, wn = (2 * math.pi * value for value in (self.rhp_zero, self.lhp_zero, self.natural))
        cm2_gm3 = 1 / wz - 1 / wl
        if cm2_gm3 <= 0:
            raise FitError(
                f"fit: right half-plane zero {self.rhp_zero:.4g} Hz not below the other one at {self.lhp_zero:.4g} Hz, "
                "so the zeros do not map onto equation (3)"
            )
        cm2_gm2 = 2 * self.zeta / wn + cm2_gm3
        return {
            "gm3_over_gm2": cm2_gm2 / cm2_gm3,
            "cm1_over_cm2": 1 / (wz * wl * cm2_gm3 * cm2_gm2),
            "cl_over_cm2": 1 / (wn * wn * cm2_gm3 * cm2_gm2),
            "gbw": self.gain * self.dominant,
        }


def _residual(logs, frequency, gain):
    ratio = np.log(response(10.0**logs, frequency) / gain)
    return np.concatenate([ratio.real, ratio.imag])


def _first_fall(parameters, low, high):
    """First fall of the fitted model's magnitude through 1 between low and high, in Hz."""
    grid = np.logspace(math.log10(low), math.log10(high), 2001)
    below = np.nonzero(np.abs(response(parameters, grid)) < 1)[0]
    if not len(below) or below[0] == 0:
        raise FitError(f"fit: the fitted model does not fall through 1 between {low:.4g} and {high:.4g} Hz")
    index = below[0]

    def log_magnitude(log_f):
        return math.log(abs(response(parameters, 10.0**log_f)))

    return 10.0 ** brentq(log_magnitude, math.log10(grid[index - 1]), math.log10(grid[index]), xtol=1e-12)


def fit(frequency, gain):
    """Equation (3) with the mirror pole, fitted in log magnitude and phase from the sweep's first point to a decade
    above the measured unity-gain frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    try:
        measured = nmc.margin(frequency, gain)
    except nmc.NmcError as error:
        raise FitError(str(error)) from None

    # band
    top = measured.ugf * 10**BAND_DECADES
    if frequency[-1] < top:
        raise FitError(f"fit: the sweep ends at {frequency[-1]:.4g} Hz, below the band's top at {top:.4g} Hz")
    inside = frequency <= top
    if inside.sum() < BAND_POINTS:
        raise FitError(f"fit: {inside.sum()} points up to {top:.4g} Hz, {BAND_POINTS} needed")
    band_f, band_gain = frequency[inside], gain[inside]
    low, high = band_f[0], top

    # bounds, in log10 of V/V and Hz
    slowest, fastest = math.log10(low) - 3, math.log10(high) + 3
    lower = np.array([0.0, slowest, slowest, -2.0, slowest, slowest, slowest])
    upper = np.array([9.0, fastest, fastest, math.log10(20.0), fastest, fastest, fastest])

    # starts around the measured crossing, the dominant pole from the dc gain
    dc = abs(band_gain[0])
    ugf = measured.ugf
    best = None
    for zeta, natural, zeros in itertools.product((0.5, 1.5), (3, 10), ((3, 30), (30, 3))):
        start = np.log10([dc, ugf / dc, natural * ugf, zeta, zeros[0] * ugf, zeros[1] * ugf, 2 * ugf])
        start = np.clip(start, lower + 0.01, upper - 0.01)
        result = least_squares(_residual, start, args=(band_f, band_gain), bounds=(lower, upper), max_nfev=EVALUATIONS)
        if result.status > 0 and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise FitError("fit: the least-squares fit did not converge from any start")

    rms = math.sqrt(2 * best.cost / len(band_f))
    if rms > RMS_LIMIT:
        raise FitError(f"fit: residual {rms:.3g} (log magnitude and radians), above {RMS_LIMIT}, so equation (3) does not describe the loop")
    span = upper - lower
    for name, value, floor, ceiling, width in zip(NAMES, best.x, lower, upper, span):
        if value - floor < BOUND_MARGIN * width or ceiling - value < BOUND_MARGIN * width:
            raise FitError(f"fit: {name} ran to its bound ({10**value:.4g}), so the band does not fix it")
    parameters = tuple(float(value) for value in 10.0**best.x)
    return Fit(*parameters, ugf=_first_fall(parameters, low, high), rms=rms, band=(float(low), float(high)))


def agrees(name, plan, bench, limit=AGREEMENT):
    """Whether the plan lies within limit of the bench, as a fraction of the bench."""
    for role, value in (("plan", plan), ("bench", bench)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise FitError(f"{name}: {role} must be a positive number, found {value!r}")
    return abs(plan / bench - 1) <= limit
