# ------------------------------------------------------------------------
# modelruns.py   model parameters, model runs and loop figures
# ------------------------------------------------------------------------

import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import blockruns
import loopmodel
from blockruns import BANDS, CODES, GEARS, RING_VCTRL_STANDIN, BlockResults
from loopdeck import BenchError

ROOT = Path(__file__).resolve().parent.parent
RATIOS = range(12, 19)
STEPS = [(n, n + 1) for n in range(12, 18)] + [(n + 1, n) for n in range(12, 18)]

CURRENT_NOMINAL = 112.5e-6
KVCO_NOMINAL = 200e6
N_NOMINAL = 15
REFERENCE_HZ = 50e6
# Lag runs at both ends of N and in the middle. Measured at every N at 50
# steps a ring cycle, the lag of the N between lay within 0.74 deg of this
# interpolation and at most 0.25 deg above it (model bench at the three
# corners, ring with xcff).
LAG_RATIOS = (12, 15, 18)
# printed for a relock that never came, so the relock row fails
RELOCK_FAILED_US = 1000.0
GAIN_TOLERANCE = 0.2
# share of the target frequency within which a step may go either way, for
# the count resolution of the logic and the interpolation of the table
BAND_EDGE_MARGIN = 0.003

CAL_FIELDS = {"n": int, "band": int, "code": int, "vlock": float, "kvco": float, "gain_ratio": float,
              "lock_us": float, "band_error": int, "trim_error": int}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ---------------------------------------------------------------- parameter file
def parameter_lines(blocks, generator):
    lines = [f"# {generator}",
             f"corner            {blocks.corner}",
             f"vdd               {blocks.vdd:.6g}"]
    for name in ("v_lo", "v_mid", "v_hi"):
        lines.append(f"{name:<17} {blocks.ladder[name]:.6g}")
    lines += [f"r_wide            {blocks.r_wide:.6e}",
              f"r_narrow          {blocks.r_narrow:.6e}",
              f"c1                {blocks.c1:.6e}",
              f"c2                {blocks.c2:.6e}"]
    for gear in GEARS:
        for branch in ("up", "dn"):
            for code in CODES:
                name = f"i_{branch}_{gear}_{code}"
                lines.append(f"{name:<17} {blocks.currents[(gear, branch, code)]:.6e}")
    lines += [f"pfd_reset_delay   {blocks.pfd_reset_delay:.6e}",
              f"window            {blocks.window:.6e}",
              f"div_delay         {blocks.div_delay:.6e}",
              f"points            {len(blocks.levels)}"]
    lines += [f"{'vctrl_' + str(k):<17} {level:.6g}" for k, level in enumerate(blocks.levels)]
    for band in BANDS:
        lines += [f"{f'f_{band}_{k}':<17} {frequency:.6e}"
                  for k, frequency in enumerate(blocks.frequencies[band])]
    return "\n".join(lines) + "\n"


