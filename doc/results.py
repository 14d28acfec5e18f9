#!/usr/bin/env python3
# ------------------------------------------------------------------------
# results.py   README and datasheet tables from a sign-off run
# ------------------------------------------------------------------------

import argparse
import csv
import json
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
README = ROOT / "README.md"
DATASHEET = ROOT / "doc" / "datasheet.rst"
CONFIG = ROOT / "signoff" / "levelgear.toml"
CORNERS = ("tt", "ss_hot", "ff_cold")
SOURCES = {"model": "model", "logic": "model", "flow": "routed layout"}
PUMP_BENCHES = {"cp", "lf", "pfd", "pump", "loop", "hold", "power", "noise"}
CP_REPORT = Path("build/signoff/cp/report.json")
BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"
TIMES_BEGIN, TIMES_END = "<!-- run times: begin -->", "<!-- run times: end -->"
SHEET_BEGIN, SHEET_END = ".. bench figures: begin", ".. bench figures: end"
GEARS_BEGIN, GEARS_END = ".. gear figures: begin", ".. gear figures: end"
NARROW_BEGIN, NARROW_END = ".. narrow figures: begin", ".. narrow figures: end"
AREA_BEGIN, AREA_END = ".. area figures: begin", ".. area figures: end"
RATIOS = range(12, 19)
GEARS = ("wide", "middle", "narrow")
UNDRAWN = ("bias", "pfd", "window", "lf", "ring", "div", "obuf")

# conditions a row holds under, beside its name in the README
RELOCK_LABEL = "relock after a one-step change of N that keeps the band, datasheet section 5 (us)"
ROW_CONDITIONS = {
    "relock": "one-step change of N that keeps the band, datasheet section 5",
    "static_phase_error": "code 4, 0.5 ns reference edges, worst over 0.5 to 1.2 V",
}

# narrow gear in the loop: bench, printed name, label, corners judged
NARROW_FIGURES = [
    ("pump",  "spur_dbc",       "reference spur (dBc)",                           CORNERS),
    ("pump",  "phase_error_ps", "static phase error, code 4, 0.5 ns reference edges, worst over 0.5 to 1.2 V (ps)", CORNERS),
    ("loop",  "dj_pp_ps",       "deterministic jitter against the ideal grid, N = 17 (ps pp)", CORNERS),
    ("loop",  "dj_walk_ps",     "walk of that error's fitted slope over the window (ps)", CORNERS),
    ("power", "total_mw",       "supply power at 900 MHz (mW)",                   ("tt",)),
    ("noise", "jitter_rms_ps",  "random jitter estimate, 100 kHz to 25 MHz (ps rms)", ("tt",)),
]
NARROW_SOURCES = {"noise": "estimate from .noise and the ring's impulse sensitivity, schematic, extracted pump"}

