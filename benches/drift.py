# ------------------------------------------------------------------------
# drift.py   fixed-band lock voltage over temperature and supply
# ------------------------------------------------------------------------

import math
import os
import resource
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure
from blockruns import divider_input
from loopdeck import SIDE_NICE, BenchError, run_ngspice

# ---------------------------------------------------------------- conditions
# (temperature in C, supply in V)
CALIBRATION_ENDS = [(-40, 1.89), (125, 1.71)]
ALL_ENDS = [(-40, 1.89), (125, 1.71), (-40, 1.71), (125, 1.89)]
TARGETS = [600e6, 750e6, 900e6]

# ladder taps as fractions of vdd
LADDER_LOW = 0.6 / 1.8
LADDER_HIGH = 1.1 / 1.8

LEVELS = [0.45, 0.70, 0.95, 1.20]
# The operating point is solved at the window's middle, where it converges at every
# corner, and the ring gets a lead to start and settle at the first level.
START_LEVEL = 0.85
LEAD = 5e-9
SETTLE = 2.5e-9
PERIODS = 5
STEPS_PER_CYCLE = 50
JOBS = int(os.environ.get("DRIFT_JOBS", "1"))

# nominal band law, used only to pick the next band and to size the plateaus
F_MIDDLE_BAND0 = 1200e6
BAND_STEP = 0.075
F_FLOOR_BAND0 = 700e6
F_CEILING_BAND0 = 1800e6


# ---------------------------------------------------------------- one band at one end
def band_deck(header, netlist, end, band, stretch):
    temp, vdd = end
    ratio = (1 + BAND_STEP) ** band
    plateau = SETTLE + stretch * PERIODS * ratio / F_FLOOR_BAND0
    step = ratio / (STEPS_PER_CYCLE * F_CEILING_BAND0)
    stop = LEAD + len(LEVELS) * plateau
    points = [f"0 {START_LEVEL} 0.1e-9 {LEVELS[0]}"]
    for k in range(1, len(LEVELS)):
        edge = LEAD + k * plateau
        points.append(f"{edge:.4e} {LEVELS[k - 1]} {edge + 0.1e-9:.4e} {LEVELS[k]}")
    pwl = "\n+ ".join(points)
    bits = "\n".join(f"vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1)}" for bit in range(4))
    divider = "\n".join(divider_input(Path(netlist).read_text()))
    deck = f"""* drift bench: band {band} at {temp} C and {vdd} V
.include {header}
.include {netlist}
.temp {temp}
.param vdd={vdd}

vdd    vdd    0  {{vdd}}
vvctrl vsweep 0  pwl({pwl})
rvctrl vsweep vctrl 1k
{bits}
vpreset preset_l 0 0
xb_preset preset_l 0 0 vdd vdd preset_en sky130_fd_sc_hd__buf_2

* ck drives only the divider's input clock buffer, so a copy of that buffer
* stands for the whole divider as the ring's load, as in the ring bench.
{divider}
xdivin ck vdd 0 div_input

xbias  ibn_cp ibn_ring ibn_win ibp_amp v_lo v_mid v_hi vdd 0 bias
xring  vctrl band3 band2 band1 band0 ibn_ring preset_en ck ckb vdd 0 ring
xobuf  ck ckb clk_out vdd 0 obuf
xspine clk_out 0 0 vdd vdd spine sky130_fd_sc_hd__clkbuf_16
cw_spine clk_out 0 50f

xlcp   ibn_cp  ibn_cp  0   0   sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlwin  ibn_win ibn_win 0   0   sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlamp  ibp_amp ibp_amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* ck and ckb at the rails, or the divider leaves the operating point unsolved at ss_hot
.ic v(xring.a1)=0 v(ck)=0 v(ckb)=1.7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=9
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata curve.txt v(ck) v(v_lo) v(v_hi)
.endc
.end
"""
    plateaus = [(LEAD + k * plateau + SETTLE, LEAD + (k + 1) * plateau) for k in range(len(LEVELS))]
    return deck, plateaus, stop, step


