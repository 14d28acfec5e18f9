# ------------------------------------------------------------------------
# test_measure_spur.py   pump charge, zero-charge offset and spur
# ------------------------------------------------------------------------

import numpy as np
import pytest
from conftest import rc_filter

import measure
from measure import WaveformError

F_REF = 50e6
PERIOD = 1 / F_REF
C1, C2, R = 32.5e-12, 1.3e-12, 20e3
CURRENT = 25e-6


def within_db(measured, known, tolerance=0.5):
    return abs(20 * np.log10(measured / known)) <= tolerance


def uneven_time(stop, step=5e-12, seed=3):
    """Time points spaced between 0.5 and 1.5 times step, as a simulator's are."""
    rng = np.random.default_rng(seed)
    time = np.cumsum(rng.uniform(0.5, 1.5, int(1.2 * stop / step)) * step)
    return np.r_[0.0, time[time < stop], stop]


def control(amplitude, time, drift=2e3):
    """vctrl with a tone at the reference, its second harmonic, a ring
    ripple off the reference's harmonics and a steady drift (V/s)."""
    return (0.85 + amplitude * np.sin(2 * np.pi * F_REF * time + 0.7)
            + 0.4 * amplitude * np.sin(4 * np.pi * F_REF * time)
            + 50e-6 * np.sin(2 * np.pi * 917e6 * time) + drift * time)


def filter_waves(up_width, dn_width, cycles=3, dn_delay=0.0, step=2e-12, start=2e-9):
    """C1 and vctrl of the narrow-gear filter fed by one UP and one DN pulse
    a cycle, each at CURRENT, both starting at the cycle's comparison."""
    time = np.arange(round((start + cycles * PERIOD + 1e-9) / step) + 1) * step
    phase = np.mod(time - start, PERIOD)
    current = CURRENT * ((phase < up_width) & (time >= start))
    current = current - CURRENT * ((phase >= dn_delay) & (phase < dn_delay + dn_width) & (time >= start))
    top, bottom = rc_filter(current, step, C1, C2, R)
    return time, bottom, top


# ---------------------------------------------------------------- tone
@pytest.mark.parametrize("amplitude", [20e-6, 2e-3])
def test_tone_of_known_level(amplitude):
    time = uneven_time(3 * PERIOD)
    values = control(amplitude, time)

    measured = abs(measure.tone(time, values, F_REF, 13e-9, slope=2e3))

    assert within_db(measured, amplitude)


def test_factor_of_two_fails():
    time = uneven_time(3 * PERIOD)
    known = 0.5e-3
    measured = abs(measure.tone(time, control(known, time), F_REF, 5e-9, slope=2e3))
    doubled = abs(measure.tone(time, control(2 * known, time), F_REF, 5e-9, slope=2e3))

    assert within_db(measured, known)
    assert not within_db(2 * measured, known)
    assert not within_db(measured / 2, known)
    assert not within_db(doubled, known)


def test_spike_train_gives_twice_its_area_over_the_period():
    time = uneven_time(3 * PERIOD, step=2e-12)
    phase = np.mod(time, PERIOD)
    area = 4e-3 * 150e-12
    values = 0.85 + 4e-3 * np.exp(-0.5 * ((phase - 6e-9) / (150e-12 / np.sqrt(2 * np.pi))) ** 2)

    assert within_db(abs(measure.tone(time, values, F_REF, 20e-9)), 2 * area / PERIOD, 0.05)


def test_tone_outside_the_waveform_fails():
    time = uneven_time(1.5 * PERIOD)
    with pytest.raises(WaveformError, match="not inside the waveform"):
        measure.tone(time, control(1e-3, time), F_REF, 15e-9)


# ---------------------------------------------------------------- spur
def test_spur_of_the_budget_ripples():
    assert measure.spur_dbc(360e6, 4.9e-3, F_REF) == pytest.approx(-35.07, abs=0.01)
    assert measure.spur_dbc(360e6, 2.2e-3, F_REF) == pytest.approx(-42.03, abs=0.01)
    assert measure.spur_dbc(360e6, 4.4e-3, F_REF) - measure.spur_dbc(360e6, 2.2e-3, F_REF) == pytest.approx(6.02,
                                                                                                           abs=0.01)


@pytest.mark.parametrize("kvco, amplitude", [(0.0, 1e-3), (360e6, 0.0), (360e6, float("nan"))])
def test_spur_without_a_gain_or_ripple_fails(kvco, amplitude):
    with pytest.raises(WaveformError):
        measure.spur_dbc(kvco, amplitude, F_REF)


def test_tuning_gain_takes_the_largest_slope_in_both_orders():
    levels = [0.5, 0.6, 0.7, 0.8]
    assert measure.tuning_gain(levels, [1000e6, 1036e6, 1060e6, 1080e6]) == pytest.approx(360e6)
    assert measure.tuning_gain(levels, [1000e6, 1020e6, 1040e6, 1076e6]) == pytest.approx(360e6)


def test_tuning_gain_of_a_falling_curve_fails():
    with pytest.raises(WaveformError, match="does not speed up"):
        measure.tuning_gain([0.5, 0.6, 0.7], [1000e6, 990e6, 980e6])
    with pytest.raises(WaveformError, match="do not rise"):
        measure.tuning_gain([0.6, 0.5, 0.7], [1000e6, 1010e6, 1020e6])


