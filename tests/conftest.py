# ------------------------------------------------------------------------
# conftest.py   import path and synthetic waveform builder
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

CASES = Path(__file__).resolve().parent / "cases"


def pwl_wave(transitions, stop, start_high=False, ramp=50e-12, low=0.0, high=1.8, step=5e-12, seed=1):
    """A logic waveform that switches at each transition time (mid-ramp).

    Time points are spaced unevenly, as a simulator's are, between 0.5 and
    1.5 times step.
    """
    levels = [high, low] if start_high else [low, high]
    points_t, points_v = [0.0], [levels[0]]
    for n, t in enumerate(transitions):
        points_t += [t - ramp / 2, t + ramp / 2]
        points_v += [levels[n % 2], levels[(n + 1) % 2]]
    points_t.append(stop)
    points_v.append(points_v[-1])

    rng = np.random.default_rng(seed)
    time = np.cumsum(rng.uniform(0.5, 1.5, int(1.2 * stop / step)) * step)
    time = np.r_[0.0, time[time < stop], stop]
    return time, np.interp(time, points_t, points_v)


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def wave():
    return pwl_wave


def rc_filter(current, step, c1, c2, r, start=0.85):
    """C2 on vctrl, R and C1 in series beside it, driven by a pump current;
    returns vctrl and C1's voltage, both starting at start."""
    top, bottom = np.empty(current.size), np.empty(current.size)
    top[0] = bottom[0] = start
    for k in range(current.size - 1):
        flow = (top[k] - bottom[k]) / r
        top[k + 1] = top[k] + step * (current[k] - flow) / c2
        bottom[k + 1] = bottom[k] + step * flow / c1
    return top, bottom
