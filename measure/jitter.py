# ------------------------------------------------------------------------
# jitter.py   time-interval error against a best-fit ideal clock
# ------------------------------------------------------------------------

import numpy as np

from .edges import window
from .table import WaveformError


def time_interval_error(edges, start=None, stop=None):
    """Deviation of each edge from the least-squares line through (index, time)."""
    return fitted_clock(edges, start, stop)[0]


def fitted_clock(edges, start=None, stop=None):
    """Time-interval error and the period of the best-fit line."""
    edges = window(edges, start, stop)
    if edges.size < 3:
        raise WaveformError(f"{edges.size} edges in the window, a time-interval error needs three")

    # edge times referred to the first one, to keep picoseconds in float64
    t = edges - edges[0]
    k = np.arange(t.size, dtype=float)
    dk = k - k.mean()
    period = np.sum(dk * (t - t.mean())) / np.sum(dk * dk)
    return t - (t.mean() + period * dk), float(period)


def dj_pp(edges, start=None, stop=None):
    """Peak-to-peak time-interval error over a window, in seconds."""
    error = time_interval_error(edges, start, stop)
    return float(error.max() - error.min())
