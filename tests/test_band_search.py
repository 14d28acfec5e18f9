# ------------------------------------------------------------------------
# test_band_search.py   band probes of the ring sweep's search
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from ringsweep import BANDS, next_bands


def bands_falling(top=1150e6, ratio=0.935):
    return {band: top * ratio ** band for band in BANDS}


def search(frequencies, target, count):
    """Rounds of probes until the bracketing pair is known, and that pair."""
    known, low, high, rounds = {}, BANDS[0], BANDS[-1], 0
    while high - low > 1:
        probes = next_bands(low, high, known, target, count)
        assert probes and len(probes) <= count
        known.update({band: frequencies[band] for band in probes})
        rounds += 1
        fast = [band for band in known if known[band] >= target]
        slow = [band for band in known if known[band] < target]
        low = max(fast) if fast else low
        high = min(slow) if slow else high
    return rounds, low, high


def test_first_round_is_evenly_spaced():
    assert next_bands(0, 15, {}, 900e6, 2) == [5, 10]
    assert next_bands(0, 15, {}, 900e6, 3) == [4, 8, 11]


@pytest.mark.parametrize("ratio", range(12, 19))
@pytest.mark.parametrize("count", [2, 3])
def test_bracketing_pair_in_two_rounds(ratio, count):
    frequencies = bands_falling()
    target = ratio * 50e6

    rounds, low, high = search(frequencies, target, count)

    assert frequencies[low] >= target > frequencies[high]
    assert high == low + 1
    assert rounds <= 2
