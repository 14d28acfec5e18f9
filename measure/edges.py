# ------------------------------------------------------------------------
# edges.py   threshold crossings, frequency and period counts
# ------------------------------------------------------------------------

import numpy as np

from .table import WaveformError


def edge_times(time, values, threshold, rising=True, hysteresis=0.1):
    """Interpolated crossing times of threshold, each edge counted once.

    An edge needs the signal to pass from below threshold - hysteresis to
    above threshold + hysteresis (the reverse for falling edges). Its time is
    the last crossing of threshold on that way, so ringing and runts add none.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not rising:
        values, threshold = -values, -threshold

    state = _settled_state(values, threshold, hysteresis)
    arrivals = np.flatnonzero((state[1:] == 1) & (state[:-1] == -1)) + 1

    crossings = np.flatnonzero((values[:-1] < threshold) & (values[1:] >= threshold))
    j = crossings[np.searchsorted(crossings, arrivals) - 1]

    v0, v1 = values[j], values[j + 1]
    return time[j] + (threshold - v0) / (v1 - v0) * (time[j + 1] - time[j])


def high_intervals(time, values, threshold, hysteresis=0.1):
    """Start and end times of every interval the signal spends high."""
    time = np.asarray(time, dtype=float)
    starts = edge_times(time, values, threshold, True, hysteresis)
    ends = edge_times(time, values, threshold, False, hysteresis)

    state = _settled_state(np.asarray(values, dtype=float), threshold, hysteresis)
    settled = state[state != 0]
    if settled.size and settled[0] == 1:
        starts = np.r_[time[0], starts]
    if settled.size and settled[-1] == 1:
        ends = np.r_[ends, time[-1]]
    return starts, ends


def window(edges, start=None, stop=None):
    """Edges inside [start, stop]."""
    edges = np.asarray(edges, dtype=float)
    keep = np.ones(edges.size, dtype=bool)
    if start is not None:
        keep &= edges >= start
    if stop is not None:
        keep &= edges <= stop
    return edges[keep]


def last_cycles(reference_edges, cycles=20):
    """Start and stop times spanning the last cycles of a reference clock."""
    if len(reference_edges) < cycles + 1:
        raise WaveformError(f"{len(reference_edges)} reference edges, {cycles + 1} needed for {cycles} cycles")
    return reference_edges[-cycles - 1], reference_edges[-1]


def mean_frequency(edges, start=None, stop=None):
    """Mean frequency and whole-period count of the edges inside a window."""
    edges = window(edges, start, stop)
    if edges.size < 2:
        raise WaveformError(f"{edges.size} edges in the window, a frequency needs two")
    periods = edges.size - 1
    return float(periods / (edges[-1] - edges[0])), periods


def frame_frequency(edges, frame, start=None, stop=None):
    """Mean frequency over the most whole frames of `frame` periods that fit
    the window, so a load that repeats every frame (a divider's) averages out."""
    edges = window(edges, start, stop)
    frames = (edges.size - 1) // frame
    if frames < 1:
        raise WaveformError(f"{edges.size} edges in the window, a frame of {frame} periods needs {frame + 1}")
    periods = frames * frame
    return float(periods / (edges[periods] - edges[0])), periods


def cycles_per_period(clock_edges, frame_edges):
    """Clock edges in each period of a slower frame clock (a divider's count)."""
    frame_edges = np.asarray(frame_edges, dtype=float)
    if frame_edges.size < 2:
        raise WaveformError(f"{frame_edges.size} frame edges, a count needs two")
    return np.diff(np.searchsorted(np.sort(clock_edges), frame_edges))


def _settled_state(values, threshold, hysteresis):
    """Last level reached outside the hysteresis band: -1 low, 1 high, 0 none yet."""
    level = np.where(values > threshold + hysteresis, 1, 0)
    level[values < threshold - hysteresis] = -1
    last = np.maximum.accumulate(np.where(level != 0, np.arange(level.size), 0))
    return level[last]
