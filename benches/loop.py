#!/usr/bin/env python3
# ------------------------------------------------------------------------
# loop.py   closed-loop transistor bench at N = 17
# ------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

import measure
import loopdeck as deck
import ringsweep
from loopdeck import BenchError

RATIO = 17
TARGET_HZ = RATIO * 50e6
TOLERANCE = 1e-3
PHASE_ERROR = 4e-9
RUN_CYCLES = 90
FIRST_CYCLES = 10
JITTER_CYCLES = 20
# two time steps of the run, below which a pulse width is not resolved
DEAD_BAND = 50e-12
WIDE_RATIOS = (RATIO // 2, RATIO // 2 + 1)


def main():
    corner = deck.Corner.from_environment()
    folder = corner.folder
    operating = ringsweep.operating_point(corner, RATIO, folder / "sweep")
    operating.report()

    # The first comparison is aimed at 4 ns on a short run with the detector,
    # pump and filter as stand-ins. The whole run measures what it got: the
    # divider takes each new N on a feedback edge that the reference's phase
    # decides, so the aim holds to within a few VCO periods only.
    start_bits = deck.CTRL_FAST_START
    aiming = corner.with_standins(("pfd", "window", "cp", "lf"))
    ref_delay = deck.align_reference(aiming, operating, RATIO, start_bits, PHASE_ERROR, folder)

    release = deck.release_time(ref_delay)
    stop = release + RUN_CYCLES * deck.REF_PERIOD
    window_start = stop - JITTER_CYCLES * deck.REF_PERIOD
    text, probes = deck.closed_loop_deck(corner, operating, RATIO, start_bits, ref_delay, stop, folder / "run",
                                         fine_from=window_start - 2e-9,
                                         columns=deck.COLUMNS + ["v(xtop.ck)"])
    log, cpu = deck.run_ngspice(text, folder / "run", "loop")
    points = deck.printed_values(log, "points")
    if not points:
        raise BenchError("the loop run printed no point count")
    table = measure.read_table(folder / "run" / "loop.txt", deck.COLUMNS + ["v(xtop.ck)"] + probes,
                               until=stop * 0.9999)

    half = corner.vdd / 2
    time = table["time"]
    error = deck.first_comparison_error(table, corner.vdd, probes[3])
    ref_edges = measure.edge_times(time, table["v(ref_in)"], half)
    out_edges = measure.edge_times(time, table["v(clk_out)"], half)
    gear = measure.decode_bits([table["v(mon_gear1)"], table["v(mon_gear0)"]], half)
    report = measure.lock_report(time, gear, table["v(mon_lock)"], out_edges, ref_edges,
                                 TARGET_HZ, half, tolerance=TOLERANCE, cycles=JITTER_CYCLES)
    start, end = measure.last_cycles(ref_edges, JITTER_CYCLES)
    dj = measure.dj_pp(out_edges, start, end)

    # divider count over the first ten cycles after the pump is enabled
    enabled = measure.edge_times(time, table["v(enable_l)"], half)
    feedback = measure.edge_times(time, table[probes[3]], half)
    first = feedback[feedback > enabled[0]][:FIRST_CYCLES + 1]
    if first.size < FIRST_CYCLES + 1:
        raise BenchError("fewer than ten feedback cycles after the pump was enabled")
    counts = measure.cycles_per_period(measure.edge_times(time, table["v(xtop.ck)"], half), first)
    count_errors = int(np.sum(~np.isin(counts, WIDE_RATIOS)))

    # correction sign over the integer-N gears, where each comparison has
    # a whole reference period to itself
    middle = [entry for code, entry in measure.gear_runs(time, gear) if code == measure.MIDDLE]
    if not middle:
        raise BenchError("the loop never reached the middle gear, so the correction sign was not checked")
    after = time >= middle[-1]
    wrong = measure.wrong_sign_count(time[after], table[probes[1]][after], table[probes[2]][after],
                                     ref_edges[ref_edges >= middle[-1]],
                                     measure.edge_times(time[after], table[probes[3]][after], half), half,
                                     dead_band=DEAD_BAND)

    print(f"phase_error_initial_ns = {error * 1e9:.3f}")
    print(f"gear_order = {'-'.join(('wide', 'middle', 'narrow')[g] for g in report.gears)}")
    if report.lock_time is not None:
        print(f"lock_time_us = {(report.lock_time - release) * 1e6:.3f}")
    print(f"f_out_mhz = {report.frequency_hz / 1e6:.4f}")
    print(f"wide_count_errors = {count_errors}")
    print(f"wrong_sign_comparisons = {wrong}")
    print(f"dj_pp_ps = {dj * 1e12:.2f}")
    print(f"time_points = {int(points[-1])}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"ms_per_point = {1000 * cpu / points[-1]:.2f}")
    print(f"locked = {1 if report.locked else 0}")


if __name__ == "__main__":
    deck.run_bench(main, "loop")
