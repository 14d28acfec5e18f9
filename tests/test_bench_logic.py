# ------------------------------------------------------------------------
# test_bench_logic.py   log reading of the logic bench
# ------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "logic_bench", Path(__file__).resolve().parents[1] / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_bench)

GOOD = """parameters tests/cases/model_tt.txt: corner tt
pass reset leaves no output unknown
FAIL cold start at N = 18, tt
cases = 21
failures = 1
reset_unknowns = 0
"""


def test_reads_figures():
    assert logic_bench.parse_log(GOOD) == {"cases": 21, "failures": 1, "reset_unknowns": 0}


def test_failures_and_unknowns_keep_their_values():
    text = GOOD.replace("failures = 1", "failures = 7").replace("reset_unknowns = 0", "reset_unknowns = 3")
    assert logic_bench.parse_log(text) == {"cases": 21, "failures": 7, "reset_unknowns": 3}


@pytest.mark.parametrize("name", ["cases", "failures", "reset_unknowns"])
def test_missing_line_fails(name):
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith(name + " "))
    with pytest.raises(logic_bench.BenchError, match=f"0 lines for {name}"):
        logic_bench.parse_log(text)


@pytest.mark.parametrize("garbled", ["failures = 1x", "failures = ", "failures = -1", "failures = 1.5",
                                     "failures = nan"])
def test_garbled_number_fails(garbled):
    with pytest.raises(logic_bench.BenchError, match="not a count"):
        logic_bench.parse_log(GOOD.replace("failures = 1", garbled))


def test_repeated_line_fails():
    with pytest.raises(logic_bench.BenchError, match="2 lines for cases"):
        logic_bench.parse_log(GOOD + "cases = 21\n")


def test_no_case_fails():
    with pytest.raises(logic_bench.BenchError, match="no case"):
        logic_bench.parse_log(GOOD.replace("cases = 21", "cases = 0").replace("failures = 1", "failures = 0"))


def test_more_failures_than_cases_fails():
    with pytest.raises(logic_bench.BenchError, match="22 failures in 21 cases"):
        logic_bench.parse_log(GOOD.replace("failures = 1", "failures = 22"))


def test_missing_parameter_file_fails(tmp_path):
    for corner in ("tt", "ss_hot"):
        (tmp_path / f"model_{corner}.txt").write_text("corner x\n")
    with pytest.raises(logic_bench.BenchError, match="model_ff_cold.txt"):
        logic_bench.parameter_files(tmp_path)


def test_main_fails_without_parameters(tmp_path, capsys):
    assert logic_bench.main(["--cases", str(tmp_path)]) == 1
    assert "missing model parameters" in capsys.readouterr().err


# ---------------------------------------------------------------- listed misses
MISSED = GOOD.replace("failures = 1", "failures = 2").replace(
    "FAIL cold start at N = 18, tt\n", "FAIL cold start at N = 18, tt\nFAIL clk_fb stopped\n")


def test_listed_miss_moves_out_of_failures():
    figures = logic_bench.parse_log(MISSED)
    failures, listed = logic_bench.split_misses(figures, MISSED, ["cold start at N = 18, tt"])
    assert (failures, listed) == (1, ["cold start at N = 18, tt"])


def test_unlisted_failures_stay():
    figures = logic_bench.parse_log(MISSED)
    assert logic_bench.split_misses(figures, MISSED, ["cold start at N = 12, tt"]) == (2, [])


def test_miss_count_must_match_the_log():
    text = MISSED.replace("FAIL clk_fb stopped\n", "")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.split_misses(logic_bench.parse_log(text), text, [])


def test_miss_file_reasons_are_comments(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("# header\ncold start at N = 12, ss_hot  # trim off by 22%\n\n")
    assert logic_bench.read_misses(path) == ["cold start at N = 12, ss_hot"]


def test_missing_miss_file_fails(tmp_path):
    with pytest.raises(OSError):
        logic_bench.read_misses(tmp_path / "none.txt")