# ---------------------------------------------------------------- charge
def test_charge_per_cycle_of_known_pulses():
    time, bottom, top = filter_waves(300e-12, 180e-12)

    charges = measure.charge_per_cycle(time, measure.stored_charge(bottom, top, C1, C2), 1e-9, PERIOD, 3)

    assert charges == pytest.approx([CURRENT * 120e-12] * 2, rel=1e-3)


def test_swapped_up_and_down_reverse_the_charge():
    time, bottom, top = filter_waves(180e-12, 300e-12)

    charges = measure.charge_per_cycle(time, measure.stored_charge(bottom, top, C1, C2), 1e-9, PERIOD, 3)

    assert charges == pytest.approx([-CURRENT * 120e-12] * 2, rel=1e-3)


def test_charge_of_a_truncated_waveform_fails():
    time, bottom, top = filter_waves(300e-12, 180e-12, cycles=2)
    with pytest.raises(WaveformError, match="not inside the waveform"):
        measure.charge_per_cycle(time, measure.stored_charge(bottom, top, C1, C2), 1e-9, PERIOD, 3)


def test_stored_charge_needs_both_capacitances():
    with pytest.raises(WaveformError, match="not plausible"):
        measure.stored_charge([0.85], [0.85], C1, 0.0)


# ---------------------------------------------------------------- offsets
def test_offsets_are_positive_when_the_feedback_lags(wave):
    rises = 3e-9 + PERIOD * np.arange(3)
    transitions = np.sort(np.r_[rises, rises + PERIOD / 2])
    time, reference = wave(transitions, stop=3 * PERIOD + 3e-9)
    _, feedback = wave(transitions + 30e-12, stop=3 * PERIOD + 3e-9)
    ref_edges = measure.edge_times(time, reference, 0.9)
    fb_edges = measure.edge_times(time, feedback, 0.9)

    assert measure.edge_offsets(ref_edges, fb_edges) == pytest.approx([30e-12] * 3, abs=0.05e-12)
    assert measure.edge_offsets(fb_edges, ref_edges) == pytest.approx([-30e-12] * 3, abs=0.05e-12)


def test_missing_feedback_fails():
    with pytest.raises(WaveformError, match="too few"):
        measure.edge_offsets([3e-9, 23e-9, 43e-9], [])


# ---------------------------------------------------------------- search
@pytest.mark.parametrize("zero", [-20e-12, 35e-12])
def test_search_finds_the_zero_on_either_side(zero):
    def charge(x):
        return (42e-6 if x > 0 else 36e-6) * x - (42e-6 if zero > 0 else 36e-6) * zero

    offsets, charges = [0.0], [charge(0.0)]
    for _ in range(6):
        offset = measure.next_offset(offsets, charges, 40e-6, 5e-12)
        if abs(offset - offsets[-1]) < 1e-16:
            break
        offsets.append(offset)
        charges.append(charge(offset))

    found, slope = measure.secant(offsets, charges)
    assert found == pytest.approx(zero, abs=0.01e-12)
    assert slope == pytest.approx(42e-6 if zero > 0 else 36e-6, rel=1e-6)


def test_first_step_is_at_least_the_least_step():
    assert measure.next_offset([0.0], [0.04e-15], 40e-6, 5e-12) == pytest.approx(-5e-12)
    assert measure.next_offset([0.0], [-4e-15], 40e-6, 5e-12) == pytest.approx(100e-12)


def test_swapped_up_and_down_are_detected():
    offsets = [0.0, 20e-12]
    charges = [-40e-6 * (x + 10e-12) for x in offsets]
    with pytest.raises(WaveformError, match="swapped"):
        measure.secant(offsets, charges)


def test_swapped_reference_and_feedback_are_detected(wave):
    rises = 3e-9 + PERIOD * np.arange(3)
    transitions = np.sort(np.r_[rises, rises + PERIOD / 2])
    offsets = []
    for lag in (0.0, 20e-12):
        time, reference = wave(transitions, stop=3 * PERIOD + 3e-9)
        _, feedback = wave(transitions + lag, stop=3 * PERIOD + 3e-9)
        swapped = measure.edge_offsets(measure.edge_times(time, feedback, 0.9),
                                       measure.edge_times(time, reference, 0.9))
        offsets.append(swapped.mean())
    charges = [40e-6 * (lag + 10e-12) for lag in (0.0, 20e-12)]
    with pytest.raises(WaveformError, match="swapped"):
        measure.secant(offsets, charges)


def test_tone_at_the_zero_from_the_two_nearest_runs():
    offsets = [60e-12, -12e-12, -8e-12]
    tones = [9e-5 + 1e-5j, 2e-5 + 3e-5j, 3e-5 + 2e-5j]

    assert measure.at_zero(offsets, tones, -10e-12) == pytest.approx(2.5e-5 + 2.5e-5j)


@pytest.mark.parametrize("values, expected", [([-30.0, 20.0], -30.0), ([20.0, -30.0], -30.0),
                                              ([30.0, -20.0], 30.0), ([-20.0, 30.0], 30.0)])
def test_worst_keeps_the_sign_in_both_orders(values, expected):
    assert measure.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(WaveformError):
        measure.worst([])
