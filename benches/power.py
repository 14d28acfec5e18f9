#!/usr/bin/env python3
# ------------------------------------------------------------------------
# power.py   supply power of the locked loop at 900 MHz
# ------------------------------------------------------------------------

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

import loopdeck as deck
import loopparts
import measure
import ringsweep
from chargeruns import zero_charge_phase
from loop import Parts
from loopdeck import BenchError

# ---------------------------------------------------------------- settings
RATIO        = 18
TARGET_HZ    = RATIO * 50e6
PROCESSES    = 2
STEP         = 1 / (TARGET_HZ * deck.STEPS_PER_CYCLE)
OPEN_COLUMNS = ["v(clk_out)", "v(ref_in)", "v(xtop.fb)"]
RUN_COLUMNS  = OPEN_COLUMNS + ["v(xtop.vctrl)", "i(vdd)", "i(vspine)"]

# The warm-up only settles the ring's bias line. 20 steps a cycle take a
# quarter off it, and 10 save nothing more.
WARM_STEPS = 20

# curve and correction
MEASURE_FROM    = 10e-9
CURVE_SPAN      = 75e-3
NEAR_SPREAD     = 1.5e-3
CORRECTION_RUNS = 4
RESIDUAL_LIMIT  = 5e-4

# The divider's first edge can come within half a nanosecond of the run's
# start, so the reference pulse may start at the run's start.
EARLIEST_REFERENCE = 0.0

# charge runs about the zero-charge phase
CHARGE_GUESS  = 0.0
CHARGE_SPREAD = 20e-12

# power run
RUN_CYCLES   = 15
POWER_CYCLES = 10
RUN_TAIL     = 1.5e-9

# lock in the window
FREQUENCY_LIMIT = 1e-3
PHASE_LIMIT     = 200e-12


# ---------------------------------------------------------------- lock voltage

def reference_delay(table, vdd, phase_error, earliest, report=True):
    """Delay of the reference pulse that puts its first rising edge at the
    given phase from the divider's first edge, from a run with the
    reference source at PLACEMENT_DELAY."""
    half = vdd / 2
    reference = measure.edge_times(table["time"], table["v(ref_in)"], half)
    feedback = measure.edge_times(table["time"], table["v(xtop.fb)"], half)
    if reference.size == 0 or feedback.size == 0:
        raise BenchError("the placement run has no reference or no feedback edge")
    lag = reference[0] - loopparts.PLACEMENT_DELAY
    delay = feedback[0] + phase_error - lag
    if delay < earliest:
        raise BenchError(f"the divider's first edge at {feedback[0] * 1e9:.3f} ns leaves no room for a "
                         f"reference edge ahead of it")
    if report:
        print(f"placement: first feedback edge {feedback[0] * 1e9:.4f} ns, reference input lags the source by "
              f"{lag * 1e12:.1f} ps, reference delay {delay * 1e9:.4f} ns")
    return delay

class OpenRuns:
    """Open-loop runs of the whole deck at the power run's step, pump
    disabled, both capacitors at one level, the ring's frequency taken over
    one reference period.

    The reference and the divider kick the ring's phase once a period each,
    so a window of whole reference periods leaves their kicks out of the
    frequency, where one that ends on the ring's own edges does not."""

    def __init__(self, corner, levels, snapshot, folder):
        self.corner, self.levels, self.snapshot, self.folder = corner, levels, snapshot, folder
        self.start = loopparts.PLACEMENT_DELAY + MEASURE_FROM
        self.stop = self.start + deck.REF_PERIOD
        self.tables = {}

    def run(self, names_and_levels):
        jobs = [(deck.held_deck(self.corner, f"open-loop run at {level:.5f} V", self.levels, level, level,
                                loopparts.PLACEMENT_DELAY, self.stop + RUN_TAIL, STEP, OPEN_COLUMNS,
                                self.folder / name / "run.txt", snapshot=self.snapshot),
                 self.folder / name, name) for name, level in names_and_levels]
        frequencies = []
        for (name, level), (log, _) in zip(names_and_levels, deck.run_many(jobs)):
            deck.print_start(log, name)
            table = measure.read_table(self.folder / name / "run.txt", OPEN_COLUMNS,
                                       until=(self.stop + RUN_TAIL) * 0.9999)
            edges = measure.edge_times(table["time"], table["v(clk_out)"], self.corner.vdd / 2)
            frequency = measure.frequency_between(edges, self.start, self.stop)
            print(f"{name}: both capacitors at {level:.5f} V, ring {frequency / 1e6:.4f} MHz, "
                  f"residual {(frequency / TARGET_HZ - 1) * 100:+.4f}%")
            self.tables[level] = table
            frequencies.append(frequency)
        return frequencies


