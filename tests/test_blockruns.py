# ------------------------------------------------------------------------
# test_blockruns.py   block-run measurements on known signals
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import blockruns as runs
from loopdeck import BenchError


# ---------------------------------------------------------------- pump
def pump_wave(up=100e-6, dn=90e-6, idle=2e-9, spike=40e-15, step=5e-12):
    """Held-node current of the pump run: each pulse carries its current
    over its width and a fixed switching charge at its start."""
    count = round(runs.pump_stop() / step)
    time = np.arange(count + 1) * step
    current = np.full(time.size, idle)
    for (branch, width), slot in runs.pump_slots().items():
        start = round((slot * runs.PUMP_SLOT + runs.PUMP_PULSE_START) / step)
        level = up if branch == "up" else -dn
        current[start:start + round(width / step)] += level
        current[start:start + 20] += spike / (20 * step)
    return time, current


def test_pump_currents_known_answer():
    up, dn, idle = runs.pump_currents(*pump_wave())

    assert up == pytest.approx(100e-6, rel=2e-3)
    assert dn == pytest.approx(90e-6, rel=2e-3)
    assert idle == pytest.approx(2e-9, rel=1e-3)


def test_pump_currents_unequal_both_orders():
    up, dn, _ = runs.pump_currents(*pump_wave(up=80e-6, dn=120e-6))

    assert up == pytest.approx(80e-6, rel=2e-3)
    assert dn == pytest.approx(120e-6, rel=2e-3)


def test_swapped_pump_sign_fails():
    time, current = pump_wave()
    with pytest.raises(BenchError, match="wrong sign"):
        runs.pump_currents(time, -current)


def test_truncated_pump_run_fails():
    time, current = pump_wave()
    keep = time < 70e-9
    with pytest.raises(BenchError, match="truncated"):
        runs.pump_currents(time[keep], current[keep])


# ---------------------------------------------------------------- filter
def admittance(f, r=10e3, c1=32.5e-12, c2=1.3e-12):
    s = 2j * np.pi * np.asarray(f)
    return s * c2 + s * c1 / (1 + s * r * c1)


def test_filter_values_known_answer():
    f = np.array(runs.FILTER_FREQUENCIES)
    r, c1, c2 = runs.filter_values(f, admittance(f))

    assert r == pytest.approx(10e3, rel=2e-3)
    assert c1 == pytest.approx(32.5e-12, rel=2e-3)
    assert c2 == pytest.approx(1.3e-12, rel=2e-3)


def test_filter_values_see_a_doubled_resistor():
    f = np.array(runs.FILTER_FREQUENCIES)
    r, _, _ = runs.filter_values(f, admittance(f, r=20e3))

    assert r == pytest.approx(20e3, rel=2e-3)


@pytest.mark.parametrize("frequencies, values", [
    ([1e6], [1j]),
    ([1e6, 1e8], [1j]),
    ([-1e6, 1e8], [1j, 1j]),
    ([1e6, 1e8], [-1e-6j, -1e-3j]),
])
def test_garbled_admittance_fails(frequencies, values):
    with pytest.raises(BenchError):
        runs.filter_values(frequencies, values)


# ---------------------------------------------------------------- PFD and window
def test_reset_delay_is_the_overlap():
    up = (np.array([10e-9, 30.0e-9]), np.array([10.5e-9, 30.18e-9]))
    dn = (np.array([10.3e-9, 30.01e-9]), np.array([10.5e-9, 30.19e-9]))

    assert runs.reset_delay(up, dn, 30e-9) == pytest.approx(0.17e-9)


def test_reset_delay_without_a_down_pulse_fails():
    up = (np.array([30.0e-9]), np.array([30.18e-9]))
    dn = (np.array([10.3e-9]), np.array([10.5e-9]))
    with pytest.raises(BenchError, match="down pulses"):
        runs.reset_delay(up, dn, 30e-9)


def test_window_threshold_midpoint():
    offsets = [3.25e-9, 2.0e-9, 2.75e-9, 2.25e-9, 2.5e-9, 3.0e-9]
    inside = [False, True, False, True, True, False]

    assert runs.window_threshold(offsets, inside) == pytest.approx(2.625e-9)
    assert runs.window_threshold([-x for x in offsets], inside) == pytest.approx(2.625e-9)


@pytest.mark.parametrize("inside", [
    [True, True, True],
    [False, False, False],
    [True, False, True],
])
def test_window_threshold_refuses_unclear_results(inside):
    with pytest.raises(BenchError):
        runs.window_threshold([2e-9, 2.5e-9, 3e-9], inside)


