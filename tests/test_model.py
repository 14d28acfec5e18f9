# ------------------------------------------------------------------------
# test_model.py   parameter reader and known answers of the model
# ------------------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ["model_run.sv", "levelgear_model.sv", "levelgear_reference.sv",
         "levelgear_monitor.sv", "levelgear_harness.sv"]


def plausible_parameters():
    """A typical corner made up for these tests, not measured."""
    lines = ["# made-up typical corner", "corner tt", "", "vdd 1.8", "v_lo 0.6", "v_mid 0.85",
             "v_hi 1.1   # ladder", "r_wide 10e3", "r_narrow 20e3", "c1 32.5e-12", "c2 1.3e-12"]
    for gear, scale in (("wide", 1.0), ("narrow", 0.25)):
        for side in ("up", "dn"):
            lines += [f"i_{side}_{gear}_{code} {12.5e-6 * (4 + code) * scale:.4e}" for code in range(8)]
    lines += ["pfd_reset_delay 180e-12", "window 2.5e-9", "div_delay 300e-12", "points 8"]
    voltages = [0.5 + 0.1 * k for k in range(8)]
    lines += [f"vctrl_{k} {v:.2f}" for k, v in enumerate(voltages)]
    for band in range(16):
        top = 452e6 * 2.09 / (1 + band * 1.09 / 15)
        lines += [f"f_{band}_{k} {top * math.exp(0.29 * (v - 0.5)):.5e}" for k, v in enumerate(voltages)]
    return lines


@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    program = folder / "model_run.vvp"
    logic = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv") if path.name != "levelgear_cosim.sv")
    subprocess.run(["iverilog", "-g2012", "-s", "model_run", "-o", str(program),
                    *[str(ROOT / "model" / name) for name in MODEL], *logic], check=True)

    def run(lines, *options, params=None):
        if params is None:
            params = folder / "params.txt"
            params.write_text("\n".join(lines) + "\n")
        return subprocess.run(["vvp", "-n", str(program), f"+params={params}", *options],
                              capture_output=True, text=True)
    return run


def test_plausible_file_runs_to_lock(model_run):
    ran = model_run(plausible_parameters(), "+n=15", "+fast_start", "+band=5", "+code=4")
    assert ran.returncode == 0, ran.stdout
    line = re.search(r"^cal n=15 band=5 code=4 vlock=(\S+) kvco=(\S+) gain_ratio=(\S+) lock_us=(\S+) "
                     r"band_error=0 trim_error=0$", ran.stdout, re.MULTILINE)
    assert line, ran.stdout
    vlock, kvco, _, lock_us = map(float, line.groups())
    assert 0.6 < vlock < 1.1
    assert kvco == pytest.approx(0.29 * 750e6, rel=0.02)
    assert 0 < float(lock_us) < 5
    assert "assert_failures = 0" in ran.stdout


def edited(lines, key, replacement):
    return [replacement if line.split()[:1] == [key] else line for line in lines]


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines + ["gain 3"],                             "unknown key gain"),
    (lambda lines: edited(lines, "i_dn_narrow_3", ""),             "missing key i_dn_narrow_3"),
    (lambda lines: edited(lines, "corner", ""),                    "missing key corner"),
    (lambda lines: edited(lines, "f_15_7", ""),                    "missing key f_15_7"),
    (lambda lines: edited(lines, "c1", "c1 32.5p"),                "value of c1 is not a number"),
    (lambda lines: edited(lines, "window", "window"),              "expected `key value`"),
    (lambda lines: edited(lines, "div_delay", "div_delay 3e-10 4e-10"), "expected `key value`"),
    (lambda lines: lines + ["c2 1.3e-12"],                         "key c2 given twice"),
    (lambda lines: lines + ["f_0_8 1e9"],                          "key f_0_8 beyond points"),
    (lambda lines: edited(lines, "vctrl_3", "vctrl_3 0.55"),       "vctrl points must rise"),
    (lambda lines: edited(lines, "points", "points 8.5"),          "points must be a whole number"),
])
def test_bad_file_stops_the_run(model_run, edit, message):
    ran = model_run(edit(plausible_parameters()), "+n=15")
    assert ran.returncode != 0
    assert message in ran.stdout
    assert "cal n=" not in ran.stdout


def test_missing_file_stops_the_run(model_run, tmp_path):
    ran = model_run([], "+n=15", params=tmp_path / "absent.txt")
    assert ran.returncode != 0
    assert "cannot open" in ran.stdout


# ---------------------------------------------------------------- known answers
@pytest.fixture(scope="module")
def model_check(tmp_path_factory):
    folder = tmp_path_factory.mktemp("check")
    program = folder / "model_check.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_check", "-o", str(program),
                    str(ROOT / "tests" / "model" / "model_check.sv"),
                    str(ROOT / "model" / "levelgear_model.sv"), str(ROOT / "model" / "levelgear_reference.sv")],
                   check=True)
    params = folder / "params.txt"
    params.write_text("\n".join(plausible_parameters()) + "\n")
    ran = subprocess.run(["vvp", "-n", str(program), f"+params={params}"], capture_output=True, text=True)
    assert ran.returncode == 0, ran.stdout
    return {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", ran.stdout, re.MULTILINE)}


def filter_step(current, resistance, start, seconds, c1=32.5e-12, c2=1.3e-12):
    """vctrl and the C1 voltage after a constant current from rest."""
    total = c1 + c2
    tau = resistance * c1 * c2 / total
    difference = current * resistance * c1 / total * (1 - math.exp(-seconds / tau))
    mean = start + current * seconds / total
    return mean + c1 / total * difference, mean - c2 / total * difference


def test_feedback_period_is_ratio_over_ring_frequency(model_check):
    frequency = 452e6 * 2.09 / (1 + 3 * 1.09 / 15) * math.exp(0.29 * 0.1)
    assert model_check["fb_period_ps"] == pytest.approx(16 / frequency * 1e12, abs=0.05)


@pytest.mark.parametrize("gear, current, resistance", [("wide", 50e-6, 10e3), ("narrow", 12.5e-6, 20e3)])
def test_filter_follows_the_pump_current(model_check, gear, current, resistance):
    vctrl, c1 = filter_step(current, resistance, 0.6, 20e-9)
    assert model_check[f"{gear}_vctrl_v"] == pytest.approx(vctrl, abs=1e-6)
    assert model_check[f"{gear}_c1_v"] == pytest.approx(c1, abs=1e-6)


@pytest.mark.parametrize("name, error, inside", [("leading", -2000, 1), ("lagging", 2000, 1), ("outside", 3000, 0)])
def test_comparison_error_and_window(model_check, name, error, inside):
    assert model_check[f"{name}_error_ps"] == pytest.approx(error, abs=1.0)
    assert model_check[f"{name}_win"] == inside
    assert model_check[f"{name}_rise"] == 1


def test_phase_step_decays_from_the_step(model_run):
    ran = model_run(plausible_parameters(), "+n=15", "+band=5", "+code=4", "+step_ps=1000")
    assert ran.returncode == 0, ran.stdout
    errors = [float(value) for value in re.findall(r"^step k=\d+ error_ps=(\S+)$", ran.stdout, re.MULTILINE)]
    assert len(errors) == 40
    assert errors[0] == pytest.approx(1000, abs=5)
    assert 0 < errors[5] < 700
    assert max(abs(error) for error in errors[20:]) < 300