class Curves:
    """Tuning curves of (end, band), each simulated once and shared."""

    def __init__(self, header, netlist, folder, jobs):
        self.header = header
        self.netlist = netlist
        self.folder = folder
        self.pool = ThreadPoolExecutor(jobs)
        self.guard = threading.Lock()
        self.runs = {}

    def get(self, end, band):
        with self.guard:
            if (end, band) not in self.runs:
                self.runs[(end, band)] = self.pool.submit(self._simulate, end, band)
            future = self.runs[(end, band)]
        return future.result()

    def _simulate(self, end, band):
        temp, vdd = end
        name = f"band{band}_{temp:+d}c_{vdd:.2f}v".replace("-", "m").replace("+", "p")
        folder = self.folder / name
        for stretch in (1, 2):
            deck, plateaus, stop, step = band_deck(self.header, self.netlist, end, band, stretch)
            run_ngspice(deck, folder, name)
            columns = ["v(ck)", "v(v_lo)", "v(v_hi)"]
            table = measure.read_table(folder / "curve.txt", columns, until=stop - 2 * step)
            try:
                frequencies = measure.plateau_frequencies(table["time"], table["v(ck)"], vdd / 2, plateaus)
                break
            except measure.WaveformError:
                if stretch == 2:
                    raise
        taps = (float(np.mean(table["v(v_lo)"])), float(np.mean(table["v(v_hi)"])))
        if not (0.9 * LADDER_LOW * vdd < taps[0] < 1.1 * LADDER_LOW * vdd
                and 0.9 * LADDER_HIGH * vdd < taps[1] < 1.1 * LADDER_HIGH * vdd):
            raise BenchError(f"ladder taps of {taps[0]:.3f} and {taps[1]:.3f} V at {temp} C, {vdd} V")
        return frequencies, taps

    def lock(self, end, band, target):
        frequencies, _ = self.get(end, band)
        return measure.lock_voltage(LEVELS, frequencies, target)


# ---------------------------------------------------------------- calibration
def calibrate(curves, end, target):
    """The band that calibration keeps at this end: lock voltage between the
    ladder taps and nearest their middle."""
    _, taps = curves.get(end, guess_band(target))
    low, high = taps
    middle = (low + high) / 2
    locks = {}
    band = guess_band(target)
    for _ in range(16):
        locks[band] = curves.lock(end, band, target)
        chosen = measure.nearest_middle_band(locks, low, high)
        if chosen is None:
            frequencies, _ = curves.get(end, band)
            f_middle = np.interp(middle, LEVELS, frequencies)
            move = round(math.log(f_middle / target) / math.log(1 + BAND_STEP))
            if move == 0:
                move = 1 if locks[band] < middle else -1
            following = min(max(band + move, 0), 15)
        else:
            # the neighbour on the middle's side may lie nearer
            following = chosen - 1 if locks[chosen] > middle else chosen + 1
            if following in locks or not 0 <= following <= 15:
                return chosen, locks[chosen]
        if following in locks:
            break
        band = following
    raise BenchError(f"no band puts {target / 1e6:.0f} MHz between {low:.3f} and {high:.3f} V "
                     f"at {end[0]} C, {end[1]} V (tried {sorted(locks)})")


def guess_band(target):
    band = round(math.log(F_MIDDLE_BAND0 / target) / math.log(1 + BAND_STEP))
    return min(max(band, 0), 15)


# ---------------------------------------------------------------- bench
def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        process = os.environ["SIGNOFF_PROCESS"]
    except KeyError as missing:
        raise BenchError(f"signoff variable {missing} is not set")
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"missing {path}")

    started = time.time()
    curves = Curves(header, netlist, folder, JOBS)
    cases = [(end, target) for end in CALIBRATION_ENDS for target in TARGETS]
    with ThreadPoolExecutor(len(cases)) as pool:
        chosen = list(pool.map(lambda case: calibrate(curves, *case), cases))

    checks = [(end, target, band, other) for (end, target), (band, _) in zip(cases, chosen)
              for other in ALL_ENDS if other != end]
    with ThreadPoolExecutor(len(checks)) as pool:
        found = list(pool.map(lambda check: curves.lock(check[3], check[2], check[1]), checks))

    print(f"process {process}, {len(curves.runs)} band runs")
    print("calibrated at       target   band  lock    then at       lock")
    for (end, target, band, other), volts in zip(checks, found):
        locked = dict(zip(cases, chosen))[(end, target)][1]
        print(f"{end[0]:4d} C {end[1]:.2f} V   {target / 1e6:4.0f} MHz  {band:3d}  {locked:.3f} V  "
              f"{other[0]:4d} C {other[1]:.2f} V  {volts:.3f} V")

    every = found + [volts for _, volts in chosen]
    print(f"vlock_min_v = {min(every):.4f}")
    print(f"vlock_max_v = {max(every):.4f}")
    print(f"bench_minutes = {(time.time() - started) / 60:.1f}")
    curves.pool.shutdown()
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_min = {sum(usage.ru_utime + usage.ru_stime for usage in used) / 60:.2f}")


if __name__ == "__main__":
    os.nice(SIDE_NICE)
    try:
        main()
    except (BenchError, measure.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
