# ------------------------------------------------------------------------
# test_measure_gears.py   gear order, lock and final frequency
# ------------------------------------------------------------------------

import numpy as np
import pytest

from measure import MIDDLE, NARROW, WIDE, decode_bits, gear_order_ok, gear_runs, lock_report

TARGET = 850e6
STOP = 4e-6


def gear_code(time, entries):
    """Gear code at each time point from (entry time, gear) pairs."""
    starts = np.array([t for t, _ in entries])
    gears = np.array([g for _, g in entries])
    return gears[np.searchsorted(starts, time, side="right") - 1]


def closed_loop(wave, entries, lock_transitions, frequency=TARGET):
    time, lock = wave(lock_transitions, stop=STOP, step=1e-9, ramp=4e-9)
    clock = 1e-9 + np.arange(int(STOP * frequency) - 2) / frequency
    reference = 20e-9 * np.arange(1, int(STOP / 20e-9))
    return time, gear_code(time, entries), lock, clock, reference


def report(time, gear, lock, clock, reference):
    return lock_report(time, gear, lock, clock, reference, TARGET, threshold=0.9)


IN_ORDER_RUN = [(0, 0), (1.0e-6, 1), (1.5e-6, 2)]


def test_gears_in_order_and_locked(wave):
    result = report(*closed_loop(wave, IN_ORDER_RUN, [2e-6]))

    assert result.gears == (0, 1, 2)
    assert result.gear_order_ok
    assert result.lock_time == pytest.approx(2e-6, abs=1e-12)
    assert result.lock_held
    assert abs(result.frequency_error) < 1e-9
    assert result.locked


def test_second_pass_after_loss_of_lock(wave):
    entries = [(0, 0), (0.5e-6, 1), (0.8e-6, 2), (1.4e-6, 0), (2.0e-6, 1), (2.4e-6, 2)]
    result = report(*closed_loop(wave, entries, [1.1e-6, 1.4e-6, 2.8e-6]))

    assert result.gears == (0, 1, 2, 0, 1, 2)
    assert result.lock_time == pytest.approx(2.8e-6, abs=1e-12)
    assert result.locked


@pytest.mark.parametrize("gears, ok", [
    ((0, 1, 2),          True),
    ((0, 1, 0, 1, 2),    True),
    ((0, 1, 2, 0, 1, 2), True),
    ((0, 2, 1),          False),
    ((0, 2),             False),
    ((0, 1, 2, 1),       False),
    ((0, 2, 0, 1, 2),    False),
    ((1, 2),             False),
    ((0, 1),             False),
    ((0, 1, 2, 0, 1),    False),
    ((0, 1, 3, 2),       False),
    ((),                 False),
])
def test_gear_order_rule(gears, ok):
    assert gear_order_ok(gears) is ok


def test_out_of_order_is_not_locked(wave):
    entries = [(0, 0), (1.0e-6, 2), (1.5e-6, 1), (2.0e-6, 2)]
    result = report(*closed_loop(wave, entries, [2.5e-6]))

    assert result.gears == (0, 2, 1, 2)
    assert not result.gear_order_ok
    assert not result.locked


def test_missing_narrow_is_not_locked(wave):
    result = report(*closed_loop(wave, [(0, 0), (1.0e-6, 1)], [2e-6]))

    assert result.gears == (0, 1)
    assert not result.gear_order_ok
    assert not result.locked


def test_lock_dropping_before_the_end(wave):
    result = report(*closed_loop(wave, IN_ORDER_RUN, [2e-6, 3.5e-6]))

    assert result.gear_order_ok
    assert result.lock_time == pytest.approx(2e-6, abs=1e-12)
    assert not result.lock_held
    assert not result.locked


def test_lock_that_never_rises(wave):
    result = report(*closed_loop(wave, IN_ORDER_RUN, []))

    assert result.lock_time is None
    assert not result.locked


def test_lock_raised_before_narrow(wave):
    result = report(*closed_loop(wave, IN_ORDER_RUN, [1.2e-6]))

    assert result.gear_order_ok and result.lock_held
    assert not result.locked


@pytest.mark.parametrize("offset, locked", [(-2e-3, False), (-0.5e-3, True), (0.5e-3, True), (2e-3, False)])
def test_final_frequency_tolerance(wave, offset, locked):
    result = report(*closed_loop(wave, IN_ORDER_RUN, [2e-6], frequency=TARGET * (1 + offset)))

    assert result.frequency_error == pytest.approx(offset, rel=1e-3)
    assert result.locked is locked


def test_two_bit_code_and_short_glitch():
    time = np.linspace(0, 1e-6, 1001)
    msb = np.where(time > 0.6005e-6, 1.8, 0.0)
    lsb = np.where((time > 0.3005e-6) & (time < 0.6015e-6), 1.8, 0.0)

    code = decode_bits([msb, lsb], 0.9)
    runs = gear_runs(time, code)

    assert list(code[[100, 400, 601, 700]]) == [WIDE, MIDDLE, 3, NARROW]
    assert runs == [(0, 0.0), (1, pytest.approx(0.301e-6)), (2, pytest.approx(0.602e-6))]
