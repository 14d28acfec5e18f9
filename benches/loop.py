#!/usr/bin/env python3
# ------------------------------------------------------------------------
# loop.py   closed-loop bench at N = 17, settling and transistor runs
# ------------------------------------------------------------------------

# The whole loop on transistors takes about 60 ms a time point, or over
# three hours for one lock, so two runs replace it. The settling run has a
# behavioural ring and divider fitted to the ring at the corner, with every
# other block on transistors, and goes from a 4 ns phase error through the
# gears to lock. The transistor run starts every block from that settled
# state and runs 40 reference cycles: the count and the sign of the
# correction over the first ten, frequency and jitter over the last 20.

import sys
from dataclasses import replace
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
SETTLE_TIME = 1.7e-6
SETTLE_STEPS_PER_CYCLE = 25
COARSE_CYCLES = 8
TRANSISTOR_ERROR = 0.3e-9
TRANSISTOR_CYCLES = 40
FIRST_CYCLES = 10
JITTER_CYCLES = 20
CLOSE_CYCLES = 12
# two time steps of the run, below which a pulse width is not resolved
DEAD_BAND = 50e-12


def gear_code(table, half):
    return measure.decode_bits([table["v(mon_gear1)"], table["v(mon_gear0)"]], half)


# ---------------------------------------------------------------- settling run
def settling_run(corner, operating, folder):
    settle = corner.with_standins(("ring", "div"), operating.standin_parameters())
    start_bits = deck.CTRL_FAST_START
    options = {"steps_per_cycle": SETTLE_STEPS_PER_CYCLE}
    ref_delay = deck.align_reference(settle, operating, RATIO, start_bits, PHASE_ERROR, folder, **options)

    release = deck.release_time(ref_delay)
    stop = release + SETTLE_TIME
    columns = deck.COLUMNS + [f"v(xtop.{ringsweep.FILTER_NODE})"]
    text, probes = deck.closed_loop_deck(settle, operating, RATIO, start_bits, ref_delay, stop,
                                         folder / "run", columns=columns, **options)
    log, cpu = deck.run_ngspice(text, folder / "run", "settle")
    points = deck.printed_values(log, "points")
    table = measure.read_table(folder / "run" / "loop.txt", columns + probes, until=stop * 0.9999)

    half = corner.vdd / 2
    time = table["time"]
    error = deck.first_comparison_error(table, corner.vdd, probes[3])
    print(f"settle_phase_error_initial_ns = {error * 1e9:.3f}")
    out_edges = measure.edge_times(time, table["v(clk_out)"], half)
    ref_edges = measure.edge_times(time, table["v(ref_in)"], half)
    report = measure.lock_report(time, gear_code(table, half), table["v(mon_lock)"], out_edges, ref_edges,
                                 TARGET_HZ, half, tolerance=TOLERANCE, cycles=JITTER_CYCLES)

    last = time >= ref_edges[-1] - deck.REF_PERIOD
    vctrl = float(table[probes[0]][last].mean())
    filter_node = float(table[columns[-1]][last].mean())

    print(f"settle_locked = {1 if report.locked else 0}")
    print(f"settle_gear_order = {'-'.join(('wide', 'middle', 'narrow')[g] for g in report.gears)}")
    if report.lock_time is not None:
        print(f"settle_lock_time_us = {(report.lock_time - release) * 1e6:.3f}")
    print(f"settle_f_out_mhz = {report.frequency_hz / 1e6:.4f}")
    print(f"settle_vctrl_v = {vctrl:.4f}")
    print(f"settle_time_points = {int(points[-1])}")
    print(f"settle_cpu_s = {cpu:.1f}")
    return report.locked, vctrl, filter_node