# datasheet figures: bench, printed name, label
SHEET_FIGURES = [
    ("bias",   "startup_us",             "bias start-up (us)"),
    ("bias",   "icp_r_per_vdd",          "pump unit current times R over vdd"),
    ("bias",   "bias_mw",                "bias power (mW)"),
    ("cp",     "i_up_ua",                "pump up current, code 4, wide gear (uA)"),
    ("cp",     "i_dn_ua",                "pump down current, code 4, wide gear (uA)"),
    ("cp",     "i_narrow_ua",            "pump current, code 4, narrow gear (uA)"),
    ("cp",     "mismatch_max_pct",       "up/down mismatch over 0.5 to 1.2 V, every code and gear (%)"),
    ("cp",     "idle_error_max_mv",      "idle node off vctrl, one branch on alone (mV)"),
    ("cp",     "leak_na",                "vctrl leakage, pump idle (nA)"),
    ("pump",   "phase_error_ps",         "static phase error, narrow gear, code 4, 0.5 ns reference edges, worst over 0.5 to 1.2 V (ps)"),
    ("pump",   "spur_dbc",               "reference spur, narrow gear (dBc)"),
    ("pump",   "kvco_mhz_per_v",         "ring gain in the pump bench, band 0 (MHz/V)"),
    ("lf",     "r_wide_kohm",            "series R, wide and middle gear (kohm)"),
    ("lf",     "r_narrow_kohm",          "series R, narrow gear (kohm)"),
    ("lf",     "c1_pf",                  "C1 (pF)"),
    ("lf",     "c2_pf",                  "C2 on vctrl (pF)"),
    ("pfd",    "reset_delay_ps",         "PFD reset delay (ps)"),
    ("window", "window_lead_ns",         "window, reference leading (ns)"),
    ("window", "window_lag_ns",          "window, feedback leading (ns)"),
    ("window", "update_delay_ns",        "result update after fb (ns)"),
    ("div",    "ratio_errors",           "divider ratio errors, 4 to 31"),
    ("div",    "div_mw",                 "divider power at 900 MHz (mW)"),
    ("obuf",   "duty_min_pct",           "output duty, lowest (%)"),
    ("obuf",   "duty_max_pct",           "output duty, highest (%)"),
    ("ring",   "f_low_mhz",              "ring, lowest frequency over 0.5 to 1.2 V (MHz)"),
    ("ring",   "f_high_mhz",             "ring, highest frequency over 0.5 to 1.2 V (MHz)"),
    ("ring",   "f_low_ladder_mhz",       "ring, lowest frequency between the taps (MHz)"),
    ("ring",   "f_high_ladder_mhz",      "ring, highest frequency between the taps (MHz)"),
    ("ring",   "overlap_ladder_min_pct", "ring, smallest band overlap between the taps (%)"),
    ("ring",   "band_step_max_pct",      "ring, largest band step (%)"),
    ("ring",   "kvco_min_per_v",         "ring, smallest K_vco/f (1/V)"),
    ("ring",   "kvco_max_per_v",         "ring, largest K_vco/f (1/V)"),
    ("drift",  "vlock_min_v",            "kept band, lowest lock voltage (V)"),
    ("drift",  "vlock_max_v",            "kept band, highest lock voltage (V)"),
    ("model",  "bw_narrow_min_mhz",      "narrow bandwidth after trim, lowest (MHz)"),
    ("model",  "bw_narrow_max_mhz",      "narrow bandwidth after trim, highest (MHz)"),
    ("model",  "pm_narrow_min_deg",      "narrow phase margin, lowest (deg)"),
    ("model",  "pm_wide_min_deg",        "wide phase margin, lowest (deg)"),
    ("model",  "relock_max_us",          RELOCK_LABEL),
    ("model",  "gain_error_max_pct",     "I K_vco / N off nominal after trim, worst (%)"),
    ("model",  "ring_lag_max_deg",       "ring's lag behind vctrl at the wide gear's crossing, largest (deg)"),
    ("loop",   "lock_time_us",           "lock time from reset release, N = 17 (us)"),
    ("loop",   "f_out_mhz",              "output frequency, last 20 cycles (MHz)"),
    ("loop",   "dj_pp_ps",               "time-interval error against the ideal grid, last 20 cycles (ps pp)"),
    ("power",  "total_mw",               "supply power at N = 18 (mW)"),
    ("power",  "f_out_mhz",              "output frequency in the power window (MHz)"),
    ("power",  "locked_in_window",       "lock flag high over the power window"),
]
FIGURE_LINE = re.compile(r"^\s*([a-z][a-z_0-9]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


class ResultError(RuntimeError):
    pass


# ---------------------------------------------------------------- inputs
def spec_rows(config=CONFIG):
    """Rows of the configuration and its includes, in file order."""
    settings = tomllib.loads(config.read_text())
    rows = []
    for include in [settings.get("include")] if isinstance(settings.get("include"), str) else settings.get("include", []):
        rows += tomllib.loads((ROOT / include).read_text()).get("spec", [])
    return rows + settings.get("spec", [])


def read_values(spec_folder, rows):
    """Each row's figure as its bench printed it at each corner:
    {row: {corner: (value, source)}}. The pump is the only drawn block,
    so a bench that holds it simulates its extracted netlist."""
    values = defaultdict(dict)
    centres = {row["name"]: (row["min"] + row["max"]) / 2 for row in rows
               if "samples" in row and "statistic" not in row and "min" in row and "max" in row}
    statistics = sample_statistics(spec_folder, centres) if any("samples" in row for row in rows) else {}
    for row in rows:
        bench, name = row["figure"].split(".", 1)
        if "samples" in row:
            for corner, value in statistics.get(row["name"], {}).items():
                values[row["name"]][corner] = (value, source(bench))
            continue
        for corner in CORNERS:
            folder = spec_folder / bench / corner
            if not folder.is_dir():
                continue
            value = bench_figures(folder).get(name)
            values[row["name"]][corner] = (value, source(bench))
    if not any(value is not None for corners in values.values() for value, _ in corners.values()):
        raise ResultError(f"no row figure in {spec_folder}")
    return values


def sample_statistics(spec_folder, centres=None):
    """The mismatch rows' figures from the run's values.csv: at each
    corner, the end of a statistic's range that lies farther from zero, or
    for a row that every sample must hold, the sample farthest from the
    middle of its limits."""
    centres = centres or {}
    table = spec_folder / "values.csv"
    if not table.is_file():
        raise ResultError(f"no values.csv in {spec_folder}")
    found = defaultdict(dict)
    with table.open(newline="") as handle:
        for entry in csv.DictReader(handle):
            where = entry["where"]
            if "sample" not in where:
                continue
            corner = where.replace(",", " ").split()[0]
            value = float(entry["value"])
            middle = centres.get(entry["row"], 0.0)
            old = found[entry["row"]].get(corner)
            if old is None or abs(value - middle) > abs(old - middle):
                found[entry["row"]][corner] = value
    return found


def source(bench):
    if bench in SOURCES:
        return SOURCES[bench]
    return "schematic, extracted pump" if bench in PUMP_BENCHES else "schematic"


def pump_area(report):
    """The drawn pump's area from the cp configuration's sign-off report."""
    try:
        figures = json.loads(report.read_text())["figures"]
        return figures["cp.area_um2"]
    except (OSError, KeyError, ValueError) as problem:
        raise ResultError(f"no pump area in {report}: {problem}") from problem


def run_minutes(folder):
    """Wall minutes of one bench run, from the first to the last file it wrote."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(times) < 2:
        raise ResultError(f"no run in {folder}")
    return (max(times) - min(times)) / 60


def run_cpu(folder, bench):
    """CPU minutes of one bench run from its log's CPU line, `cpu_min` or
    `<bench>_cpu_min`, or None where the log has neither."""
    try:
        figures = bench_figures(folder)
    except ResultError:
        return None
    for name in ("cpu_min", f"{bench}_cpu_min"):
        if name in figures:
            return figures[name]
    return None


# ---------------------------------------------------------------- tables
def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    return f"at most {row['max']}{unit}"


def result_table(rows, values):
    lines = ["| Row | tt | ss_hot | ff_cold | Limit | Bench | Source |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        found = values.get(row["name"], {})
        judged = row.get("corners", CORNERS[:1] if "samples" in row else CORNERS)
        cells = []
        for corner in CORNERS:
            if corner not in judged:
                cells.append("n/a")
            elif corner in found:
                value = found[corner][0]
                cells.append("no figure" if value is None else f"{value:g}")
            else:
                cells.append("not run")
        sources = sorted({source for _, source in found.values()}) or ["none"]
        bench = row["figure"].split(".")[0]
        stretch = " (stretch)" if row.get("stretch") else ""
        if row["name"] in ROW_CONDITIONS:
            stretch += f" ({ROW_CONDITIONS[row['name']]})"
        if "samples" in row:
            stretch += f" ({row.get('statistic', 'every sample')} of {row['samples']} samples)"
        lines.append(f"| {row['name']}{stretch} | " + " | ".join(cells)
                     + f" | {limit_text(row)} | {bench} | {', '.join(sources)} |")
    return "\n".join(lines)


def time_table(spec_folder):
    """Wall and CPU minutes of each bench at each corner, and the CPU
    total of every run, mismatch samples included."""
    benches = sorted(path for path in spec_folder.iterdir() if path.is_dir())
    if not benches:
        raise ResultError(f"no bench folders in {spec_folder}")
    columns = [f"{corner} {kind}" for corner in CORNERS + ("no corner",) for kind in ("wall", "CPU")]
    lines = ["| Bench | " + " | ".join(columns) + " |", "|---|" + "---|" * len(columns)]
    for bench in benches:
        cells = []
        for corner in CORNERS + ("none",):
            folder = bench / corner
            if not folder.is_dir():
                cells += ["", ""]
                continue
            cpu = run_cpu(folder, bench.name)
            cells += [f"{run_minutes(folder):.1f}", "" if cpu is None else f"{cpu:.1f}"]
        lines.append(f"| {bench.name} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n\n" + cpu_total(benches)


def cpu_total(benches):
    """One line summing the CPU lines of every run of the benches."""
    runs = [folder for bench in benches for folder in sorted(bench.iterdir()) if folder.is_dir()]
    found = [run_cpu(folder, folder.parent.name) for folder in runs]
    samples = sum("sample" in folder.name for folder in runs)
    line = f"Total CPU time: {sum(cpu for cpu in found if cpu is not None):.1f} min over {len(runs)} run"
    line += "s" * (len(runs) != 1) + (f", {samples} of them mismatch samples." if samples else ".")
    missing = sum(cpu is None for cpu in found)
    if missing:
        line += f" {missing} of the runs printed no CPU line and {'is' if missing == 1 else 'are'} left out."
    return line


def bench_figures(folder):
    """The last value of each `name = number` line of a bench run's log."""
    logs = [folder / name for name in ("command.log", "run.log") if (folder / name).is_file()]
    if not logs:
        raise ResultError(f"no log in {folder}")
    figures = {}
    for line in logs[0].read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def sheet_table(spec_folder, area=None):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Figure", "     - tt", "     - ss_hot", "     - ff_cold", "     - Bench"]
    cache = {}
    for bench, name, label in SHEET_FIGURES:
        cells = []
        for corner in CORNERS:
            folder = spec_folder / bench / corner
            if not folder.is_dir():
                cells.append("not run")
                continue
            if folder not in cache:
                cache[folder] = bench_figures(folder)
            value = cache[folder].get(name)
            cells.append("not printed" if value is None else f"{value:g}")
        lines += [f"   * - {label}"] + [f"     - {cell}" for cell in cells] + [f"     - {bench}"]
    if area is not None:
        lines += ["   * - drawn pump area (um2)", f"     - {area:.0f}", "     - same", "     - same", "     - cp layout"]
    return "\n".join(lines)


def gear_table(spec_folder):
    """Bandwidth and phase margin of each gear over N = 12 to 18, and the
    lock and relock times, from the model bench at each corner."""
    figures = {}
    for corner in CORNERS:
        folder = spec_folder / "model" / corner
        if not folder.is_dir():
            raise ResultError(f"no model run at {corner} in {spec_folder}")
        figures[corner] = bench_figures(folder)

    def value(corner, name):
        if name not in figures[corner]:
            raise ResultError(f"the model bench at {corner} printed no {name}")
        return figures[corner][name]

    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Gear", "     - Figure", "     - tt", "     - ss_hot", "     - ff_cold"]
    for gear in GEARS:
        bandwidths, margins = [], []
        for corner in CORNERS:
            values = [value(corner, f"n{ratio}_bw_{gear}_mhz") for ratio in RATIOS]
            bandwidths.append(f"{min(values):.2f} to {max(values):.2f}")
            margins.append(f"{min(value(corner, f'n{ratio}_pm_{gear}_deg') for ratio in RATIOS):.1f}")
        lines += [f"   * - {gear}", "     - bandwidth (MHz)"] + [f"     - {cell}" for cell in bandwidths]
        lines += ["   * - ", "     - phase margin, lowest (deg)"] + [f"     - {cell}" for cell in margins]
    lags = [f"{min(value(corner, f'n{ratio}_ring_lag_deg') for ratio in RATIOS):.1f} to "
            f"{max(value(corner, f'n{ratio}_ring_lag_deg') for ratio in RATIOS):.1f}" for corner in CORNERS]
    lines += ["   * - all", "     - ring's lag behind vctrl at the wide gear's crossing (deg)"] + [f"     - {cell}" for cell in lags]
    locks = [f"{max(value(corner, f'n{ratio}_lock_us') for ratio in RATIOS):.2f}" for corner in CORNERS]
    relocks = [f"{value(corner, 'relock_max_us'):.2f}" for corner in CORNERS]
    lines += ["   * - all", "     - lock from reset release, calibration included, longest (us)"] + [f"     - {cell}" for cell in locks]
    lines += ["   * - all", f"     - {RELOCK_LABEL}"] + [f"     - {cell}" for cell in relocks]
    return "\n".join(lines)


def narrow_table(spec_folder):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Figure", "     - tt", "     - ss_hot", "     - ff_cold", "     - Bench and source"]
    for bench, name, label, judged in NARROW_FIGURES:
        cells = []
        for corner in CORNERS:
            folder = spec_folder / bench / corner
            if corner not in judged:
                cells.append("n/a")
            elif not folder.is_dir():
                cells.append("not run")
            else:
                found = bench_figures(folder).get(name)
                cells.append("not printed" if found is None else f"{found:g}")
        origin = NARROW_SOURCES.get(bench, source(bench))
        lines += [f"   * - {label}"] + [f"     - {cell}" for cell in cells] + [f"     - {bench}, {origin}"]
    return "\n".join(lines)


DEVICE = re.compile(r"^\s*x\S+\s.*?(sky130_fd_pr__\S+)(.*)$", re.IGNORECASE)
SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.]+)")
PNP_UM2 = 7.4 * 7.4
RESISTOR_SPREAD = 1.5
MIM_SPREAD = 1.1


