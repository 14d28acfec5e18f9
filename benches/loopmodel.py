# ------------------------------------------------------------------------
# loopmodel.py   linear charge-pump loop model
# ------------------------------------------------------------------------

import math

import numpy as np

# ---------------------------------------------------------------- gear settings
WIDE_COMPARE = 10e-9
NARROW_COMPARE = 20e-9
NARROW_CURRENT_DIVISOR = 4
NARROW_RESISTOR_FACTOR = 2


def wide_gear(i_cp, r, ratio):
    """Current, resistor, divider ratio and comparison period of the wide gear."""
    return i_cp, r, ratio / 2, WIDE_COMPARE


def narrow_gear(i_cp, r, ratio):
    return i_cp / NARROW_CURRENT_DIVISOR, r * NARROW_RESISTOR_FACTOR, ratio, NARROW_COMPARE


# ---------------------------------------------------------------- checks
def _check(i_cp, r, c1, c2, kvco_hz_per_v, ratio, t_compare):
    values = {"i_cp": i_cp, "r": r, "c1": c1, "c2": c2, "kvco_hz_per_v": kvco_hz_per_v,
              "ratio": ratio, "t_compare": t_compare}
    for name, value in values.items():
        if not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number, not {value!r}")
    for name in ("i_cp", "r", "c1", "kvco_hz_per_v", "ratio"):
        if values[name] <= 0:
            raise ValueError(f"{name} must be positive, not {values[name]!r}")
    if c2 < 0:
        raise ValueError(f"c2 must not be negative, not {c2!r}")
    if t_compare < 0:
        raise ValueError(f"t_compare must not be negative, not {t_compare!r}")


# ---------------------------------------------------------------- frequency domain
def filter_impedance(f_hz, r, c1, c2):
    """R in series with C1, both across C2 on vctrl."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    branch = r + 1 / (s * c1)
    return branch / (1 + s * c2 * branch)


def open_loop_gain(f_hz, i_cp, r, c1, c2, kvco_hz_per_v, ratio, t_compare, ring_delay=0.0):
    """Loop gain I Z(s) K_vco / (N s) with the sampling delay exp(-s T/2)
    and the ring's lag from vctrl to frequency as a delay exp(-s t_ring).

    The pump's mean current is I times the error over T, and the feedback
    edge moves by T K_vco / N seconds for each volt-second of vctrl, so T
    cancels from the gain and stays only in the delay."""
    _check(i_cp, r, c1, c2, kvco_hz_per_v, ratio, t_compare)
    _check_delay(ring_delay)
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    delay = np.exp(-s * (t_compare / 2 + ring_delay))
    return i_cp * filter_impedance(f_hz, r, c1, c2) * kvco_hz_per_v / (ratio * s) * delay


def open_loop_phase(f_hz, r, c1, c2, t_compare, ring_delay=0.0):
    """Unwrapped phase of the loop gain in radians."""
    _check_delay(ring_delay)
    w = 2 * np.pi * np.asarray(f_hz, dtype=float)
    series = c1 * c2 / (c1 + c2)
    return (-np.pi + np.arctan(w * r * c1) - np.arctan(w * r * series)
            - w * (t_compare / 2 + ring_delay))


def ring_delay_from_lag(lag_deg, tone_hz):
    """The delay that lags a tone by lag_deg, which stands for the ring's
    control path near that tone."""
    if not (math.isfinite(lag_deg) and math.isfinite(tone_hz) and tone_hz > 0):
        raise ValueError(f"lag {lag_deg!r} deg at {tone_hz!r} Hz is not a measurement")
    return math.radians(lag_deg) / (2 * math.pi * tone_hz)


def _check_delay(ring_delay):
    if not isinstance(ring_delay, (int, float, np.floating)) or not math.isfinite(ring_delay):
        raise ValueError(f"ring_delay must be a finite number, not {ring_delay!r}")


def bandwidth_phase_margin(i_cp, r, c1, c2, kvco_hz_per_v, ratio, t_compare, ring_delay=0.0):
    """Unity-gain frequency (Hz) and phase margin (degrees)."""
    _check(i_cp, r, c1, c2, kvco_hz_per_v, ratio, t_compare)
    _check_delay(ring_delay)

    def excess(f_hz):
        return math.log(abs(open_loop_gain(f_hz, i_cp, r, c1, c2, kvco_hz_per_v, ratio, t_compare,
                                           ring_delay)))

    # the magnitude falls monotonically, so bisect in log frequency
    low, high = 1.0, 1e12
    if excess(low) <= 0 or excess(high) >= 0:
        raise ValueError("no unity-gain crossing between 1 Hz and 1 THz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-12:
            break
    f_unity = math.sqrt(low * high)
    margin = 180 + math.degrees(open_loop_phase(f_unity, r, c1, c2, t_compare, ring_delay))
    return f_unity, margin


# ---------------------------------------------------------------- sampled-data step
def phase_step_response(i_cp, r, c1, c2, kvco_hz_per_v, ratio, step_s, comparisons,
                        t_compare=20e-9, i_dn=None):
    """Reference edge minus feedback edge (s) at each comparison after the
    reference is delayed by step_s at comparison 0.

    A positive error is a late reference, which the down current corrects.
    Each comparison puts I times the error of charge on C2; the filter then
    relaxes in closed form over the period, and the feedback edge moves by
    T K_vco / N times the integral of vctrl. i_cp is the up current, and
    i_dn defaults to it."""
    i_dn = i_cp if i_dn is None else i_dn
    _check(i_cp, r, c1, c2, kvco_hz_per_v, ratio, t_compare)
    _check(i_dn, r, c1, c2, kvco_hz_per_v, ratio, t_compare)
    if c2 <= 0:
        raise ValueError("the sampled model needs C2 above zero to take the pump charge")
    if t_compare <= 0:
        raise ValueError("t_compare must be positive")
    if not math.isfinite(step_s):
        raise ValueError(f"step_s must be a finite number, not {step_s!r}")
    if int(comparisons) != comparisons or comparisons < 1:
        raise ValueError(f"comparisons must be a positive whole number, not {comparisons!r}")

    total = c1 + c2
    tau = r * c1 * c2 / total
    decay = math.exp(-t_compare / tau)
    gain = t_compare * kvco_hz_per_v / ratio

    v1 = v2 = 0.0
    area = 0.0
    errors = np.empty(int(comparisons))
    for k in range(int(comparisons)):
        error = step_s + gain * area
        errors[k] = error

        # pump charge, down for a late reference
        current = i_dn if error > 0 else i_cp
        v2 -= current * error / c2

        # filter over one comparison period
        final = (c1 * v1 + c2 * v2) / total
        area += final * t_compare + (v2 - final) * tau * (1 - decay)
        v2 = final + (v2 - final) * decay
        v1 = final - (final - v1) * decay
    return errors
