# ------------------------------------------------------------------------
# test_measure_filterfit.py   filter values from the admittance
# ------------------------------------------------------------------------

import numpy as np
import pytest

from measure import WaveformError, filter_from_admittance

FREQUENCIES = np.logspace(4, 9, 26)


def admittance(r, c1, c2, frequencies=FREQUENCIES):
    s = 2j * np.pi * frequencies
    return s * c2 + s * c1 / (1 + s * r * c1)


@pytest.mark.parametrize("r, c1, c2", [(20e3, 32.5e-12, 1.3e-12), (10e3, 28e-12, 1.6e-12)])
def test_known_filter_is_recovered(r, c1, c2):
    found = filter_from_admittance(FREQUENCIES, admittance(r, c1, c2))

    assert found == pytest.approx((r, c1, c2), rel=1e-6)


def test_doubled_resistor_is_seen():
    single = filter_from_admittance(FREQUENCIES, admittance(10e3, 32.5e-12, 1.3e-12))
    double = filter_from_admittance(FREQUENCIES, admittance(20e3, 32.5e-12, 1.3e-12))

    assert double[0] / single[0] == pytest.approx(2, rel=1e-6)


def test_too_few_points_fail():
    with pytest.raises(WaveformError):
        filter_from_admittance(FREQUENCIES[:2], admittance(20e3, 32.5e-12, 1.3e-12, FREQUENCIES[:2]))


def test_nan_fails():
    values = admittance(20e3, 32.5e-12, 1.3e-12)
    values[3] = np.nan
    with pytest.raises(WaveformError):
        filter_from_admittance(FREQUENCIES, values)


def test_a_plain_resistor_does_not_fit():
    with pytest.raises(WaveformError):
        filter_from_admittance(FREQUENCIES, np.full(FREQUENCIES.size, 1e-4 + 0j))
