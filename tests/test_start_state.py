# ------------------------------------------------------------------------
# test_start_state.py   warm-up end, floor line and nodes that follow vctrl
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


# ---------------------------------------------------------------- nodes that follow vctrl
def quiet_pair():
    """Two quiet runs 20 mV apart: the idle node follows vctrl with its
    offset, a bias node barely moves, and a ring node is left out."""
    low = {"xtop.vctrl": 0.815, "xtop.xlf.c1top": 0.815, "xtop.xlf.rmid": 0.815,
           "xtop.xcp.vidle": 0.8161, "xtop.xcp.ps": 0.950, "xtop.vbg": 1.2000, "xtop.xring.n1": 0.9}
    high = dict(low, **{"xtop.vctrl": 0.835, "xtop.xlf.c1top": 0.835, "xtop.xlf.rmid": 0.835,
                        "xtop.xcp.vidle": 0.8361, "xtop.xcp.ps": 0.969, "xtop.vbg": 1.2002,
                        "xtop.xring.n1": 1.4})
    return low, high


def test_slopes_come_from_the_two_quiet_runs():
    slopes = loopdeck.follow_slopes(*quiet_pair())
    assert slopes["xtop.xcp.vidle"] == pytest.approx(1.0)
    assert slopes["xtop.xcp.ps"] == pytest.approx(0.95)
    assert slopes["xtop.vbg"] == pytest.approx(0.01)
    assert "xtop.xring.n1" not in slopes


def test_quiet_runs_at_one_level_fail():
    low, _ = quiet_pair()
    with pytest.raises(BenchError, match="apart"):
        loopdeck.follow_slopes(low, dict(low))


def test_claimed_level_moves_the_following_nodes():
    low, high = quiet_pair()
    snapshot = loopdeck.Snapshot(low, loopdeck.follow_slopes(low, high))
    moved = loopdeck.following(snapshot, 0.845, 0.841)
    assert moved["xtop.xcp.vidle"] == pytest.approx(0.8461)
    assert moved["xtop.xcp.ps"] == pytest.approx(0.950 + 0.95 * 0.030)
    assert moved["xtop.xlf.rmid"] == pytest.approx(0.843)
    assert "xtop.vctrl" not in moved and "xtop.xlf.c1top" not in moved


def test_start_state_keeps_the_idle_offset_of_the_quiet_run():
    low, high = quiet_pair()
    snapshot = loopdeck.Snapshot(low, loopdeck.follow_slopes(low, high))
    corner = loopdeck.Corner("tt", VDD, Path("header"), Path("netlist"), Path("folder"))
    text = loopdeck.start_state(corner, 0.845, 0.841, {}, snapshot=snapshot)
    assert "v(xtop.vctrl)=0.845000" in text and "v(xtop.xlf.c1top)=0.841000" in text
    assert "v(xtop.xcp.vidle)=0.846100" in text


def test_a_snapshot_without_slopes_moves_only_the_filter_path():
    low, _ = quiet_pair()
    moved = loopdeck.following(low, 0.845, 0.841)
    assert moved == {"xtop.xlf.rmid": pytest.approx(0.843)}
