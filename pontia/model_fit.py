# SPDX-License-Identifier: Apache-2.0
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pontia import MeasurementError

SETTINGS = (0, 1, 2, 3)
FIT_BAND = (2e6, 4e9)
REFERENCE_FREQUENCY = 100e6
ITERATIONS = 30


@dataclass(frozen=True)
class Rational:
    """numerator(s) / denominator(s), coefficients in ascending powers of s, denominator[0] = 1."""
    numerator: tuple
    denominator: tuple

    def __call__(self, s):
        return np.polyval(self.numerator[::-1], s) / np.polyval(self.denominator[::-1], s)

    def poles(self):
        return np.roots(self.denominator[::-1])


# READING

def read_complex(path, vectors):
    """Frequency and complex vectors from an ngspice wrdata file of an AC run."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3*vectors:
            raise MeasurementError(f"{path}:{number}: {len(fields)} columns, {3*vectors} expected for "
                                   f"{vectors} complex vectors")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
    if len(rows) < 10:
        raise MeasurementError(f"{path}: {len(rows)} points, too few for a fit")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: holds NaN or infinite values")
    frequency = table[:, 0]
    for column in range(3, 3*vectors, 3):
        if not np.allclose(table[:, column], frequency, rtol=1e-9):
            raise MeasurementError(f"{path}: frequency column {column + 1} differs from column 1")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequency does not increase")
    values = [table[:, 3*k + 1] + 1j*table[:, 3*k + 2] for k in range(vectors)]
    return frequency, values


# FITS

def fit_rational(frequency, response, numerator_order, denominator_order, band=FIT_BAND):
    """Least-squares rational fit by Sanathanan-Koerner iteration, on relative error within band.

    Errors count relative to the response, or to a thirtieth of its value at the reference frequency
    where it has fallen further, so the fit does not spend itself on the stop band. Refuses a fit with a
    pole in the right half-plane or one that misses the data by more than 50% where the response is
    within 20 dB of its reference value.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    unknowns = numerator_order + 1 + denominator_order
    if np.count_nonzero(inside) < 2*unknowns:
        raise MeasurementError(f"{np.count_nonzero(inside)} points between {band[0]:g} and {band[1]:g} Hz, "
                               f"too few for {unknowns} coefficients")
    if np.any(response[inside] == 0):
        raise MeasurementError("the response is zero inside the fit band")
    if not frequency[0] <= REFERENCE_FREQUENCY <= frequency[-1]:
        raise MeasurementError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz misses "
                               f"{REFERENCE_FREQUENCY:g} Hz")
    reference = np.interp(math.log10(REFERENCE_FREQUENCY), np.log10(frequency), np.abs(response))

    # Frequencies are scaled to the band's top so that the columns stay near unity.
    scale = 2*math.pi*band[1]
    x = 2j*math.pi*frequency[inside]/scale
    h = response[inside]
    weight = 1/np.maximum(np.abs(h), reference/30)
    previous = np.ones_like(h)
    for _ in range(ITERATIONS):
        columns = [x**k for k in range(numerator_order + 1)] + [-h*x**k for k in range(1, denominator_order + 1)]
        matrix = np.stack(columns, axis=1)*(weight/previous)[:, None]
        target = h*weight/previous
        stacked = np.vstack([matrix.real, matrix.imag])
        solution = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)[0]
        denominator = np.concatenate([[1.0], solution[numerator_order + 1:]])
        previous = np.polyval(denominator[::-1], x)
    numerator = solution[:numerator_order + 1]

    fitted = Rational(tuple(numerator/scale**np.arange(numerator_order + 1)),
                      tuple(denominator/scale**np.arange(denominator_order + 1)))
    if np.any(fitted.poles().real >= 0):
        raise MeasurementError(f"the fit has a pole in the right half-plane: {fitted.poles()}")
    judged = np.abs(h) >= reference/10
    error = np.max(np.abs(fitted(2j*math.pi*frequency[inside][judged])/h[judged] - 1))
    if error > 0.5:
        raise MeasurementError(f"the fit misses the response by {100*error:.0f}% within 20 dB of its "
                               f"reference value")
    return fitted


def split_cubic(denominator):
    """(tau, a1, a2) with 1 + d1 s + d2 s^2 + d3 s^3 = (1 + tau s)(1 + a1 s + a2 s^2).

    tau is the real pole's time constant; with three real poles, the fastest one.
    """
    if len(denominator) != 4 or denominator[0] != 1:
        raise MeasurementError("a cubic denominator with a constant term of 1 is needed")
    poles = np.roots(np.asarray(denominator, dtype=float)[::-1])
    real = [pole.real for pole in poles if abs(pole.imag) <= 1e-9*abs(pole)]
    if not real:
        raise MeasurementError("a real cubic has a real root")
    pole = min(real)
    tau = -1/pole
    _, a1, a2 = quotient(denominator, tau)
    return tau, a1, a2


def quotient(denominator, tau):
    """Coefficients of denominator / (1 + tau s), a cubic divided to a quadratic."""
    d0, d1, d2, d3 = denominator
    a2 = d3/tau
    a1 = (d2 - a2)/tau
    a0 = (d1 - a1)/tau
    return a0, a1, a2


