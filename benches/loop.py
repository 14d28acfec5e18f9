#!/usr/bin/env python3
# ------------------------------------------------------------------------
# loop.py   settling run and locked transistor runs at N = 17
# ------------------------------------------------------------------------

import resource
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq
from concurrent.futures import ThreadPoolExecutor

import blockruns
import loopdeck as deck
import loopmodel
import loopparts
import measure
import modelruns
import ringsweep
import settling
import steadystart
from loopdeck import BenchError

# ---------------------------------------------------------------- settings
RATIO = 17
TARGET_HZ = RATIO * 50e6
PHASE_ERROR = 4e-9
SETTLING_REF_DELAY = 6e-9
SETTLING_TIME = 3.2e-6
SETTLED_COUNT = 20
SETTLED_ERROR = 20e-12
SETTLED_DRIFT = 1e-3
# vctrl is read this long before each reference edge, clear of the pump pulse
QUIET_LEAD = 2e-9

# The shots and both locked runs keep this one step from their start. From the
# same start at ss_hot, 100 and 200 steps read alike (design notes, section 2.9).
STEPS_PER_CYCLE = 100
PLACEMENT_DELAY = loopparts.PLACEMENT_DELAY
# the reference source's 0.5 ns ramp crosses half the supply about 0.25 ns after it starts
REFERENCE_LAG = 0.25e-9
# the reference source may start its edge this soon after the snapshot
EARLIEST_REFERENCE = 0.05e-9

# The jitter run's window opens once the shots' restart is over, and the
# step run is compared with the model over 30 comparisons.
JITTER_RUN_CYCLES = 22
STEP_RUN_CYCLES = 30
JITTER_CYCLES = 20
WINDOW_OPENS_AFTER = steadystart.JUDGED
# A fitted slope that walks further than this over the jitter window means
# the locked runs did not start in steady state.
WALK_LIMIT = 2e-12
STEP = 1e-9
HALF_WITHIN = 10
HOLD_FROM = 20
HOLD_BAND = 0.3
MODEL_CYCLES = 30
# the window detector's result is read 8 ns after each reference edge
RESULT_DELAY = 8e-9
CHARGE_DEAD_BAND = 20e-12
# least charge per second of error that counts as a correction, against the narrow current
CHARGE_FLOOR = 0.25

TRANSISTOR_COLUMNS = ["v(clk_out)", "v(ref_in)", "v(xtop.fb)", "v(xtop.ck)", "v(xtop.vctrl)",
                      "v(xtop.xlf.c1top)", "v(xtop.win)"]


class Parts:
    """Wall and CPU time of each part of the bench, CPU summed over its ngspice runs."""

    def __init__(self):
        self.rows = []
        self.mark = time.time()
        self.cpu = self._children()

    @staticmethod
    def _children():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def done(self, name):
        now, cpu = time.time(), self._children()
        self.rows.append((name, now - self.mark, cpu - self.cpu))
        self.mark, self.cpu = now, cpu

    def report(self, bench="loop"):
        for name, wall, cpu in self.rows:
            print(f"time of {name}: {wall / 60:.2f} min wall, {cpu / 60:.2f} min CPU")
        print(f"{bench}_wall_min = {sum(row[1] for row in self.rows) / 60:.2f}")
        print(f"{bench}_cpu_min = {sum(row[2] for row in self.rows) / 60:.2f}")


# ---------------------------------------------------------------- settling run
def settling_run(corner, operating, phase, folder):
    release = deck.release_time(SETTLING_REF_DELAY)
    stop = release + SETTLING_TIME
    table, points, cpu, shim, _ = settling.run(corner, operating, RATIO, phase, SETTLING_REF_DELAY, stop,
                                               folder / "settling", "settling")
    return settling_result(corner, table, release, points, cpu, shim)


