# ------------------------------------------------------------------------
# test_measure_lock.py   plateau frequencies, lock voltage, band choice
# ------------------------------------------------------------------------

import numpy as np
import pytest

from measure import WaveformError, lock_voltage, nearest_middle_band, plateau_frequencies

LEVELS = np.array([0.40, 0.58, 0.76, 0.94, 1.12, 1.30])


def curve(volts):
    """A bent tuning curve, 750 MHz at 0.85 V."""
    return 750e6 * (1 + 0.3 * (volts - 0.85) - 0.1 * (volts - 0.85) ** 2)


def two_plateaus(wave):
    """A clock at 700 MHz for 20 ns, then at 900 MHz for 20 ns."""
    slow = 1 / 700e6
    fast = 1 / 900e6
    rises = list(0.3e-9 + slow * np.arange(14))
    rises += list(20e-9 + 0.2e-9 + fast * np.arange(18))
    transitions = sorted(rises + [t + 0.4e-9 for t in rises])
    return wave(transitions, stop=40e-9)


# ---------------------------------------------------------------- plateau frequencies
def test_known_plateau_frequencies(wave):
    time, clock = two_plateaus(wave)

    found = plateau_frequencies(time, clock, 0.9, [(1e-9, 19e-9), (21e-9, 39e-9)])

    assert found == pytest.approx([700e6, 900e6], rel=1e-4)


def test_short_plateau_fails(wave):
    time, clock = two_plateaus(wave)

    with pytest.raises(WaveformError, match="periods"):
        plateau_frequencies(time, clock, 0.9, [(1e-9, 5e-9)])


def test_flat_clock_fails():
    time = np.linspace(0, 20e-9, 200)

    with pytest.raises(WaveformError):
        plateau_frequencies(time, np.zeros_like(time), 0.9, [(1e-9, 19e-9)])


def test_no_plateaus_fails(wave):
    time, clock = two_plateaus(wave)

    with pytest.raises(WaveformError):
        plateau_frequencies(time, clock, 0.9, [])


# ---------------------------------------------------------------- lock voltage
@pytest.mark.parametrize("volts", [0.45, 0.62, 0.85, 1.05, 1.29])
def test_lock_voltage_known_answer(volts):
    assert lock_voltage(LEVELS, curve(LEVELS), curve(volts)) == pytest.approx(volts, abs=1e-3)


def test_lock_voltage_beyond_sweep_extends_the_end_segment():
    frequencies = curve(LEVELS)
    slope = (frequencies[-1] - frequencies[-2]) / (LEVELS[-1] - LEVELS[-2])
    target = frequencies[-1] + 0.2 * slope

    assert lock_voltage(LEVELS, frequencies, target) == pytest.approx(1.50, abs=1e-9)
    assert lock_voltage(LEVELS, frequencies, 0.5 * frequencies[0]) < 0


def test_lock_voltage_tracks_the_curve_not_a_scaled_one():
    frequencies = curve(LEVELS)

    assert lock_voltage(LEVELS, 2 * frequencies, curve(0.85)) < 0
    assert lock_voltage(LEVELS, 0.5 * frequencies, curve(0.85)) > 1.3


@pytest.mark.parametrize("levels, frequencies", [
    (LEVELS, curve(LEVELS)[::-1]),
    (LEVELS[::-1], curve(LEVELS)),
    (LEVELS, np.r_[curve(LEVELS)[:-1], np.nan]),
    (LEVELS[:-1], curve(LEVELS)),
    (LEVELS[:2], curve(LEVELS[:2])),
    ([], []),
])
def test_garbled_curve_fails(levels, frequencies):
    with pytest.raises(WaveformError):
        lock_voltage(levels, frequencies, 750e6)


# ---------------------------------------------------------------- band choice
def test_band_nearest_the_middle_in_both_orders():
    assert nearest_middle_band({3: 0.95, 4: 0.70}, 0.6, 1.1) == 3
    assert nearest_middle_band({4: 0.70, 3: 0.95}, 0.6, 1.1) == 3
    assert nearest_middle_band({3: 0.78, 4: 1.02}, 0.6, 1.1) == 3
    assert nearest_middle_band({4: 1.02, 3: 0.78}, 0.6, 1.1) == 3


def test_band_outside_the_window_is_never_chosen():
    assert nearest_middle_band({5: 0.55, 6: 1.15}, 0.6, 1.1) is None
    assert nearest_middle_band({5: 0.55, 6: 1.08}, 0.6, 1.1) == 6
    assert nearest_middle_band({}, 0.6, 1.1) is None