# ---------------------------------------------------------------- transistor run
def transistor_run(corner, operating, folder):
    """Every block on transistors, started in the narrow gear with vctrl
    from the transistor ring's own curve and the filter's settled offset."""
    start_bits = deck.CTRL_FAST_START | deck.CTRL_START_NARROW
    # the reference is placed on short runs with the detector, pump and
    # filter as stand-ins, which do not move the divider's edges while the
    # pump is off
    aligning = corner.with_standins(("pfd", "window", "cp", "lf"))
    coarse = lambda delay: deck.release_time(delay) + COARSE_CYCLES * deck.REF_PERIOD
    ref_delay = deck.align_reference(aligning, operating, RATIO, start_bits, TRANSISTOR_ERROR, folder,
                                     coarse_until=coarse(6e-9))

    release = deck.release_time(ref_delay)
    stop = release + (CLOSE_CYCLES + TRANSISTOR_CYCLES) * deck.REF_PERIOD
    window_start = stop - JITTER_CYCLES * deck.REF_PERIOD
    text, probes = deck.closed_loop_deck(corner, operating, RATIO, start_bits, ref_delay, stop, folder / "run",
                                         fine_from=window_start - 2e-9, coarse_until=coarse(ref_delay),
                                         columns=deck.COLUMNS + ["v(xtop.ck)"])
    log, cpu = deck.run_ngspice(text, folder / "run", "transistor")
    points = deck.printed_values(log, "points")
    table = measure.read_table(folder / "run" / "loop.txt", deck.COLUMNS + ["v(xtop.ck)"] + probes,
                               until=stop * 0.9999)

    half = corner.vdd / 2
    time = table["time"]
    error = deck.first_comparison_error(table, corner.vdd, probes[3], both_edges=False)
    print(f"transistor_phase_error_initial_ns = {error * 1e9:.3f}")
    enabled = measure.edge_times(time, table["v(enable_l)"], half)
    if enabled.size == 0:
        raise BenchError("the pump was never enabled in the transistor run")
    feedback = measure.edge_times(time, table[probes[3]], half)
    feedback = feedback[feedback > enabled[0]]
    if feedback.size < FIRST_CYCLES + 1:
        raise BenchError("fewer than ten feedback cycles after the pump was enabled")

    # count and correction sign over the first ten cycles
    first = feedback[:FIRST_CYCLES + 1]
    counts = measure.cycles_per_period(measure.edge_times(time, table["v(xtop.ck)"], half), first)
    count_errors = int(np.sum(counts != RATIO))
    early = (time >= first[0] - 5e-9) & (time <= first[-1])
    ref_edges = measure.edge_times(time, table["v(ref_in)"], half)
    wrong = measure.wrong_sign_count(time[early], table[probes[1]][early], table[probes[2]][early],
                                     ref_edges[(ref_edges >= first[0] - 5e-9) & (ref_edges <= first[-1])],
                                     first, half, dead_band=DEAD_BAND)

    # gear, lock and frequency to the end, jitter over the last 20 cycles
    running = time >= enabled[0]
    gears = measure.gear_runs(time[running], gear_code(table, half)[running])
    narrow_held = [g for g, _ in gears] == [measure.NARROW]
    lock = table["v(mon_lock)"]
    lock_rises = measure.edge_times(time, lock, half)
    lock_held = lock_rises.size > 0 and lock[time >= lock_rises[-1]].min() > half
    out_edges = measure.edge_times(time, table["v(clk_out)"], half)
    start, end = measure.last_cycles(ref_edges, JITTER_CYCLES)
    frequency, _ = measure.mean_frequency(out_edges, start, end)
    dj = measure.dj_pp(out_edges, start, end)
    good = (count_errors == 0 and wrong == 0 and narrow_held and lock_held
            and abs(frequency / TARGET_HZ - 1) <= TOLERANCE)

    print(f"transistor_count_errors = {count_errors}")
    print(f"transistor_wrong_sign_comparisons = {wrong}")
    print(f"transistor_narrow_held = {1 if narrow_held else 0}")
    print(f"transistor_lock_held = {1 if lock_held else 0}")
    print(f"transistor_f_out_mhz = {frequency / 1e6:.4f}")
    print(f"dj_pp_ps = {dj * 1e12:.2f}")
    print(f"transistor_time_points = {int(points[-1])}")
    print(f"transistor_cpu_s = {cpu:.1f}")
    print(f"transistor_ms_per_point = {1000 * cpu / points[-1]:.2f}")
    return good


def main():
    corner = deck.Corner.from_environment()
    folder = corner.folder
    operating = ringsweep.operating_point(corner, RATIO, folder / "sweep")
    print(f"band = {operating.band}")
    print(f"code = {operating.code}")
    print(f"vctrl_preset_v = {operating.vctrl:.4f}")
    print(f"kvco_mhz_per_v = {operating.kvco / 1e6:.1f}")

    settled, vctrl, filter_node = settling_run(corner, operating, folder / "settle")
    if not settled:
        # the transistor run starts from the settled state, so there is none to start from
        print("the settling run did not lock, so the transistor run was not made")
        print("locked = 0")
        return
    started = replace(operating, filter_node=operating.vctrl + (filter_node - vctrl))
    held = transistor_run(corner, started, folder / "transistor")
    print(f"locked = {1 if held else 0}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as problem:
        print(f"loop bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