def settling_result(corner, table, release, points, cpu, shim):
    half = corner.vdd / 2
    t = table["time"]
    gear = measure.decode_bits([table["v(mon_gear1)"], table["v(mon_gear0)"]], half)
    runs = measure.gear_runs(t, gear)
    gears = tuple(code for code, _ in runs)
    in_order = measure.gear_order_ok(gears)
    rises = measure.edge_times(t, table["v(mon_lock)"], half, True)
    falls = measure.edge_times(t, table["v(mon_lock)"], half, False)
    held = rises.size == 1 and not np.any(falls > rises[0]) and table["v(mon_lock)"][-1] > half
    lock_time = float(rises[0]) if rises.size else None
    first_error = deck.first_comparison_error(table, corner.vdd, "v(xtop.fb)")

    result = {"in_order": in_order, "held": held, "settled": False, "gears": gears}
    print(f"settling run: first comparison {first_error * 1e9:.3f} ns (feedback edge less reference edge)")
    print(f"settling run: gears {'-'.join(('wide', 'middle', 'narrow', 'none')[g] for g in gears)}, "
          f"lock {'held' if held else 'not held'}")
    print(f"settling_points = {points}")
    print(f"settling_cpu_s = {cpu:.1f}")
    print(f"settling_shim_messages = {shim}")
    if lock_time is None:
        return result
    print(f"settling_lock_time_us = {(lock_time - release) * 1e6:.3f}")

    reference = measure.edge_times(t, table["v(ref_in)"], half)
    feedback = measure.edge_times(t, table["v(xtop.fb)"], half)
    compared, errors = measure.phase_errors(reference[reference > lock_time], feedback[feedback > lock_time - 5e-9])
    compared, errors = compared[1:-1], errors[1:-1]
    levels = measure.samples_at(t, table["v(xtop.vctrl)"], compared - QUIET_LEAD)

    # The detector's static phase error (about -21 ps at tt) is a property of
    # the lock, not of its settling, so the window is centred on it: the
    # median of the run's last comparisons.
    last = slice(-SETTLED_COUNT, None)
    static = float(np.median(errors[last]))
    print(f"settling_static_phase_ps = {static * 1e12:.1f}")
    index = measure.settled_index(errors - static, levels, SETTLED_COUNT, SETTLED_ERROR, SETTLED_DRIFT)
    still = (np.all(np.abs(errors[last] - static) < SETTLED_ERROR) and np.ptp(levels[last]) < SETTLED_DRIFT)
    if index is None:
        print(f"settling run: not settled, last {SETTLED_COUNT} errors span "
              f"{errors[last].min() * 1e12:.1f} to {errors[last].max() * 1e12:.1f} ps")
        return result
    print(f"settling_time_us = {(compared[index] - release) * 1e6:.3f}")
    at = compared[-1] - QUIET_LEAD
    vctrl = float(measure.samples_at(t, table["v(xtop.vctrl)"], [at])[0])
    c1 = float(measure.samples_at(t, table["v(xtop.xlf.c1top)"], [at])[0])
    print(f"settling run: vctrl {vctrl:.5f} V, C1 {c1:.5f} V at {at * 1e6:.3f} us, "
          f"still settled at the end: {'yes' if still else 'no'}")
    result.update(settled=bool(still), vctrl=vctrl, c1=c1, phase=static)
    return result


