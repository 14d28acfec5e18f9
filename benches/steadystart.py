# ------------------------------------------------------------------------
# steadystart.py   steady start of the held closed deck
# ------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

import loopdeck as deck
import measure
from loopdeck import BenchError

COLUMNS = ["v(ref_in)", "v(xtop.fb)", "v(xtop.vctrl)", "v(xtop.xlf.c1top)"]

# stored charge is read this long before each reference edge, clear of the pump pulse
QUIET_LEAD = 2e-9
STOP_MARGIN = 1e-9

# The first two comparisons of a run carry the restart of the snapshot, so
# each shot runs four and is judged on the last two.
COMPARISONS = 4
JUDGED = 2

LEVEL_STEP = 1e-3
OFFSET_STEP = 0.5e-3
DELAY_STEP = 15e-12
DRIFT_LIMIT = 0.12e-12
CHARGE_LIMIT = 0.06e-15
OFFSET_LIMIT = 0.1e-3    # the start's offset against the one the shot ends at; C1 then starts within 4 uV
MOST_SHOTS = 9


@dataclass
class Shot:
    """A short run of the held closed deck from a claimed start.

    level is the filter's charge over its whole capacitance,
    (C1 v1 + C2 v2) / (C1 + C2), so that a change of the start's offset
    (vctrl less C1) moves no charge. errors are the phase errors of the
    comparisons (reference edge less feedback edge), charges the net charge
    that each leaves in the filter, and offsets vctrl less C1 before each
    comparison and after the last."""
    level: float
    offset: float
    delay: float
    errors: np.ndarray
    charges: np.ndarray
    offsets: np.ndarray

    @property
    def drift(self):
        return float(self.errors[JUDGED + 1] - self.errors[JUDGED])

    @property
    def charge(self):
        return float(self.charges[JUDGED + 1])

    @property
    def start(self):
        return np.array([self.level, self.offset, self.delay])

    @property
    def residual(self):
        return np.array([self.drift, self.charge, self.offset_change])

    @property
    def offset_change(self):
        return self.end_offset - self.offset

    @property
    def score(self):
        """Largest of the residuals against their limits. A shot's offset
        must also hold: at a fixed level a start offset 1.73 mV off the one
        its shot ended at put C1 0.07 mV high, which the comparisons judged
        do not see, and the jitter run at tt walked -7.3 ps on the slow mode."""
        return max(abs(self.drift) / DRIFT_LIMIT, abs(self.charge) / CHARGE_LIMIT,
                   abs(self.offset_change) / OFFSET_LIMIT)

    @property
    def end_offset(self):
        return float(self.offsets[-1])


def split(level, offset, capacitors):
    """C1's voltage and vctrl for a charge level and an offset. capacitors
    returns (C1, C2), and is not called for a start without offset."""
    if offset == 0:
        return level, level
    c1, c2 = capacitors()
    below = level - c2 * offset / (c1 + c2)
    return below, below + offset


def shot_stop(delay):
    return delay + COMPARISONS * deck.REF_PERIOD - QUIET_LEAD + STOP_MARGIN


# ---------------------------------------------------------------- one shot
def measure_shot(table, vdd, capacitors):
    """Phase errors, net charges and offsets of a shot's comparisons."""
    time = table["time"]
    reference = measure.edge_times(time, table["v(ref_in)"], vdd / 2)
    feedback = measure.edge_times(time, table["v(xtop.fb)"], vdd / 2)
    compared, errors = measure.phase_errors(reference, feedback)
    if compared.size < COMPARISONS or not np.array_equal(compared[:COMPARISONS], reference[:COMPARISONS]):
        raise BenchError(f"the shot has {compared.size} paired comparisons of {reference.size} reference edges, "
                         f"{COMPARISONS} needed")

    # the run ends just past the sample after the last comparison
    instants = np.append(reference[:COMPARISONS], reference[COMPARISONS - 1] + deck.REF_PERIOD) - QUIET_LEAD
    instants = np.maximum(instants, time[0])
    below = measure.samples_at(time, table["v(xtop.xlf.c1top)"], instants)
    above = measure.samples_at(time, table["v(xtop.vctrl)"], instants)
    stored = measure.stored_charge(below, above, *capacitors)
    return errors[:COMPARISONS], np.diff(stored), above - below


# ---------------------------------------------------------------- next start
# Broyden's steps are taken in millivolts and picoseconds, so that steps of
# level, offset and delay weigh alike.
SCALE = np.array([1e3, 1e3, 1e12])


def jacobian(shots):
    """Drift, charge and offset change against level, offset and delay (per
    mV, mV and ps), from four shots: the base and one step of each."""
    base, *stepped = shots
    columns = []
    for index, shot in enumerate(stepped):
        columns.append((shot.residual - base.residual) / ((shot.start[index] - base.start[index]) * SCALE[index]))
    matrix = np.column_stack(columns)
    if not matrix[0, 0] > 0:
        raise BenchError(f"the ring does not run faster at a higher level "
                         f"({matrix[0, 0] * 1e12:+.3g} ps a cycle per mV)")
    if not matrix[1, 2] < 0:
        raise BenchError(f"the net charge does not fall as the reference comes later "
                         f"({matrix[1, 2] * 1e15:+.3g} fC per ps): UP and DN, "
                         f"or the reference and the feedback, are swapped")
    if abs(np.linalg.det(matrix)) == 0:
        raise BenchError("the shots' residuals do not separate level, offset and delay")
    return matrix


