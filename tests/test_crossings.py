# ------------------------------------------------------------------------
# test_crossings.py   crossing-corner table from signoff sim output
# ------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import pytest

DOC = Path(__file__).resolve().parents[1] / "doc"
sys.path.insert(0, str(DOC))
SPEC = importlib.util.spec_from_file_location("crossings", DOC / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

RING_ROW = {"name": "range_low", "figure": "ring.f_low_mhz", "max": 600, "unit": "MHz"}
OUTPUT = """ring ss_cold: f_low_mhz=227.78, f_high_mhz=1057.3
window ss_cold: ngspice: ERROR: no out-of-window result with fb leading; see run.log
row range_low, missed on the schematic: 712.5 MHz (at most 600) at ss_cold
Not a sign-off. Schematic of ring; runs in build
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_outcomes_and_verdicts(tmp_path):
    outcomes, verdicts = crossings.read_signoff_log(write(tmp_path / "ss_cold.log", OUTPUT), "ss_cold")
    assert outcomes["ring"] is None
    assert outcomes["window"].startswith("ngspice: ERROR")
    assert verdicts == {"range_low": "missed"}


def test_missing_output_or_a_verdict_at_another_corner_fails(tmp_path):
    with pytest.raises(crossings.ResultError):
        crossings.read_signoff_log(tmp_path / "none.log", "ss_cold")
    with pytest.raises(crossings.ResultError):
        crossings.read_signoff_log(write(tmp_path / "other.log", OUTPUT), "ff_high_rc_hot")


def test_a_bench_without_a_result_line_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "BENCHES", [("ring", "blocks", ("f_low_mhz",)),
                                               ("obuf", "blocks", ("duty_min_pct",))])
    write(tmp_path / "blocks" / "ss_cold.log", OUTPUT)
    write(tmp_path / "blocks" / "ss_cold" / "spec" / "ring" / "ss_cold" / "run.log", "f_low_mhz = 712.5\n")
    with pytest.raises(crossings.ResultError):
        crossings.collect(tmp_path, [{"name": "ss_cold"}])


def test_cells_carry_the_verdict_or_fail_without_one():
    assert crossings.figure_cell(712.5, [RING_ROW], {"range_low": "missed"}, None) == "712.5 (missed)"
    assert crossings.figure_cell(227.78, [], {}, None) == "227.78"
    assert crossings.figure_cell(None, [RING_ROW], {}, "ngspice: ERROR") == "not printed (no verdict)"
    with pytest.raises(crossings.ResultError):
        crossings.figure_cell(227.78, [RING_ROW], {}, None)


def test_misses_list_failed_runs_and_missed_rows(monkeypatch):
    monkeypatch.setattr(crossings, "BENCHES", [("ring", "blocks", ("f_low_mhz",)),
                                               ("window", "blocks", ("window_lag_ns",))])
    results = {("ring", "ss_cold"): (None, {"f_low_mhz": 712.5}, {"range_low": "missed"}),
               ("window", "ss_cold"): ("ngspice: ERROR: no result; see run.log", {}, {}),
               ("ring", "ss_low_rc_hot"): (None, {"f_low_mhz": 300.0}, {"range_low": "met"}),
               ("window", "ss_low_rc_hot"): (None, {"window_lag_ns": 2.5}, {})}
    rows = {"ring.f_low_mhz": [RING_ROW]}
    found = crossings.misses([{"name": "ss_cold"}, {"name": "ss_low_rc_hot"}], results, rows)
    assert found == ["Row range_low is missed at ss_cold: ring.f_low_mhz = 712.5, limit at most 600 MHz.",
                     "The window bench failed at ss_cold (signoff: ngspice: ERROR: no result)."]


def test_error_counts_above_zero_are_listed(monkeypatch):
    monkeypatch.setattr(crossings, "BENCHES", [("window", "blocks", ("window_lag_ns", "flag_errors"))])
    results = {("window", "ss_cold"): (None, {"window_lag_ns": 2.5, "flag_errors": 9.0}, {}),
               ("window", "ss_low_rc_cold"): (None, {"window_lag_ns": 2.2, "flag_errors": 0.0}, {})}
    found = crossings.error_counts([{"name": "ss_cold"}, {"name": "ss_low_rc_cold"}], results)
    assert found == ["window.flag_errors = 9 at ss_cold."]