# ---------------------------------------------------------------- transistor runs
def first_delay(corner, folder, level, phase_error=0.0):
    """Reference source delay that puts the first comparison of the closed
    deck at the given phase error, from the ring curve runs on either side
    of the level (same ring start, reference source at PLACEMENT_DELAY)."""
    half = corner.vdd / 2
    points = []
    for k, curve_level in enumerate(loopparts.CURVE_LEVELS):
        table = measure.read_table(folder / f"curve{k}" / "run.txt", ["v(clk_out)", "v(xtop.ck)", "v(xtop.fb)"],
                                   until=loopparts.CURVE_TIME * 0.9999)
        feedback = measure.edge_times(table["time"], table["v(xtop.fb)"], half)
        if feedback.size == 0:
            raise BenchError(f"ring curve run {k} has no feedback edge")
        points.append((curve_level, feedback[0]))
    levels, edges = np.array(points).T
    edge = float(np.interp(level, levels, edges))
    delay = edge + phase_error - REFERENCE_LAG
    if delay < EARLIEST_REFERENCE:
        raise BenchError(f"the divider's first edge at {edge * 1e9:.3f} ns leaves no room for a "
                         f"reference edge ahead of it")
    print(f"first comparison: feedback edge {edge * 1e9:.4f} ns at {level:.4f} V, reference delay "
          f"{delay * 1e9:.4f} ns for a phase error of {phase_error * 1e12:.0f} ps")
    return delay


def comparisons(table, vdd, count, name):
    half = vdd / 2
    reference = measure.edge_times(table["time"], table["v(ref_in)"], half)
    feedback = measure.edge_times(table["time"], table["v(xtop.fb)"], half)
    compared, errors = measure.phase_errors(reference, feedback)
    if compared.size < count or not np.array_equal(compared[:count], reference[:count]):
        raise BenchError(f"the {name} run has {compared.size} paired comparisons of {reference.size} "
                         f"reference edges, {count} needed")
    return compared[:count], errors[:count], feedback


def start_states(corner, operating, folder):
    """Start states of the open and closed transistor decks.

    Only the claimed capacitor voltages depend on the settling run, and
    those replace the snapshot's, so the states are made once, ahead of the
    ring curve."""
    return loopparts.start_states(corner, operating, RATIO, folder)


def locked_runs(corner, operating, start, model, snapshots, folder, parts):
    """Jitter and step runs from the steady start of the held closed deck."""
    step = 1 / (TARGET_HZ * STEPS_PER_CYCLE)
    closed_levels = loopparts.held_levels(operating, RATIO)[1]
    c1, vctrl = steadystart.split(start.level, start.offset, lambda: (model.c1, model.c2))
    stops = {"jitter": start.delay + JITTER_RUN_CYCLES * deck.REF_PERIOD + 10e-9,
             "step": start.delay + STEP + STEP_RUN_CYCLES * deck.REF_PERIOD + 10e-9}
    jobs = []
    for name, late in (("jitter", 0.0), ("step", STEP)):
        text = deck.held_deck(corner, f"{name} run", closed_levels, vctrl, c1, start.delay + late, stops[name],
                              step, TRANSISTOR_COLUMNS, folder / name / "run.txt", snapshot=snapshots[1],
                              bypass=False, keep_all=False)
        jobs.append((text, folder / name, name))
    outputs = deck.run_many(jobs)
    parts.done("jitter and step runs")

    tables = {}
    for (text, run_folder, name), (log, cpu) in zip(jobs, outputs):
        deck.print_start(log, f"{name} run")
        points = deck.printed_values(log, "points")
        if not points:
            raise BenchError(f"the {name} run printed no point count")
        print(f"{name}_points = {int(points[-1])}")
        print(f"{name}_cpu_s = {cpu:.1f}")
        tables[name] = measure.read_table(run_folder / "run.txt", TRANSISTOR_COLUMNS, until=stops[name] * 0.9999)
    return judge(corner, tables, model)


