# ------------------------------------------------------------------------
# test_chargeruns.py   zero-charge fit on synthetic charge runs
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import chargeruns
from conftest import pwl_wave
from loopdeck import BenchError

VDD        = 1.8
C1, C2     = 32.5e-12, 1.3e-12
CURRENT    = 25e-6
ZERO_PHASE = -21e-12
# the pump's answer to the first comparison takes a share of each delay step
PHASE_GAIN = 0.89
PLACEMENT  = 0.4e-9


def runs(delays, current=CURRENT, noise=0.0):
    """Phase error and net charge of the second comparison at each delay."""
    delays = np.asarray(delays, dtype=float)
    phases = ZERO_PHASE + PHASE_GAIN * (delays - PLACEMENT)
    charges = -current * (phases - ZERO_PHASE)
    charges += noise * np.random.default_rng(3).standard_normal(delays.size)
    return delays, phases, charges


def test_known_zero_is_found():
    delays = PLACEMENT + np.array([-17e-12, 3e-12, 23e-12])
    fit = chargeruns.fit_zero(*runs(delays, noise=1e-18))

    assert fit.phase == pytest.approx(ZERO_PHASE, abs=0.1e-12)
    assert fit.delay == pytest.approx(PLACEMENT, abs=0.1e-12)
    assert fit.slope == pytest.approx(-CURRENT, rel=0.02)
    assert fit.inside


def test_zero_beyond_the_runs_is_flagged():
    delays = PLACEMENT + np.array([30e-12, 50e-12, 70e-12])
    fit = chargeruns.fit_zero(*runs(delays))

    assert fit.phase == pytest.approx(ZERO_PHASE, abs=0.1e-12)
    assert not fit.inside


def test_rising_charge_is_rejected():
    delays = PLACEMENT + np.array([-20e-12, 0.0, 20e-12])
    with pytest.raises(BenchError, match="swapped"):
        chargeruns.fit_zero(*runs(delays, current=-CURRENT))


@pytest.mark.parametrize("count", [1, 2])
def test_too_few_runs_are_rejected(count):
    delays = PLACEMENT + np.array([-20e-12, 0.0, 20e-12])[:count]
    with pytest.raises(BenchError, match="needed"):
        chargeruns.fit_zero(*runs(delays))


def test_runs_at_one_delay_are_rejected():
    with pytest.raises(BenchError, match="same reference delay"):
        chargeruns.fit_zero(*runs([PLACEMENT] * 3))


def run_table(lag, steps):
    """A charge run to just past the last sample: reference edges 20 ns
    apart, feedback edges lag after them, and the filter's two capacitors
    moved by the given charges right after each comparison."""
    first = 0.25e-9
    stop = first + 2 * 20e-9 - chargeruns.QUIET_LEAD + 0.75e-9
    reference = [first + k * 20e-9 + half for k in range(2) for half in (0.0, 10e-9)]
    time, ref_in = pwl_wave(reference, stop)
    feedback = [edge + lag for edge in reference]
    fb = np.interp(time, *pwl_wave(feedback, stop, step=1e-12))
    stored = np.zeros(time.size)
    for k, charge in enumerate(steps):
        stored += charge * (time > first + k * 20e-9 + 0.5e-9)
    share = C2 / (C1 + C2)
    return {"time": time, "v(ref_in)": ref_in, "v(xtop.fb)": fb,
            "v(xtop.vctrl)": 0.85 + share * stored / C2, "v(xtop.xlf.c1top)": 0.85 + (1 - share) * stored / C1}


def test_run_reads_the_second_comparison():
    phase, charge = chargeruns.measure_run(run_table(30e-12, [9e-15, -0.6e-15]), VDD, (C1, C2))

    assert phase == pytest.approx(-30e-12, abs=0.5e-12)
    assert charge == pytest.approx(-0.6e-15, rel=1e-6)


def test_run_without_a_second_feedback_edge_is_rejected():
    table = run_table(30e-12, [0.0, 0.0])
    table["v(xtop.fb)"] = np.where(table["time"] > 15e-9, 0.0, table["v(xtop.fb)"])
    with pytest.raises(BenchError, match="feedback edges"):
        chargeruns.measure_run(table, VDD, (C1, C2))
