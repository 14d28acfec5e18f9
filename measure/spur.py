# ------------------------------------------------------------------------
# spur.py   pump charge, zero-charge offset and reference spur
# ------------------------------------------------------------------------

import math

import numpy as np

from .correction import pair_edges
from .supply import mean_over
from .table import WaveformError


# ---------------------------------------------------------------- offset and charge
def edge_offsets(reference_edges, feedback_edges):
    """t_feedback - t_reference of each comparison, positive when the feedback lags."""
    reference, feedback = pair_edges(reference_edges, feedback_edges)
    if reference.size == 0:
        raise WaveformError("no reference edge has a feedback edge within half a period")
    return feedback - reference


def stored_charge(c1_voltage, vctrl, c1, c2):
    """Charge held by the filter's two capacitors."""
    if not (c1 > 0 and c2 > 0):
        raise WaveformError(f"capacitances of {c1:.4g} F and {c2:.4g} F are not plausible")
    return c1 * np.asarray(c1_voltage, dtype=float) + c2 * np.asarray(vctrl, dtype=float)


def charge_per_cycle(time, charge, first, period, cycles):
    """Net charge that reaches the filter in each cycle after the first.

    Each value is the change of the stored charge's mean from one whole
    period to the next. For a periodic ripple on a steady drift that is
    the drift per period, wherever the periods start, so the pump pulses
    and the charge they leave on C2 do not need to have settled."""
    if cycles < 2:
        raise WaveformError(f"{cycles} cycles, a charge per cycle needs two")
    means = [mean_over(time, charge, first + k * period, first + (k + 1) * period) for k in range(cycles)]
    return np.diff(means)


# ---------------------------------------------------------------- search
def secant(offsets, charges):
    """Zero of the line through the last two (offset, net charge) points, and its slope.

    The slope is a current. The net charge must rise as the feedback lags,
    because UP then lasts longer, so a slope that is not positive means that
    UP and DN, or the reference and the feedback, are swapped."""
    if len(offsets) < 2 or len(charges) < 2:
        raise WaveformError("a secant needs two runs")
    (x0, x1), (q0, q1) = offsets[-2:], charges[-2:]
    if x1 == x0:
        raise WaveformError("the last two runs have the same offset")
    slope = (q1 - q0) / (x1 - x0)
    if not slope > 0:
        raise WaveformError(f"the net charge falls as the feedback lags ({slope * 1e6:.3g} uA): "
                            "UP and DN, or the reference and the feedback, are swapped")
    return x1 - q1 / slope, slope


def next_offset(offsets, charges, current, least_step):
    """Offset of the next run: a step at the expected current after one
    run, at least least_step long so the secant is well conditioned, then
    the secant's zero."""
    if len(offsets) >= 2:
        return secant(offsets, charges)[0]
    if not current > 0:
        raise WaveformError(f"an expected current of {current:.3g} A cannot start a search")
    step = -charges[-1] / current
    if abs(step) < least_step:
        step = math.copysign(least_step, step)
    return offsets[-1] + step


# ---------------------------------------------------------------- tone and spur
def tone(time, values, frequency, start, periods=1, slope=0.0, points=4096):
    """Complex amplitude (peak, with its phase at start) of the component at
    frequency over whole periods from start, after a steady drift of slope
    (units per second) is removed."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.size != values.size:
        raise WaveformError(f"{time.size} time points and {values.size} values, too few for a tone")
    if not (frequency > 0 and periods >= 1):
        raise WaveformError(f"no whole period at {frequency:.4g} Hz")
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1]:
        raise WaveformError(f"the tone's window {start:.6g} to {stop:.6g} s is not inside the waveform "
                            f"({time[0]:.6g} to {time[-1]:.6g} s)")
    grid = start + np.arange(points * periods) / (points * frequency)
    samples = np.interp(grid, time, values) - slope * (grid - start)
    return complex(2 * np.mean(samples * np.exp(-2j * np.pi * frequency * (grid - start))))


def at_zero(offsets, values, zero):
    """A run's quantity (a tone, say) at the zero-charge offset, on the line
    through the two runs nearest the zero."""
    offsets = np.asarray(offsets, dtype=float)
    order = np.argsort(np.abs(offsets - zero), kind="stable")
    if offsets.size < 2 or offsets.size != len(values):
        raise WaveformError(f"{offsets.size} offsets and {len(values)} values, two runs needed")
    near, far = order[0], order[1]
    if offsets[near] == offsets[far]:
        raise WaveformError("the two runs nearest the zero have the same offset")
    share = (zero - offsets[near]) / (offsets[far] - offsets[near])
    return values[near] + share * (values[far] - values[near])


def spur_dbc(kvco, amplitude, reference_frequency):
    """Reference sideband of a ring with gain kvco (Hz/V) whose control
    carries a ripple of the given peak amplitude (V) at the reference
    frequency: 20 log10(beta / 2), beta = kvco * amplitude / f_ref."""
    if not (kvco > 0 and reference_frequency > 0):
        raise WaveformError(f"a gain of {kvco:.4g} Hz/V at {reference_frequency:.4g} Hz gives no spur")
    if not amplitude > 0:
        raise WaveformError(f"a ripple of {amplitude:.4g} V gives no spur")
    return 20 * math.log10(kvco * amplitude / reference_frequency / 2)


def tuning_gain(levels, frequencies):
    """Largest slope df/dvctrl between adjacent points of a tuning curve."""
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if levels.size < 2 or levels.size != frequencies.size:
        raise WaveformError(f"{levels.size} levels and {frequencies.size} frequencies, too few for a gain")
    if np.any(np.diff(levels) <= 0):
        raise WaveformError("the tuning levels do not rise")
    gain = float(np.max(np.diff(frequencies) / np.diff(levels)))
    if not gain > 0:
        raise WaveformError("the ring does not speed up as vctrl rises")
    return gain


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise WaveformError("no values to pick the worst from")
    return float(values[np.argmax(np.abs(values))])
