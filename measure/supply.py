# ------------------------------------------------------------------------
# supply.py   supply current, phase errors and clock frequency
# ------------------------------------------------------------------------

import numpy as np

from .lockstep import phase_errors
from .table import WaveformError


def mean_over(time, values, begin, end):
    """Time average of a waveform over [begin, end], trapezoidal between
    the simulator's points and interpolated at both ends."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.size != values.size:
        raise WaveformError(f"{time.size} time points and {values.size} values, too few to average")
    if not end > begin:
        raise WaveformError(f"the window {begin:.6g} to {end:.6g} s is empty")
    if begin < time[0] or end > time[-1]:
        raise WaveformError(f"the window {begin:.6g} to {end:.6g} s is not inside the waveform "
                            f"({time[0]:.6g} to {time[-1]:.6g} s)")
    inside = (time > begin) & (time < end)
    instants = np.r_[begin, time[inside], end]
    samples = np.r_[np.interp(begin, time, values), values[inside], np.interp(end, time, values)]
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(instants)) / (end - begin))


def window_errors(reference_edges, feedback_edges, begin, end):
    """Phase error t_reference - t_feedback of each reference edge in
    [begin, end], and the count of those edges left without a feedback
    partner (a slipped or missing comparison)."""
    reference = np.sort(np.asarray(reference_edges, dtype=float))
    expected = reference[(reference >= begin) & (reference <= end)]
    if expected.size == 0:
        raise WaveformError(f"no reference edge between {begin:.6g} and {end:.6g} s")
    if np.size(feedback_edges) == 0:
        return np.empty(0), int(expected.size)
    compared, errors = phase_errors(reference, feedback_edges)
    kept = (compared >= begin) & (compared <= end)
    return errors[kept], int(expected.size - np.count_nonzero(kept))


def frequency_between(edges, start, stop):
    """Mean frequency from start to stop, with the clock's phase at each
    instant interpolated between the edges around it.

    Taken over whole reference periods, the reference's kicks to the clock's
    phase fall at the same place at both ends and cancel, which they do not
    when the window ends on the clock's own edges."""
    edges = np.sort(np.asarray(edges, dtype=float))
    if not stop > start:
        raise WaveformError(f"the window {start:.6g} to {stop:.6g} s is empty")
    if edges.size < 2 or start < edges[0] or stop > edges[-1]:
        raise WaveformError(f"the window {start:.6g} to {stop:.6g} s is not inside the clock's edges")
    count = np.arange(edges.size)
    return float((np.interp(stop, edges, count) - np.interp(start, edges, count)) / (stop - start))
