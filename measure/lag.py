# ------------------------------------------------------------------------
# lag.py   phase lag of a ring's frequency behind its control sine
# ------------------------------------------------------------------------

import math

import numpy as np

from .table import WaveformError

# fewest periods of the ring inside the fitted span, and of the control sine
MIN_RING_PERIODS = 50
MIN_SINE_PERIODS = 0.9


def sine_phase(time, values, frequency):
    """Amplitude and phase (rad) of the tone at frequency in values(time),
    from a least-squares fit of an offset, a linear drift and the tone.
    The phase is that of sin(2 pi f t + phase)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size != values.size or time.size < 8:
        raise WaveformError(f"{time.size} samples against {values.size} values, eight or more needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise WaveformError("samples that are not numbers")
    if not (frequency > 0 and math.isfinite(frequency)):
        raise WaveformError(f"tone frequency {frequency!r} is not positive")
    if (time[-1] - time[0]) * frequency < MIN_SINE_PERIODS:
        raise WaveformError(f"the samples span {(time[-1] - time[0]) * frequency:.2f} periods of the tone, "
                            f"{MIN_SINE_PERIODS} needed")
    w = 2 * math.pi * frequency
    centre = (time - time.mean()) / (time[-1] - time[0])
    basis = np.column_stack([np.ones_like(time), centre, np.sin(w * time), np.cos(w * time)])
    (_, _, a, b), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(math.hypot(a, b)), float(math.atan2(b, a))


def cycle_frequencies(edges):
    """Frequency of each cycle between rising edges, placed at its middle,
    which leaves a slow tone's phase unshifted."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise WaveformError("edges must be two or more rising times")
    return (edges[1:] + edges[:-1]) / 2, 1 / np.diff(edges)


def frequency_lag(edges_plus, edges_minus, time, control, frequency, start, stop):
    """Lag (degrees, positive when the frequency follows the control) of
    the ring's cycle frequency behind its control voltage at the tone, and
    the tone's gain (Hz/V), both fitted over [start, stop].

    edges_plus comes from the run whose control (time, control) carries
    the tone, and edges_minus from a run with the tone inverted. Their
    difference cancels whatever the two runs share, such as the slow drift
    of a ring that has just started."""
    time = np.asarray(time, dtype=float)
    control = np.asarray(control, dtype=float)
    if time.size != control.size or time.size < 8:
        raise WaveformError("the control waveform is missing or garbled")
    if stop <= start or time[0] > start or time[-1] < stop:
        raise WaveformError(f"the waveform does not span {start:.4g} to {stop:.4g} s")
    middles, plus = cycle_frequencies(edges_plus)
    minus_middles, minus = cycle_frequencies(edges_minus)
    keep = (middles >= start) & (middles <= stop)
    for found, name in ((np.count_nonzero(keep), "first"),
                        (np.count_nonzero((minus_middles >= start) & (minus_middles <= stop)), "second")):
        if found < MIN_RING_PERIODS:
            raise WaveformError(f"{found} ring periods of the {name} run in the fitted span, "
                                f"{MIN_RING_PERIODS} needed")
    difference = plus[keep] - np.interp(middles[keep], minus_middles, minus)
    inside = (time >= start) & (time <= stop)
    control_amplitude, control_phase = sine_phase(time[inside], control[inside], frequency)
    ring_amplitude, ring_phase = sine_phase(middles[keep], difference, frequency)
    if control_amplitude <= 0:
        raise WaveformError("the control voltage carries no tone")
    lag = math.degrees(control_phase - ring_phase)
    lag = (lag + 180) % 360 - 180
    return lag, ring_amplitude / (2 * control_amplitude)


def input_capacitance(time, source, node, resistance, frequency, start, stop):
    """Capacitance (F) that a node driven from source through resistance
    shows at the tone, from the quadrature part of the current over
    [start, stop]."""
    time = np.asarray(time, dtype=float)
    source = np.asarray(source, dtype=float)
    node = np.asarray(node, dtype=float)
    if not (time.size == source.size == node.size) or time.size < 8:
        raise WaveformError("the source or node waveform is missing or garbled")
    if not resistance > 0:
        raise WaveformError(f"source resistance {resistance!r} is not positive")
    inside = (time >= start) & (time <= stop)
    if stop <= start or time[0] > start or time[-1] < stop:
        raise WaveformError(f"the waveform does not span {start:.4g} to {stop:.4g} s")
    driven, _ = sine_phase(time[inside], source[inside], frequency)
    voltage, voltage_phase = sine_phase(time[inside], node[inside], frequency)
    current, current_phase = sine_phase(time[inside], (source[inside] - node[inside]) / resistance, frequency)
    if voltage < 0.01 * driven:
        raise WaveformError("the node carries almost none of the source's tone")
    admittance = current / voltage * complex(math.cos(current_phase - voltage_phase),
                                             math.sin(current_phase - voltage_phase))
    return admittance.imag / (2 * math.pi * frequency)
