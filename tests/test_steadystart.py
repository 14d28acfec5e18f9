# ------------------------------------------------------------------------
# test_steadystart.py   shots, slopes and steps of the steady start
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import steadystart
from conftest import pwl_wave
from loopdeck import REF_PERIOD, BenchError

VDD          = 1.8
C1, C2       = 33e-12, 1.37e-12
LEVEL_ZERO   = 0.8397
OFFSET_ZERO  = -0.3e-3
DELAY_ZERO   = 2.62e-9
# drift in s a cycle per V, charge in C per s of delay, and the cross terms
DRIFT_GAIN   = 5.0e-12 / 1e-3
DRIFT_OFFSET = 2.0e-12 / 1e-3
DRIFT_CROSS  = -0.15
CHARGE_CROSS = -0.05e-15 / 1e-3
CHARGE_OFFSET = -0.8e-15 / 1e-3
CHARGE_GAIN  = -45e-6
# offset change against the start's offset, and against level
HOLD_GAIN    = -0.6
HOLD_CROSS   = 0.2


def linear_shot(level, offset, delay, swapped=False):
    """A shot of a deck whose drift, charge and offset change are linear in
    level, offset and delay."""
    drift = (DRIFT_GAIN * (level - LEVEL_ZERO) + DRIFT_OFFSET * (offset - OFFSET_ZERO)
             + DRIFT_CROSS * (delay - DELAY_ZERO))
    charge = (CHARGE_CROSS * (level - LEVEL_ZERO) + CHARGE_OFFSET * (offset - OFFSET_ZERO)
              + CHARGE_GAIN * (delay - DELAY_ZERO))
    change = HOLD_GAIN * (offset - OFFSET_ZERO) + HOLD_CROSS * (level - LEVEL_ZERO)
    if swapped:
        charge = -charge
    errors = np.array([0.0, 0.0, 10e-12, 10e-12 + drift])
    charges = np.array([0.0, 0.0, 0.0, charge])
    return steadystart.Shot(level, offset, delay, errors, charges, np.array([0, 0, 0, 0, offset + change]))


def first_four(**options):
    start = (0.84, 0.2e-3, 2.6e-9)
    steps = np.diag([steadystart.LEVEL_STEP, steadystart.OFFSET_STEP, steadystart.DELAY_STEP])
    return [linear_shot(*start, **options)] + [linear_shot(*(np.array(start) + step), **options) for step in steps]


def test_a_linear_deck_is_solved_in_one_step():
    shots = first_four()
    matrix = steadystart.jacobian(shots)
    level, offset, delay = steadystart.next_start(matrix, shots[0])

    assert level == pytest.approx(LEVEL_ZERO, abs=1e-7)
    assert offset == pytest.approx(OFFSET_ZERO, abs=1e-8)
    assert delay == pytest.approx(DELAY_ZERO, abs=1e-15)
    assert linear_shot(level, offset, delay).score < 1e-3


def test_swapped_pump_is_refused():
    with pytest.raises(BenchError, match="swapped"):
        steadystart.jacobian(first_four(swapped=True))


def test_broyden_update_meets_the_secant_condition():
    matrix = np.array([[4e-12, 1.5e-12, -0.1e-12], [-0.5e-15, -0.7e-15, -0.02e-15], [0.2, -0.5, 0.0]])
    before, after = linear_shot(0.84, 0.2e-3, 2.6e-9), linear_shot(0.8407, -0.1e-3, 2.63e-9)
    updated = steadystart.broyden(matrix, before, after)
    step = (after.start - before.start) * steadystart.SCALE

    assert updated @ step == pytest.approx(after.residual - before.residual, rel=1e-9, abs=1e-30)


def test_split_keeps_the_charge():
    below, above = steadystart.split(0.84, 2e-3, lambda: (C1, C2))

    assert above - below == pytest.approx(2e-3)
    assert (C1 * below + C2 * above) / (C1 + C2) == pytest.approx(0.84)
    assert steadystart.split(0.84, 0.0, None) == (0.84, 0.84)


def shot_table(charge_per_cycle, feedback_lead, stop_cycles=steadystart.COMPARISONS):
    """Reference and feedback pulses, vctrl and C1 stepping by a charge each cycle."""
    start = 2.6e-9
    stop = start + stop_cycles * REF_PERIOD - steadystart.QUIET_LEAD + steadystart.STOP_MARGIN
    rises = start + REF_PERIOD * np.arange(stop_cycles)
    reference_transitions = np.ravel([[t, t + REF_PERIOD / 2] for t in rises])
    feedback_transitions = reference_transitions - feedback_lead
    time, reference = pwl_wave(reference_transitions[reference_transitions < stop], stop)
    feedback = np.interp(time, *pwl_wave(feedback_transitions[feedback_transitions < stop], stop))
    cycles = np.floor((time - start) / REF_PERIOD) + 1
    level = 0.84 + charge_per_cycle * np.clip(cycles, 0, None) / (C1 + C2)
    return {"time": time, "v(ref_in)": reference, "v(xtop.fb)": feedback,
            "v(xtop.vctrl)": level, "v(xtop.xlf.c1top)": level}


def test_measure_shot_reads_charge_and_phase():
    errors, charges, offsets = steadystart.measure_shot(shot_table(0.2e-15, 12e-12), VDD, (C1, C2))

    assert errors == pytest.approx(np.full(4, 12e-12), abs=0.05e-12)
    assert charges == pytest.approx(np.full(4, 0.2e-15), rel=1e-6)
    assert offsets == pytest.approx(np.zeros(5), abs=1e-12)


def test_a_short_shot_fails():
    table = shot_table(0.0, 0.0)
    cut = table["time"] < 3 * REF_PERIOD
    with pytest.raises(BenchError, match="comparisons"):
        steadystart.measure_shot({name: values[cut] for name, values in table.items()}, VDD, (C1, C2))


def test_a_shot_whose_offset_moves_scores_worse_than_a_small_drift():
    # shaped on the tt shots of the low-noise ring: one nearly flat at its judged
    # comparisons but ending 1.77 mV from its start offset, one drifting 0.2 ps
    # a cycle with its offset held within 0.07 mV; the second is nearer steady state
    moved = steadystart.Shot(0.8656, -1.733e-3, 17.2e-9, np.array([4.7e-12, -9.9e-12, -15.46e-12, -15.75e-12]),
                             np.array([-0.9e-15, -0.1e-15, 0.0, 0.1e-15]), np.array([0, 0, 0, 0, 0.035e-3]))
    held = steadystart.Shot(0.8658, -0.312e-3, 17.2e-9, np.array([8.7e-12, -2.8e-12, -3.8e-12, -4.0e-12]),
                            np.array([-1.2e-15, -0.5e-15, -0.3e-15, -0.05e-15]), np.array([0, 0, 0, 0, -0.241e-3]))
    assert moved.offset_change == pytest.approx(1.768e-3)
    assert moved.score > held.score
    assert min([moved, held], key=lambda shot: shot.score) is held