def read_parameters(path):
    """Block results back from a parameter file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no parameter file {path}")
    values = {}
    for number_, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].split()
        if not text:
            continue
        if len(text) != 2 or text[0] in values:
            raise BenchError(f"{path} line {number_}: expected one `key value`, got {line!r}")
        values[text[0]] = text[1]
    try:
        corner = values.pop("corner")
        numbers = {key: float(value) for key, value in values.items()}
        blocks = BlockResults(corner, numbers["vdd"])
        blocks.ladder = {tap: numbers[tap] for tap in ("v_lo", "v_mid", "v_hi")}
        blocks.r_wide, blocks.r_narrow = numbers["r_wide"], numbers["r_narrow"]
        blocks.c1, blocks.c2 = numbers["c1"], numbers["c2"]
        blocks.pfd_reset_delay, blocks.div_delay = numbers["pfd_reset_delay"], numbers["div_delay"]
        blocks.window_lead = blocks.window_lag = numbers["window"]
        for gear in GEARS:
            for branch in ("up", "dn"):
                for code in CODES:
                    blocks.currents[(gear, branch, code)] = numbers[f"i_{branch}_{gear}_{code}"]
        points = int(numbers["points"])
        blocks.levels = tuple(numbers[f"vctrl_{k}"] for k in range(points))
        for band in BANDS:
            blocks.frequencies[band] = [numbers[f"f_{band}_{k}"] for k in range(points)]
    except KeyError as missing:
        raise BenchError(f"{path} lacks {missing}") from None
    except ValueError as garbled:
        raise BenchError(f"{path}: {garbled}") from None
    return blocks


# ---------------------------------------------------------------- model output
def parse_run(text):
    """The cal line, the relock line if any, and the assertion count of one run."""
    cal = relock = failures = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("cal "):
            if cal is not None:
                raise BenchError("two cal lines in one model run")
            cal = {}
            for field in line.split()[1:]:
                key, _, value = field.partition("=")
                if key not in CAL_FIELDS or key in cal or not re.fullmatch(NUMBER, value):
                    raise BenchError(f"garbled cal line: {line!r}")
                cal[key] = CAL_FIELDS[key](float(value)) if CAL_FIELDS[key] is int else float(value)
            if set(cal) != set(CAL_FIELDS):
                raise BenchError(f"cal line lacks {sorted(set(CAL_FIELDS) - set(cal))}: {line!r}")
        elif line.startswith("relock "):
            match = re.fullmatch(rf"relock from=(\d+) to=(\d+) us=({NUMBER})", line)
            if not match or relock is not None:
                raise BenchError(f"garbled or repeated relock line: {line!r}")
            relock = {"from": int(match.group(1)), "to": int(match.group(2)), "us": float(match.group(3))}
        elif line.startswith("assert_failures"):
            match = re.fullmatch(r"assert_failures\s*=\s*(\d+)", line)
            if not match or failures is not None:
                raise BenchError(f"garbled or repeated assertion count: {line!r}")
            failures = int(match.group(1))
    if cal is None:
        raise BenchError("the model run printed no cal line")
    if failures is None:
        raise BenchError("the model run printed no assertion count")
    return cal, relock, failures


def trim_flagged(cal):
    """Whether the model's trim assertion fired in this run.

    The run top checks I*K_vco/N once, after a locked calibration with no
    error bit, so that one failure is known from the cal line alone."""
    checked = cal["lock_us"] >= 0 and cal["band_error"] == 0 and cal["trim_error"] == 0
    return checked and abs(cal["gain_ratio"] - 1) > GAIN_TOLERANCE


def cal_failed(cal, failures):
    """A calibration that did not lock, set an error bit or broke any
    assertion other than the trim's, which the gain_error row judges. A
    trim off by more than the tolerance with no assertion counted means
    the monitor itself failed."""
    other = failures - int(trim_flagged(cal))
    return other != 0 or cal["band_error"] != 0 or cal["trim_error"] != 0 or cal["lock_us"] < 0


# ---------------------------------------------------------------- model runs
def build_model(folder):
    folder.mkdir(parents=True, exist_ok=True)
    sources = [ROOT / "model" / "model_run.sv"]
    sources += sorted((ROOT / "model").glob("levelgear_*.sv"))
    sources += sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name != "levelgear_cosim.sv")
    program = folder / "model_run.vvp"
    if not (ROOT / "model" / "model_run.sv").is_file():
        raise BenchError("model/model_run.sv is missing")
    result = subprocess.run(["iverilog", "-g2012", "-s", "model_run", "-o", str(program)] + [str(s) for s in sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()[:2000]}")
    return program


def run_model(program, params, folder, ratio, following=None):
    arguments = ["vvp", "-n", str(program), f"+params={params}", f"+n={ratio}"]
    name = f"model_n{ratio}" + (f"_to{following}" if following is not None else "")
    if following is not None:
        arguments.append(f"+next={following}")
    result = subprocess.run(arguments, capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name} exited with {result.returncode}; see {folder / (name + '.log')}")
    return parse_run(result.stdout)


def model_runs(program, params, folder, workers=2):
    jobs = [(n, None) for n in RATIOS] + STEPS
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda job: run_model(program, params, folder, *job), jobs))
    cals = dict(zip(RATIOS, results[:len(RATIOS)]))
    steps = dict(zip(STEPS, results[len(RATIOS):]))
    return cals, steps


# ---------------------------------------------------------------- loop model
def local_slope(levels, frequencies, vctrl):
    """df/dvctrl of a tuning curve at vctrl, from the parabola through the
    three nearest points."""
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if levels.size < 3 or levels.size != frequencies.size or np.any(np.diff(levels) <= 0):
        raise BenchError("a tuning curve needs three or more rising points")
    if not np.isfinite(vctrl):
        raise BenchError(f"lock voltage {vctrl!r} is not a number")
    centre = int(np.clip(np.argmin(np.abs(levels - vctrl)), 1, levels.size - 2))
    x = levels[centre - 1:centre + 2]
    y = frequencies[centre - 1:centre + 2]
    a, b, _ = np.polyfit(x - x[1], y, 2)
    return float(2 * a * (vctrl - x[1]) + b)


def band_reach(blocks, band):
    """Frequencies of a band at the V_lo and V_hi taps, between which the
    logic keeps the band for a new N."""
    levels, frequencies = blocks.levels, blocks.frequencies[band]
    return tuple(float(np.interp(blocks.ladder[tap], levels, frequencies)) for tap in ("v_lo", "v_hi"))


def step_kind(blocks, band, ratio):
    """inside, outside or edge, for a step to ratio from a lock in band."""
    low, high = band_reach(blocks, band)
    target = ratio * 50e6
    if low * (1 + BAND_EDGE_MARGIN) <= target <= high * (1 - BAND_EDGE_MARGIN):
        return "inside"
    if target < low * (1 - BAND_EDGE_MARGIN) or target > high * (1 + BAND_EDGE_MARGIN):
        return "outside"
    return "edge"


def mean_current(blocks, gear, code):
    return (blocks.currents[(gear, "up", code)] + blocks.currents[(gear, "dn", code)]) / 2


def loop_at(blocks, ratio, cal, ring=None):
    """Figures of each gear at a trimmed band and code. ring holds the
    ring's lag as a delay and its own capacitance on vctrl, from the lag
    run at that band and lock voltage; without it the ring follows vctrl
    at once and loads it with the filter run's stand-in."""
    band, code = cal["band"], cal["code"]
    if band not in BANDS or code not in CODES:
        raise BenchError(f"N = {ratio}: band {band} or code {code} out of range")
    kvco = local_slope(blocks.levels, blocks.frequencies[band], cal["vlock"])
    if kvco <= 0:
        raise BenchError(f"N = {ratio}: the ring gain at {cal['vlock']} V in band {band} is not positive")
    delay, c2 = 0.0, blocks.c2
    if ring is not None:
        delay = ring["delay"]
        c2 = blocks.c2 - RING_VCTRL_STANDIN + ring["c_vctrl"]
        if c2 <= 0:
            raise BenchError(f"N = {ratio}: C2 of {c2:.3g} F with the ring's own load")
    bw_narrow, pm_narrow = loopmodel.bandwidth_phase_margin(
        mean_current(blocks, "narrow", code), blocks.r_narrow, blocks.c1, c2, kvco, ratio,
        loopmodel.NARROW_COMPARE, delay)
    bw_wide, pm_wide = loopmodel.bandwidth_phase_margin(
        mean_current(blocks, "wide", code), blocks.r_wide, blocks.c1, c2, kvco, ratio / 2,
        loopmodel.WIDE_COMPARE, delay)
    bw_middle, pm_middle = loopmodel.bandwidth_phase_margin(
        mean_current(blocks, "wide", code), blocks.r_wide, blocks.c1, c2, kvco, ratio,
        loopmodel.NARROW_COMPARE, delay)
    nominal = CURRENT_NOMINAL * KVCO_NOMINAL / N_NOMINAL
    gain_error = abs(mean_current(blocks, "wide", code) * kvco / ratio / nominal - 1) * 100
    return {"kvco": kvco, "bw_narrow": bw_narrow, "pm_narrow": pm_narrow, "bw_wide": bw_wide,
            "pm_wide": pm_wide, "bw_middle": bw_middle, "pm_middle": pm_middle, "gain_error": gain_error,
            "c2": c2}


