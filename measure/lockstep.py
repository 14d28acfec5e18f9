# ------------------------------------------------------------------------
# lockstep.py   phase error, settling and step response checks
# ------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from .correction import pair_edges
from .table import WaveformError


def phase_errors(reference_edges, feedback_edges):
    """Reference edge times and the error t_reference - t_feedback of each comparison."""
    reference, feedback = pair_edges(reference_edges, feedback_edges)
    return reference, reference - feedback


def samples_at(time, values, instants):
    """Values interpolated at the given instants, all inside the waveform."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise WaveformError("a sample instant lies outside the waveform")
    return np.interp(instants, time, values)


def settled_index(errors, levels, count=20, error_limit=20e-12, level_limit=1e-3):
    """Index of the last comparison of the first run of count comparisons
    that are all within error_limit, with levels spanning less than
    level_limit over them, or None when no such run exists."""
    errors = np.asarray(errors, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if errors.size != levels.size:
        raise WaveformError(f"{errors.size} errors and {levels.size} levels")
    for first in range(errors.size - count + 1):
        span = slice(first, first + count)
        if np.all(np.abs(errors[span]) < error_limit) and np.ptp(levels[span]) < level_limit:
            return first + count - 1
    return None


def difference(step_errors, base_errors, comparisons):
    """Step run's error less the base run's, comparison by comparison."""
    step_errors = np.asarray(step_errors, dtype=float)
    base_errors = np.asarray(base_errors, dtype=float)
    if step_errors.size < comparisons or base_errors.size < comparisons:
        raise WaveformError(f"{step_errors.size} and {base_errors.size} comparisons, {comparisons} needed")
    return step_errors[:comparisons] - base_errors[:comparisons]


def held_after(values, count, window):
    """values carried on to count entries at the mean of their last window
    entries, the steady value of a run that ends before another."""
    values = np.asarray(values, dtype=float)
    if not 0 < window <= values.size:
        raise WaveformError(f"{values.size} values, a steady mean over {window} needed")
    if values.size >= count:
        return values[:count]
    return np.append(values, np.full(count - values.size, values[-window:].mean()))


@dataclass
class StepCheck:
    half_cycle: int | None
    worst_late: float
    fell_in_time: bool
    held: bool


def step_check(error, step, within=10, hold_from=20, half=0.5, band=0.3):
    """Response to a phase step: below half the step within `within`
    comparisons, and inside band x step from comparison hold_from on."""
    error = np.asarray(error, dtype=float)
    if error.size <= hold_from:
        raise WaveformError(f"{error.size} comparisons, more than {hold_from} needed")
    below = np.flatnonzero(np.abs(error) < half * abs(step))
    half_cycle = int(below[0]) if below.size else None
    worst = float(np.max(np.abs(error[hold_from:])))
    return StepCheck(half_cycle, worst,
                     half_cycle is not None and half_cycle <= within,
                     worst < band * abs(step))


def charge_sign_errors(error, charge, dead_band, charge_per_second):
    """Comparisons whose charge does not oppose the error.

    error is t_reference - t_feedback, so a positive error (feedback early,
    ring fast) needs negative charge. Comparisons with |error| inside
    dead_band are not judged. A charge smaller than charge_per_second x
    |error| counts as wrong, so a pump whose charge never reaches the
    filter fails. Raises when nothing is left to judge."""
    error = np.asarray(error, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if error.size != charge.size:
        raise WaveformError(f"{error.size} errors and {charge.size} charges")
    judged = np.abs(error) > dead_band
    if not np.any(judged):
        raise WaveformError(f"no comparison outside the {dead_band * 1e12:g} ps dead band")
    opposing = -np.sign(error[judged]) * charge[judged]
    return int(np.count_nonzero(opposing < charge_per_second * np.abs(error[judged])))
