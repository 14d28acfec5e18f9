# ------------------------------------------------------------------------
# test_start_state.py   the loop decks' warm-up end and the floor line in their start state
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loopdeck
import loopparts
from loopdeck import BenchError

VDD = 1.8


def pulse_train(first_rise, high=2.5e-9, period=20e-9, stop=175e-9, step=10e-12, edge=50e-12):
    """fb as the divider makes it: a short high pulse every feedback cycle,
    with linear edges."""
    time = np.arange(0.0, stop, step)
    phase = np.mod(time - first_rise, period)
    rising = np.clip(phase / edge, 0.0, 1.0)
    falling = np.clip((phase - high) / edge, 0.0, 1.0)
    return {"time": time, "v(xtop.fb)": VDD * (rising - falling) * (time >= first_rise)}


def table_value(table, time):
    return np.interp(time, table["time"], table["v(xtop.fb)"])


def test_end_follows_the_first_fall_past_the_warm_up():
    # pulses rise at 9, 29, ..., 149 ns and fall 2.5 ns later, so the warm-up's
    # 150 ns falls inside a pulse and the end must follow its fall at 151.5 ns
    end = loopparts.warm_end(pulse_train(9e-9), VDD, 150e-9)
    assert 151.5e-9 < end < 151.5e-9 + 0.2e-9
    assert table_value(pulse_train(9e-9), end) < 0.1 * VDD


def test_end_with_fb_low_at_the_warm_up_waits_for_the_next_fall():
    # a pulse from 155 to 157.5 ns: fb is low at 150 ns, and the end follows 157.5 ns
    end = loopparts.warm_end(pulse_train(15e-9), VDD, 150e-9)
    assert 157.5e-9 < end < 157.5e-9 + 0.2e-9


def test_fb_low_at_the_end_leaves_a_whole_low_phase_before_the_next_rise():
    table = pulse_train(9e-9)
    end = loopparts.warm_end(table, VDD, 150e-9)
    assert 169e-9 - end > 17e-9


def test_no_fall_after_the_warm_up_fails():
    table = pulse_train(9e-9, stop=151e-9)
    with pytest.raises(BenchError, match="no falling feedback edge"):
        loopparts.warm_end(table, VDD, 150e-9)


def test_fb_stuck_high_fails():
    time = np.arange(0.0, 175e-9, 10e-12)
    with pytest.raises(BenchError, match="no falling feedback edge"):
        loopparts.warm_end({"time": time, "v(xtop.fb)": np.full(time.size, VDD)}, VDD, 150e-9)


def test_floor_line_is_set_back_to_the_bias_line():
    snapshot = {loopdeck.FLOOR_NODE: 0.570992, loopdeck.RING_BIAS_NODE: 0.570535, "xtop.vctrl": 0.86}
    loopparts.settle_floor(snapshot)
    assert snapshot[loopdeck.FLOOR_NODE] == 0.570535
    assert snapshot["xtop.vctrl"] == 0.86


def test_floor_line_without_a_bias_line_fails():
    with pytest.raises(BenchError, match="ibn_ring"):
        loopparts.settle_floor({loopdeck.FLOOR_NODE: 0.57})


def test_a_ring_without_a_floor_line_is_left_alone():
    snapshot = {loopdeck.RING_BIAS_NODE: 0.57}
    loopparts.settle_floor(snapshot)
    assert snapshot == {loopdeck.RING_BIAS_NODE: 0.57}
