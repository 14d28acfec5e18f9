#!/usr/bin/env python3
# ------------------------------------------------------------------------
# hold.py   vctrl hold with the pump disabled
# ------------------------------------------------------------------------

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

import measure
import loopdeck as deck
from loopdeck import BenchError

RATIO = 17
BAND = 7
CODE = 4
HOLD_TIME = 300e-9
WARM_TIME = 150e-9
WARM_STEPS = 20
REF_DELAY = 5e-9
COLUMNS = ["v(xtop.vctrl)", "v(xtop.xlf.c1top)", "v(clk_out)"]


def main():
    corner = deck.Corner.from_environment()
    folder = corner.folder / "hold"
    folder.mkdir(parents=True, exist_ok=True)

    # Narrow gear with the pump disabled, both capacitors at the corner's
    # V_mid, the ring and divider running and the reference toggling.
    level = deck.LADDER["v_mid"] * corner.vdd
    levels = deck.logic_levels(RATIO, BAND, CODE, narrow=True, enable=False)
    step = 1 / (RATIO * 50e6 * deck.STEPS_PER_CYCLE)
    arguments = (corner, "vctrl hold, pump disabled", levels, level, level, REF_DELAY,
                 HOLD_TIME, step, COLUMNS, folder / "hold.txt")
    snapshot = deck.operating_snapshot(deck.held_deck(*arguments), corner, folder / "snapshot", processes=1)

    # The snapshot's running run ends before the bias has started, so the
    # ring's current chain starts with its floor and sink off and settles
    # over about 20 ns, which pulled vctrl 9 mV through the V-to-I stage's
    # gate at tt. A warm-up from the snapshot settles the ring's nodes first.
    warm_step = 1 / (RATIO * 50e6 * WARM_STEPS)
    warm = deck.held_deck(corner, "ring warm-up", levels, level, level, REF_DELAY, WARM_TIME, warm_step,
                          ["v(clk_out)"], folder / "warm" / "run.txt", snapshot=snapshot)
    deck.run_many([deck.warm_up_job(warm, folder / "warm", WARM_TIME)])
    snapshot.update(deck.warm_state(folder / "warm"))

    text = deck.held_deck(*arguments, snapshot=snapshot)
    log, cpu = deck.run_ngspice(text, folder, "hold")
    start = deck.print_start(log, "hold")
    points = deck.printed_values(log, "points")
    if not points:
        raise BenchError("the hold run printed no point count")

    table = measure.read_table(folder / "hold.txt", COLUMNS, until=HOLD_TIME)
    time, vctrl = table["time"], table["v(xtop.vctrl)"]
    if abs(start["start_vctrl"] - level) > 1e-3 or abs(start["start_c1"] - level) > 1e-3:
        raise BenchError(f"the run did not start at {level:.4f} V on both capacitors")

    # drift of the mean over each reference period, so the ring's
    # gate kicks at the VCO rate do not count as drift
    edges = np.arange(0.0, HOLD_TIME + 1e-12, deck.REF_PERIOD)
    means = [np.mean(vctrl[(time >= a) & (time < b)]) for a, b in zip(edges, edges[1:])]
    drift = np.max(np.abs(np.array(means) - vctrl[0]))
    excursion = np.max(np.abs(vctrl - vctrl[0]))
    c1_drift = np.max(np.abs(table["v(xtop.xlf.c1top)"] - table["v(xtop.xlf.c1top)"][0]))
    frequency, _ = measure.mean_frequency(measure.edge_times(time, table["v(clk_out)"], corner.vdd / 2),
                                          HOLD_TIME / 2, HOLD_TIME)

    print(f"hold: ring at {frequency / 1e6:.2f} MHz in band {BAND}, vctrl mean over each "
          f"reference period against its start")
    print(f"vctrl_drift_mv = {drift * 1e3:.3f}")
    print(f"vctrl_excursion_mv = {excursion * 1e3:.3f}")
    print(f"c1_drift_mv = {c1_drift * 1e3:.3f}")
    print(f"hold_time_points = {int(points[-1])}")
    print(f"hold_cpu_s = {cpu:.1f}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_min = {sum(usage.ru_utime + usage.ru_stime for usage in used) / 60:.2f}")


if __name__ == "__main__":
    deck.run_bench(main, "hold")