def ring_lags(corner, folder, blocks, cals, workers=1):
    """The ring's lag behind vctrl and its load on vctrl at each N, taken
    at that N's wide-gear crossing without the lag, where the lag costs the
    wide gear its margin. The runs are made at LAG_RATIOS, in each one's
    band and at its lock voltage, and the delay and load of the N between
    them are interpolated linearly in N."""
    def one(ratio):
        cal = cals[ratio][0]
        tone = loop_at(blocks, ratio, cal)["bw_wide"]
        run = blockruns.run_ring_lag(corner, folder, cal["band"], cal["vlock"], ratio * REFERENCE_HZ, tone,
                                     f"lag_n{ratio}")
        return dict(run, tone=tone, delay=loopmodel.ring_delay_from_lag(run["lag_deg"], tone), measured=1)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        measured = dict(zip(LAG_RATIOS, pool.map(one, LAG_RATIOS)))
    return interpolated_rings(blocks, cals, measured)


def interpolated_rings(blocks, cals, measured):
    """Every N's ring entry, the measured ones as they are and the others
    with delay and load interpolated linearly in N, their lag taken at their
    own crossing."""
    known = sorted(measured)
    if len(known) < 2 or known[0] > RATIOS[0] or known[-1] < RATIOS[-1]:
        raise BenchError(f"lag runs at N = {known} do not span N = {RATIOS[0]} to {RATIOS[-1]}")
    rings = {}
    for ratio in RATIOS:
        if ratio in measured:
            rings[ratio] = measured[ratio]
            continue
        delay = float(np.interp(ratio, known, [measured[n]["delay"] for n in known]))
        load = float(np.interp(ratio, known, [measured[n]["c_vctrl"] for n in known]))
        tone = loop_at(blocks, ratio, cals[ratio][0])["bw_wide"]
        rings[ratio] = {"delay": delay, "c_vctrl": load, "tone": tone, "lag_deg": 360 * tone * delay,
                        "gain": float("nan"), "cpu_s": 0.0, "measured": 0}
    return rings


