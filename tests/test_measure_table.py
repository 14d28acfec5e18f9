# ------------------------------------------------------------------------
# test_measure_table.py   wrdata reader and its refusals
# ------------------------------------------------------------------------

import numpy as np
import pytest

from measure import WaveformError, read_table


def test_reads_requested_columns(cases):
    table = read_table(cases / "table_good.txt", ["v(clk_out)", "V(LOCK)"])

    assert set(table) == {"time", "v(clk_out)", "V(LOCK)"}
    assert np.allclose(table["time"], [0, 1e-10, 2e-10, 3e-10, 3.99999999e-10], rtol=1e-12, atol=0)
    assert np.allclose(table["v(clk_out)"], [0, 0.9, 1.8, 0.9, 0])
    assert np.allclose(table["V(LOCK)"], [0, 0, 1.8, 1.8, 1.8])


def test_last_point_rounded_below_stop_is_accepted(cases):
    table = read_table(cases / "table_good.txt", ["v(lock)"], until=4e-10)
    assert table["time"].size == 5


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read_table(tmp_path / "absent.txt", ["v(clk_out)"])


@pytest.mark.parametrize("name, problem", [
    ("table_empty.txt",       "empty file"),
    ("table_header_only.txt", "no rows"),
    ("table_garbled.txt",     "line 4 has '1.8000O000e\\+00', not a number"),
    ("table_short_row.txt",   "line 4 has 2 values for 3 columns"),
    ("table_nan.txt",         "NaN"),
    ("table_backwards.txt",   "time does not increase"),
    ("table_no_time.txt",     "not time"),
])
def test_refuses_bad_table(cases, name, problem):
    with pytest.raises(WaveformError, match=problem) as caught:
        read_table(cases / name, ["v(clk_out)"])
    assert name in str(caught.value)


def test_missing_column(cases):
    with pytest.raises(WaveformError, match="no column 'v\\(fb\\)'"):
        read_table(cases / "table_good.txt", ["v(clk_out)", "v(fb)"])


def test_truncated_run(cases):
    with pytest.raises(WaveformError, match="truncated run"):
        read_table(cases / "table_good.txt", ["v(clk_out)"], until=5e-10)


def test_waveform_error_is_a_value_error():
    assert issubclass(WaveformError, ValueError)