def judge(corner, tables, model):
    half = corner.vdd / 2
    count = STEP_RUN_CYCLES + 1
    base_times, base_errors, _ = comparisons(tables["jitter"], corner.vdd, JITTER_RUN_CYCLES + 1, "jitter")
    step_times, step_errors, step_feedback = comparisons(tables["step"], corner.vdd, count, "step")

    # The jitter run ends before the step run, and past its end it is taken
    # at its window's mean, so the step response beyond it reads against the
    # steady state (sound only with the walk within WALK_LIMIT).
    difference = measure.difference(step_errors, measure.held_after(base_errors, count, JITTER_CYCLES), count)
    check = measure.step_check(difference, STEP, HALF_WITHIN, HOLD_FROM, 0.5, HOLD_BAND)

    # window detector's result after each comparison of the step run
    table = tables["step"]
    results = measure.samples_at(table["time"], table["v(xtop.win)"], step_times + RESULT_DELAY)
    outside = int(np.count_nonzero(results < half))

    # VCO cycles in each feedback cycle of the step run
    clock = measure.edge_times(table["time"], table["v(xtop.ck)"], half)
    counts = measure.cycles_per_period(clock, step_feedback)
    miscounts = int(np.count_nonzero(counts != RATIO))

    # charge into the filter over each period, step run less jitter run
    r, c1, c2 = model.r, model.c1, model.c2

    def charge(run, instants):
        # the first reference edge can come sooner than QUIET_LEAD into the run
        data = tables[run]
        instants = np.maximum(instants, data["time"][0])
        return (c1 * measure.samples_at(data["time"], data["v(xtop.xlf.c1top)"], instants)
                + c2 * measure.samples_at(data["time"], data["v(xtop.vctrl)"], instants))
    step_charge = np.diff(charge("step", step_times - QUIET_LEAD))
    base_charge = measure.held_after(np.diff(charge("jitter", base_times - QUIET_LEAD)), count - 1,
                                     JITTER_CYCLES - 1)
    narrow_current = min(model.i_up, model.i_dn)
    wrong = measure.charge_sign_errors(difference[:-1], step_charge - base_charge, CHARGE_DEAD_BAND,
                                       CHARGE_FLOOR * narrow_current)

    # deterministic jitter over the jitter run's last cycles
    data = tables["jitter"]
    out_edges = measure.edge_times(data["time"], data["v(clk_out)"], half)
    start, stop = base_times[-JITTER_CYCLES - 1], base_times[-1]
    if start < base_times[WINDOW_OPENS_AFTER]:
        raise BenchError(f"the jitter window opens before comparison {WINDOW_OPENS_AFTER}, inside the restart")
    grid = measure.grid_error(out_edges, deck.REF_PERIOD / RATIO, start, stop)

    # the model bench's linear model at the same code, step and filter
    response = loopmodel.phase_step_response(model.i_up, r, c1, c2, model.kvco, RATIO, STEP, MODEL_CYCLES,
                                             t_compare=deck.REF_PERIOD, i_dn=model.i_dn)
    model_error = np.max(np.abs(difference[:MODEL_CYCLES] - response)) / STEP

    print("step run less jitter run, phase error at the PFD (ps): "
          + " ".join(f"{value * 1e12:.0f}" for value in difference))
    print("model response to the same step (ps): " + " ".join(f"{value * 1e12:.0f}" for value in response))
    print(f"step run: below half the step at comparison {check.half_cycle}, largest error from comparison "
          f"{HOLD_FROM} on {check.worst_late * 1e12:.1f} ps")
    print(f"step_outside_window = {outside}")
    print(f"step_miscounted_cycles = {miscounts}")
    print(f"step_wrong_sign_charges = {wrong}")
    print(f"jitter run: jitter window {start * 1e9:.2f} to {stop * 1e9:.2f} ns, {JITTER_CYCLES} reference cycles")
    print(f"jitter_offset_pct = {grid.offset * 100:.6f}")
    print(f"dj_walk_ps = {grid.walk * 1e12:.2f}")
    print(f"dj_pp_ps = {grid.pp * 1e12:.2f}")
    print("dj_pp_ps: jitter run, every block on transistors, schematic with the extracted pump; peak-to-peak "
          "error of clk_out against the ideal grid 1/(N f_ref) anchored to the reference edges, mean removed "
          "only; dj_walk_ps is the walk of the fitted slope over the window, printed and never removed")
    print(f"model_error_pct = {model_error * 100:.2f}")
    print(f"model_error_pct: step run less jitter run (transistors, schematic with the extracted pump; the jitter "
          f"run held at its window's mean after comparison {JITTER_RUN_CYCLES}) against the linear loop model of "
          f"the model bench over {MODEL_CYCLES} comparisons, with " + model.source)
    step_ok = check.fell_in_time and check.held and outside == 0 and miscounts == 0 and wrong == 0
    return step_ok, abs(grid.walk) <= WALK_LIMIT


