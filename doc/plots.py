#!/usr/bin/env python3
# ------------------------------------------------------------------------
# plots.py   datasheet plots from the typical-corner bench runs
# ------------------------------------------------------------------------

# Writes doc/ring_tuning.png from the ring bench's ring_curve.txt and
# doc/lock_typical.png from the loop bench's settling run, both at tt. It takes the
# newer of a whole sign-off run and a `signoff sim` run, or the project
# folder of another checkout given as the argument, and fails when none
# holds the file.

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import measure

RUNS = [Path("build") / "signoff" / "levelgear" / "spec",
        Path("build") / "signoff" / "levelgear.sim.{bench}" / "spec"]
PROJECT = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT


def newest(bench, name):
    found = [PROJECT / str(run).format(bench=bench) / bench / "tt" / name for run in RUNS]
    found = [path for path in found if path.is_file()]
    if not found:
        raise SystemExit(f"plots: no {name} from a {bench} run at tt; run the bench first")
    return max(found, key=lambda path: path.stat().st_mtime)


# ---------------------------------------------------------------- tuning curves
def ring_tuning():
    source = newest("ring", "ring_curve.txt")
    table = np.loadtxt(source, comments=("#", "band"))
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for band in np.unique(table[:, 0]).astype(int):
        rows = table[table[:, 0] == band]
        axes.plot(rows[:, 1], rows[:, 2], marker=".", linewidth=1, label=str(band))
    axes.axhspan(600, 900, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Ring tuning by band, tt, schematic (ring bench)", fontsize=9)
    axes.legend(ncol=8, fontsize=6, title="band", title_fontsize=6)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "ring_tuning.png")


# ---------------------------------------------------------------- lock transient
def lock_typical():
    source = newest("loop", "settling/settling.txt")
    columns = ["v(mon_lock)", "v(mon_gear1)", "v(mon_gear0)", "v(xtop.vctrl)"]
    table = measure.read_table(source, columns)
    time = table["time"] * 1e6
    half = table["v(mon_lock)"].max() / 2
    gear = measure.decode_bits([table["v(mon_gear1)"], table["v(mon_gear0)"]], half)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 3.6), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(time, table["v(xtop.vctrl)"], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_title("Lock at N = 17, tt, loop bench settling run (ring and divider behavioural)",
                  fontsize=9)
    bottom.step(time, gear, where="post", linewidth=0.8, label="gear")
    bottom.step(time, 2.5 * (table["v(mon_lock)"] > half), where="post", linewidth=0.8, label="lock")
    bottom.set_yticks([0, 1, 2], ["wide", "middle", "narrow"], fontsize=7)
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "lock_typical.png")


if __name__ == "__main__":
    ring_tuning()
    lock_typical()