def levels(frequency, response, reference):
    """log10 of frequency, level in dB and the level 3 dB under the one at reference."""
    frequency = np.asarray(frequency, dtype=float)
    level = 20*np.log10(np.abs(np.asarray(response)))
    if not frequency[0] <= reference <= frequency[-1]:
        raise MeasurementError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz misses {reference:g} Hz")
    logf = np.log10(frequency)
    return logf, level, np.interp(math.log10(reference), logf, level) - 3


def bandwidth(frequency, response, reference=REFERENCE_FREQUENCY):
    """-3 dB frequency against the response at reference, searched upward from it."""
    logf, level, target = levels(frequency, response, reference)
    start = np.searchsorted(logf, math.log10(reference))
    for index in range(max(start, 1), len(logf)):
        if level[index] < target <= level[index - 1]:
            share = (level[index - 1] - target)/(level[index - 1] - level[index])
            return 10**(logf[index - 1] + share*(logf[index] - logf[index - 1]))
    raise MeasurementError("the response never falls 3 dB below its value at the reference frequency")


def low_corner(frequency, response, reference=10e6):
    """-3 dB frequency against the response at reference, searched downward from it."""
    logf, level, target = levels(frequency, response, reference)
    start = np.searchsorted(logf, math.log10(reference))
    for index in range(min(start, len(logf) - 1), 0, -1):
        if level[index - 1] < target <= level[index]:
            share = (level[index] - target)/(level[index] - level[index - 1])
            return 10**(logf[index] - share*(logf[index] - logf[index - 1]))
    raise MeasurementError("the response never falls 3 dB below its reference value at low frequency")


def noise_fit(frequency, density, capacitance, resistance):
    """White, flicker and series-voltage terms of an input-referred noise density (A/sqrt(Hz)).

    The model puts its current noise at IN and its voltage noise in series with IN, so that
    behind a photodiode of capacitance C and series resistance R they refer to its current as
        S(f) = (white + flicker/f) (1 + (w R C)^2) + series (w C)^2.
    Returns (white A^2/Hz, flicker A^2, series V^2/Hz), each 0 or more, fitted on relative error.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float)**2
    if len(frequency) < 6 or np.any(power <= 0) or not np.all(np.isfinite(power)):
        raise MeasurementError("the noise density needs six or more positive, finite points")
    omega = 2*math.pi*frequency
    divider = 1 + (omega*resistance*capacitance)**2
    basis = np.stack([divider, divider/frequency, (omega*capacitance)**2], axis=1)/power[:, None]

    # Each subset of the three terms is tried and the best fit with no negative term is kept.
    best = None
    for mask in range(1, 8):
        chosen = [k for k in range(3) if mask >> k & 1]
        solution = np.linalg.lstsq(basis[:, chosen], np.ones(len(power)), rcond=None)[0]
        if np.any(solution < 0):
            continue
        residual = np.sum((basis[:, chosen] @ solution - 1)**2)
        if best is None or residual < best[0]:
            terms = np.zeros(3)
            terms[chosen] = solution
            best = (residual, terms)
    return tuple(best[1])


# MODEL PARAMETERS

def input_parameters(setting, fit):
    """Zin(s) = rin (1 + tzin s) / (1 + ain1 s + ain2 s^2)."""
    (b0, b1), (_, a1, a2) = fit.numerator, fit.denominator
    if b0 <= 0 or a1 <= 0 or a2 <= 0:
        raise MeasurementError(f"setting {setting}: input impedance fit with a non-positive coefficient")
    return {f"rin{setting}": b0, f"tzin{setting}": b1/b0, f"ain1{setting}": a1, f"ain2{setting}": a2}


def transimpedance_parameters(setting, fit):
    """Zt(s) = zt (1 + bt1 s + bt2 s^2) / ((1 + tpt s)(1 + at1 s + at2 s^2))."""
    n0, n1, n2 = fit.numerator
    if n0 <= 0:
        raise MeasurementError(f"setting {setting}: transimpedance fit with no positive gain")
    tau, a1, a2 = split_cubic(fit.denominator)
    if a1 <= 0 or a2 <= 0:
        raise MeasurementError(f"setting {setting}: transimpedance poles not in the left half-plane")
    return {f"zt{setting}": n0, f"bt1{setting}": n1/n0, f"bt2{setting}": n2/n0, f"tpt{setting}": tau,
            f"at1{setting}": a1, f"at2{setting}": a2}


def stage_parameters(gain_fit, buffer_fit):
    """Gain stage ag / (1 + ag1 s + ag2 s^2) and buffer ab / (1 + tb s)."""
    (ag,), (_, ag1, ag2) = gain_fit.numerator, gain_fit.denominator
    (ab,), (_, tb) = buffer_fit.numerator, buffer_fit.denominator
    if min(ag, ag1, ag2, ab, tb) <= 0:
        raise MeasurementError("gain stage or buffer fit with a non-positive coefficient")
    return {"ag": ag, "ag1": ag1, "ag2": ag2, "ab": ab, "tb": tb}


def model_card(name, parameters):
    """A .model line of the Verilog-A model pontia_rx."""
    for key, value in parameters.items():
        if not math.isfinite(value):
            raise MeasurementError(f"model parameter {key} is not a finite number")
    lines = [f".model {name} pontia_rx"] + [f"+ {key}={value:.9g}" for key, value in parameters.items()]
    return "\n".join(lines) + "\n"
