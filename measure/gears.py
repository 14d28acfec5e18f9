# ------------------------------------------------------------------------
# gears.py   gear order, lock flag and final frequency
# ------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from .edges import edge_times, last_cycles, mean_frequency

WIDE, MIDDLE, NARROW = 0, 1, 2
IN_ORDER = (WIDE, MIDDLE, NARROW)


def decode_bits(bits, threshold):
    """Integer code from bit waveforms listed MSB first."""
    code = 0
    for bit in bits:
        code = 2 * code + (np.asarray(bit) > threshold).astype(int)
    return code


def gear_runs(time, code, min_dwell=2e-9):
    """Gears visited, as (gear, entry time), ignoring codes held under min_dwell.

    The short codes dropped are those a two-bit code shows while its bits
    cross the threshold at slightly different times.
    """
    time = np.asarray(time, dtype=float)
    code = np.asarray(code)
    starts = np.r_[0, np.flatnonzero(np.diff(code)) + 1]
    ends = np.r_[starts[1:], code.size - 1]

    runs = []
    for begin, end in zip(starts, ends):
        if time[end] - time[begin] < min_dwell:
            continue
        if not runs or runs[-1][0] != code[begin]:
            runs.append((int(code[begin]), float(time[begin])))
    return runs


def gear_order_ok(gears):
    """True when every pass runs wide, middle, narrow and the last one completes.

    A pass begins at each entry to the wide gear. Earlier passes may stop
    short of narrow (a return to wide on loss of lock) but never skip a gear.
    """
    gears = tuple(gears)
    if not gears or gears[0] != WIDE:
        return False

    entries = [i for i, gear in enumerate(gears) if gear == WIDE] + [len(gears)]
    passes = [gears[a:b] for a, b in zip(entries, entries[1:])]
    return all(p == IN_ORDER[:len(p)] for p in passes) and passes[-1] == IN_ORDER


@dataclass
class LockReport:
    gears: tuple
    gear_order_ok: bool
    lock_time: float | None
    lock_held: bool
    frequency_hz: float
    frequency_error: float
    locked: bool


def lock_report(time, gear, lock, clock_edges, reference_edges, target_hz, threshold,
                tolerance=1e-3, cycles=20, min_dwell=2e-9, hysteresis=0.1):
    """Gear order, lock and final frequency of a closed-loop run.

    gear is the decoded code (0 wide, 1 middle, 2 narrow) at each time point
    and lock the flag's analog level. locked needs the gears in order, lock
    rising in the final narrow gear and staying high to the end, and the mean
    clock frequency over the last cycles of the reference within tolerance.
    """
    runs = gear_runs(time, gear, min_dwell)
    gears = tuple(g for g, _ in runs)
    in_order = gear_order_ok(gears)

    lock = np.asarray(lock, dtype=float)
    rises = edge_times(time, lock, threshold, True, hysteresis)
    falls = edge_times(time, lock, threshold, False, hysteresis)
    lock_time = float(rises[-1]) if rises.size else None
    lock_held = lock_time is not None and lock[-1] > threshold and not np.any(falls > lock_time)
    lock_in_narrow = in_order and lock_held and lock_time >= runs[-1][1]

    start, stop = last_cycles(reference_edges, cycles)
    frequency, _ = mean_frequency(clock_edges, start, stop)
    error = frequency / target_hz - 1

    return LockReport(
        gears=gears,
        gear_order_ok=in_order,
        lock_time=lock_time,
        lock_held=bool(lock_held),
        frequency_hz=float(frequency),
        frequency_error=float(error),
        locked=bool(lock_in_narrow and abs(error) <= tolerance),
    )
