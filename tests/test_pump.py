# ------------------------------------------------------------------------
# test_pump.py   pump bench runs, search and figures on known signals
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest
from conftest import rc_filter

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import pump
from loopdeck import BenchError
from measure import WaveformError

VDD = 1.8
C1, C2, R = 32.5e-12, 1.3e-12, 20e3
CURRENT = 25e-6


def pump_table(offset, up_extra, step=2e-12):
    """A charge run's columns: the reference, the feedback offset from it,
    and the filter fed once a cycle from the earlier edge by an UP pulse
    up_extra longer than its DN pulse."""
    stop = pump.REF_START + pump.REF_EDGE / 2 - pump.IDLE_LEAD + pump.CYCLES * pump.PERIOD + pump.STOP_MARGIN
    time = np.arange(round(stop / step) + 1) * step
    first = pump.REF_START + pump.REF_EDGE / 2
    rises = first + pump.PERIOD * np.arange(pump.CYCLES + 1)

    def clock(edges, ramp=50e-12):
        points = [(0.0, 0.0)]
        for edge in edges:
            points += [(edge - ramp / 2, 0.0), (edge + ramp / 2, VDD),
                       (edge + pump.PERIOD / 2 - ramp / 2, VDD), (edge + pump.PERIOD / 2 + ramp / 2, 0.0)]
        return np.interp(time, *zip(*points))

    start = min(first, first + offset)
    phase = np.mod(time - start, pump.PERIOD)
    width = 200e-12
    current = CURRENT * ((phase < width + up_extra) & (time >= start))
    current -= CURRENT * ((phase >= 20e-12) & (phase < 20e-12 + width) & (time >= start))
    top, bottom = rc_filter(current, step, C1, C2, R)
    return {"time": time, "v(ref_in)": clock(rises), "v(fb)": clock(rises + offset),
            "v(vctrl)": top, "v(xlf.c1top)": bottom}


@pytest.mark.parametrize("offset", [-300e-12, 44e-12])
def test_run_reads_offset_and_charge(offset):
    measured, net, ripple = pump.measure_run(pump_table(offset, 80e-12), VDD, C1, C2)

    assert measured == pytest.approx(offset, abs=0.2e-12)
    assert net == pytest.approx(CURRENT * 60e-12, rel=5e-3)
    assert abs(ripple) > 0


def test_run_with_down_longer_reads_a_negative_charge():
    _, net, _ = pump.measure_run(pump_table(44e-12, -40e-12), VDD, C1, C2)

    assert net == pytest.approx(-CURRENT * 60e-12, rel=5e-3)


class FakeRuns:
    """Charge runs of a pump with a kinked charge curve and a ripple that
    grows with the residual charge."""

    def __init__(self, zero, sign=1):
        self.zero, self.sign, self.count, self.level = zero, sign, 0, None

    def set_level(self, level):
        self.level = level

    def run(self, delay):
        self.count += 1
        offset = delay - 2e-9
        slope = 42e-6 if offset > self.zero else 30e-6
        net = self.sign * slope * (offset - self.zero)
        return offset, net, 20e-6 + 1j * net / 1.3e-12


@pytest.mark.parametrize("zero", [-60e-12, 40e-12])
def test_search_finds_the_zero_and_its_ripple(zero):
    runs = FakeRuns(zero)

    found, slope, ripple, offsets, charges, shift = pump.search(runs, 0.85, 0.0, 40e-6, 2e-9)

    assert found == pytest.approx(zero, abs=0.5e-12)
    assert abs(ripple) == pytest.approx(20e-6, rel=0.05)
    assert runs.count <= 4


def test_search_with_swapped_up_and_down_fails():
    with pytest.raises(WaveformError, match="swapped"):
        pump.search(FakeRuns(20e-12, sign=-1), 0.85, 0.0, 40e-6, 2e-9)


def test_missing_table_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        pump.measure.read_table(tmp_path / "run1.txt", pump.COLUMNS, until=40e-9)


def test_feedback_leading_past_the_run_start_fails():
    runs = pump.ChargeRuns(session=None, corner=None)
    with pytest.raises(BenchError, match="lead the reference"):
        runs.run(pump.FB_EARLIEST / 2)


# ---------------------------------------------------------------- nominal run and mismatch samples
ZEROS = {0.5: (-12e-12, 150e-6), 0.85: (3e-12, 120e-6), 1.2: (21e-12, 180e-6)}


def figure_names(lines):
    return [line.split(" = ")[0] for line in lines]


@pytest.mark.parametrize("seed, expected", [("", ""), ("7", "7"), (None, "")])
def test_sample_is_told_by_the_seed(seed, expected):
    environment = {} if seed is None else {"SIGNOFF_SEED": seed}
    assert pump.mismatch_sample(environment) == expected


def test_sample_prints_the_phase_figures_alone():
    lines = pump.figure_lines(ZEROS, None, 14)

    assert figure_names(lines) == ["phase_error_0v50_ps", "phase_error_0v85_ps", "phase_error_1v20_ps",
                                   "charge_runs", "phase_error_ps"]
    assert lines[-1] == "phase_error_ps = 21.000"


def test_nominal_run_adds_ripple_and_spur_to_the_same_phase_figures():
    sample = pump.figure_lines(ZEROS, None, 14)
    nominal = pump.figure_lines(ZEROS, 1.2e9, 14)

    assert [line for line in nominal if line.startswith(("phase_error", "charge_runs"))] == sample
    assert "kvco_mhz_per_v = 1200.0" in nominal
    spurs = {name: float(line.split(" = ")[1]) for name, line in zip(figure_names(nominal), nominal)
             if name.startswith("spur_")}
    assert spurs["spur_dbc"] == max(spurs[f"spur_{tag}_dbc"] for tag in ("0v50", "0v85", "1v20"))
    assert spurs["spur_dbc"] == pytest.approx(pump.measure.spur_dbc(1.2e9, 180e-6, pump.REF_FREQUENCY), abs=0.01)