def device_areas(netlist):
    """Drawn device area of a subcircuit (um2): transistors with their
    source and drain ends, and apart from them resistors, PNPs and MIM
    capacitors."""
    fets = others = mim = 0.0
    for line in netlist.read_text().splitlines():
        match = DEVICE.match(line.split("$")[0])
        if not match:
            continue
        model, rest = match.group(1).lower(), match.group(2)
        size = {key: float(number) for key, number in SIZE.findall(rest)}
        if "pnp" in model:
            others += PNP_UM2
        elif "cap_mim" in model:
            mim += size["w"] * size["l"]
        elif "fet" in model:
            fets += size["w"] * (size["l"] + 1.0)
        elif "res" in model:
            others += RESISTOR_SPREAD * size["w"] * size["l"]
    return fets, others, mim


def area_table(spec_folder, pump, circuits=ROOT / "circuits"):
    """The drawn pump's area, the logic's from the flow, and an estimate for
    each undrawn block: its transistors times the drawn pump's ratio of
    area to transistor area, plus resistors at 1.5 times their body, PNPs
    and MIM capacitors at their own area plus 10%."""
    fets, others, mim = device_areas(circuits / "cp.spice")
    factor = (pump - others - MIM_SPREAD * mim) / fets
    flows = sorted(path for path in (spec_folder / "flow").glob("*") if path.is_dir())
    logic = bench_figures(flows[0]).get("logic_area_um2") if flows else None
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Block", "     - Area (um2)", "     - Source",
             "   * - cp", f"     - {pump:.0f}", "     - drawn, from the cp configuration's sign-off run",
             "   * - logic", f"     - {'not run' if logic is None else f'{logic:.0f}'}",
             "     - cell area without tap cells, from the flow bench (sky130hd, routed)"]
    total = pump + (logic or 0.0)
    for block in UNDRAWN:
        fets, others, mim = device_areas(circuits / f"{block}.spice")
        estimate = factor * fets + others + MIM_SPREAD * mim
        total += estimate
        lines += [f"   * - {block}", f"     - {estimate:.0f}",
                  f"     - estimate, transistor area times {factor:.2f} plus resistors, PNPs and MIM"]
    lines += ["   * - total", f"     - {total:.0f}", "     - sum, estimates included"]
    return "\n".join(lines)


