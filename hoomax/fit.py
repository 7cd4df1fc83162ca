# ----------------------------------------------------------------------------
# fit.py: model parameters from block simulation records
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from hoomax import model


class FitError(ValueError):
    """A record that cannot give the parameters asked of it."""


@dataclass(frozen=True)
class Fitted:
    """Parameters and the largest residual of one fit."""

    values:   dict
    residual: float


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def record(name, sweep, *values, low=None, high=None, points=8):
    """Checked copies of a sweep and its vectors, covering [low, high] in rising order."""
    if sweep is None or any(value is None for value in values):
        raise FitError(f"{name}: a vector of the record is missing")
    sweep = np.asarray(sweep)
    arrays = [np.asarray(value) for value in values]
    if sweep.ndim != 1 or sweep.size < points:
        raise FitError(f"{name}: {sweep.size} points, at least {points} are needed")
    for array in arrays:
        if array.shape != sweep.shape:
            raise FitError(f"{name}: a vector of {array.size} points against a sweep of {sweep.size}")
    for array in [sweep] + arrays:
        if not np.all(np.isfinite(array)):
            raise FitError(f"{name}: the record holds values that are not finite")

    sweep = sweep.real
    if np.any(np.diff(sweep) <= 0):
        raise FitError(f"{name}: the sweep does not rise")
    span = sweep[-1] - sweep[0]
    tolerance = 1e-6 * span
    if low is not None and sweep[0] > low + tolerance:
        raise FitError(f"{name}: the sweep starts at {sweep[0]:g}, after {low:g}")
    if high is not None and sweep[-1] < high - tolerance:
        raise FitError(f"{name}: the sweep ends at {sweep[-1]:g}, before {high:g}; the record is truncated")
    return (sweep, *arrays)


def nested_sweeps(sweeps):
    """One rising record from sweeps given finest first, each wider one adding only its points beyond."""
    inputs, outputs, covered = [], [], -1.0
    for sweep, values in sweeps:
        sweep, values = np.asarray(sweep), np.asarray(values)
        if sweep.size == 0 or sweep.shape != values.shape:
            raise FitError("nested sweeps: a sweep is empty or its vector has another length")
        outside = np.abs(sweep) > covered
        inputs.append(sweep[outside])
        outputs.append(values[outside])
        covered = max(covered, float(np.max(np.abs(sweep))))
    inputs, outputs = np.concatenate(inputs), np.concatenate(outputs)
    order = np.argsort(inputs)
    return inputs[order], outputs[order]


# ----------------------------------------------------------------------------
# Input block
# ----------------------------------------------------------------------------

def input_branches(x, i1, i2, full_scale=model.FULL_SCALE):
    """I1dc, a1, I2dc and a2 by straight lines over the full-scale sweep."""
    x, i1, i2 = record("input DC sweep", x, i1, i2, low=-full_scale, high=full_scale)
    slope_1, dc_1 = np.polyfit(x, i1, 1)
    slope_2, dc_2 = np.polyfit(x, i2, 1)
    residual = max(
        np.max(np.abs(i1 - (dc_1 + slope_1 * x))),
        np.max(np.abs(i2 - (dc_2 + slope_2 * x))),
    )
    return Fitted({"i1_dc": dc_1, "gain_1": -slope_1, "i2_dc": dc_2, "gain_2": slope_2}, residual)


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

CORE_SHAPE = ("g_pos", "g_neg", "i_zero", "crossover_depth", "crossover_width", "handover_width")


def core_shape(d, iout, full_scale=model.FULL_SCALE):
    """Half-wave gains, offset, crossover depth and width, and hand-over width."""
    d, iout = record("core DC sweep", d, iout, low=-0.95 * full_scale, high=0.95 * full_scale, points=40)
    near = np.abs(d) < 0.05 * full_scale
    if np.count_nonzero(near) < 20:
        raise FitError("core DC sweep: fewer than 20 points within 1 uA of zero, the crossover is not resolved")

    # Starting values: the outer lines for the gains, the zero point for the offset.
    outer = np.abs(d) > 0.5 * full_scale
    positive, negative = outer & (d > 0), outer & (d < 0)
    if np.count_nonzero(positive) < 3 or np.count_nonzero(negative) < 3:
        raise FitError("core DC sweep: too few points beyond half scale on one side")
    g_pos, line_pos = np.polyfit(d[positive], iout[positive], 1)
    g_neg, line_neg = np.polyfit(-d[negative], iout[negative], 1)
    i_zero = float(iout[np.argmin(np.abs(d))])
    depth = max(0.5 * (line_pos + line_neg) - i_zero, 1e-9)

    # Currents in nA and widths in uA keep the solver's variables near unity.
    scale = np.array([1.0, 1.0, 1e-9, 1e-9, 1e-6, 1e-9])
    start = np.array([g_pos, g_neg, i_zero, depth, 0.1 * full_scale, 10e-9]) / scale
    lower = np.array([0.5, 0.5, -np.inf, -np.inf, 1e-3, 0.0])
    upper = np.array([2.0, 2.0, np.inf, np.inf, full_scale / 1e-6, 1e3])

    def residuals(values):
        core = shape_core(values * scale)
        return (core.output(d) - iout) / 1e-9

    result = least_squares(residuals, start, bounds=(lower, upper), x_scale="jac")
    if not result.success:
        raise FitError(f"core DC sweep: the fit did not converge ({result.message})")
    values = dict(zip(CORE_SHAPE, result.x * scale))
    return Fitted(values, float(np.max(np.abs(result.fun))) * 1e-9)


