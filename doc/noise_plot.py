#!/usr/bin/env python3
# ------------------------------------------------------------------------
# noise_plot.py   phase noise by source from the noise bench
# ------------------------------------------------------------------------

# Generates doc/phase_noise.png from noise/noise_profile.txt of a noise
# bench run at tt. The argument is the run's corner folder, for example
# build/signoff/levelgear/spec/noise/tt; without it the newest signoff run of
# this checkout is used, and the plot fails when none holds the table.

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import phasenoise

RUNS = [ROOT / "build" / "signoff" / "levelgear" / "spec" / "noise" / "tt",
        ROOT / "build" / "signoff" / "levelgear.sim.noise" / "spec" / "noise" / "tt"]
TABLE = Path("noise") / "noise_profile.txt"
OUTPUT = ROOT / "doc" / "phase_noise.png"
SOURCES = [("ring_free", "ring, free running", "0.6", ":"),
           ("ring", "ring", "tab:blue", "-"),
           ("bias", "bias", "tab:orange", "-"),
           ("pump", "pump", "tab:green", "-"),
           ("resistor", "filter resistor", "tab:red", "-"),
           ("reference", "reference, PFD and divider", "tab:purple", "-"),
           ("total", "total", "black", "-")]


def source_table():
    if len(sys.argv) > 1:
        return Path(sys.argv[1]) / TABLE
    found = [run / TABLE for run in RUNS if (run / TABLE).is_file()]
    if not found:
        raise SystemExit("noise_plot: no noise profile from a noise bench run at tt; run the bench first")
    return max(found, key=lambda path: path.stat().st_mtime)


def main():
    table = source_table()
    frequency, columns = phasenoise.read_profile(table, needed=[name for name, *_ in SOURCES])
    run = table.parent.parent
    bench, corner = run.parent.name, run.name
    jitter = phasenoise.rms_jitter(frequency, columns["total"], 100e3, 25e6, 850e6)

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, label, colour, style in SOURCES:
        axes.semilogx(frequency, phasenoise.to_dbc(columns[name]), style, color=colour, label=label,
                      linewidth=1.8 if name == "total" else 1.2)
    axes.axvspan(100e3, 25e6, color="0.93", zorder=0)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-170, -50)
    axes.set_xlabel("offset from 850 MHz (Hz)")
    axes.set_ylabel("SSB phase noise (dBc/Hz)")
    axes.set_title(f"Narrow gear, N = 17, {corner}: {jitter * 1e12:.1f} ps rms from 100 kHz to 25 MHz\n"
                   "estimate from .noise and the ring's impulse sensitivity (schematic, extracted pump)",
                   fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.text(0.99, 0.01, f"{bench} bench, {corner}", fontsize=6, ha="right", va="bottom", color="0.4")
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"noise_plot: wrote {OUTPUT} from {table}")


if __name__ == "__main__":
    main()