def next_start(matrix, shot):
    """Newton step from a shot on the current slopes: the level, offset and
    delay that zero its drift, charge and offset change."""
    move = np.linalg.solve(matrix, -shot.residual) / SCALE
    return tuple(float(value) for value in shot.start + move)


def broyden(matrix, before, after):
    """The slopes updated by the step from one shot to the next."""
    step = (after.start - before.start) * SCALE
    change = after.residual - before.residual
    return matrix + np.outer(change - matrix @ step, step) / float(step @ step)


# ---------------------------------------------------------------- search
def steady_start(corner, levels, snapshot, step, capacitors, level, offset, delay, gain, folder, notes):
    """Start of the held closed deck from which the drift of the phase error
    and the net charge are zero after the restart.

    A first shot at the guess gives the level that removes its drift at the
    ring curve's gain (K_vco / f, per volt), and the offset that it ends at.
    Four shots side by side about that start, the base and one step each of
    level, offset and delay, give the slopes. Broyden's method then steps
    from shot to shot until one is within DRIFT_LIMIT and CHARGE_LIMIT, with
    an end offset within OFFSET_LIMIT of its start, or MOST_SHOTS have run.
    The offset is solved for because level and delay alone do not hold the
    filter's slow mode: with every shot at zero offset the tt shots met both
    limits with C1 0.35 mV high, and the jitter run walked 7.5 ps. Carried
    from each shot's end instead, it moved by up to 1.7 mV between shots
    that the slopes did not see, and the ff_cold search swung about the
    solution. capacitors returns (C1, C2). Returns the best shot, whether it
    was within the limits and the number of shots."""
    shots = []

    def fire(starts):
        jobs = []
        for start_level, start_offset, start_delay in starts:
            name = f"shot{len(shots) + len(jobs)}"
            below, above = split(start_level, start_offset, capacitors)
            text = deck.held_deck(corner, f"steady-start shot {name}", levels, above, below, start_delay,
                                  shot_stop(start_delay), step, COLUMNS, folder / name / "run.txt",
                                  snapshot=snapshot, bypass=False, keep_all=False)
            jobs.append((text, folder / name, name))
        outputs = deck.run_many(jobs)
        fired = []
        for (start_level, start_offset, start_delay), (_, run_folder, name), (_, cpu) in zip(starts, jobs, outputs):
            try:
                table = measure.read_table(run_folder / "run.txt", COLUMNS,
                                           until=shot_stop(start_delay) * 0.9999)
                errors, charges, offsets = measure_shot(table, corner.vdd, capacitors())
            except measure.WaveformError as problem:
                raise BenchError(f"{name}: {problem}")
            shot = Shot(start_level, start_offset, start_delay, errors, charges, offsets)
            fired.append(shot)
            notes.append(f"{name}: level {start_level:.6f} V, offset {start_offset * 1e3:+.3f} mV, reference delay "
                         f"{start_delay * 1e9:.5f} ns; phase errors "
                         + " ".join(f"{value * 1e12:+.2f}" for value in errors)
                         + " ps; net charges " + " ".join(f"{value * 1e15:+.3f}" for value in charges)
                         + f" fC; offset at the end {shot.end_offset * 1e3:+.3f} mV; drift "
                         f"{shot.drift * 1e12:+.3f} ps a cycle, charge {shot.charge * 1e15:+.3f} fC, {cpu:.0f} s CPU")
        shots.extend(fired)
        return fired

    if not gain > 0:
        raise BenchError(f"a ring gain of {gain:.3g} per volt cannot aim the first shot")
    (first,) = fire([(level, offset, delay)])
    level -= first.drift / (deck.REF_PERIOD * gain)
    offset = first.end_offset
    fired = fire([(level, offset, delay), (level + LEVEL_STEP, offset, delay),
                  (level, offset + OFFSET_STEP, delay), (level, offset, delay + DELAY_STEP)])
    matrix = jacobian(fired)
    notes.append(f"slopes: drift {matrix[0, 0] * 1e12:+.3f}, {matrix[0, 1] * 1e12:+.3f} ps a cycle per mV of "
                 f"level and of offset, {matrix[0, 2] * 1e12:+.4f} per ps of delay; charge "
                 f"{matrix[1, 0] * 1e15:+.4f}, {matrix[1, 1] * 1e15:+.4f} fC per mV, {matrix[1, 2] * 1e15:+.4f} "
                 f"fC per ps")
    last = fired[0]
    while min(shot.score for shot in shots) > 1 and len(shots) < MOST_SHOTS:
        (shot,) = fire([next_start(matrix, last)])
        matrix = broyden(matrix, last, shot)
        last = shot

    best = min(shots, key=lambda shot: shot.score)
    return best, best.score <= 1, len(shots)
