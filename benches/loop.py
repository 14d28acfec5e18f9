#!/usr/bin/env python3
# ------------------------------------------------------------------------
# loop.py   closed-loop transistor bench at N = 17
# ------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import measure
import loopdeck as deck
import ringsweep
from loopdeck import BenchError

RATIO = 17
TARGET_HZ = RATIO * 50e6
PHASE_ERROR = 4e-9
JITTER_CYCLES = 20
RUN_TIME = 3.2e-6



def main():
    corner = deck.Corner.from_environment()
    folder = corner.folder
    operating = ringsweep.operating_point(corner, RATIO, folder / "sweep")
    print(f"band = {operating.band}")
    print(f"code = {operating.code}")
    print(f"vctrl_preset_v = {operating.vctrl:.4f}")
    print(f"kvco_mhz_per_v = {operating.kvco / 1e6:.1f}")

    # short runs to place the first comparison 4 ns after the reference edge
    start_bits = deck.CTRL_FAST_START
    ref_delay, error = deck.align_reference(corner, operating, RATIO, start_bits, PHASE_ERROR, folder)
    print(f"phase_error_initial_ns = {error * 1e9:.3f}")

    # the whole run, with the fine grid over the last 20 reference cycles
    window_start = RUN_TIME - JITTER_CYCLES * deck.REF_PERIOD
    text, probes = deck.closed_loop_deck(corner, operating, RATIO, start_bits, ref_delay, RUN_TIME,
                                         folder / "run", fine_from=window_start - 2e-9)
    log, cpu = deck.run_ngspice(text, folder / "run", "loop")
    release = deck.release_time(ref_delay)
    points = deck.printed_values(log, "points")
    if not points:
        raise BenchError("the loop run printed no point count")
    table = measure.read_table(folder / "run" / "loop.txt", deck.COLUMNS + probes, until=RUN_TIME * 0.9999)

    half = corner.vdd / 2
    time = table["time"]
    gear = measure.decode_bits([table["v(mon_gear1)"], table["v(mon_gear0)"]], half)
    out_edges = measure.edge_times(time, table["v(clk_out)"], half)
    ref_edges = measure.edge_times(time, table["v(ref_in)"], half)
    report = measure.lock_report(time, gear, table["v(mon_lock)"], out_edges, ref_edges,
                                 TARGET_HZ, half, tolerance=1e-3, cycles=JITTER_CYCLES)
    start, stop = measure.last_cycles(ref_edges, JITTER_CYCLES)
    dj = measure.dj_pp(out_edges, start, stop)
    # correction sign over the integer-N gears, where each comparison has
    # a whole reference period to itself
    runs = measure.gear_runs(time, gear)
    middle = [entry for code, entry in runs if code == measure.MIDDLE]
    if not middle:
        raise BenchError("the loop never reached the middle gear, so the correction sign was not checked")
    after = time >= middle[-1]
    wrong = measure.wrong_sign_count(time[after], table[probes[1]][after], table[probes[2]][after],
                                     ref_edges[ref_edges >= middle[-1]],
                                     measure.edge_times(time[after], table[probes[3]][after], half), half)

    print(f"locked = {1 if report.locked else 0}")
    print(f"gear_order = {'-'.join(('wide', 'middle', 'narrow')[g] for g in report.gears)}")
    if report.lock_time is not None:
        print(f"lock_time_us = {(report.lock_time - release) * 1e6:.3f}")
    print(f"f_out_mhz = {report.frequency_hz / 1e6:.4f}")
    print(f"dj_pp_ps = {dj * 1e12:.2f}")
    print(f"wrong_sign_comparisons = {wrong}")
    print(f"time_points = {int(points[-1])}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"ms_per_point = {1000 * cpu / points[-1]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as problem:
        print(f"loop bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