def shape_core(values):
    names = dict(zip(CORE_SHAPE, values))
    return model.Core(**names, go_0=0.0, go_1=0.0, go_2=0.0, v_ref=0.0)


def core_conductance(voltage, levels, currents, low=1.0, high=1.9):
    """go0, go1 and go2 from IOUT against its voltage at several half differences d.

    currents[k] is the IOUT record against voltage at d = levels[k]; go(d) is
    minus the slope of a straight line through each record."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 3 or len(currents) != levels.size:
        raise FitError("core conductance: at least 3 levels of d, each with its record, are needed")
    slopes, residual = [], 0.0
    for level, current in zip(levels, currents):
        v, i = record(f"core conductance at d = {level:g} A", voltage, current, low=low, high=high, points=5)
        slope, intercept = np.polyfit(v, i, 1)
        slopes.append(-slope)
        residual = max(residual, float(np.max(np.abs(i - (intercept + slope * v)))))
    magnitude = np.abs(levels)
    if np.unique(np.round(magnitude / 1e-9)).size < 3:
        raise FitError("core conductance: fewer than 3 distinct |d| levels")
    go_2, go_1, go_0 = np.polyfit(magnitude, slopes, 2)
    spread = float(np.max(np.abs(np.polyval([go_2, go_1, go_0], magnitude) - slopes)))
    return Fitted({"go_0": go_0, "go_1": go_1, "go_2": go_2, "go_spread": spread}, residual)


# ----------------------------------------------------------------------------
# Pole and noise
# ----------------------------------------------------------------------------

def pole(frequency, response, high):
    """DC gain G and pole fp of H = G / (1 + j f / fp), fitted up to the frequency high."""
    frequency, response = record("AC response", frequency, response, high=high, points=10)
    band = frequency <= high * (1 + 1e-9)
    if np.count_nonzero(band) < 10:
        raise FitError(f"AC response: fewer than 10 points up to {high:g} Hz")
    f, h = frequency[band], response[band]

    # 1/H = (1 + j f / fp) / G is linear in 1/G and 1/(G fp).
    inverse = 1.0 / h
    gain = 1.0 / float(np.mean(inverse.real))
    slope = float(np.sum(inverse.imag * f) / np.sum(f * f))
    if not (gain != 0 and slope * gain > 0):
        raise FitError("AC response: the phase does not lag, so it holds no pole")
    start = np.array([abs(gain), math.log(1.0 / (slope * gain))])
    sign = math.copysign(1.0, gain)

    def residuals(values):
        fitted = sign * values[0] / (1 + 1j * f / math.exp(values[1]))
        error = (fitted - h) / abs(values[0])
        return np.concatenate([error.real, error.imag])

    result = least_squares(residuals, start)
    if not result.success:
        raise FitError(f"AC response: the pole fit did not converge ({result.message})")
    values = {"gain": sign * result.x[0], "pole_hz": math.exp(result.x[1])}
    return Fitted(values, float(np.max(np.abs(result.fun))))


def noise(frequency, density, low=10.0, high=1e6):
    """Sw and fc of S(f) = Sw (1 + fc / f), from an output spectrum in A/sqrt(Hz)."""
    frequency, density = record("noise spectrum", frequency, density, low=low, high=high, points=10)
    power = np.asarray(density).real ** 2
    if not np.all(power > 0):
        raise FitError("noise spectrum: the density is not positive at every frequency")

    # The fit is in decibels, so every decade weighs the same.
    white = float(np.median(power[frequency >= 0.1 * frequency[-1]]))
    corner = max((power[0] / white - 1.0) * frequency[0], 1.0)
    start = np.array([math.log(white), math.log(corner)])

    def residuals(values):
        fitted = model.noise_density(frequency, math.exp(values[0]), math.exp(values[1]))
        return 10 * np.log10(fitted / power)

    result = least_squares(residuals, start)
    if not result.success:
        raise FitError(f"noise spectrum: the fit did not converge ({result.message})")
    values = {"noise_white": math.exp(result.x[0]), "flicker_corner": math.exp(result.x[1])}
    return Fitted(values, float(np.max(np.abs(result.fun))))
