# ------------------------------------------------------------------------
# test_measure_jitter.py   time-interval error and dj_pp
# ------------------------------------------------------------------------

import numpy as np
import pytest

from measure import WaveformError, dj_pp, edge_times, fitted_clock, grid_error, time_interval_error

PERIOD = 1 / 850e6
EDGES = 341


def within(measured, known, tolerance=0.02):
    return abs(measured / known - 1) <= tolerance


def modulated_edges(amplitude, offset=2e-4, start=5e-9):
    """Rising edges of an 850 MHz clock with a 50 MHz cosine time-interval error.

    The cosine is symmetric about the middle of the 20-cycle window, so the
    best-fit line carries none of it and the known answer is 2 x amplitude.
    The clock is also 200 ppm fast, which the fit must remove.
    """
    k = np.arange(EDGES)
    return start + k * PERIOD * (1 + offset) + amplitude * np.cos(2 * np.pi * k / 17)


@pytest.mark.parametrize("amplitude", [3e-12, 10e-12])
def test_sinusoidal_error_reads_its_peak_to_peak(amplitude):
    assert within(dj_pp(modulated_edges(amplitude)), 2 * amplitude)


def test_factor_of_two_fails():
    known = 2 * 10e-12
    measured = dj_pp(modulated_edges(10e-12))

    assert within(measured, known)
    assert not within(2 * measured, known)
    assert not within(measured / 2, known)
    assert not within(dj_pp(modulated_edges(5e-12)), known)


def test_sinusoidal_error_through_the_waveform(wave):
    rises = modulated_edges(10e-12)
    transitions = np.sort(np.r_[rises, rises + PERIOD / 2])
    time, clock = wave(transitions, stop=rises[-1] + PERIOD, step=4e-12)

    found = edge_times(time, clock, 0.9)

    assert found.size == EDGES
    assert within(dj_pp(found), 20e-12)


def test_ideal_clock_has_no_error():
    assert dj_pp(modulated_edges(0.0)) < 1e-18


@pytest.mark.parametrize("early, late", [(3e-12, -1e-12), (-1e-12, 3e-12)])
def test_unequal_deviations_in_both_orders(early, late):
    k = np.arange(41)
    deviation = np.zeros(k.size)
    deviation[10], deviation[30] = early, late
    edges = 1e-9 + k * PERIOD + deviation

    slope, intercept = np.polyfit(k, deviation, 1)
    expected = deviation - (slope * k + intercept)

    assert np.allclose(time_interval_error(edges), expected, rtol=0, atol=1e-16)
    assert dj_pp(edges) == pytest.approx(np.ptp(expected), abs=1e-16)
    assert 3.5e-12 < dj_pp(edges) < 4.5e-12


def test_window_selects_edges():
    edges = modulated_edges(10e-12)
    edges[:17] += 50e-12

    assert within(dj_pp(edges, start=edges[17]), 2 * 10e-12)
    assert dj_pp(edges) > 40e-12


def test_too_few_edges():
    with pytest.raises(WaveformError, match="needs three"):
        dj_pp([1e-9, 2e-9])


def test_fitted_period_gives_the_removed_slope():
    edges = modulated_edges(10e-12, offset=2e-4)

    tie, period = fitted_clock(edges)

    assert period / PERIOD - 1 == pytest.approx(2e-4, rel=1e-3)
    assert within(np.ptp(tie), 20e-12)


# ---------------------------------------------------------------- ideal grid
WINDOW = 20 * 20e-9


def grid_edges(offset, start=5e-9, amplitude=0.0):
    count = int(round(WINDOW / PERIOD)) + 1
    k = np.arange(count)
    return start + k * PERIOD * (1 - offset) + amplitude * np.cos(2 * np.pi * k / 17)


def test_slightly_fast_clock_reads_its_walk():
    edges = grid_edges(0.0099e-2)
    found = grid_error(edges, PERIOD, edges[0], edges[-1])

    assert abs(found.pp - 39.6e-12) < 0.2e-12
    assert abs(found.walk + 39.6e-12) < 0.2e-12
    assert abs(found.offset - 0.0099e-2) < 1e-8
    assert found.pp > 20e-12
    assert dj_pp(edges) < 1e-15


def test_grid_reads_a_tone_on_an_exact_clock():
    edges = grid_edges(0.0, amplitude=10e-12)
    found = grid_error(edges, PERIOD, edges[0], edges[-1])

    assert within(found.pp, 20e-12)
    assert not within(2 * found.pp, 20e-12)
    assert abs(found.walk) < 0.5e-12


def test_grid_mean_is_removed():
    edges = grid_edges(0.0) + 7e-12
    found = grid_error(edges, PERIOD, 5e-9 - 1e-12, edges[-1])

    assert abs(found.tie.mean()) < 1e-18
    assert found.pp < 1e-15


def test_grid_rejects_a_missing_edge():
    edges = np.delete(grid_edges(0.0), 100)

    with pytest.raises(WaveformError):
        grid_error(edges, PERIOD, edges[0], edges[-1])


def test_grid_rejects_a_bad_period():
    edges = grid_edges(0.0)

    with pytest.raises(WaveformError):
        grid_error(edges, 0.0, edges[0], edges[-1])
