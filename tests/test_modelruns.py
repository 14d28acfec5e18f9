# ------------------------------------------------------------------------
# test_modelruns.py   model output, tuning slope and loop figures
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import blockruns
import loopmodel
import modelruns
from loopdeck import BenchError

CAL = ("cal n=15 band=5 code=3 vlock=0.8441 kvco=2.2507e+08 gain_ratio=0.9847 "
       "lock_us=162.490 band_error=0 trim_error=0")


def run_text(cal=CAL, relock=None, failures=0):
    lines = ["VCD info: nothing", cal]
    if relock:
        lines.append(relock)
    lines.append(f"assert_failures = {failures}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- model output
def test_parse_a_relock_run():
    cal, relock, failures = modelruns.parse_run(run_text(relock="relock from=15 to=16 us=1.180"))

    assert cal["band"] == 5 and cal["code"] == 3
    assert cal["vlock"] == pytest.approx(0.8441)
    assert cal["lock_us"] == pytest.approx(162.49)
    assert relock == {"from": 15, "to": 16, "us": pytest.approx(1.18)}
    assert failures == 0


@pytest.mark.parametrize("text", [
    run_text(cal="cal n=15 band=5"),
    run_text(cal=CAL.replace("band=5", "band=five")),
    run_text(cal=CAL + " extra=1"),
    run_text(relock="relock from=15 to=16 us=soon"),
    run_text(cal=CAL + "\n" + CAL),
    "\n".join(run_text().splitlines()[:-1]),
    "assert_failures = 0\n",
    "",
])
def test_garbled_or_missing_output_fails(text):
    with pytest.raises(BenchError):
        modelruns.parse_run(text)


@pytest.mark.parametrize("change, failed", [
    ("", False),
    ("band_error=0", False),
    ("band_error=1", True),
    ("trim_error=1", True),
    ("lock_us=-1", True),
])
def test_calibration_failures(change, failed):
    text = CAL
    if change:
        key = change.split("=")[0]
        text = " ".join(change if field.startswith(key + "=") else field for field in CAL.split())
    cal, _, failures = modelruns.parse_run(run_text(cal=text))
    assert modelruns.cal_failed(cal, failures) is failed
    assert modelruns.cal_failed(cal, 1) is True


# ---------------------------------------------------------------- tuning slope
def test_local_slope_of_a_parabola():
    levels = np.linspace(0.45, 1.3, 8)
    frequencies = 700e6 + 250e6 * (levels - 0.85) - 80e6 * (levels - 0.85) ** 2

    for vctrl in (0.5, 0.77, 0.85, 1.12, 1.25):
        wanted = 250e6 - 160e6 * (vctrl - 0.85)
        assert modelruns.local_slope(levels, frequencies, vctrl) == pytest.approx(wanted, rel=1e-9)


def test_local_slope_refuses_bad_curves():
    with pytest.raises(BenchError):
        modelruns.local_slope([0.5, 0.7], [1, 2], 0.6)
    with pytest.raises(BenchError):
        modelruns.local_slope([0.5, 0.4, 0.7], [1, 2, 3], 0.6)
    with pytest.raises(BenchError):
        modelruns.local_slope([0.4, 0.5, 0.7], [1, 2, 3], float("nan"))


# ---------------------------------------------------------------- figures
def blocks(current_scale=1.0):
    results = blockruns.BlockResults("tt", 1.8)
    results.ladder = {"v_lo": 0.6, "v_mid": 0.85, "v_hi": 1.1}
    for code in blockruns.CODES:
        for branch in ("up", "dn"):
            unit = 12.5e-6 * (4 + code) * current_scale
            results.currents[("wide", branch, code)] = unit
            results.currents[("narrow", branch, code)] = unit / 4
    results.r_wide, results.r_narrow = 10e3, 20e3
    results.c1, results.c2 = 32.5e-12, 1.3e-12
    results.pfd_reset_delay, results.window_lead, results.window_lag = 175e-12, 2.5e-9, 2.7e-9
    results.div_delay = 300e-12
    for band in blockruns.BANDS:
        # 200 MHz/V everywhere
        results.frequencies[band] = [1e9 * 0.93 ** band + 200e6 * (v - 0.85) for v in results.levels]
    return results


def nearest_band(frequency):
    return int(round(np.log(frequency / 1e9) / np.log(0.93)))


def cal(ratio, code=5, lock_us=150.0, band_error=0):
    return {"n": ratio, "band": 3, "code": code, "vlock": 0.85, "kvco": 2e8, "gain_ratio": 1.0,
            "lock_us": lock_us, "band_error": band_error, "trim_error": 0}


def runs(relock_us=None, cal_changes=None):
    relock_us = relock_us or {}
    cals = {n: (cal(n), None, 0) for n in modelruns.RATIOS}
    for n, changes in (cal_changes or {}).items():
        cals[n] = (dict(cals[n][0], **changes), None, 0)
    # each step locked in the band that reaches both ends of it
    steps = {(a, b): (dict(cal(a), band=nearest_band((a + b) * 25e6)),
                      {"from": a, "to": b, "us": relock_us.get((a, b), 1.0)}, 0)
             for a, b in modelruns.STEPS}
    return cals, steps


def test_band_reach_and_step_kinds():
    results = blocks()
    low, high = modelruns.band_reach(results, 3)
    wanted = 1e9 * 0.93 ** 3

    assert low == pytest.approx(wanted - 50e6, rel=1e-9)
    assert high == pytest.approx(wanted + 50e6, rel=1e-9)
    assert modelruns.step_kind(results, 3, round(wanted / 50e6)) == "inside"
    assert modelruns.step_kind(results, 3, 12) == "outside"
    assert modelruns.step_kind(results, 3, 18) == "outside"


def test_steps_near_a_band_edge_are_held_to_the_row():
    results = blocks()
    results.frequencies[3] = [f * 850e6 / modelruns.band_reach(results, 3)[1] for f in results.frequencies[3]]

    assert modelruns.step_kind(results, 3, 17) == "edge"


def test_band_change_is_printed_apart():
    cals, steps = runs(relock_us={(15, 16): -1.0})
    for first, second in modelruns.STEPS:
        steps[(first, second)] = (dict(steps[(first, second)][0], band=3), steps[(first, second)][1], 0)
    results = blocks()
    results.frequencies[3] = [f * 780e6 / modelruns.band_reach(results, 3)[1] for f in results.frequencies[3]]

    result, _, relocks = modelruns.figures(results, cals, steps)

    assert relocks[(15, 16)]["kind"] == "outside"
    assert result["band_change_failures"] == 1
    assert result["relock_max_us"] == pytest.approx(1.0)


def test_no_step_inside_a_band_fails_the_row():
    cals, steps = runs()
    for step in modelruns.STEPS:
        steps[step] = (dict(steps[step][0], band=15), steps[step][1], 0)

    result, _, _ = modelruns.figures(blocks(), cals, steps)

    assert result["band_changes"] == 12
    assert result["relock_max_us"] == modelruns.RELOCK_FAILED_US


def test_parameter_file_reads_back(tmp_path):
    written = blocks()
    path = tmp_path / "params.txt"
    path.write_text(modelruns.parameter_lines(written, "written by a test"))

    read = modelruns.read_parameters(path)

    assert read.corner == "tt" and read.vdd == pytest.approx(1.8)
    assert read.currents == pytest.approx(written.currents)
    assert np.allclose(read.frequencies[7], written.frequencies[7])
    assert read.levels == pytest.approx(written.levels)
    assert read.r_narrow == pytest.approx(20e3)


@pytest.mark.parametrize("damage", ["drop", "double", "garble"])
def test_damaged_parameter_file_fails(tmp_path, damage):
    lines = modelruns.parameter_lines(blocks(), "written by a test").splitlines()
    if damage == "drop":
        lines = [line for line in lines if not line.startswith("c2 ")]
    elif damage == "double":
        lines.append(lines[3])
    else:
        lines = [line.replace("1.300000e-12", "1.3pF") for line in lines]
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(BenchError):
        modelruns.read_parameters(path)
    with pytest.raises(BenchError):
        modelruns.read_parameters(tmp_path / "absent.txt")


def test_nominal_figures():
    result, per_ratio, _ = modelruns.figures(blocks(), *runs())

    assert per_ratio[15]["kvco"] == pytest.approx(200e6, rel=1e-9)
    assert per_ratio[15]["bw_narrow"] == pytest.approx(1.16e6, rel=0.02)
    assert result["bw_narrow_max_mhz"] == pytest.approx(per_ratio[12]["bw_narrow"] / 1e6)
    assert result["bw_narrow_min_mhz"] == pytest.approx(per_ratio[18]["bw_narrow"] / 1e6)
    assert result["gain_error_max_pct"] == pytest.approx(100 * (15 / 12 - 1))
    assert result["relock_max_us"] == pytest.approx(1.0)
    assert result["cal_failures"] == 0


def test_doubled_current_shows_in_the_gain_error():
    result, _, _ = modelruns.figures(blocks(current_scale=2.0), *runs())

    assert result["gain_error_max_pct"] > 100
    assert result["bw_narrow_max_mhz"] > 1.8


@pytest.mark.parametrize("slow", [(12, 13), (18, 17)])
def test_worst_relock_in_either_direction(slow):
    result, _, relocks = modelruns.figures(blocks(), *runs(relock_us={slow: 4.2, (15, 16): 2.0}))

    assert result["relock_max_us"] == pytest.approx(4.2)
    assert relocks[slow]["us"] == pytest.approx(4.2)


def test_missing_relock_fails_its_row():
    result, _, _ = modelruns.figures(blocks(), *runs(relock_us={(14, 15): -1.0}))

    assert result["relock_max_us"] == modelruns.RELOCK_FAILED_US
    assert result["relock_failures"] == 1


@pytest.mark.parametrize("changes", [{"band_error": 1}, {"lock_us": -1.0}, {"trim_error": 1}])
def test_failed_calibration_fails_the_bandwidth(changes):
    result, _, _ = modelruns.figures(blocks(), *runs(cal_changes={13: changes}))

    assert result["bw_narrow_min_mhz"] == 0.0
    assert result["cal_failures"] == 1


def test_relock_line_of_another_step_fails():
    cals, steps = runs()
    first = modelruns.STEPS[0]
    steps[first] = (steps[first][0], {"from": 17, "to": 18, "us": 1.0}, 0)
    with pytest.raises(BenchError):
        modelruns.figures(blocks(), cals, steps)


def test_parameter_file_has_every_key():
    text = modelruns.parameter_lines(blocks(), "written by a test")
    keys = [line.split()[0] for line in text.splitlines() if line and not line.startswith("#")]

    assert text.startswith("# written by a test\n")
    assert len(keys) == len(set(keys))
    assert {"corner", "vdd", "v_lo", "v_mid", "v_hi", "r_wide", "r_narrow", "c1", "c2",
            "pfd_reset_delay", "window", "div_delay", "points"} <= set(keys)
    assert sum(key.startswith("i_") for key in keys) == 32
    assert sum(key.startswith("f_") for key in keys) == 16 * 8
    assert "window            2.500000e-09" in text


# ---------------------------------------------------------------- trim assertion
@pytest.mark.parametrize("ratio, failures, failed", [
    ("0.9847", 0, False),
    ("0.9847", 1, True),
    ("1.2600", 1, False),
    ("0.7500", 1, False),
    ("1.2600", 2, True),
    ("1.2600", 0, True),
])
def test_trim_assertion_is_left_to_the_gain_row(ratio, failures, failed):
    text = CAL.replace("gain_ratio=0.9847", f"gain_ratio={ratio}")
    cal, _, _ = modelruns.parse_run(run_text(cal=text))
    assert modelruns.cal_failed(cal, failures) is failed


def test_ring_lag_and_load_enter_the_margins():
    plain_result, plain, _ = modelruns.figures(blocks(), *runs())
    same_load = {ratio: {"delay": 0.0, "c_vctrl": modelruns.RING_VCTRL_STANDIN} for ratio in modelruns.RATIOS}
    _, unchanged, _ = modelruns.figures(blocks(), *runs(), same_load)
    assert unchanged[15]["pm_wide"] == pytest.approx(plain[15]["pm_wide"], abs=1e-9)

    lag = 7.4
    rings = {ratio: {"delay": loopmodel.ring_delay_from_lag(lag, plain[ratio]["bw_wide"]),
                     "c_vctrl": modelruns.RING_VCTRL_STANDIN} for ratio in modelruns.RATIOS}
    lagged_result, lagged, _ = modelruns.figures(blocks(), *runs(), rings)
    for ratio in modelruns.RATIOS:
        assert plain[ratio]["pm_wide"] - lagged[ratio]["pm_wide"] == pytest.approx(lag, abs=1e-6)
        assert 0 < plain[ratio]["pm_narrow"] - lagged[ratio]["pm_narrow"] < lag / 2
    assert lagged_result["pm_wide_min_deg"] == pytest.approx(plain_result["pm_wide_min_deg"] - lag, abs=1e-6)

    heavier = {ratio: {"delay": 0.0, "c_vctrl": modelruns.RING_VCTRL_STANDIN + 0.5e-12} for ratio in modelruns.RATIOS}
    _, loaded, _ = modelruns.figures(blocks(), *runs(), heavier)
    assert loaded[15]["c2"] == pytest.approx(plain[15]["c2"] + 0.5e-12)
    assert loaded[15]["pm_wide"] < plain[15]["pm_wide"]


def test_ring_entries_between_the_lag_runs_are_interpolated():
    _, plain, _ = modelruns.figures(blocks(), *runs())
    cals = runs()[0]
    measured = {ratio: {"delay": delay, "c_vctrl": load, "tone": plain[ratio]["bw_wide"], "lag_deg": 0.0,
                        "gain": 2e8, "cpu_s": 60.0, "measured": 1}
                for ratio, delay, load in ((12, 1e-9, 1.0e-12), (15, 2e-9, 1.1e-12), (18, -1e-9, 0.9e-12))}
    rings = modelruns.interpolated_rings(blocks(), cals, measured)
    assert sorted(rings) == list(modelruns.RATIOS)
    assert rings[13]["delay"] == pytest.approx(1e-9 + 1e-9 / 3)
    assert rings[17]["delay"] == pytest.approx(0.0, abs=1e-18)
    assert rings[16]["c_vctrl"] == pytest.approx(1.1e-12 - 0.2e-12 / 3)
    assert rings[13]["measured"] == 0 and rings[15] is measured[15]
    assert rings[14]["lag_deg"] == pytest.approx(360 * plain[14]["bw_wide"] * rings[14]["delay"])

    with pytest.raises(BenchError):
        modelruns.interpolated_rings(blocks(), cals, {15: measured[15], 18: measured[18]})
