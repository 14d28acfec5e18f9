# ------------------------------------------------------------------------
# test_results.py   README tables from a sign-off run
# ------------------------------------------------------------------------

import importlib.util
import os
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "results", Path(__file__).resolve().parents[1] / "doc" / "results.py")
results = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results)

ROWS = [{"name": "power", "figure": "power.total_mw", "max": 14, "unit": "mW", "corners": ["tt"]},
        {"name": "relock", "figure": "model.relock_max_us", "max": 5, "unit": "us"}]


def write_log(folder, text, name="command.log"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_table_places_each_value_under_its_corner(tmp_path):
    write_log(tmp_path / "model" / "ss_hot", "relock_max_us = 1.24\n")
    write_log(tmp_path / "power" / "tt", "total_mw = 2.9\nf_out_mhz = 900.1\n")
    values = results.read_values(tmp_path, ROWS)
    table = results.result_table(ROWS, values).splitlines()
    assert table[2] == "| power | 2.9 | n/a | n/a | at most 14 mW | power | schematic, extracted pump |"
    assert table[3] == ("| relock (one-step change of N that keeps the band, datasheet section 5) | not run | 1.24"
                        " | not run | at most 5 us | model | model |")


def test_limits_read_both_ways():
    assert results.limit_text({"min": -150, "max": 150, "unit": "ps"}) == "-150 to 150 ps"
    assert results.limit_text({"min": 0.6, "unit": "MHz"}) == "at least 0.6 MHz"


def test_missing_or_garbled_figures_fail(tmp_path):
    with pytest.raises(results.ResultError):
        results.read_values(tmp_path, ROWS)
    write_log(tmp_path / "power" / "tt", "total_mw = fast\n")
    with pytest.raises(results.ResultError):
        results.read_values(tmp_path, ROWS)
    (tmp_path / "model" / "tt").mkdir(parents=True)
    with pytest.raises(results.ResultError):
        results.read_values(tmp_path, ROWS)


def test_a_run_without_its_figure_says_so(tmp_path):
    write_log(tmp_path / "model" / "tt", "relock_max_us = 1.24\n")
    write_log(tmp_path / "power" / "tt", "band = 4\n")
    table = results.result_table(ROWS, results.read_values(tmp_path, ROWS)).splitlines()
    assert table[2].startswith("| power | no figure | n/a | n/a |")


def test_run_minutes_from_file_times(tmp_path):
    for name, stamp in (("a", 1000.0), ("b", 1600.0)):
        (tmp_path / name).write_text(name)
        os.utime(tmp_path / name, (stamp, stamp))
    assert results.run_minutes(tmp_path) == pytest.approx(10.0)
    with pytest.raises(results.ResultError):
        results.run_minutes(tmp_path / "empty")


def test_readme_markers_must_be_there_once():
    with pytest.raises(results.ResultError):
        results.replace_between("no markers", results.BEGIN, results.END, "table")
    text = f"head\n{results.BEGIN}\nold\n{results.END}\ntail"
    assert results.replace_between(text, results.BEGIN, results.END, "new") == \
        f"head\n{results.BEGIN}\nnew\n{results.END}\ntail"


def test_bench_figures_take_the_last_number(tmp_path):
    (tmp_path / "run.log").write_text("f_out_mhz = 849.9\nnote = text\nf_out_mhz = 850.0\nlocked = 1\n")
    assert results.bench_figures(tmp_path) == {"f_out_mhz": 850.0, "locked": 1.0}
    with pytest.raises(results.ResultError):
        results.bench_figures(tmp_path / "none")


def test_device_areas_split_transistors_from_other_devices(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text(
        ".subckt block a b vdd vss\n"
        "xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 $ comment w=99\n"
        "xc1 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n"
        "xr1 a b vss sky130_fd_pr__res_high_po w=1.41 l=10\n"
        "xq1 vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40\n"
        ".ends block\n")
    fets, others, mim = results.device_areas(netlist)
    assert fets == pytest.approx(4.0)
    assert mim == pytest.approx(100.0)
    assert others == pytest.approx(1.5 * 14.1 + 7.4 * 7.4)


def test_gear_table_fails_without_a_model_figure(tmp_path):
    for corner in results.CORNERS:
        folder = tmp_path / "model" / corner
        folder.mkdir(parents=True)
        lines = [f"n{ratio}_{kind}_{gear}_{unit} = 1.0" for ratio in results.RATIOS for gear in results.GEARS
                 for kind, unit in (("bw", "mhz"), ("pm", "deg"))]
        lines += [f"n{ratio}_lock_us = 2.0" for ratio in results.RATIOS]
        lines += [f"n{ratio}_ring_lag_deg = {0.1 * ratio:.1f}" for ratio in results.RATIOS]
        (folder / "command.log").write_text("\n".join(lines + ["relock_max_us = 1.2"]) + "\n")
    table = results.gear_table(tmp_path)
    assert "relock after" in table
    assert "     - 1.2 to 1.8" in table
    text = (tmp_path / "model" / "ss_hot" / "command.log").read_text()
    (tmp_path / "model" / "ss_hot" / "command.log").write_text(text.replace("n15_pm_middle_deg = 1.0\n", ""))
    with pytest.raises(results.ResultError, match="n15_pm_middle_deg"):
        results.gear_table(tmp_path)


# ---------------------------------------------------------------- run times
def write_run(folder, text, name="command.log", start=1000.0, minutes=6.0):
    write_log(folder, text, name)
    (folder / "first.txt").write_text("start")
    os.utime(folder / "first.txt", (start, start))
    os.utime(folder / name, (start + 60 * minutes,) * 2)


def test_run_table_gives_wall_and_cpu_of_each_run(tmp_path):
    write_run(tmp_path / "loop" / "tt", "locked = 1\nloop_cpu_min = 41.26\n", minutes=46.5)
    write_run(tmp_path / "pfd" / "tt", "reset_delay_ps = 61.2\ncpu_min = 3.316667e-02\n", name="run.log", minutes=0.5)
    write_run(tmp_path / "power" / "tt", "total_mw = 2.9\npower_cpu_min = 18.04\n", minutes=19.1)
    write_run(tmp_path / "pump" / "ss_hot", "phase_error_ps = 12.1\ncpu_min = 3.62\n", minutes=3.9)
    table = results.time_table(tmp_path).splitlines()

    assert table[0] == ("| Bench | tt wall | tt CPU | ss_hot wall | ss_hot CPU | ff_cold wall | ff_cold CPU "
                        "| no corner wall | no corner CPU |")
    assert table[2] == "| loop | 46.5 | 41.3 |  |  |  |  |  |  |"
    assert table[3] == "| pfd | 0.5 | 0.0 |  |  |  |  |  |  |"
    assert table[4] == "| power | 19.1 | 18.0 |  |  |  |  |  |  |"
    assert table[5] == "| pump |  |  | 3.9 | 3.6 |  |  |  |  |"
    assert table[6] == ""
    assert table[7] == "Total CPU time: 63.0 min over 4 runs."


def test_a_run_without_its_cpu_line_has_an_empty_cell(tmp_path):
    write_run(tmp_path / "hold" / "tt", "vctrl_drift_mv = 0.41\nhold_cpu_s = 402.0\n", minutes=9.6)
    write_run(tmp_path / "hold" / "ss_hot", "vctrl_drift_mv = 0.52\ncpu_min = 0.0\n", minutes=10.1)
    table = results.time_table(tmp_path).splitlines()

    assert table[2] == "| hold | 9.6 |  | 10.1 | 0.0 |  |  |  |  |"
    assert table[-1] == "Total CPU time: 0.0 min over 2 runs. 1 of the runs printed no CPU line and is left out."


def test_cpu_total_counts_the_mismatch_samples(tmp_path):
    write_run(tmp_path / "pump" / "tt", "phase_error_ps = 12.1\ncpu_min = 4.50\n")
    for seed in (1, 2):
        write_run(tmp_path / "pump" / f"tt_sample_{seed}", "phase_error_ps = 9.8\ncpu_min = 2.25\n")
    (tmp_path / "pump" / "tt" / "pump").mkdir()
    table = results.time_table(tmp_path).splitlines()

    assert table[2] == "| pump | 6.0 | 4.5 |  |  |  |  |  |  |"
    assert table[-1] == "Total CPU time: 9.0 min over 3 runs, 2 of them mismatch samples."


def test_cpu_line_names(tmp_path):
    write_log(tmp_path / "a", "cpu_min = 1.5\n")
    write_log(tmp_path / "b", "loop_cpu_min = 2.5\nsettling_cpu_s = 30.0\n")
    write_log(tmp_path / "c", "cpu_s = 95.0\n")
    assert results.run_cpu(tmp_path / "a", "model") == 1.5
    assert results.run_cpu(tmp_path / "b", "loop") == 2.5
    assert results.run_cpu(tmp_path / "c", "power") is None
    assert results.run_cpu(tmp_path / "none", "pump") is None
