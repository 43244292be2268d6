"""Figures taken from bench waveforms."""

import numpy as np


SWEEP_SLACK = 1e-6    # a sweep read back from a table may miss its reference level by rounding


class MeasureError(ValueError):
    """A figure that cannot be taken from the waveform it was given."""


def value_at(time, signal, at):
    """Signal at one instant, interpolated linearly."""
    time = np.asarray(time)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"instant {at:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(at, time, signal))


def mean_over(time, signal, start, stop):
    """Time average over a window, by the trapezoid rule."""
    time, signal = _window(time, signal, start, stop)
    return float(np.trapezoid(signal, time) / (time[-1] - time[0]))


def slope(time, signal, start, stop):
    """Least-squares slope over a window, in signal units a second."""
    time, signal = _window(time, signal, start, stop)
    centred = time - time.mean()
    return float(np.dot(centred, signal - signal.mean()) / np.dot(centred, centred))


def settle_time(time, signal, final, band, start):
    """Time after start until the signal stays within band of final to the end of the record."""
    if band <= 0:
        raise MeasureError(f"settling band {band:g} is not positive")
    time = np.asarray(time)
    signal = np.asarray(signal)
    after = time >= start
    if after.sum() < 2:
        raise MeasureError("no record after the start instant")
    time, signal = time[after], signal[after]
    outside = np.abs(signal - final) > band
    if outside[-1]:
        raise MeasureError("the signal has not settled by the end of the record")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    edge = final + np.sign(signal[last] - final) * band
    fraction = (signal[last] - edge) / (signal[last] - signal[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return float(crossing - start)


def residual_pct(residual_slope, reference_slope):
    """Signed residual as a share of a reference beam of the same size."""
    if not reference_slope > 0:
        raise MeasureError(f"reference beam slope {reference_slope:g} is not positive")
    return 100.0 * residual_slope / reference_slope


def efficiency_pct(residual):
    """Suppression efficiency from a signed residual in percent."""
    return 100.0 - abs(residual)


def signal_error_pct(step_ambient, step_dark, step_half):
    """Worst error of the held signal: against a dark memorize, and against the 2:1 ratio to a half beam."""
    if not step_dark > 0 or not step_half > 0:
        raise MeasureError(f"beam steps {step_dark:g} and {step_half:g} must both be positive")
    subtraction = abs(step_ambient / step_dark - 1.0)
    linearity = abs(step_dark / (2.0 * step_half) - 1.0)
    return 100.0 * max(subtraction, linearity)


def tracked_ceiling(inputs, outputs, reference, tolerance=1e-3):
    """Highest input above reference at which a follower still tracks within tolerance.

    The follower's error is taken against its own offset at the reference input, and
    the sweep must rise.
    """
    inputs = np.asarray(inputs)
    outputs = np.asarray(outputs)
    if np.any(np.diff(inputs) <= 0):
        raise MeasureError("the input sweep does not rise")
    if not inputs[0] - SWEEP_SLACK <= reference <= inputs[-1] + SWEEP_SLACK:
        raise MeasureError(f"reference input {reference:g} V lies outside the sweep")
    error = outputs - inputs
    offset = float(np.interp(reference, inputs, error))
    above = inputs >= reference
    deviation = np.abs(error[above] - offset)
    points = inputs[above]
    outside = np.nonzero(deviation > tolerance)[0]
    if outside.size == 0:
        raise MeasureError("the follower tracks over the whole sweep, so its ceiling is not found")
    first = outside[0]
    if first == 0:
        return float(points[0])
    return float(np.interp(tolerance, [deviation[first - 1], deviation[first]],
                           [points[first - 1], points[first]]))


def tracked_floor(inputs, outputs, reference, tolerance=1e-3):
    """Lowest input below reference down to which a follower still tracks within tolerance.

    The sweep must fall. Where the follower tracks down to the end of the sweep, the end of
    the sweep is returned, which bounds the floor from above.
    """
    inputs = np.asarray(inputs)
    outputs = np.asarray(outputs)
    if np.any(np.diff(inputs) >= 0):
        raise MeasureError("the input sweep does not fall")
    if not inputs[-1] - SWEEP_SLACK <= reference <= inputs[0] + SWEEP_SLACK:
        raise MeasureError(f"reference input {reference:g} V lies outside the sweep")
    error = outputs - inputs
    offset = float(np.interp(reference, inputs[::-1], error[::-1]))
    below = inputs <= reference
    deviation = np.abs(error[below] - offset)
    points = inputs[below]
    outside = np.nonzero(deviation > tolerance)[0]
    if outside.size == 0:
        return float(points[-1])
    first = outside[0]
    if first == 0:
        return float(points[0])
    return float(np.interp(tolerance, [deviation[first - 1], deviation[first]],
                           [points[first - 1], points[first]]))


def worst(values, sense):
    """The worst of several corner or level figures: sense 'min' or 'max'."""
    values = list(values)
    if not values:
        raise MeasureError("no values to choose the worst from")
    if sense == "min":
        return min(values)
    if sense == "max":
        return max(values)
    raise MeasureError(f"unknown sense {sense!r}")


def _window(time, signal, start, stop):
    time = np.asarray(time)
    signal = np.asarray(signal)
    if not stop > start:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 5:
        raise MeasureError(f"fewer than five samples in {start:g} to {stop:g} s")
    return time[inside], signal[inside]