def main():
    corner = deck.Corner.from_environment()
    folder = corner.folder
    parts = Parts()

    # band, start states and ring curve at the corner
    operating = ringsweep.operating_point(corner, RATIO, folder / "sweep", curve=False)
    print(f"band search: band {operating.band} at {operating.curve[0.85] / 1e6:.2f} MHz at 0.85 V, code {operating.code}")
    parts.done("band search")
    snapshots = start_states(corner, operating, folder / "locked")
    parts.done("start states")
    operating = loopparts.ring_curve(corner, operating, RATIO, snapshots[0], folder / "curve",
                                     processes=len(loopparts.CURVE_LEVELS))
    parts.done("ring curve")

    # The steady start needs only the ring curve, so the second warm-up and the
    # shots run beside the model parameter runs and the settling run, in a
    # thread of their own.
    step = 1 / (TARGET_HZ * STEPS_PER_CYCLE)
    delay = first_delay(corner, folder / "curve", operating.vctrl)
    notes, found, ready = [], {}, threading.Event()

    def capacitors():
        ready.wait()
        return found["model"].c1, found["model"].c2

    def search_start():
        loopparts.warm_again(corner, operating, RATIO, snapshots, folder / "locked" / "rewarm")
        return steadystart.steady_start(corner, loopparts.held_levels(operating, RATIO)[1], snapshots[1], step,
                                        capacitors, operating.vctrl, 0.0, delay, operating.kvco / TARGET_HZ,
                                        folder / "locked" / "start", notes)

    with ThreadPoolExecutor(max_workers=1) as pool:
        search = pool.submit(search_start)
        try:
            found["model"] = model = model_parameters(corner, operating.band, operating.code, folder / "blocks")
        finally:
            ready.set()
        state = front_runs(corner, operating, folder)
        start, reached, shots = search.result()
    parts.done("model parameter runs, settling run and steady-start shots")
    for line in notes:
        print(line)
    print(f"start_shots = {shots}")
    print(f"start_reached = {1 if reached else 0}")
    print(f"start_drift_ps = {start.drift * 1e12:.4f}")
    print(f"start_charge_fc = {start.charge * 1e15:.4f}")
    print(f"start_phase_ps = {start.errors[-1] * 1e12:.2f}")
    print(f"start_offset_mv = {start.offset * 1e3:.3f}")
    print(f"start_offset_change_mv = {start.offset_change * 1e3:.3f}")
    print(f"start_residual_pct = {start.drift / deck.REF_PERIOD * 100:.6f}")
    print("start: the shot of the held closed deck nearest steady state, judged on its comparisons "
          f"{steadystart.JUDGED} and {steadystart.JUDGED + 1} (drift of the phase error a cycle, and net charge)")

    settled = state["in_order"] and state["held"] and state["settled"]
    if settled:
        print(f"settling_run_phase_ps = {state['phase'] * 1e12:.2f}")
    lock_label = ("locked: the settling run (behavioural ring and divider; transistor PFD, window detector, pump, "
                  "filter and bias; logic co-simulated) locked in gear order, held lock and settled, and the "
                  "transistor step run met every condition")
    if not settled:
        print("locked = 0")
        print(lock_label)
        parts.report()
        raise BenchError("the settling run did not lock in order, hold lock and settle")

    step_ok, walk_ok = locked_runs(corner, operating, start, model, snapshots, folder / "locked", parts)
    if not walk_ok:
        print(f"jitter run: the fitted slope walks more than {WALK_LIMIT * 1e12:.0f} ps over the window, "
              f"so the locked runs did not start in steady state")
    print(f"locked = {1 if settled and step_ok and walk_ok else 0}")
    print(lock_label + ", and the jitter run's walk stayed within "
          f"{WALK_LIMIT * 1e12:.0f} ps")
    parts.report()