def figures(blocks, cals, steps, rings=None):
    """The bench's figures, with the ring's lag and load at each N where
    rings holds them. A failed calibration sets the narrow bandwidth
    to zero, and a failed relock sets the relock time to RELOCK_FAILED_US,
    so either fails its row.

    The relock row covers steps of N inside a band. A step whose new
    frequency lies clearly outside the band's reach between V_lo and V_hi
    restarts the calibration, and is printed apart; a step near either
    edge is held to the row."""
    rings = rings or {}
    per_ratio = {ratio: loop_at(blocks, ratio, cals[ratio][0], rings.get(ratio)) for ratio in RATIOS}
    cal_failures = [ratio for ratio in RATIOS if cal_failed(cals[ratio][0], cals[ratio][2])]
    relocks = {}
    for (first, second), (cal, relock, failures) in steps.items():
        if relock is None or (relock["from"], relock["to"]) != (first, second):
            raise BenchError(f"the run from N = {first} to {second} printed no matching relock line")
        kind = step_kind(blocks, cal["band"], second)
        failed = relock["us"] < 0 or cal_failed(cal, failures)
        relocks[(first, second)] = {"us": relock["us"], "kind": kind, "failed": failed}

    held = [step for step in relocks.values() if step["kind"] != "outside"]
    narrow_bw = [loop["bw_narrow"] / 1e6 for loop in per_ratio.values()]
    relock_failed = not held or any(step["failed"] for step in held)
    result = {
        "bw_narrow_min_mhz": 0.0 if cal_failures else min(narrow_bw),
        "bw_narrow_max_mhz": max(narrow_bw),
        "pm_narrow_min_deg": min(loop["pm_narrow"] for loop in per_ratio.values()),
        "pm_wide_min_deg": min(loop["pm_wide"] for loop in per_ratio.values()),
        "relock_max_us": RELOCK_FAILED_US if relock_failed else max(step["us"] for step in held),
        "gain_error_max_pct": max(loop["gain_error"] for loop in per_ratio.values()),
        "cal_failures": len(cal_failures),
        "relock_failures": sum(step["failed"] for step in held),
        "band_changes": len(relocks) - len(held),
        "band_change_failures": sum(step["failed"] for step in relocks.values() if step["kind"] == "outside"),
    }
    return result, per_ratio, relocks
