# ------------------------------------------------------------------------
# test_measure_lag.py   ring frequency lag behind a control sine
# ------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure import WaveformError
from measure.lag import cycle_frequencies, frequency_lag, input_capacitance, sine_phase

CARRIER = 850e6
TONE = 4.7e6
GAIN = 200e6
AMPLITUDE = 10e-3
STOP = 2.2 / TONE


def modulated_edges(lag_deg, gain=GAIN, carrier=CARRIER, stop=STOP, drift=0.0):
    """Rising edges of a clock whose frequency follows the control sine
    lag_deg behind, f(t) = f0 + gain A sin(w t - lag), plus a drift that
    settles as drift exp(-t / 150 ns)."""
    w = 2 * math.pi * TONE
    lag = math.radians(lag_deg)
    fine = np.linspace(0, stop, 400_000)
    phase = carrier * fine + gain * AMPLITUDE * (np.cos(lag) - np.cos(w * fine - lag)) / w
    phase += drift * 150e-9 * (1 - np.exp(-fine / 150e-9))
    cycles = np.arange(1, int(phase[-1]))
    return np.interp(cycles, phase, fine)


def lag_of(lag_deg, gain=GAIN, drift=0.0, start=10e-9, stop=STOP - 5e-9):
    time, control = control_wave()
    return frequency_lag(modulated_edges(lag_deg, gain, drift=drift), modulated_edges(lag_deg, -gain, drift=drift),
                         time, control, TONE, start, stop)


def control_wave(stop=STOP):
    time = np.linspace(0, stop, 5000)
    return time, 0.85 + AMPLITUDE * np.sin(2 * math.pi * TONE * time)


@pytest.mark.parametrize("lag", [0.0, 3.0, 7.4, -5.0])
def test_known_lag_and_gain(lag):
    found, gain = lag_of(lag)
    assert found == pytest.approx(lag, abs=0.05)
    assert gain == pytest.approx(GAIN, rel=0.01)


def test_gain_of_twice_the_slope():
    _, gain = lag_of(4.0, gain=2 * GAIN)
    assert gain == pytest.approx(2 * GAIN, rel=0.01)


def test_lead_reads_negative():
    assert lag_of(-6.0)[0] < 0 < lag_of(6.0)[0]


def test_shared_drift_cancels():
    # a settling drift as large as the tone itself, as a ring that has just started shows
    found, gain = lag_of(7.4, drift=2e6, start=50e-9)
    assert found == pytest.approx(7.4, abs=0.05)
    assert gain == pytest.approx(GAIN, rel=0.01)


def test_sine_phase_of_a_known_tone():
    time = np.linspace(0, 3 / TONE, 3000)
    amplitude, phase = sine_phase(time, 2 + 0.5 * np.sin(2 * math.pi * TONE * time + 0.3) + 1e5 * time, TONE)
    assert amplitude == pytest.approx(0.5, rel=1e-3)
    assert phase == pytest.approx(0.3, abs=1e-3)


def test_cycle_frequencies_sit_mid_cycle():
    middles, frequencies = cycle_frequencies([0.0, 1e-9, 3e-9])
    assert np.allclose(middles, [0.5e-9, 2e-9])
    assert np.allclose(frequencies, [1e9, 0.5e9])


def test_missing_or_garbled_input_fails():
    time, control = control_wave()
    edges, other = modulated_edges(3.0), modulated_edges(3.0, -GAIN)
    span = (TONE, 10e-9, STOP - 5e-9)
    with pytest.raises(WaveformError):
        frequency_lag(edges[:20], other, time, control, *span)
    with pytest.raises(WaveformError):
        frequency_lag(edges, other[:20], time, control, *span)
    with pytest.raises(WaveformError):
        frequency_lag(edges, other, time[:4], control[:4], *span)
    with pytest.raises(WaveformError):
        frequency_lag(edges, other, time, control, TONE, 10e-9, 2 * STOP)
    with pytest.raises(WaveformError):
        frequency_lag(edges[::-1], other, time, control, *span)
    with pytest.raises(WaveformError):
        frequency_lag(edges, other, time, np.full_like(control, np.nan), *span)
    with pytest.raises(WaveformError):
        sine_phase(time, control, TONE * 1e-3)


def rc_node(capacitance, resistance=1e3, load=30e3):
    """Node of a source through resistance into capacitance with a
    resistive load, in the sine steady state."""
    w = 2 * math.pi * TONE
    time = np.linspace(0, 2 / TONE, 4000)
    source = 0.85 + AMPLITUDE * np.sin(w * time)
    ratio = 1 / (1 + resistance * (1 / load + 1j * w * capacitance))
    node = 0.85 * load / (load + resistance) + AMPLITUDE * abs(ratio) * np.sin(w * time + np.angle(ratio))
    return time, source, node


@pytest.mark.parametrize("capacitance", [0.3e-12, 1.1e-12, 2.2e-12])
def test_input_capacitance_of_a_known_load(capacitance):
    time, source, node = rc_node(capacitance)
    found = input_capacitance(time, source, node, 1e3, TONE, 0.0, time[-1])
    assert found == pytest.approx(capacitance, rel=1e-3)


def test_input_capacitance_garbled_input_fails():
    time, source, node = rc_node(1e-12)
    with pytest.raises(WaveformError):
        input_capacitance(time, source[:10], node, 1e3, TONE, 0.0, time[-1])
    with pytest.raises(WaveformError):
        input_capacitance(time, source, node, 0.0, TONE, 0.0, time[-1])
    with pytest.raises(WaveformError):
        input_capacitance(time, source, np.full_like(node, 0.85), 1e3, TONE, 0.0, time[-1])
