# ------------------------------------------------------------------------
# jitter.py   time-interval error of a clock's edges
# ------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from .edges import window
from .table import WaveformError


@dataclass
class GridError:
    tie: np.ndarray
    walk: float
    offset: float

    @property
    def pp(self):
        return float(self.tie.max() - self.tie.min())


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


def grid_error(edges, period, start, stop):
    """Time-interval error against the ideal grid of the given period,
    anchored at start, with only its mean removed.

    Also the walk of the best-fit line over the window (seconds, last edge
    less first) and that line's frequency offset from the grid. A fitted
    slope is reported, never removed, so a clock that is slightly off
    frequency reads its whole walk."""
    if not (np.isfinite(period) and period > 0):
        raise WaveformError(f"grid period {period!r} is not a positive number")
    edges = window(edges, start, stop)
    if edges.size < 3:
        raise WaveformError(f"{edges.size} edges in the window, a time-interval error needs three")
    steps = np.diff(edges)
    if np.any(steps < 0.5 * period) or np.any(steps > 1.5 * period):
        raise WaveformError(f"edge spacing {steps.min() * 1e12:.1f} to {steps.max() * 1e12:.1f} ps "
                            f"does not follow the grid's {period * 1e12:.1f} ps")

    k = np.arange(edges.size, dtype=float)
    error = (edges - start) - k * period
    error = error - error.mean()
    _, fitted = fitted_clock(edges)
    walk = (fitted - period) * (edges.size - 1)
    return GridError(error, float(walk), float(period / fitted - 1))
