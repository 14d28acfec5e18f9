# ------------------------------------------------------------------------
# __init__.py   waveform measurements for the loop and pump benches
# ------------------------------------------------------------------------

from .correction import Comparisons, compare_pulses, pair_edges, wrong_sign_count
from .edges import cycles_per_period, edge_times, frame_frequency, high_intervals, last_cycles, mean_frequency, window
from .gears import (IN_ORDER, MIDDLE, NARROW, WIDE, LockReport, decode_bits, gear_order_ok,
                    gear_runs, lock_report)
from .filterfit import filter_from_admittance
from .jitter import GridError, dj_pp, fitted_clock, grid_error, time_interval_error
from .lock import lock_voltage, nearest_middle_band, plateau_frequencies
from .lockstep import (StepCheck, charge_sign_errors, difference, held_after, phase_errors, samples_at,
                       settled_index, step_check)
from .spur import (at_zero, charge_per_cycle, edge_offsets, next_offset, secant, spur_dbc, stored_charge,
                   tone, tuning_gain, worst)
from .supply import frequency_between, mean_over, window_errors
from .table import WaveformError, read_table

__all__ = [
    "Comparisons", "IN_ORDER", "LockReport", "MIDDLE", "NARROW", "WIDE", "WaveformError",
    "compare_pulses", "cycles_per_period", "decode_bits", "dj_pp", "edge_times", "gear_order_ok",
    "gear_runs", "high_intervals", "last_cycles", "lock_report", "lock_voltage", "mean_frequency",
    "nearest_middle_band", "pair_edges", "plateau_frequencies", "read_table", "time_interval_error",
    "window", "wrong_sign_count", "GridError", "grid_error",
    "filter_from_admittance", "frame_frequency", "fitted_clock", "StepCheck", "charge_sign_errors",
    "difference", "held_after", "phase_errors", "samples_at", "settled_index", "step_check", "mean_over",
    "window_errors", "frequency_between", "charge_per_cycle", "edge_offsets", "next_offset", "secant",
    "spur_dbc", "stored_charge", "tone", "tuning_gain", "worst", "at_zero",
]
