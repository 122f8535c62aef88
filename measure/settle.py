"""Start-up and drift of slowly settling lines, such as the tuning gates."""

import math

import numpy as np

from measure.waveform import MeasureError


def worst(values, largest=True):
    """The worst of several figures: the largest, or with largest=False the smallest."""
    values = list(values)
    if not values:
        raise MeasureError("no figure to pick the worst from")
    return max(values) if largest else min(values)


def settled_value(time, signal, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"no points between {start:g} and {stop:g} s to take a settled value from")
    return float(np.mean(signal[keep]))


def settling_time(time, signal, begin, settled_from, settled_to, tolerance):
    """Time from begin until the signal stays within tolerance (a fraction) of its settled value.

    The settled value is the mean from settled_from to settled_to; a line that
    leaves its band inside that window has not settled at all.
    """
    settled = settled_value(time, signal, settled_from, settled_to)
    outside = np.nonzero(abs(signal - settled) > tolerance * abs(settled))[0]
    outside = outside[time[outside] >= begin]
    if len(outside) == 0:
        return 0.0
    if time[outside[-1]] >= settled_from:
        raise MeasureError("the line still leaves its band while its settled value is taken")
    return float(time[outside[-1] + 1] - begin)


def startup(time, lines, begin, settled_from, settled_to, tolerance=0.01):
    """Worst settling time of several lines."""
    return worst(settling_time(time, signal, begin, settled_from, settled_to, tolerance) for signal in lines)


def drift(time, signal, start, stop, span=1e-6):
    """Change of a line across a window, mean of its last span against its first."""
    return settled_value(time, signal, stop - span, stop) - settled_value(time, signal, start, start + span)


def smoothed(time, signal, start, stop, span):
    """Mean over a sliding window of span, on a uniform grid from start to stop."""
    steps = max(8, int(round((stop - start) / span * 32)))
    grid = start + (stop - start) * np.arange(steps + 1) / steps
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the waveform")
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)])
    upper = np.interp(np.minimum(grid + span / 2, time[-1]), time, cumulative)
    lower = np.interp(np.maximum(grid - span / 2, time[0]), time, cumulative)
    width = np.minimum(grid + span / 2, time[-1]) - np.maximum(grid - span / 2, time[0])
    return grid, (upper - lower) / width


def overshoot(time, signal, step, stop, span, before=2e-6, after=4e-6):
    """Overshoot of a step response, as a fraction of the step.

    The signal is averaged over span (one clock period) to remove ripple. The
    start value is the mean over `before` ahead of the step, the final value
    the mean over the last `after`, and the peak is the furthest point beyond
    the final value, in the step's direction, between the two.
    """
    initial = settled_value(time, signal, step - before, step)
    final = settled_value(time, signal, stop - after, stop)
    size = final - initial
    if abs(size) < 1e-9:
        raise MeasureError("the step response does not move")
    grid, mean = smoothed(time, signal, step, stop - after, span)
    beyond = (mean - final) / size
    return size, max(0.0, float(beyond.max()))


def margin_from_overshoot(fraction):
    """Phase margin, in degrees, of the two-pole loop that gives this overshoot.

    With no overshoot the loop is at least critically damped, and the
    critically damped value (76.3 deg) is given as the estimate.
    """
    if fraction <= 0:
        damping = 1.0
    else:
        log = math.log(fraction)
        damping = min(1.0, -log / math.sqrt(math.pi**2 + log**2))
    return math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping**4) - 2 * damping**2)))


def last_fall(time, signal, level):
    """Time of the last fall of a signal through level."""
    above = signal > level
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) == 0:
        raise MeasureError(f"the signal never falls through {level:g}")
    index = falls[-1]
    fraction = (signal[index] - level) / (signal[index] - signal[index + 1])
    return float(time[index] + fraction * (time[index + 1] - time[index]))
