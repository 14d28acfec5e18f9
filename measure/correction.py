# ------------------------------------------------------------------------
# correction.py   sign of the PFD correction at each comparison
# ------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from .edges import high_intervals
from .table import WaveformError


@dataclass
class Comparisons:
    reference: np.ndarray
    lead: np.ndarray
    up_width: np.ndarray
    dn_width: np.ndarray


def pair_edges(reference_edges, feedback_edges):
    """Reference and feedback edges that are each other's nearest, within half a period."""
    reference = np.sort(np.asarray(reference_edges, dtype=float))
    feedback = np.sort(np.asarray(feedback_edges, dtype=float))
    if reference.size < 2 or feedback.size < 1:
        raise WaveformError(f"{reference.size} reference and {feedback.size} feedback edges, too few to compare")

    partner = _nearest(feedback, reference)
    mutual = _nearest(reference, feedback[partner]) == np.arange(reference.size)
    close = np.abs(feedback[partner] - reference) < 0.5 * np.median(np.diff(reference))
    keep = mutual & close
    return reference[keep], feedback[partner[keep]]


def compare_pulses(time, up, dn, reference_edges, feedback_edges, threshold, hysteresis=0.1):
    """Lead of the reference and the up and dn pulse widths at each comparison.

    lead = t_feedback - t_reference, positive when the reference leads. Each
    pulse is measured as the time spent high within one comparison period
    centred on the pair of edges.
    """
    time = np.asarray(time, dtype=float)
    reference, feedback = pair_edges(reference_edges, feedback_edges)
    period = np.median(np.diff(np.sort(reference_edges)))
    centre = 0.5 * (reference + feedback)
    begin, end = centre - period / 2, centre + period / 2

    inside = (begin >= time[0]) & (end <= time[-1])
    reference, feedback = reference[inside], feedback[inside]
    begin, end = begin[inside], end[inside]
    if not reference.size:
        raise WaveformError("no comparison lies wholly inside the waveform")

    up_width = _time_high(high_intervals(time, up, threshold, hysteresis), begin, end)
    dn_width = _time_high(high_intervals(time, dn, threshold, hysteresis), begin, end)
    return Comparisons(reference, feedback - reference, up_width, dn_width)


def wrong_sign_count(time, up, dn, reference_edges, feedback_edges, threshold,
                     dead_band=10e-12, hysteresis=0.1):
    """Comparisons whose wider pulse is not up when the reference leads, dn when it lags.

    Equal widths count as wrong. Comparisons with |lead| inside dead_band are
    skipped, and a run with none left to judge raises WaveformError.
    """
    result = compare_pulses(time, up, dn, reference_edges, feedback_edges, threshold, hysteresis)
    judged = np.abs(result.lead) > dead_band
    if not np.any(judged):
        raise WaveformError(f"no comparison outside the {dead_band * 1e12:g} ps dead band")

    net_up = result.up_width - result.dn_width
    wrong = np.sign(net_up[judged]) != np.sign(result.lead[judged])
    return int(np.count_nonzero(wrong))


def _nearest(sorted_times, times):
    """Index of the nearest entry of sorted_times for each of times."""
    if sorted_times.size == 1:
        return np.zeros(np.size(times), dtype=int)
    right = np.clip(np.searchsorted(sorted_times, times), 1, sorted_times.size - 1)
    left = right - 1
    nearer_left = times - sorted_times[left] <= sorted_times[right] - times
    return np.where(nearer_left, left, right)


def _time_high(intervals, begin, end):
    """Time each [begin, end] window overlaps the high intervals."""
    starts, ends = intervals
    overlap = np.minimum(ends[None, :], end[:, None]) - np.maximum(starts[None, :], begin[:, None])
    return np.clip(overlap, 0, None).sum(axis=1)
