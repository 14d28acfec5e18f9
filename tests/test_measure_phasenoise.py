# ------------------------------------------------------------------------
# test_measure_phasenoise.py   impulse sensitivity and jitter integration
# ------------------------------------------------------------------------

import numpy as np
import pytest

from measure import WaveformError, phasenoise

F0 = 850e6
PERIOD = 1 / F0
CHARGE = 1e-15


def isf(phase, amplitude=8e12, offset=-2e12):
    """A sensitivity of one tone and a DC value, in rad/C."""
    return offset + amplitude * np.cos(2 * np.pi * phase + 0.4)


def kicked_edges(kicks, charge, cycles=200):
    """Rising edges of a clock that each kick moves by h(phase) q / (2 pi f0)."""
    edges = np.arange(cycles) * PERIOD + 0.3e-9
    for kick in kicks:
        phase = (kick - edges[edges < kick][-1]) / PERIOD
        # a kick delays every edge a cycle or more after it; the edge
        # in between settles halfway, as a ring's amplitude does
        late = -isf(phase) * charge / (2 * np.pi) * PERIOD
        edges[edges > kick + PERIOD] += late
        edges[(edges > kick) & (edges <= kick + PERIOD)] += late / 2
    return edges


def kick_times(count=30, spacing=6):
    return np.array([20e-9 + k * spacing * PERIOD + (k + 0.5) / count * PERIOD for k in range(count)])


# ---------------------------------------------------------------- tone
def test_tone_of_known_level():
    """The kicks read back an ISF of one tone and a DC value."""
    kicks = kick_times()
    phases, values = phasenoise.kick_sensitivity(kicked_edges(kicks, CHARGE), kicked_edges(kicks, -CHARGE),
                                                 kicks, CHARGE)

    assert np.allclose(values, isf(phases), rtol=0, atol=0.01 * 8e12)
    curve = phasenoise.periodic_curve(phases, values, 64)
    rms, dc = phasenoise.isf_figures(curve)
    assert dc == pytest.approx(-2e12, rel=0.02)
    assert rms == pytest.approx(np.sqrt(2e12 ** 2 + 8e12 ** 2 / 2), rel=0.02)


def test_kicks_swapped_change_sign():
    kicks = kick_times()
    _, values = phasenoise.kick_sensitivity(kicked_edges(kicks, -CHARGE), kicked_edges(kicks, CHARGE),
                                            kicks, CHARGE)
    phases, _ = phasenoise.kick_sensitivity(kicked_edges(kicks, CHARGE), kicked_edges(kicks, -CHARGE),
                                            kicks, CHARGE)

    assert np.allclose(values, -isf(phases), rtol=0, atol=0.01 * 8e12)


def test_white_noise_phase_noise_of_known_level():
    """Hajimiri's 1/f^2 region: mean(h^2) S / (2 (2 pi f)^2)."""
    frequency = np.array([1e5, 1e6, 1e7])
    grid = np.arange(32) / 32
    sensitivity = np.array([isf(grid)])
    white = np.full((1, 32), 4e-23)
    flicker = np.zeros((1, 32, 3))

    white_part, flicker_part = phasenoise.ring_phase_noise(frequency, sensitivity, white, flicker)

    expected = np.mean(isf(grid) ** 2) * 4e-23 / (2 * (2 * np.pi * frequency) ** 2)
    assert np.allclose(white_part, expected, rtol=1e-9)
    assert np.all(flicker_part == 0)


def test_flicker_enters_through_the_dc_value():
    frequency = np.array([1e5, 1e6])
    grid = np.arange(32) / 32
    tone_only = np.array([isf(grid, offset=0.0)])
    flicker = np.broadcast_to(1e-21 * 1e6 / frequency, (1, 32, 2))

    _, flicker_part = phasenoise.ring_phase_noise(frequency, tone_only, np.zeros((1, 32)), flicker)
    _, with_dc = phasenoise.ring_phase_noise(frequency, np.array([isf(grid)]), np.zeros((1, 32)), flicker)

    assert np.all(flicker_part < 1e-6 * with_dc)
    assert with_dc[0] == pytest.approx((2e12) ** 2 * 1e-20 / (2 * (2 * np.pi * 1e5) ** 2), rel=1e-6)


def test_flicker_corner():
    frequency = np.logspace(4, 8, 81)
    white = 1e-10 * (1e6 / frequency) ** 2
    assert phasenoise.corner_frequency(frequency, white, white * 300e3 / frequency) == pytest.approx(300e3, rel=1e-3)
    assert phasenoise.corner_frequency(frequency, white, white * 3e6 / frequency) == pytest.approx(3e6, rel=1e-3)


