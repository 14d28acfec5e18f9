#!/usr/bin/env python3
# ------------------------------------------------------------------------
# power.py   supply power of the locked loop at 900 MHz
# ------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import measure
import loopdeck as deck
import loopparts
import ringsweep
from loopdeck import BenchError

RATIO = 18
SETTLE_CYCLES = 24
COARSE_CYCLES = 8
POWER_CYCLES = 10


def main():
    corner = deck.Corner.from_environment()
    folder = corner.folder
    operating = ringsweep.operating_point(corner, RATIO, folder / "sweep", curve=False, processes=2)

    # Started in the narrow gear from the preset vctrl, at whatever phase the
    # divider comes up with. Power hardly depends on the phase, and the
    # lock flag over the window is printed beside it.
    start_bits = deck.CTRL_FAST_START | deck.CTRL_START_NARROW
    ref_delay = 6e-9
    coarse_until = deck.release_time(ref_delay) + COARSE_CYCLES * deck.REF_PERIOD

    # Start state and lock voltage from the whole deck with the logic's
    # narrow-gear levels held, the pump disabled for the ring curve.
    open_snapshot, snapshot = loopparts.start_states(corner, operating, RATIO, folder, processes=2)
    operating = loopparts.ring_curve(corner, operating, RATIO, open_snapshot, folder / "curve", processes=2)

    release = deck.release_time(ref_delay)
    begin = release + SETTLE_CYCLES * deck.REF_PERIOD
    end = begin + POWER_CYCLES * deck.REF_PERIOD
    text, probes = deck.closed_loop_deck(corner, operating, RATIO, start_bits, ref_delay, end + 1e-9,
                                         folder / "run", power_window=(begin, end),
                                         coarse_until=coarse_until, snapshot=snapshot)
    log, cpu = deck.run_ngspice(text, folder / "run", "power")
    deck.print_start(log, "power")
    current = deck.printed_values(log, "supply_current")
    if not current:
        raise BenchError("the power run printed no supply current")

    table = measure.read_table(folder / "run" / "loop.txt", deck.COLUMNS, until=end)
    half = corner.vdd / 2
    out_edges = measure.edge_times(table["time"], table["v(clk_out)"], half)
    frequency, _ = measure.mean_frequency(out_edges, begin, end)
    lock_high = table["v(mon_lock)"][table["time"] >= begin].min() > half

    print(f"total_mw = {-current[-1] * corner.vdd * 1e3:.3f}")
    print(f"f_out_mhz = {frequency / 1e6:.3f}")
    print(f"locked_in_window = {1 if lock_high else 0}")
    print("total_mw: power run, every block on transistors, logic co-simulated, schematic")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    deck.run_bench(main, "power")
