# ------------------------------------------------------------------------
# test_measure_supply.py   supply current, phase errors and frequency
# ------------------------------------------------------------------------

import numpy as np
import pytest

from measure import WaveformError, frequency_between, mean_over, read_table, window_errors

PERIOD = 20e-9


def pulsed_current(idle=-1e-3, pulse=-4e-3, width=2e-9, cycles=15, step=5e-12, seed=3):
    """Supply current with a pulse at the start of every period, sampled
    at uneven steps as a simulator's are."""
    rng = np.random.default_rng(seed)
    time = np.cumsum(rng.uniform(0.5, 1.5, int(1.2 * cycles * PERIOD / step)) * step)
    time = np.r_[0.0, time[time < cycles * PERIOD], cycles * PERIOD]
    inside = (time % PERIOD) < width
    return time, np.where(inside, pulse, idle)


# ---------------------------------------------------------------- mean current
def test_pulsed_current_reads_its_mean():
    time, current = pulsed_current()
    known = -1e-3 + (-3e-3) * 2e-9 / PERIOD

    measured = mean_over(time, current, 4 * PERIOD + 1e-9, 14 * PERIOD + 1e-9)

    assert measured == pytest.approx(known, rel=2e-3)


def test_window_end_between_points_is_interpolated():
    time = np.array([0.0, 1.0, 2.0])
    ramp = np.array([0.0, 1.0, 2.0])

    assert mean_over(time, ramp, 0.25, 1.75) == pytest.approx(1.0, abs=1e-12)


def test_window_past_a_truncated_run_fails():
    time, current = pulsed_current(cycles=12)

    with pytest.raises(WaveformError, match="not inside the waveform"):
        mean_over(time, current, 5 * PERIOD, 15 * PERIOD)


def test_empty_window_fails():
    time, current = pulsed_current()

    with pytest.raises(WaveformError, match="is empty"):
        mean_over(time, current, 10 * PERIOD, 10 * PERIOD)


def test_missing_current_column_fails(cases):
    with pytest.raises(WaveformError, match="no column 'i\\(vdd\\)'"):
        read_table(cases / "table_good.txt", ["i(vdd)"])


# ---------------------------------------------------------------- window phase errors
def test_errors_of_the_window_only():
    reference = 5e-9 + PERIOD * np.arange(16)
    feedback = reference + 21e-12
    feedback[2] += 3e-9

    errors, missing = window_errors(reference, feedback, reference[5], reference[15])

    assert missing == 0
    assert errors.size == 11
    assert np.allclose(errors, -21e-12, rtol=0, atol=1e-16)


def test_slipped_feedback_edge_counts_as_missing():
    reference = 5e-9 + PERIOD * np.arange(16)
    feedback = np.delete(reference + 21e-12, 9)

    errors, missing = window_errors(reference, feedback, reference[5], reference[15])

    assert missing == 1
    assert errors.size == 10


def test_window_without_reference_edges_fails():
    reference = 5e-9 + PERIOD * np.arange(4)

    with pytest.raises(WaveformError, match="no reference edge"):
        window_errors(reference, reference, 1e-6, 2e-6)


# ---------------------------------------------------------------- frequency over whole periods
def kicked_clock(frequency=900.4e6, kick=8e-12, stop=60e-9):
    """Edges of a clock whose phase is pushed by a kick after each
    reference edge and relaxes before the next."""
    period = 1 / frequency
    ideal = period * np.arange(int(stop / period) + 1)
    within = ideal % PERIOD
    return ideal + kick * np.exp(-within / 3e-9)


def test_whole_periods_read_the_frequency():
    edges = kicked_clock()

    assert frequency_between(edges, 15e-9, 55e-9) / 900.4e6 - 1 == pytest.approx(0, abs=2e-6)


def test_window_past_the_last_edge_fails():
    edges = kicked_clock(stop=50e-9)

    with pytest.raises(WaveformError, match="not inside the clock's edges"):
        frequency_between(edges, 15e-9, 55e-9)
