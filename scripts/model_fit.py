# Fits of the model's parameters to the block runs

import numpy as np

import wavefile as wf


def window_mean(time, values, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 3:
        raise wf.WaveError(f"fewer than 3 points in {start:.4g} to {stop:.4g} s")
    return float(np.mean(values[keep]))


def log_cubic(x, y, name, tolerance=0.01):
    """Fit ln y = c0 + c1 x + c2 x^2 + c3 x^3; every y must be positive."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 5:
        raise wf.WaveError(f"{name}: {len(x)} levels, need 5 for a cubic")
    if not np.all(y > 0):
        raise wf.WaveError(f"{name}: a level is zero or negative: {y}")
    coefficients = np.polyfit(x, np.log(y), 3)[::-1]
    residual = np.log(y) - np.polyval(coefficients[::-1], x)
    worst = float(np.max(np.abs(residual)))
    if worst > tolerance:
        raise wf.WaveError(f"{name}: the cubic misses a level by {worst * 100:.2f} %")
    return [float(c) for c in coefficients]


def log_cubic_value(coefficients, x):
    return float(np.exp(np.polyval(coefficients[::-1], x)))


def rough_crossing(x, y, target):
    """x where a positive y falls through target, by log-linear interpolation between the two
    levels around it. A stack that leaves saturation at the end of a sweep may bend the
    levels there, so only the pair around the target has to fall."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if not np.all(y > 0):
        raise wf.WaveError(f"levels are not all positive: {y}")
    for k in range(len(y) - 1):
        if y[k] >= target >= y[k + 1] and y[k] > y[k + 1]:
            share = np.log(y[k] / target) / np.log(y[k] / y[k + 1])
            return float(x[k] + share * (x[k + 1] - x[k]))
    raise wf.WaveError(f"no falling pair of levels around {target:.4g}: {y}")


def solve_falling(coefficients, target, low, high):
    """dv in [low, high] where the falling law exp(cubic) meets target."""
    f_low = log_cubic_value(coefficients, low) - target
    f_high = log_cubic_value(coefficients, high) - target
    if f_low < 0 or f_high > 0:
        raise wf.WaveError(f"target {target:.4g} lies outside the law's range {low:g} to {high:g} V")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if log_cubic_value(coefficients, middle) > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def settling(time, value, start, final):
    """Dead time and time constant of a first-order approach from value(start) to final."""
    after = time >= start
    t = time[after] - start
    error = (value[after] - final) / (value[after][0] - final)
    below = np.flatnonzero(np.abs(error) < 0.98)
    if len(below) == 0:
        raise wf.WaveError("the loop never leaves its starting level")
    delay = float(t[below[0]])
    span = (np.abs(error) <= 0.5) & (np.abs(error) >= 0.05) & (t >= delay)
    first_low = np.flatnonzero(np.abs(error) < 0.05)
    if len(first_low) == 0:
        raise wf.WaveError("the loop never comes within 5 % of its final level")
    span &= t <= t[first_low[0]]
    if np.count_nonzero(span) < 3:
        raise wf.WaveError("too few points between 50 % and 5 % of the step")
    slope = np.polyfit(t[span], np.log(np.abs(error[span])), 1)[0]
    if not slope < 0:
        raise wf.WaveError("the loop error does not decay")
    return delay, float(-1.0 / slope)


def static_terms(time, vin, iout):
    """Second, third and fifth-order terms of a transfer, relative to its slope at zero.

    The output lags a fast input, so the fit carries a term in dvin/dt beside the polynomial;
    without it the lag's loop reads as odd-order distortion."""
    time = np.asarray(time, dtype=float)
    vin = np.asarray(vin, dtype=float)
    iout = np.asarray(iout, dtype=float)
    if len(vin) < 20 or np.ptp(vin) < 0.5:
        raise wf.WaveError("the input spans too little of its range")
    rate = np.gradient(vin, time)
    basis = np.column_stack([vin ** k for k in range(6)] + [rate])
    p, *_ = np.linalg.lstsq(basis, iout, rcond=None)
    if not p[1] > 0:
        raise wf.WaveError("the transfer's slope at zero is not positive")
    return float(p[2] / p[1]), float(p[3] / p[1]), float(p[5] / p[1])


def slope(time, values, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 10:
        raise wf.WaveError(f"fewer than 10 points in {start:.4g} to {stop:.4g} s")
    return float(np.polyfit(time[keep], values[keep], 1)[0])


def quadratic_through(x, y):
    """Coefficients c0, c1, c2 of the lowest-order polynomial through up to three points."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    order = min(len(x) - 1, 2)
    if order < 0:
        raise wf.WaveError("no points to fit")
    c = list(np.polyfit(x, y, order)[::-1]) if order > 0 else [float(y[0])]
    return [float(v) for v in c] + [0.0] * (3 - len(c))


def worst_by_magnitude(values):
    """The value farthest from zero, with its sign."""
    values = list(values)
    if not values:
        raise wf.WaveError("no values to pick from")
    return max(values, key=abs)
