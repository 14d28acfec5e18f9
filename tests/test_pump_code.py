# ------------------------------------------------------------------------
# test_pump_code.py   pump code of the transistor benches
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loopdeck


def test_nominal_ring_gives_nine_units():
    assert loopdeck.pump_code(200e6, 15) == 5


@pytest.mark.parametrize("kvco, ratio, code", [
    (200e6, 16, 6),    # 9.6 units
    (400e6, 16, 1),    # 4.8 units
    (265e6, 17, 4),    # 7.7 units
    (300e6, 12, 1),    # 4.8 units
])
def test_code_follows_gain_and_ratio(kvco, ratio, code):
    assert loopdeck.pump_code(kvco, ratio) == code


def test_code_saturates_at_both_ends():
    assert loopdeck.pump_code(100e6, 18) == 7
    assert loopdeck.pump_code(1e9, 12) == 0


def test_zero_gain_fails():
    with pytest.raises(ZeroDivisionError):
        loopdeck.pump_code(0.0, 15)
