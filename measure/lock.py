# ------------------------------------------------------------------------
# lock.py   tuning-curve frequencies, lock voltages and band choice
# ------------------------------------------------------------------------

import numpy as np

from .edges import edge_times, mean_frequency
from .table import WaveformError


def plateau_frequencies(time, clock, threshold, plateaus, min_periods=5):
    """Mean frequency of the clock inside each (start, stop) window."""
    if len(plateaus) == 0:
        raise WaveformError("no plateaus to measure")
    edges = edge_times(time, clock, threshold)
    frequencies = []
    for start, stop in plateaus:
        frequency, periods = mean_frequency(edges, start, stop)
        if periods < min_periods:
            raise WaveformError(f"{periods} periods from {start:.4g} s to {stop:.4g} s, {min_periods} needed")
        frequencies.append(frequency)
    return np.array(frequencies)


def lock_voltage(levels, frequencies, target):
    """Control voltage at which a rising tuning curve reaches target.

    Inside the sweep the curve is a quadratic through the two points that
    bracket the target and the nearer third one. Beyond the sweep the end
    segment is extended as a line, so a lock voltage outside the swept span
    is still reported where it lies rather than clipped to the span.
    """
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if levels.ndim != 1 or levels.shape != frequencies.shape:
        raise WaveformError(f"{levels.size} levels for {frequencies.size} frequencies")
    if levels.size < 3:
        raise WaveformError(f"{levels.size} points, a tuning curve needs three")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(frequencies)) and np.isfinite(target)):
        raise WaveformError("NaN or infinity in the tuning curve")
    if np.any(np.diff(levels) <= 0):
        raise WaveformError("control levels do not increase")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise WaveformError("tuning curve does not rise with the control voltage")

    if target <= frequencies[0]:
        return _line(levels[:2], frequencies[:2], target)
    if target >= frequencies[-1]:
        return _line(levels[-2:], frequencies[-2:], target)

    upper = int(np.searchsorted(frequencies, target))
    lower = upper - 1
    if lower == 0:
        third = 2
    elif upper == levels.size - 1:
        third = lower - 1
    else:
        below = abs(levels[lower - 1] - levels[lower])
        above = abs(levels[upper + 1] - levels[upper])
        third = lower - 1 if below <= above else upper + 1
    points = sorted((lower, upper, third))
    curve = np.polyfit(levels[points], frequencies[points], 2)

    low, high = levels[lower], levels[upper]
    for _ in range(60):
        middle = (low + high) / 2
        if np.polyval(curve, middle) < target:
            low = middle
        else:
            high = middle
    return float((low + high) / 2)


def nearest_middle_band(locks, low, high):
    """The band whose lock voltage lies in [low, high] nearest the middle.

    locks maps each band tried to its lock voltage. None when no band's lock
    voltage lies inside.
    """
    if not high > low:
        raise ValueError(f"window {low} to {high} V is empty")
    middle = (low + high) / 2
    inside = {band: volts for band, volts in locks.items() if low <= volts <= high}
    if not inside:
        return None
    return min(inside, key=lambda band: (abs(inside[band] - middle), band))


def _line(levels, frequencies, target):
    slope = (frequencies[1] - frequencies[0]) / (levels[1] - levels[0])
    return float(levels[0] + (target - frequencies[0]) / slope)