def test_shifted_curve():
    grid = np.arange(64) / 64
    assert np.allclose(phasenoise.shifted(isf(grid), 0.25), isf(grid - 0.25), rtol=0, atol=0.01 * 8e12)


# ---------------------------------------------------------------- integration
def profile(frequency, level=-90.0, corner=300e3):
    """1/f^2 from level at 1 MHz with a 1/f^3 rise below the corner."""
    return phasenoise.from_dbc(level) * (1e6 / frequency) ** 2 * (1 + corner / frequency)


def known_integral(low, high, level=-90.0, corner=300e3):
    scale = phasenoise.from_dbc(level) * 1e12
    return 2 * scale * ((1 / low - 1 / high) + corner / 2 * (1 / low ** 2 - 1 / high ** 2))


def test_known_integral_recovered():
    frequency = np.logspace(4, 8, 81)
    variance = phasenoise.integrated_phase(frequency, profile(frequency), 100e3, 25e6)

    assert variance == pytest.approx(known_integral(100e3, 25e6), rel=0.02)
    jitter = phasenoise.rms_jitter(frequency, profile(frequency), 100e3, 25e6, F0)
    assert jitter == pytest.approx(np.sqrt(known_integral(100e3, 25e6)) / (2 * np.pi * F0), rel=0.01)


def test_factor_of_two_fails():
    frequency = np.logspace(4, 8, 81)
    variance = phasenoise.integrated_phase(frequency, 2 * profile(frequency), 100e3, 25e6)

    assert variance != pytest.approx(known_integral(100e3, 25e6), rel=0.02)


def test_profile_table_round_trip(tmp_path):
    frequency = np.logspace(4, 8, 41)
    path = tmp_path / "profile.txt"
    phasenoise.write_profile(path, frequency, {"ring": profile(frequency), "total": 3 * profile(frequency)},
                             "test profile")

    read_frequency, columns = phasenoise.read_profile(path, needed=("total",))

    assert np.allclose(read_frequency, frequency, rtol=1e-6)
    assert np.allclose(columns["total"], 3 * profile(frequency), rtol=1e-3)


def test_loop_shaping_limits():
    """Far inside the loop the oscillator is suppressed and the reference
    passes; far outside, the reverse."""
    gain = np.array([1e4 + 0j, 1e-4 + 0j])
    assert phasenoise.vco_shaping(gain) == pytest.approx([1e-8, 1.0], rel=1e-3)
    assert phasenoise.reference_shaping(gain) == pytest.approx([1.0, 1e-8], rel=1e-3)


# ---------------------------------------------------------------- missing and garbled input
def test_missing_profile_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        phasenoise.read_profile(tmp_path / "none.txt")


def test_garbled_profile_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("frequency_hz ring total\n1e5 -80 -79\n1e6 -100 oops\n")
    with pytest.raises(WaveformError, match="not numeric"):
        phasenoise.read_profile(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("frequency_hz ring total\n1e5 -80 -79\n1e6 -100\n")
    with pytest.raises(WaveformError, match="2 values for 3 columns"):
        phasenoise.read_profile(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "columns.txt"
    path.write_text("frequency_hz ring\n1e5 -80\n1e6 -100\n")
    with pytest.raises(WaveformError, match="no column 'total'"):
        phasenoise.read_profile(path, needed=("total",))


def test_profile_short_of_the_band_fails():
    frequency = np.logspace(5.5, 8, 20)
    with pytest.raises(WaveformError, match="not 1e\\+05 to 2.5e\\+07"):
        phasenoise.integrated_phase(frequency, profile(frequency), 100e3, 25e6)


def test_nan_in_profile_fails():
    frequency = np.logspace(4, 8, 20)
    values = profile(frequency)
    values[5] = np.nan
    with pytest.raises(WaveformError, match="NaN"):
        phasenoise.integrated_phase(frequency, values, 100e3, 25e6)


def test_kick_run_without_edges_fails():
    kicks = kick_times()
    with pytest.raises(WaveformError, match="edges in a kick run"):
        phasenoise.kick_sensitivity(np.array([]), kicked_edges(kicks, CHARGE), kicks, CHARGE)


def test_unpaired_kick_runs_fail():
    kicks = kick_times()
    with pytest.raises(WaveformError, match="do not pair up"):
        phasenoise.kick_sensitivity(kicked_edges(kicks, CHARGE), kicked_edges(kicks, CHARGE)[1:], kicks, CHARGE)
