#!/usr/bin/env python3
# ------------------------------------------------------------------------
# flow.py   logic through the stock OpenROAD flow
# ------------------------------------------------------------------------

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
DESIGN = Path("sky130hd") / "levelgear_logic" / "base"
CORNERS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}
POWER_CORNER = "tt_025C_1v80"
CORES = 2


class FlowError(Exception):
    pass


# ---------------------------------------------------------------- report parsing
def section(text, title):
    """Lines under '==== title' up to the next '==== ' heading."""
    match = re.search(rf"^==== {re.escape(title)}\n(.*?)(?=^==== |\Z)", text, flags=re.MULTILINE | re.DOTALL)
    if not match:
        raise FlowError(f"the report has no '{title}' section")
    return match.group(1)


def number(text, pattern, what):
    match = re.search(pattern, text, flags=re.MULTILINE)
    if not match:
        raise FlowError(f"no {what} in the report")
    try:
        value = float(match.group(1))
    except ValueError:
        raise FlowError(f"{what} is '{match.group(1)}', not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is {match.group(1)}")
    return value


def parse_timing(text):
    """Worst setup and hold slack (ns), logic cells and area of one corner's report."""
    number_pattern = r"(\S+)"
    return {
        "setup": number(section(text, "setup"), rf"^worst slack max {number_pattern}$", "worst setup slack"),
        "hold": number(section(text, "hold"), rf"^worst slack min {number_pattern}$", "worst hold slack"),
        "cells": number(section(text, "area"), r"^logic cells (\S+)$", "logic cell count"),
        "area": number(section(text, "area"), r"^logic area (\S+) um2$", "logic area"),
    }


def parse_power(text):
    """Total power of report_power's Total row, in mW."""
    row = number(section(text, "power"), r"^Total(?:\s+\S+){3}\s+(\S+)\s+100\.0%$", "total power")
    return row * 1e3


def parse_route(log, drc):
    """Violations left by the detailed router, from its log and its final DRC report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$", log, flags=re.MULTILINE)
    if not counts:
        raise FlowError("the route log has no violation count")
    if not re.fullmatch(r"[0-9]+", counts[-1]):
        raise FlowError(f"the route log's violation count is '{counts[-1]}'")
    listed = len(re.findall(r"^violation type:", drc, flags=re.MULTILINE))
    if listed != int(counts[-1]):
        raise FlowError(f"the route log counts {counts[-1]} violations, its DRC report lists {listed}")
    return listed


# ---------------------------------------------------------------- runs
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return Path(value)


def run_flow(flow_home):
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={WORK}", f"NUM_CORES={CORES}", "finish"]
    with open(WORK / "flow.log", "w") as log:
        ran = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if ran.returncode != 0:
        tail = (WORK / "flow.log").read_text().splitlines()[-40:]
        raise FlowError(f"the flow ended with code {ran.returncode}:\n" + "\n".join(tail))


def run_sta(library_dir, corner, power):
    results = WORK / "results" / DESIGN
    environment_copy = dict(os.environ, FLOW_RESULTS=str(results), FLOW_SDC=str(FLOW / "constraint.sdc"),
                            FLOW_LIB=str(library_dir / f"sky130_fd_sc_hd__{corner}.lib"),
                            FLOW_POWER="1" if power else "0")
    command = ["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(FLOW / "corner_sta.tcl")]
    ran = subprocess.run(command, env=environment_copy, capture_output=True, text=True)
    text = ran.stdout + ran.stderr
    (WORK / f"sta_{corner}.log").write_text(text)
    if ran.returncode != 0:
        raise FlowError(f"openroad ended with code {ran.returncode} at {corner}:\n{text[-3000:]}")
    return text


def main():
    start = time.monotonic()
    try:
        flow_home = environment("FLOW_HOME")
        library_dir = environment("PDK_ROOT") / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
        run_flow(flow_home)

        timing = {name: parse_timing(run_sta(library_dir, corner, False)) for name, corner in CORNERS.items()}
        typical = run_sta(library_dir, POWER_CORNER, True)
        logic = parse_timing(typical)
        power = parse_power(typical)

        log = (WORK / "logs" / DESIGN / "5_2_route.log").read_text()
        drc = (WORK / "reports" / DESIGN / "5_route_drc.rpt").read_text()
        violations = parse_route(log, drc)
    except (FlowError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    # The run's reports stay beside signoff's log of the bench.
    if os.environ.get("SIGNOFF_DIR"):
        for report in WORK.glob("sta_*.log"):
            shutil.copy(report, Path(os.environ["SIGNOFF_DIR"]) / report.name)

    print(f"flow wall time {time.monotonic() - start:.0f} s on {CORES} cores", file=sys.stderr)
    print(f"power at {POWER_CORNER}, clk_ref 50 MHz, clk_fb 100 MHz, input activity 0.1", file=sys.stderr)
    print(f"route_violations = {violations}")
    for name in CORNERS:
        print(f"setup_slack_{name}_ns = {timing[name]['setup']:.3f}")
        print(f"hold_slack_{name}_ns = {timing[name]['hold']:.3f}")
    print(f"logic_area_um2 = {logic['area']:.1f}")
    print(f"logic_cells = {logic['cells']:.0f}")
    print(f"logic_power_mw = {power:.3f}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_min = {sum(usage.ru_utime + usage.ru_stime for usage in used) / 60:.2f}")
    return 0


if __name__ == "__main__":
    # beside the loop bench, at the other benches' lower priority
    os.nice(5)
    sys.exit(main())
