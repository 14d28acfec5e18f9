#!/usr/bin/env python3
# ------------------------------------------------------------------------
# crossings.py   crossing-corner table from the block bench runs
# ------------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from pathlib import Path

from results import ResultError, bench_figures, limit_text, run_minutes

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc" / "crossings.rst"
CORNERS = ROOT / "benches" / "crossing_corners.toml"
CONFIGS = {"blocks": ROOT / "benches" / "crossings.toml",
           "cp":     ROOT / "benches" / "crossings_cp.toml"}

# bench, the configuration that runs it, and the figures that it prints
BENCHES = [
    ("bias",   "blocks", ("startup_us", "ibn_cp_ua", "ibn_ring_ua", "ibn_win_ua", "ibp_amp_ua",
                          "v_lo_v", "v_mid_v", "v_hi_v", "icp_r_v", "icp_r_per_vdd", "bias_mw")),
    ("pfd",    "blocks", ("reset_delay_ps", "up_width_lead_ps", "dn_width_lead_ps", "up_width_lag_ps",
                          "dn_width_lag_ps", "skew_ps", "up_width_fall_ps", "up_width_rise_ps",
                          "mode_errors")),
    ("window", "blocks", ("window_lead_ns", "window_lag_ns", "update_delay_ns", "update_delay_min_ns",
                          "timing_errors", "flag_errors")),
    ("cp",     "cp",     ("i_up_ua", "i_dn_ua", "mismatch_max_pct", "idle_error_max_mv", "i_code0_ua",
                          "i_code7_ua", "i_narrow_ua", "leak_na", "cp_mw")),
    ("lf",     "blocks", ("r_wide_kohm", "r_narrow_kohm", "c1_pf", "c2_pf", "preset_error_mv", "leak_na")),
    ("div",    "blocks", ("ratio_errors", "fmax_ok_mhz", "fb_high_min_ns", "div_mw", "ck_cap_ff")),
    ("obuf",   "blocks", ("duty_min_pct", "duty_max_pct", "obuf_mw", "ring_mw")),
    ("ring",   "blocks", ("f_low_mhz", "f_high_mhz", "overlap_min_pct", "band_step_max_pct",
                          "kvco_min_per_v", "kvco_max_per_v", "f_band0_vdd_mhz", "ladder_low_v",
                          "ladder_high_v", "f_low_ladder_mhz", "f_high_ladder_mhz",
                          "overlap_ladder_min_pct")),
]

BENCH_LINE = re.compile(r"^(?P<bench>[a-z][a-z_0-9]*) (?P<corner>[a-z][a-z_0-9]*): (?P<body>.*)$")
PAIRS = re.compile(r"[a-z_][a-z_0-9]*=[^,\s]+(, [a-z_][a-z_0-9]*=[^,\s]+)*")
ROW_LINE = re.compile(r"^row (?P<row>[a-z][a-z_0-9]*), (?P<status>[a-z]+)\b[^:]*: .* at (?P<corner>[a-z][a-z_0-9]*)$")


# ---------------------------------------------------------------- inputs
def corner_table(path=CORNERS):
    corners = tomllib.loads(path.read_text()).get("corner", [])
    if not corners:
        raise ResultError(f"no corner in {path}")
    return corners


def config_rows(path, seen=None):
    """Rows of a configuration and of everything that it includes."""
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    settings = tomllib.loads(path.read_text())
    includes = settings.get("include", [])
    rows = []
    for include in [includes] if isinstance(includes, str) else includes:
        rows += config_rows(ROOT / include, seen)
    return rows + settings.get("spec", [])


def rows_by_figure(configs=CONFIGS):
    found = {}
    for name, path in configs.items():
        for row in config_rows(path):
            found.setdefault(row["figure"], []).append(row)
    return found


def read_signoff_log(path, corner):
    """Each bench's outcome and each row's verdict from the output of one signoff sim:
    ({bench: None for a finished run, else signoff's words}, {row: status})."""
    if not path.is_file():
        raise ResultError(f"no signoff output {path}")
    outcomes, verdicts = {}, {}
    for line in path.read_text(errors="replace").splitlines():
        row = ROW_LINE.match(line)
        if row:
            if row["corner"] != corner:
                raise ResultError(f"{path}: row {row['row']} judged at {row['corner']}, not {corner}")
            verdicts[row["row"]] = row["status"]
            continue
        bench = BENCH_LINE.match(line)
        if bench and bench["corner"] == corner:
            outcomes[bench["bench"]] = None if PAIRS.fullmatch(bench["body"]) else bench["body"]
    return outcomes, verdicts


def collect(run_folder, corners):
    """{(bench, corner): (failure or None, figures, verdicts)} for every bench and crossing."""
    results = {}
    for corner in corners:
        name = corner["name"]
        for config in sorted({config for _, config, _ in BENCHES}):
            outcomes, verdicts = read_signoff_log(run_folder / config / f"{name}.log", name)
            for bench, bench_config, _ in BENCHES:
                if bench_config != config:
                    continue
                if bench not in outcomes:
                    raise ResultError(f"signoff printed no result of {bench} at {name}")
                folder = run_folder / config / name / "spec" / bench / name
                results[(bench, name)] = (outcomes[bench], bench_figures(folder), verdicts)
    return results


# ---------------------------------------------------------------- tables
def number(value):
    return f"{value:.5g}"