def lock_voltage(corner, levels, guess, snapshot, folder, parts):
    """Corrected lock voltage, its residual and its run's table.

    The ring curve has two levels CURVE_SPAN either side of the band
    search's guess, inside the control window, and two levels either side
    of where the line through those meets the target, which double as the
    first correction runs. The level with the smaller residual is taken once
    it is within RESIDUAL_LIMIT. Otherwise the next level comes from the
    slope between the last two runs, or from the curve's gain when that
    slope is not plausible: the reference pulls the ring by a few hundredths
    of a percent, which can steepen the slope over a few millivolts."""
    runs = OpenRuns(corner, levels, snapshot, folder)
    outer = (max(guess - CURVE_SPAN, ringsweep.WINDOW_LOW), min(guess + CURVE_SPAN, ringsweep.WINDOW_HIGH))
    low, high = runs.run([("curve_low", outer[0]), ("curve_high", outer[1])])
    guess = outer[0] + (TARGET_HZ - low) * (outer[1] - outer[0]) / (high - low)
    if not (0.5 <= guess <= 1.2):
        raise BenchError(f"the ring reaches {TARGET_HZ / 1e6:.0f} MHz at {guess:.3f} V, outside the control range")
    near = (guess - NEAR_SPREAD, guess + NEAR_SPREAD)
    below, above = runs.run([("correction0", near[0]), ("correction1", near[1])])

    curve = {outer[0]: low, near[0]: below, near[1]: above, outer[1]: high}
    points = np.array(sorted(curve))
    bend, slope, middle = np.polyfit(points - 0.85, [curve[level] for level in points], 2)
    x = guess - 0.85
    for _ in range(20):
        x -= (middle + slope * x + bend * x * x - TARGET_HZ) / (slope + 2 * bend * x)
    gain = slope + 2 * bend * x
    if gain <= 0:
        raise BenchError(f"the ring curve gives a gain of {gain / 1e6:.0f} MHz/V at {TARGET_HZ / 1e6:.0f} MHz")
    print("ring curve on the whole deck, pump disabled (MHz): "
          + ", ".join(f"{level:.4f} V {curve[level] / 1e6:.2f}" for level in points))
    print(f"curve_lock_voltage_v = {0.85 + x:.5f}")
    print(f"ring_gain_mhz_per_v = {gain / 1e6:.1f}")
    parts.done("ring curve and first correction runs")

    history = [(near[0], below), (near[1], above)]
    while True:
        best_level, best_frequency = min(history, key=lambda run: abs(run[1] / TARGET_HZ - 1))
        residual = best_frequency / TARGET_HZ - 1
        if abs(residual) < RESIDUAL_LIMIT:
            if len(history) > 2:
                parts.done("further correction runs")
            return best_level, residual, runs.tables[best_level]
        if len(history) == CORRECTION_RUNS:
            break
        (first_level, first_frequency), (last_level, last_frequency) = history[-2:]
        local = (last_frequency - first_frequency) / (last_level - first_level)
        if not 0.5 * gain <= local <= 3 * gain:
            local = gain
        level = best_level + (TARGET_HZ - best_frequency) / local
        history.append((level, runs.run([(f"correction{len(history)}", level)])[0]))
    raise BenchError(f"the ring was not corrected within {RESIDUAL_LIMIT * 100:.2f}% in {CORRECTION_RUNS} runs")


# ---------------------------------------------------------------- power run
def power_run(corner, levels, vctrl, delay, snapshot, folder):
    stop = delay + RUN_CYCLES * deck.REF_PERIOD + RUN_TAIL
    text = deck.held_deck(corner, "power run", levels, vctrl, vctrl, delay, stop, STEP, RUN_COLUMNS,
                          folder / "run.txt", snapshot=snapshot)
    log, cpu = deck.run_ngspice(text, folder, "power")
    deck.print_start(log, "power run")
    points = deck.printed_values(log, "points")
    if not points:
        raise BenchError("the power run printed no point count")
    print(f"power_run_points = {int(points[-1])}")
    print(f"power_run_cpu_s = {cpu:.1f}")
    return measure.read_table(folder / "run.txt", RUN_COLUMNS, until=stop * 0.9999)


