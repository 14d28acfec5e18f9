# ------------------------------------------------------------------------
# test_measure_correction.py   sign of the PFD correction
# ------------------------------------------------------------------------

import numpy as np
import pytest

from measure import WaveformError, compare_pulses, wrong_sign_count

DELAY = 80e-12
RESET = 200e-12

# feedback minus reference, positive when the reference leads
LEADS = np.array([300, -200, 50, -120, 5, 1000, -700, -40]) * 1e-12


def pfd_run(wave, leads=LEADS, mismatch=None):
    """Reference and feedback edges and the tri-state PFD's up and dn pulses.

    up rises after the reference edge and dn after the feedback edge, and
    both fall a reset delay after the later one. mismatch (seconds) lengthens
    dn at each comparison, to model a pump that pulls the wrong way.
    """
    reference = 10e-9 + 20e-9 * np.arange(leads.size)
    feedback = reference + leads
    if mismatch is None:
        mismatch = np.zeros(leads.size)

    reset = np.maximum(reference, feedback) + DELAY + RESET
    up_edges = np.ravel(np.column_stack([reference + DELAY, reset]))
    dn_edges = np.ravel(np.column_stack([feedback + DELAY, reset + mismatch]))

    stop = reference[-1] + 15e-9
    time, up = wave(up_edges, stop=stop, ramp=40e-12, step=10e-12)
    dn = np.interp(time, *wave(dn_edges, stop=stop, ramp=40e-12, step=10e-12))
    return time, up, dn, reference, feedback


def test_pulse_widths_follow_the_lead(wave):
    time, up, dn, reference, feedback = pfd_run(wave)

    result = compare_pulses(time, up, dn, reference, feedback, 0.9)

    assert np.allclose(result.lead, LEADS, rtol=0, atol=1e-18)
    assert np.allclose(result.up_width - result.dn_width, LEADS, rtol=0, atol=1e-14)


def test_right_sign_has_no_error(wave):
    time, up, dn, reference, feedback = pfd_run(wave)
    assert wrong_sign_count(time, up, dn, reference, feedback, 0.9) == 0


def test_swapped_up_and_dn(wave):
    time, up, dn, reference, feedback = pfd_run(wave)
    assert wrong_sign_count(time, dn, up, reference, feedback, 0.9) == 7


def test_swapped_reference_and_feedback(wave):
    time, up, dn, reference, feedback = pfd_run(wave)
    assert wrong_sign_count(time, up, dn, feedback, reference, 0.9) == 7


def test_one_wrong_comparison_in_each_direction(wave):
    mismatch = np.zeros(LEADS.size)
    mismatch[0] = 400e-12
    mismatch[1] = -400e-12
    time, up, dn, reference, feedback = pfd_run(wave, mismatch=mismatch)

    assert wrong_sign_count(time, up, dn, reference, feedback, 0.9) == 2


def test_dead_band_is_skipped(wave):
    mismatch = np.zeros(LEADS.size)
    mismatch[4] = 20e-12
    time, up, dn, reference, feedback = pfd_run(wave, mismatch=mismatch)

    assert wrong_sign_count(time, up, dn, reference, feedback, 0.9) == 0
    assert wrong_sign_count(time, up, dn, reference, feedback, 0.9, dead_band=1e-12) == 1


def test_nothing_outside_the_dead_band(wave):
    time, up, dn, reference, feedback = pfd_run(wave, leads=np.full(4, 3e-12))
    with pytest.raises(WaveformError, match="dead band"):
        wrong_sign_count(time, up, dn, reference, feedback, 0.9)