def replace_between(text, begin, end, body):
    if text.count(begin) != 1 or text.count(end) != 1:
        raise ResultError(f"README needs exactly one {begin} and one {end}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{body}\n{end}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the README's result and run-time tables")
    parser.add_argument("run", help="the run's spec folder, for example build/signoff/levelgear/spec")
    parser.add_argument("--print", action="store_true", help="print the tables instead of writing README.md")
    parser.add_argument("--cp-report", default=str(CP_REPORT), help="report.json of the cp configuration's run")
    arguments = parser.parse_args(argv)
    spec_folder = Path(arguments.run)
    try:
        rows = spec_rows()
        results = result_table(rows, read_values(spec_folder, rows))
        times = time_table(spec_folder)
        if arguments.print:
            print(results + "\n\n" + times + "\n\n" + sheet_table(spec_folder, pump_area(Path(arguments.cp_report))))
            return 0
        sheet = sheet_table(spec_folder, pump_area(Path(arguments.cp_report)))
        text = replace_between(README.read_text(), BEGIN, END, results)
        README.write_text(replace_between(text, TIMES_BEGIN, TIMES_END, times))
        area = pump_area(Path(arguments.cp_report))
        sheet_text = replace_between(DATASHEET.read_text(), SHEET_BEGIN, SHEET_END, "\n" + sheet + "\n")
        sheet_text = replace_between(sheet_text, GEARS_BEGIN, GEARS_END, "\n" + gear_table(spec_folder) + "\n")
        sheet_text = replace_between(sheet_text, NARROW_BEGIN, NARROW_END, "\n" + narrow_table(spec_folder) + "\n")
        sheet_text = replace_between(sheet_text, AREA_BEGIN, AREA_END, "\n" + area_table(spec_folder, area) + "\n")
        DATASHEET.write_text(sheet_text)
    except (ResultError, OSError, tomllib.TOMLDecodeError) as problem:
        print(f"results: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