def judge(corner, table):
    """Supply power, output frequency and phase error over the last
    POWER_CYCLES reference cycles, from reference edge to reference edge."""
    half = corner.vdd / 2
    times = table["time"]
    reference = measure.edge_times(times, table["v(ref_in)"], half)
    if reference.size < RUN_CYCLES + 1:
        raise BenchError(f"the power run has {reference.size} reference edges, {RUN_CYCLES + 1} needed")
    begin, end = reference[RUN_CYCLES - POWER_CYCLES], reference[RUN_CYCLES]

    core = -measure.mean_over(times, table["i(vdd)"], begin, end) * corner.vdd
    spine = -measure.mean_over(times, table["i(vspine)"], begin, end) * corner.vdd
    frequency, periods = measure.mean_frequency(measure.edge_times(times, table["v(clk_out)"], half), begin, end)
    errors, missing = measure.window_errors(reference, measure.edge_times(times, table["v(xtop.fb)"], half),
                                            begin, end)
    if errors.size == 0:
        raise BenchError("the power run has no comparison in its window")
    worst = float(np.max(np.abs(errors)))
    offset = frequency / TARGET_HZ - 1
    locked = abs(offset) <= FREQUENCY_LIMIT and missing == 0 and worst <= PHASE_LIMIT
    vctrl = measure.samples_at(times, table["v(xtop.vctrl)"], [begin, end])

    print(f"power run: window {begin * 1e9:.3f} to {end * 1e9:.3f} ns, {POWER_CYCLES} reference cycles, "
          f"{periods} output periods, {errors.size} comparisons, {missing} without a feedback edge")
    print("power run, phase error at the PFD, reference less feedback (ps): "
          + " ".join(f"{value * 1e12:.1f}" for value in errors))
    print(f"power run: vctrl {vctrl[0]:.4f} V at the window's start, {vctrl[1]:.4f} V at its end")
    print("supply summed: vdd, which feeds every analog block of the top and its kit buffers; "
          "the spine's own source vdd_spine (the load) and the reference source are not summed")
    print(f"total_mw = {core * 1e3:.3f}")
    print(f"spine_mw = {spine * 1e3:.3f}")
    print(f"f_out_mhz = {frequency / 1e6:.4f}")
    print(f"f_out_error_pct = {offset * 100:+.4f}")
    print(f"phase_error_max_ps = {worst * 1e12:.1f}")
    print(f"locked_in_window = {1 if locked else 0}")
    print("total_mw: power run at N = 18, in lock by frequency within 0.1% and phase error within 200 ps, "
          "logic held at its narrow-gear levels, every block on transistors, schematic with the extracted pump")
    return locked


def main():
    corner = deck.Corner.from_environment()
    folder = corner.folder
    parts = Parts()

    # band and start states
    operating = ringsweep.operating_point(corner, RATIO, folder / "sweep", curve=False, processes=PROCESSES)
    print(f"band search: band {operating.band} at {operating.curve[0.85] / 1e6:.2f} MHz at 0.85 V, "
          f"code {operating.code}")
    parts.done("band search")
    open_snapshot, closed_snapshot = loopparts.start_states(corner, operating, RATIO, folder / "state",
                                                            warm_steps=WARM_STEPS)
    parts.done("start states")

    # lock voltage and placement
    open_levels, closed_levels = loopparts.held_levels(operating, RATIO)
    vctrl, residual, placement = lock_voltage(corner, open_levels, operating.vctrl, open_snapshot, folder / "open",
                                              parts)
    print(f"lock_voltage_v = {vctrl:.5f}")
    print(f"correction_residual_pct = {residual * 100:.4f}")

    # settled phase of the closed deck
    _, c1, c2 = loopparts.filter_values(corner, operating.band, operating.code, vctrl, folder / "filter")
    print(f"filter, narrow gear: C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF")
    settled = zero_charge_phase(corner, closed_levels, vctrl, vctrl,
                                lambda phase: reference_delay(placement, corner.vdd, phase, EARLIEST_REFERENCE,
                                                              report=False),
                                CHARGE_GUESS, closed_snapshot, STEP, (c1, c2), folder / "charge",
                                spread=CHARGE_SPREAD)
    print(f"settled_phase_ps = {settled.phase * 1e12:.2f}")
    parts.done("filter and charge runs")

    table = power_run(corner, closed_levels, vctrl, settled.delay, closed_snapshot, folder / "run")
    parts.done("power run")
    locked = judge(corner, table)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    parts.report("power")
    if not locked:
        raise BenchError("the power run was not in lock over its window")


if __name__ == "__main__":
    deck.run_bench(main, "power")
