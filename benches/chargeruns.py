# ------------------------------------------------------------------------
# chargeruns.py   zero-charge phase of the held closed deck
# ------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

import loopdeck as deck
import measure
from loopdeck import BenchError

COLUMNS = ["v(ref_in)", "v(xtop.fb)", "v(xtop.vctrl)", "v(xtop.xlf.c1top)"]

# stored charge is read this long before each reference edge, clear of the pump pulse
QUIET_LEAD = 2e-9
# The reference input crosses half the supply about 0.25 ns after its source
# starts the edge, so the run goes on this long past the source's time of the
# last sample.
STOP_MARGIN = 1e-9

# The first comparison carries the restart transient of the snapshot, so the
# second one is measured, between the samples before reference edges 1 and 2.
COMPARISON = 1
LEAST_RUNS = 3
ROUNDS     = 2


@dataclass
class ChargeResult:
    """Phase (reference edge less feedback edge at the PFD, s), the
    reference source delay that puts the second comparison there, the
    slope of net charge against phase (C/s), and each run's phase error
    and net charge."""
    phase: float
    delay: float
    slope: float
    offsets: list
    charges: list


@dataclass
class ChargeFit:
    delay: float
    phase: float
    slope: float
    inside: bool


# ---------------------------------------------------------------- fit and zero
def fit_zero(delays, phases, charges):
    """Zero of the net charge on straight lines of charge and phase against
    the reference delay, and the slope of charge against phase (C/s).

    The phase is the reference edge less the feedback edge, so a later
    reference shortens UP and the slope must be negative. The zero is
    inside when it lies between the runs' least and greatest delay."""
    delays, phases, charges = (np.asarray(values, dtype=float) for values in (delays, phases, charges))
    if not delays.size == phases.size == charges.size:
        raise BenchError(f"{delays.size} delays, {phases.size} phases and {charges.size} charges do not pair up")
    if delays.size < LEAST_RUNS:
        raise BenchError(f"{delays.size} charge runs, {LEAST_RUNS} needed for a fit")
    spread = delays - delays.mean()
    if not np.ptp(delays) > 0:
        raise BenchError("the charge runs all have the same reference delay")

    def line(values):
        slope = float(np.sum(spread * (values - values.mean())) / np.sum(spread * spread))
        return slope, float(values.mean())

    charge_slope, charge_mean = line(charges)
    phase_slope, phase_mean = line(phases)
    if phase_slope == 0:
        raise BenchError("the phase error does not move with the reference delay")
    slope = charge_slope / phase_slope
    if not slope < 0:
        raise BenchError(f"the net charge does not fall as the phase error rises "
                         f"({slope * 1e6:+.3g} uA): UP and DN, "
                         f"or the reference and the feedback, are swapped")
    if not phase_slope > 0:
        raise BenchError(f"the phase error falls as the reference comes later ({phase_slope:.3g} s/s)")

    shift = -charge_mean / charge_slope
    delay = float(delays.mean() + shift)
    phase = phase_mean + phase_slope * shift
    return ChargeFit(delay, phase, slope, bool(delays.min() <= delay <= delays.max()))


# ---------------------------------------------------------------- one run
def measure_run(table, vdd, capacitors):
    """Phase error of the second comparison and the net charge it leaves."""
    time = table["time"]
    reference = measure.edge_times(time, table["v(ref_in)"], vdd / 2)
    feedback = measure.edge_times(time, table["v(xtop.fb)"], vdd / 2)
    if reference.size <= COMPARISON or feedback.size <= COMPARISON:
        raise BenchError(f"the charge run has {reference.size} reference and {feedback.size} feedback edges, "
                         f"{COMPARISON + 1} of each needed")
    compared, errors = measure.phase_errors(reference, feedback)
    paired = np.flatnonzero(compared == reference[COMPARISON])
    if paired.size == 0:
        raise BenchError(f"reference edge {COMPARISON} of the charge run has no feedback edge beside it")

    # the next reference edge lies past the run's end, one period on
    instants = reference[COMPARISON] + np.array([0.0, deck.REF_PERIOD]) - QUIET_LEAD
    c1, c2 = capacitors
    stored = measure.stored_charge(measure.samples_at(time, table["v(xtop.xlf.c1top)"], instants),
                                   measure.samples_at(time, table["v(xtop.vctrl)"], instants), c1, c2)
    return float(errors[paired[0]]), float(stored[1] - stored[0])


# ---------------------------------------------------------------- search
def run_stop(delay):
    return delay + (COMPARISON + 1) * deck.REF_PERIOD - QUIET_LEAD + STOP_MARGIN


def zero_charge_phase(corner, levels, vctrl, c1, delay_of, guess, snapshot, step, capacitors, folder,
                      spread=10e-12):
    """Phase of zero net charge of the held closed deck from rounds of three
    short runs side by side, each two reference cycles long, and the
    reference source delay that puts the second comparison there.

    A round is centred on the guess, then on the first round's zero when
    that lies outside its runs."""
    offsets, charges = [], []
    centre = guess
    for _ in range(ROUNDS):
        wanted = [centre - spread, centre, centre + spread]
        round_delays = [delay_of(phase) for phase in wanted]
        jobs = []
        for delay in round_delays:
            name = f"charge{len(offsets) + len(jobs)}"
            text = deck.held_deck(corner, f"charge run at {delay * 1e9:.4f} ns", levels, vctrl, c1, delay,
                                  run_stop(delay), step, COLUMNS, folder / name / "run.txt", snapshot=snapshot,
                                  bypass=False, keep_all=False)
            jobs.append((text, folder / name, name))
        outputs = deck.run_many(jobs)

        round_offsets, round_charges = [], []
        for delay, (_, run_folder, name), (_, cpu) in zip(round_delays, jobs, outputs):
            try:
                table = measure.read_table(run_folder / "run.txt", COLUMNS, until=run_stop(delay) * 0.9999)
                offset, charge = measure_run(table, corner.vdd, capacitors)
            except measure.WaveformError as problem:
                raise BenchError(f"{name}: {problem}")
            print(f"{name}: reference delay {delay * 1e9:.4f} ns, phase error {offset * 1e12:+.2f} ps, "
                  f"net charge {charge * 1e15:+.4f} fC, {cpu:.0f} s CPU")
            round_offsets.append(offset)
            round_charges.append(charge)
        offsets += round_offsets
        charges += round_charges

        fit = fit_zero(round_delays, round_offsets, round_charges)
        if fit.inside:
            print(f"zero charge: phase error {fit.phase * 1e12:+.2f} ps at reference delay {fit.delay * 1e9:.4f} ns, "
                  f"slope {fit.slope * 1e6:.2f} uA")
            return ChargeResult(fit.phase, fit.delay, fit.slope, offsets, charges)

        # delay_of need not move the delay one for one with the phase
        scale = (round_delays[-1] - round_delays[0]) / (wanted[-1] - wanted[0])
        centre += (fit.delay - round_delays[1]) / scale
        print(f"zero charge: {fit.delay * 1e9:.4f} ns lies outside the round's delays, "
              f"the next round is centred on it")
    raise BenchError(f"no zero-charge phase within the runs' delays after {ROUNDS} rounds (phase errors "
                     f"{[round(x * 1e12, 2) for x in offsets]} ps, net charges "
                     f"{[round(q * 1e15, 4) for q in charges]} fC)")
