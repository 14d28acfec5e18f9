# ------------------------------------------------------------------------
# test_measure_edges.py   crossings, frequency and period counts
# ------------------------------------------------------------------------

import numpy as np
import pytest

import measure
from measure import WaveformError, cycles_per_period, edge_times, high_intervals, last_cycles, mean_frequency

PERIOD = 1 / 850e6


def clock_transitions(count, period=PERIOD, start=1e-9):
    rises = start + period * np.arange(count)
    return rises, np.sort(np.r_[rises, rises + period / 2])


def test_edges_of_a_clock(wave):
    rises, transitions = clock_transitions(40)
    time, clock = wave(transitions, stop=rises[-1] + PERIOD)

    found_rises = edge_times(time, clock, 0.9)
    found_falls = edge_times(time, clock, 0.9, rising=False)

    assert np.allclose(found_rises, rises, rtol=0, atol=1e-16)
    assert np.allclose(found_falls, rises + PERIOD / 2, rtol=0, atol=1e-16)


def test_known_frequency(wave):
    rises, transitions = clock_transitions(400)
    time, clock = wave(transitions, stop=rises[-1] + PERIOD)

    frequency, periods = mean_frequency(edge_times(time, clock, 0.9), 20e-9, 420e-9)

    assert periods == np.count_nonzero((rises >= 20e-9) & (rises <= 420e-9)) - 1
    assert frequency == pytest.approx(850e6, rel=1e-6)


def test_ringing_counts_once():
    # rises through 0.9 V, rings back to 0.85 V, then settles high
    time = np.array([0, 1.00, 1.05, 1.10, 1.15, 2.0, 2.05, 2.10, 2.15, 3.0]) * 1e-9
    value = np.array([0, 0.95, 0.85, 1.80, 1.80, 0.85, 0.95, 0.00, 0.00, 0.0])

    rises = edge_times(time, value, 0.9)
    falls = edge_times(time, value, 0.9, rising=False)

    last_crossing = 0.05e-9 * 0.05 / 0.95
    assert rises == pytest.approx([1.05e-9 + last_crossing], abs=1e-18)
    assert falls == pytest.approx([2.05e-9 + last_crossing], abs=1e-18)


def test_runt_is_not_an_edge():
    time = np.array([0, 1.0, 1.1, 1.2, 2.0]) * 1e-9
    value = np.array([0, 0, 0.95, 0, 0])

    assert edge_times(time, value, 0.9).size == 0
    assert edge_times(time, value, 0.9, rising=False).size == 0


def test_high_intervals_open_at_both_ends(wave):
    time, level = wave([2e-9, 5e-9, 8e-9], stop=10e-9, start_high=True)

    starts, ends = high_intervals(time, level, 0.9)

    assert starts == pytest.approx([0, 5e-9], abs=1e-16)
    assert ends == pytest.approx([2e-9, 8e-9], abs=1e-16)


def test_divider_count(wave):
    rises, transitions = clock_transitions(17 * 10 + 1)
    time, clock = wave(transitions, stop=rises[-1] + PERIOD)
    frames = rises[::17] - PERIOD / 4

    assert list(cycles_per_period(edge_times(time, clock, 0.9), frames)) == [17] * 10


def test_last_cycles_and_too_few_edges():
    reference = 20e-9 * np.arange(25)
    assert last_cycles(reference, 20) == (reference[4], reference[24])

    with pytest.raises(WaveformError, match="21 needed"):
        last_cycles(reference[:20], 20)
    with pytest.raises(WaveformError, match="needs two"):
        mean_frequency([1e-9, 2e-9, 3e-9], 1.5e-9, 2.5e-9)


def test_frame_frequency_averages_a_repeating_load():
    # periods of 1.0 and 1.2 ns alternate over a frame of two
    periods = np.tile([1.0e-9, 1.2e-9], 20)
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    frequency, count = measure.frame_frequency(edges, 2, 0.05e-9, 30e-9)
    assert count % 2 == 0
    assert frequency == pytest.approx(1 / 1.1e-9, rel=1e-9)


def test_frame_frequency_needs_a_whole_frame():
    edges = np.arange(10) * 1e-9
    with pytest.raises(measure.WaveformError):
        measure.frame_frequency(edges, 17)
