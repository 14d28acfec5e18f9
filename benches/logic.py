#!/usr/bin/env python3
# ------------------------------------------------------------------------
# logic.py   self-checking logic bench around the model
# ------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "logic" / "logic_bench.sv"
MISSES = ROOT / "tests" / "logic" / "bench_misses.txt"
MODEL = [ROOT / "model" / name for name in (
    "levelgear_model.sv", "levelgear_reference.sv", "levelgear_monitor.sv", "levelgear_harness.sv")]
FIGURES = ("cases", "failures", "reset_unknowns")
CORNERS = ("tt", "ss_hot", "ff_cold")


class BenchError(Exception):
    pass


def logic_sources(root=ROOT):
    sources = sorted(path for path in (root / "rtl").glob("*.sv") if path.name != "levelgear_cosim.sv")
    if not sources:
        raise BenchError(f"no logic sources in {root / 'rtl'}")
    return sources


def parameter_files(folder):
    files = [Path(folder) / f"model_{corner}.txt" for corner in CORNERS]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise BenchError("missing model parameters: " + ", ".join(missing))
    return files


def parse_log(text):
    """The three figures of the bench's log, each printed exactly once."""
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (.*)$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"the log has {len(found)} lines for {name}, one needed")
        value = found[0].strip()
        if not re.fullmatch(r"[0-9]+", value):
            raise BenchError(f"{name} is '{value}', not a count")
        figures[name] = int(value)
    if figures["cases"] == 0:
        raise BenchError("the bench ran no case")
    if figures["failures"] > figures["cases"]:
        raise BenchError(f"{figures['failures']} failures in {figures['cases']} cases")
    return figures


def read_misses(path=MISSES):
    """Case names listed as known misses, one a line; '#' starts a reason."""
    names = []
    for line in Path(path).read_text().splitlines():
        name = line.split("#", 1)[0].strip()
        if name:
            names.append(name)
    return names


def failed_cases(text):
    return [line[len("FAIL "):].strip() for line in text.splitlines() if line.startswith("FAIL ")]


def split_misses(figures, text, misses):
    """Failures less the listed misses, and the listed misses that failed.

    A listed case still runs and is reported; only its count moves from
    failures to listed_misses."""
    failed = failed_cases(text)
    if len(failed) != figures["failures"]:
        raise BenchError(f"the log names {len(failed)} failed cases but counts {figures['failures']}")
    listed = [name for name in failed if name in misses]
    return figures["failures"] - len(listed), listed


def run(cases_folder, work):
    parameter_files(cases_folder)
    program = Path(work) / "logic_bench.vvp"
    compile_command = ["iverilog", "-g2012", "-s", "logic_bench", "-o", str(program),
                       str(BENCH), *map(str, MODEL), *map(str, logic_sources())]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("iverilog failed:\n" + compiled.stdout + compiled.stderr)

    ran = subprocess.run(["vvp", "-n", str(program), f"+cases={Path(cases_folder).resolve()}"],
                         capture_output=True, text=True, cwd=work)
    log = ran.stdout + ran.stderr
    (Path(work) / "logic_bench.log").write_text(log)
    if ran.returncode != 0:
        raise BenchError(f"vvp ended with code {ran.returncode}:\n{log[-4000:]}")
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic bench around the real-number model")
    parser.add_argument("--cases", default=str(ROOT / "tests" / "cases"),
                        help="folder holding model_<corner>.txt")
    arguments = parser.parse_args(argv)

    # Under signoff the build and log stay in the run's own folder.
    try:
        if os.environ.get("SIGNOFF_DIR"):
            work = Path(os.environ["SIGNOFF_DIR"])
            work.mkdir(parents=True, exist_ok=True)
            log = run(arguments.cases, work)
        else:
            with tempfile.TemporaryDirectory(prefix="logic_bench_") as work:
                log = run(arguments.cases, work)
        figures = parse_log(log)
        failures, listed = split_misses(figures, log, read_misses())
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    # The case list goes to stderr so that stdout holds the figures alone.
    for line in log.splitlines():
        if line.startswith(("pass ", "FAIL ", "  ")):
            print(line, file=sys.stderr)
    for name in listed:
        print(f"listed miss: {name}", file=sys.stderr)
    print(f"cases = {figures['cases']}")
    print(f"failures = {failures}")
    print(f"listed_misses = {len(listed)}")
    print(f"reset_unknowns = {figures['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    # beside the loop bench, at the other benches' lower priority
    os.nice(5)
    sys.exit(main())