def list_table(header, body, indent="   "):
    lines = [".. list-table::", f"{indent}:header-rows: 1", ""]
    for cells in [header] + body:
        lines.append(f"{indent}* - {cells[0]}")
        lines += [f"{indent}  - {cell}".rstrip() for cell in cells[1:]]
    return lines


def corner_lines(corners):
    body = [[corner["name"], corner["process"], corner.get("res", "typical"),
             f"{corner['temp']:g}", f"{corner['vdd']:.2f}"] for corner in corners]
    return list_table(["Crossing", "Transistors", "R and C", "Temperature (C)", "Supply (V)"], body)


def figure_cell(value, rows, verdicts, failure):
    text = "not printed" if value is None else number(value)
    for row in rows:
        status = verdicts.get(row["name"])
        if status is None:
            if failure is None:
                raise ResultError(f"signoff gave no verdict on row {row['name']}")
            status = "no verdict"
        text += f" ({status})" if len(rows) == 1 else f" ({row['name']} {status})"
    return text


def bench_lines(bench, figures, corners, results, rows):
    names = [corner["name"] for corner in corners]
    body = [["run"] + ["failed" if results[(bench, name)][0] else "finished" for name in names] + [""]]
    for figure in figures:
        reading = rows.get(f"{bench}.{figure}", [])
        cells = [figure]
        for name in names:
            failure, printed, verdicts = results[(bench, name)]
            cells.append(figure_cell(printed.get(figure), reading, verdicts, failure))
        limits = [f"{limit_text(row)} ({row['name']})" for row in reading]
        cells.append(", ".join(limits) if limits else "no row")
        body.append(cells)
    return list_table(["Figure"] + names + ["Row limit"], body)


def misses(corners, results, rows):
    found = []
    for bench, _, figures in BENCHES:
        for corner in corners:
            name = corner["name"]
            failure, printed, verdicts = results[(bench, name)]
            if failure:
                found.append(f"The {bench} bench failed at {name} (signoff: {failure.split('; see ')[0]}).")
            for figure in figures:
                for row in rows.get(f"{bench}.{figure}", []):
                    status = verdicts.get(row["name"])
                    if status is not None and status != "met":
                        value = printed.get(figure)
                        shown = "no figure" if value is None else number(value)
                        found.append(f"Row {row['name']} is {status} at {name}: {bench}.{figure} = {shown}, "
                                     f"limit {limit_text(row)}.")
    return found


def error_counts(corners, results):
    """Figures named *_errors that a bench printed above zero."""
    found = []
    for bench, _, figures in BENCHES:
        for figure in figures:
            if not figure.endswith("_errors"):
                continue
            for corner in corners:
                value = results[(bench, corner["name"])][1].get(figure)
                if value is not None and value > 0:
                    found.append(f"{bench}.{figure} = {number(value)} at {corner['name']}.")
    return found


def document(run_folder, corners, results, rows):
    minutes = run_minutes(run_folder)
    title = "Block benches at the crossing corners"
    lines = [
        "=" * len(title),
        title,
        "=" * len(title),
        "",
        "This file is generated by ``make crossings`` and is not edited by hand. For each",
        "crossing the target runs ``signoff sim benches/crossings.toml bias pfd window lf div",
        "obuf ring --corner CROSSING -j 2`` and ``signoff sim benches/crossings_cp.toml cp",
        "--corner CROSSING -j 2``, and then ``python3 doc/crossings.py build/crossings`` writes",
        f"the tables. The runs took {minutes:.0f} minutes of wall time.",
        "",
        "Every block is simulated from its schematic except the drawn pump, which the cp, pfd",
        "and lf benches simulate extracted. A verdict in parentheses is signoff's own, on the",
        "row of the sign-off configuration or of the locked limits that reads the figure, and a",
        "figure that no row reads is recorded without one.",
        "",
        "1. Crossings",
        "============",
        "",
        "The crossings are listed below.",
        "",
    ]
    lines += corner_lines(corners)
    lines += ["", "2. Misses", "=========", ""]
    found = misses(corners, results, rows)
    if found:
        lines += ["The runs missed as listed below.", ""] + [f"- {entry}" for entry in found]
    else:
        lines += ["Every run finished and every row was met."]
    counted = error_counts(corners, results)
    if counted:
        lines += ["", "The benches' own checks counted the errors below, which no row reads.", ""]
        lines += [f"- {entry}" for entry in counted]
    lines += ["", "3. Figures", "==========", ""]
    for index, (bench, _, figures) in enumerate(BENCHES, start=1):
        title = f"3.{index} {bench} bench"
        lines += [title, "-" * len(title), "", f"The {bench} bench printed the figures below.", ""]
        lines += bench_lines(bench, figures, corners, results, rows) + [""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write doc/crossings.rst from the crossing runs")
    parser.add_argument("run", help="the runs' folder, for example build/crossings")
    parser.add_argument("--print", action="store_true", help="print the document instead of writing it")
    arguments = parser.parse_args(argv)
    run_folder = Path(arguments.run)
    try:
        corners = corner_table()
        rows = rows_by_figure()
        text = document(run_folder, corners, collect(run_folder, corners), rows)
    except (ResultError, OSError, KeyError, tomllib.TOMLDecodeError) as problem:
        print(f"crossings: {problem}", file=sys.stderr)
        return 1
    if arguments.print:
        print(text)
    else:
        DOC.write_text(text)
        print(f"crossings: wrote {DOC.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
