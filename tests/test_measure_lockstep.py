# ------------------------------------------------------------------------
# test_measure_lockstep.py   phase error, settling and step checks
# ------------------------------------------------------------------------

import numpy as np
import pytest

from measure import (WaveformError, charge_sign_errors, difference, held_after, phase_errors, read_table, samples_at,
                     settled_index, step_check)

PERIOD = 20e-9


def decaying(step, comparisons=31, ratio=0.8):
    return step * ratio ** np.arange(comparisons)


# ---------------------------------------------------------------- phase error
def test_phase_error_is_reference_minus_feedback():
    reference = 5e-9 + PERIOD * np.arange(10)
    feedback = reference - 300e-12

    times, errors = phase_errors(reference, feedback)

    assert np.allclose(times, reference)
    assert np.allclose(errors, 300e-12, rtol=0, atol=1e-16)


def test_swapped_reference_and_feedback_flip_the_sign():
    reference = 5e-9 + PERIOD * np.arange(10)
    feedback = reference + 250e-12

    _, right = phase_errors(reference, feedback)
    _, swapped = phase_errors(feedback, reference)

    assert np.all(right < 0)
    assert np.all(swapped > 0)


# ---------------------------------------------------------------- settling
def test_settled_index_finds_the_first_quiet_run():
    errors = np.r_[np.full(10, 100e-12), np.full(30, 5e-12)]
    levels = np.full(errors.size, 0.8)

    assert settled_index(errors, levels) == 10 + 19


def test_moving_level_is_not_settled():
    errors = np.full(40, 5e-12)
    levels = 0.8 + 1e-4 * np.arange(40)

    assert settled_index(errors, levels) is None
    assert settled_index(errors, levels, level_limit=5e-3) == 19


def test_one_error_outside_restarts_the_run():
    errors = np.full(40, 5e-12)
    errors[[15, 35]] = 25e-12

    assert settled_index(errors, np.zeros(40)) is None
    assert settled_index(errors[:35], np.zeros(35), count=19) == 34


def test_errors_and_levels_must_match():
    with pytest.raises(WaveformError):
        settled_index(np.zeros(30), np.zeros(29))


# ---------------------------------------------------------------- step response
def test_decaying_step_passes():
    check = step_check(decaying(1e-9), 1e-9)

    assert check.half_cycle == 4
    assert check.fell_in_time and check.held


def test_slow_response_fails():
    check = step_check(decaying(1e-9, ratio=0.95), 1e-9)

    assert check.half_cycle == 14
    assert not check.fell_in_time


def test_open_loop_drift_fails():
    drifting = 1e-9 + 6e-12 * np.arange(31)

    check = step_check(drifting, 1e-9)

    assert check.half_cycle is None
    assert not check.fell_in_time and not check.held


def test_late_excursion_fails_the_hold():
    error = decaying(1e-9)
    error[25] = -0.35e-9

    check = step_check(error, 1e-9)

    assert check.fell_in_time and not check.held
    assert check.worst_late == pytest.approx(0.35e-9)


def test_short_response_is_refused():
    with pytest.raises(WaveformError):
        step_check(decaying(1e-9, comparisons=15), 1e-9)


def test_difference_needs_enough_comparisons():
    assert np.allclose(difference([3, 2, 1], [1, 1, 1], 3), [2, 1, 0])
    with pytest.raises(WaveformError):
        difference([3, 2], [1, 1, 1], 3)


# ---------------------------------------------------------------- charge sign
def test_charge_opposing_the_error_is_right():
    error = decaying(1e-9)
    charge = -25e-6 * error

    assert charge_sign_errors(error, charge, 20e-12, 0.25 * 25e-6) == 0


def test_swapped_up_and_down_are_caught():
    error = decaying(1e-9)
    charge = 25e-6 * error

    judged = np.count_nonzero(np.abs(error) > 20e-12)
    assert charge_sign_errors(error, charge, 20e-12, 0.25 * 25e-6) == judged


def test_no_charge_is_wrong():
    error = decaying(1e-9)

    judged = np.count_nonzero(np.abs(error) > 20e-12)
    assert charge_sign_errors(error, np.zeros(error.size), 20e-12, 0.25 * 25e-6) == judged


def test_all_inside_the_dead_band_is_refused():
    with pytest.raises(WaveformError, match="dead band"):
        charge_sign_errors(np.full(5, 1e-12), np.zeros(5), 20e-12, 1e-6)


# ---------------------------------------------------------------- samples
def test_samples_outside_the_waveform_fail():
    time = np.linspace(0, 10e-9, 11)

    assert samples_at(time, time * 1e8, [5e-9])[0] == pytest.approx(0.5)
    with pytest.raises(WaveformError):
        samples_at(time, time, [11e-9])


def test_truncated_table_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(xtop.fb)\n0 0\n1e-9 1.8\n")

    with pytest.raises(WaveformError, match="truncated"):
        read_table(path, ["v(xtop.fb)"], until=600e-9)
    with pytest.raises(WaveformError, match="no such file"):
        read_table(tmp_path / "missing.txt", ["v(xtop.fb)"])


def test_held_after_carries_the_steady_mean():
    assert np.allclose(held_after([5, 1, 2, 3], 6, 3), [5, 1, 2, 3, 2, 2])
    assert np.allclose(held_after([5, 1, 2, 3], 3, 3), [5, 1, 2])
    with pytest.raises(WaveformError):
        held_after([1, 2], 4, 3)