def test_comparisons_pair_up():
    reference = np.array([20e-9, 40e-9])
    assert np.allclose(runs.pair_comparisons(reference, reference + [1e-9, -2e-9], 2), [1e-9, -2e-9])
    with pytest.raises(BenchError):
        runs.pair_comparisons(reference, reference[:1], 2)
    with pytest.raises(BenchError):
        runs.pair_comparisons(reference, reference + 10e-9, 2)


# ---------------------------------------------------------------- ring and divider
def ring_edges(frequencies, period_slow):
    timing = runs.ring_timing(period_slow)
    edges = []
    t = 0.0
    for k, f in enumerate(frequencies):
        end = timing["lead"] + (k + 1) * timing["plateau"]
        while t < end:
            edges.append(t)
            t += 1 / f
    return np.array(edges)


def test_plateau_frequencies_known_answer():
    wanted = [500e6 + 20e6 * k for k in range(8)]
    edges = ring_edges(wanted, 2e-9)

    found = runs.plateau_frequencies(edges, 2e-9)

    assert np.allclose(found, wanted, rtol=2e-3)


def test_too_few_ring_periods_fail():
    edges = ring_edges([100e6] * 8, 2e-9)
    with pytest.raises(BenchError, match="ring periods"):
        runs.plateau_frequencies(edges, 2e-9)


def test_divider_delay_known_answer():
    ck = np.arange(400) * 1.2e-9
    fb = ck[5::16] + 0.3e-9

    assert runs.divider_delay(ck, fb, 16) == pytest.approx(0.3e-9)


def test_divider_miscount_fails():
    ck = np.arange(400) * 1.2e-9
    fb = np.r_[ck[5:100:16], ck[100::15]] + 0.3e-9
    with pytest.raises(BenchError, match="counted"):
        runs.divider_delay(ck, fb, 16)


# ---------------------------------------------------------------- divider input
ROOT = Path(__file__).resolve().parents[1]

DIVIDER = """.subckt div ck p0 fb vdd vss
xin1 ckb ck vdd vdd pfet w=1 $ input
xin0 ckb ck vss vss nfet w=1
xout1 clk ckb vdd vdd pfet w=2
xout0 clk ckb vss vss nfet w=2
xcell q clk vss vss nfet w=1
.ends div
"""


def test_divider_input_takes_two_stages():
    lines = runs.divider_input(DIVIDER)

    assert lines[0] == ".subckt div_input ck vdd vss"
    assert [line.split()[0] for line in lines[1:-1]] == ["xin1", "xin0", "xout1", "xout0"]
    assert lines[1] == "xin1 ckb ck vdd vdd pfet w=1"
    assert lines[-1] == ".ends div_input"


def test_missing_divider_fails():
    with pytest.raises(BenchError, match="no divider"):
        runs.divider_input(".subckt ring a b\n.ends ring\n")


@pytest.mark.parametrize("bench", ["ring.sp", "ramp.sp"])
def test_ring_bench_copy_matches_the_divider(bench):
    """The ring and ramp benches are plain decks, so each holds its own copy
    of the divider's input buffer; the copy must follow circuits/div.spice."""
    wanted = runs.divider_input((ROOT / "circuits" / "div.spice").read_text())
    deck = (ROOT / "benches" / bench).read_text().splitlines()
    start = deck.index(wanted[0])
    copy = [" ".join(line.split()) for line in deck[start:start + len(wanted)]]

    assert copy == wanted


# ---------------------------------------------------------------- ngspice output
def test_echoed_lines():
    log = "noise\nladder 0.6 0.85 1.1\nother 1\n"
    assert runs.echoed(log, "ladder", 3) == [["0.6", "0.85", "1.1"]]
    with pytest.raises(BenchError, match="no ladder"):
        runs.echoed("nothing here\n", "ladder", 3)
    with pytest.raises(BenchError, match="garbled"):
        runs.echoed("ladder 0.6 0.85\n", "ladder", 3)


@pytest.mark.parametrize("text, value", [("1.25E-06", 1.25e-6), ("-3", -3.0), ("1e+04", 1e4)])
def test_numbers(text, value):
    assert runs.number(text) == value


@pytest.mark.parametrize("text", ["nan", "", "1.2.3", "1e", "ten"])
def test_garbled_numbers_fail(text):
    with pytest.raises(BenchError):
        runs.number(text)
