# ------------------------------------------------------------------------
# test_loopmodel.py   linear loop model against known answers
# ------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loopmodel as model

I_CP = 100e-6
R = 10e3
C1 = 32.5e-12
C2 = 1.3e-12
KVCO = 200e6
N = 15


def test_second_order_closed_form():
    # C2 = 0 and no delay: |G| = a sqrt(1 + (w R C1)^2) / w^2 with a = I K / (N C1)
    a = I_CP * KVCO / (N * C1)
    b = (a * R * C1) ** 2
    w = math.sqrt((b + math.sqrt(b * b + 4 * a * a)) / 2)

    f_unity, margin = model.bandwidth_phase_margin(I_CP, R, C1, 0.0, KVCO, N, 0.0)

    assert f_unity == pytest.approx(w / (2 * math.pi), rel=1e-9)
    assert margin == pytest.approx(math.degrees(math.atan(w * R * C1)), abs=1e-6)


def test_gain_at_one_frequency():
    f = 1e6
    s = 2j * math.pi * f
    z = (1 + s * R * C1) / (s * (C1 + C2) * (1 + s * R * C1 * C2 / (C1 + C2)))
    expected = I_CP * z * KVCO / (N * s) * np.exp(-s * 10e-9)

    gain = model.open_loop_gain(f, I_CP, R, C1, C2, KVCO, N, 20e-9)

    assert gain == pytest.approx(expected, rel=1e-12)
    assert math.atan2(gain.imag, gain.real) == pytest.approx(
        (model.open_loop_phase(f, R, C1, C2, 20e-9) + math.pi) % (2 * math.pi) - math.pi, abs=1e-9)


def test_delay_takes_half_a_period_of_phase():
    f_plain, margin_plain = model.bandwidth_phase_margin(I_CP, R, C1, C2, KVCO, N, 0.0)
    f_delayed, margin_delayed = model.bandwidth_phase_margin(I_CP, R, C1, C2, KVCO, N, 20e-9)

    assert f_delayed == pytest.approx(f_plain, rel=1e-9)
    assert margin_plain - margin_delayed == pytest.approx(360 * f_plain * 10e-9, rel=1e-6)


def test_nominal_gears():
    narrow = model.bandwidth_phase_margin(*_gear(model.narrow_gear))
    wide = model.bandwidth_phase_margin(*_gear(model.wide_gear))

    assert narrow[0] == pytest.approx(1.03e6, rel=0.02)
    assert narrow[1] == pytest.approx(63.7, abs=0.5)
    assert wide[0] == pytest.approx(3.93e6, rel=0.02)
    assert wide[1] == pytest.approx(58.7, abs=0.5)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_current_off_by_two_fails_the_bandwidth(factor):
    current, r, ratio, period = model.narrow_gear(I_CP * factor, R, N)
    f_unity, _ = model.bandwidth_phase_margin(current, r, C1, C2, KVCO, ratio, period)

    assert not 0.6e6 <= f_unity <= 1.8e6
    assert f_unity / 1.03e6 == pytest.approx(factor, rel=0.25)


def test_step_response_starts_at_the_step_and_settles():
    current, r, ratio, period = model.narrow_gear(I_CP, R, N)
    errors = model.phase_step_response(current, r, C1, C2, KVCO, ratio, 1e-9, 2000, period)

    assert errors[0] == pytest.approx(1e-9, rel=1e-12)
    assert 0 < errors[1] < errors[0]
    assert errors[10] < 0.5e-9
    assert np.all(np.abs(errors[-100:]) < 1e-12)


def test_early_reference_gives_a_negative_error():
    current, r, ratio, period = model.wide_gear(I_CP, R, N)
    errors = model.phase_step_response(current, r, C1, C2, KVCO, ratio, -1e-9, 600, period)

    assert errors[0] == pytest.approx(-1e-9)
    assert -1e-9 < errors[1] < 0
    assert np.all(np.abs(errors[-50:]) < 1e-12)


def test_first_correction_matches_the_charge():
    # charge I e on C2, relaxing into C1 + C2 through R; the first move of
    # the feedback edge is T K / N times the integral of vctrl over T
    step, period = 1e-9, 20e-9
    tau = R * C1 * C2 / (C1 + C2)
    jump = -I_CP * step / C2
    final = jump * C2 / (C1 + C2)
    area = final * period + (jump - final) * tau * (1 - math.exp(-period / tau))

    errors = model.phase_step_response(I_CP, R, C1, C2, KVCO, N, step, 2, period)

    assert errors[1] == pytest.approx(step + period * KVCO / N * area, rel=1e-12)


def test_down_current_alone_sets_the_first_correction():
    weak = model.phase_step_response(I_CP, R, C1, C2, KVCO, N, 1e-9, 2, 20e-9, i_dn=I_CP / 2)
    strong = model.phase_step_response(I_CP / 2, R, C1, C2, KVCO, N, 1e-9, 2, 20e-9, i_dn=I_CP)

    assert 1e-9 - weak[1] == pytest.approx((1e-9 - strong[1]) / 2, rel=1e-9)


@pytest.mark.parametrize("change", [
    {"c1": -32.5e-12},
    {"c2": -1e-12},
    {"ratio": 0},
    {"i_cp": 0},
    {"kvco_hz_per_v": -1},
    {"r": float("nan")},
    {"t_compare": -1e-9},
    {"ratio": "15"},
])
def test_garbled_input_is_refused(change):
    values = dict(i_cp=I_CP, r=R, c1=C1, c2=C2, kvco_hz_per_v=KVCO, ratio=N, t_compare=20e-9)
    values.update(change)

    with pytest.raises(ValueError):
        model.bandwidth_phase_margin(**values)
    with pytest.raises(ValueError):
        model.phase_step_response(step_s=1e-9, comparisons=10, **values)


def test_step_response_refuses_no_c2_and_no_comparisons():
    with pytest.raises(ValueError):
        model.phase_step_response(I_CP, R, C1, 0.0, KVCO, N, 1e-9, 10)
    with pytest.raises(ValueError):
        model.phase_step_response(I_CP, R, C1, C2, KVCO, N, 1e-9, 0)


def _gear(gear):
    current, r, ratio, period = gear(I_CP, R, N)
    return current, r, C1, C2, KVCO, ratio, period


def test_ring_delay_takes_its_phase_at_the_crossing():
    f_plain, pm_plain = model.bandwidth_phase_margin(I_CP, R, C1, C2, KVCO, N / 2, 10e-9)
    delay = model.ring_delay_from_lag(7.4, f_plain)
    f_lagged, pm_lagged = model.bandwidth_phase_margin(I_CP, R, C1, C2, KVCO, N / 2, 10e-9, ring_delay=delay)
    assert f_lagged == pytest.approx(f_plain, rel=1e-9)
    assert pm_plain - pm_lagged == pytest.approx(7.4, abs=1e-6)


def test_ring_delay_from_lag():
    assert model.ring_delay_from_lag(7.4, 4.7e6) == pytest.approx(7.4 / 360 / 4.7e6, rel=1e-12)
    assert model.ring_delay_from_lag(-2.0, 4.7e6) < 0
    for lag, tone in ((float("nan"), 4.7e6), (3.0, 0.0), (3.0, float("inf"))):
        with pytest.raises(ValueError):
            model.ring_delay_from_lag(lag, tone)
    with pytest.raises(ValueError):
        model.bandwidth_phase_margin(I_CP, R, C1, C2, KVCO, N, 10e-9, ring_delay=float("nan"))