# ---------------------------------------------------------------- model parameters
@dataclass
class ModelParameters:
    i_up: float
    i_dn: float
    r: float
    c1: float
    c2: float
    kvco: float
    vlock: float
    source: str


def model_parameters(corner, band, code, folder):
    """The linear model's parameters at the loop's band and code, from the
    model bench's own block runs and derivation: the narrow gear's pump
    currents at v_mid, the filter from its admittance, and the band's
    tuning curve, whose local slope is taken at the lock voltage of the
    model's monotone cubic through it."""
    folder.mkdir(parents=True, exist_ok=True)
    blocks = blockruns.BlockResults(corner.name, corner.vdd)
    ring = {}

    def ring_run():
        period = blockruns.RING_FIRST_PERIOD * blockruns.RING_BAND_GROWTH ** band
        ring["frequencies"], _ = blockruns.run_ring_band(corner, folder, band, period)

    blockruns.run_jobs([ring_run,
                        lambda: blockruns.run_pump(corner, folder, blocks),
                        lambda: blockruns.run_filter(corner, folder, blocks)], workers=3)
    levels = np.array(blocks.levels)
    frequencies = np.array(ring["frequencies"])
    vlock = lock_voltage(levels, frequencies, TARGET_HZ)
    kvco = modelruns.local_slope(levels, frequencies, vlock)
    if kvco <= 0:
        raise BenchError(f"the model's ring gain at {vlock:.3f} V in band {band} is not positive")
    model = ModelParameters(blocks.currents[("narrow", "up", code)], blocks.currents[("narrow", "dn", code)],
                            blocks.r_narrow, blocks.c1, blocks.c2, kvco, vlock,
                            f"parameters from this bench's repeat of the model bench's block runs at "
                            f"{corner.name} (band {band}, code {code}, narrow gear)")
    print(f"model parameters, model bench's block runs: pump up {model.i_up * 1e6:.2f} uA, "
          f"down {model.i_dn * 1e6:.2f} uA (narrow, code {code}), R {model.r / 1e3:.2f} kohm, "
          f"C1 {model.c1 * 1e12:.2f} pF, C2 {model.c2 * 1e12:.3f} pF, band {band} lock voltage {vlock:.4f} V, "
          f"K_vco {kvco / 1e6:.1f} MHz/V")
    print("band " + str(band) + " tuning (MHz): "
          + ", ".join(f"{level:.3f} V {value / 1e6:.2f}" for level, value in zip(levels, frequencies)))
    print(f"model_kvco_mhz_per_v = {kvco / 1e6:.2f}")
    return model


def lock_voltage(levels, frequencies, target):
    """vctrl at which the monotone cubic through the tuning points reaches target."""
    if np.any(np.diff(frequencies) <= 0):
        raise BenchError("the band's tuning curve does not rise over the control window")
    if not frequencies[0] < target < frequencies[-1]:
        raise BenchError(f"the band spans {frequencies[0] / 1e6:.1f} to {frequencies[-1] / 1e6:.1f} MHz, "
                         f"not {target / 1e6:.0f} MHz")
    curve = PchipInterpolator(levels, frequencies)
    return float(brentq(lambda level: curve(level) - target, levels[0], levels[-1], xtol=1e-7))


def front_runs(corner, operating, folder):
    """The settling run's aim and the settling run."""
    phase = settling.aim(corner, operating, RATIO, PHASE_ERROR, SETTLING_REF_DELAY, folder / "aim")
    return settling_run(corner, operating, phase, folder)


if __name__ == "__main__":
    deck.run_bench(main, "loop", side=False)
