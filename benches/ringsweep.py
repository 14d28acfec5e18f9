# ------------------------------------------------------------------------
# ringsweep.py   band, code and preset vctrl from a short ring sweep
# ------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field

import numpy as np

import loopdeck as deck
import measure
from loopdeck import BenchError

BANDS = range(16)
WINDOW_LOW, WINDOW_HIGH = 0.6, 1.1
SWEEP_POINTS = (0.6, 0.85, 1.1)
CURVE_POINTS = (0.6, 0.725, 0.975, 1.1)
PLATEAU = 25e-9
SETTLE = 5e-9
# four periods fit a plateau down to 250 MHz, slower than any band at 0.85 V
SWEEP_RISES = 5

# A ring node pulled low in the operating point starts the ring at once, and
# ck and ckb at the rails let the divider's operating point converge at ss_hot.
# Pulling the kicked node's partner high as well left it unsolved there.
RING_KICK_NODE = "xring.a1"

STANDIN_RING = {"f0": 1150e6, "step": 0.935, "kv": 0.30}


@dataclass
class Operating:
    band: int
    code: int
    vctrl: float
    kvco: float
    fit: tuple = ()
    divider_delay: float = 0.0
    curve: dict = field(default_factory=dict)

    def frequency(self, vctrl):
        """Fitted frequency of the chosen band, quadratic in vctrl - 0.85."""
        x = vctrl - 0.85
        return self.fit[0] + self.fit[1] * x + self.fit[2] * x * x

    def ic_extra(self, corner, extra_ports):
        """A kick that starts a transistor ring at once."""
        if "ring" in corner.standins:
            return ""
        return f"v(xtop.{RING_KICK_NODE})=0 v(xtop.ck)=0 v(xtop.ckb)=1.7"

    def report(self):
        print(f"band = {self.band}")
        print(f"code = {self.code}")
        print(f"vctrl_preset_v = {self.vctrl:.4f}")
        print(f"kvco_mhz_per_v = {self.kvco / 1e6:.1f}")
        if self.curve:
            points = ", ".join(f"{v:.3f} V {f / 1e6:.2f}" for v, f in sorted(self.curve.items()))
            print(f"ring sweep, band {self.band} (MHz): {points}")
            print(f"divider delay ck to fb: {self.divider_delay * 1e12:.1f} ps")


def standin_frequency(band, vctrl):
    ring = STANDIN_RING
    return ring["f0"] * ring["step"] ** band * max(1 + ring["kv"] * (vctrl - 0.85), 0.05)


# ---------------------------------------------------------------- transistor sweep
def sweep_deck(corner, ratio, band, levels, table=None):
    """One run of a band, vctrl stepped through the levels. The run starts
    from the operating point at the window's middle, which converges where
    one at an edge of the window may not."""
    bits = [(ratio >> bit) & 1 for bit in (4, 3, 2, 1, 0)]
    half = corner.vdd / 2
    steps = [f"{k * PLATEAU + 0.1e-9:.4e} {level}" for k, level in enumerate(levels)]
    pwl = " ".join(f"{k * PLATEAU:.4e} {previous} {step}"
                   for k, (previous, step) in enumerate(zip((0.85,) + tuple(levels), steps)))
    lines = [
        f"* ring sweep of band {band} with the divider and output buffer as load, {corner.name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f"vdd vdd 0 {corner.vdd}",
        f"vctrl vctrl 0 pwl({pwl})",
    ]
    lines += [f"vband{bit} band{bit} 0 dc {corner.vdd * ((band >> bit) & 1)}" for bit in range(4)]
    lines += [f"vp{4 - index} p{4 - index} 0 dc {corner.vdd * bit}" for index, bit in enumerate(bits)]
    lines += [
        "xbias ibn_cp ibn_ring ibn_win ibp_amp v_lo v_mid v_hi vdd 0 bias",
        "vpreset preset_l 0 0",
        "xb_preset preset_l 0 0 vdd vdd preset_en sky130_fd_sc_hd__buf_2",
        "xring vctrl band3 band2 band1 band0 ibn_ring preset_en ck ckb vdd 0 ring",
        "xdiv ck p4 p3 p2 p1 p0 fb vdd 0 div",
        "xobuf ck ckb clk_out vdd 0 obuf",
        "xspine clk_out 0 0 vdd vdd spine sky130_fd_sc_hd__clkbuf_16",
        "cw_spine clk_out 0 50f",
        "* The other bias outputs are left on high resistors, with which the",
        "* operating point converges at ss_hot where diode loads did not.",
        "rcp ibn_cp 0 1meg",
        "rwin ibn_win 0 1meg",
        "ramp ibp_amp vdd 1meg",
        f".ic v({RING_KICK_NODE})=0 v(ck)=0 v(ckb)=1.7",
        ".control",
        "set num_threads=1",
        f"tran 10p {len(levels) * PLATEAU:.4e} 0 10p",
    ]
    for k, level in enumerate(levels):
        start = k * PLATEAU + SETTLE
        lines += [
            "let t_first = -1",
            "let t_last = -1",
            f"meas tran t_first when v(ck)={half} rise=1 td={start:.4e}",
            f"meas tran t_last when v(ck)={half} rise={SWEEP_RISES} td={start:.4e}",
            f"echo sweep {band} {level} $&t_first $&t_last",
        ]
    if table is not None:
        lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                  f"wrdata {table} v(ck) v(fb)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_sweep(log, levels, folder):
    found = {}
    for band, vctrl, first, last in re.findall(r"^sweep (\d+) ([\d.]+) (\S+) (\S+)", log, re.M):
        first, last = float(first), float(last)
        if first <= 0 or last <= first:
            raise BenchError(f"ring did not oscillate in band {band} at {vctrl} V")
        found[(int(band), float(vctrl))] = (SWEEP_RISES - 1) / (last - first)
    if len(found) != len(levels):
        raise BenchError(f"ring sweep gave {len(found)} of {len(levels)} points; see {folder}")
    return found


def run_sweeps(corner, ratio, runs, folder, processes=3):
    """Sweep runs side by side, each (band, levels, name, table or None)."""
    jobs = [(sweep_deck(corner, ratio, band, levels, table), folder, name) for band, levels, name, table in runs]
    outputs = []
    for first in range(0, len(jobs), processes):
        outputs += deck.run_many(jobs[first:first + processes])
    found = {}
    for (log, _), (band, levels, name, table) in zip(outputs, runs):
        found.update(parse_sweep(log, levels, folder / name))
    return found


# ---------------------------------------------------------------- choice
def operating_point(corner, ratio, folder, curve=True, processes=3):
    """Band nearest the target at the window's middle, then the lock voltage
    and the local gain from a fit through five points of that band.

    The bands slow down as the band rises. As many bands as processes are
    probed side by side in each round, evenly spaced in the first round and
    then nearest the band that the known bands predict (see next_bands),
    until the bracketing pair is known."""
    target = ratio * 50e6
    transistor = "ring" not in corner.standins
    middle = {}

    def probe(bands):
        bands = [band for band in bands if band not in middle]
        if not bands:
            return
        if transistor:
            found = run_sweeps(corner, ratio, [(band, [0.85], f"band{band}", None) for band in bands], folder,
                               processes)
            middle.update({band: f for (band, _), f in found.items()})
        else:
            middle.update({band: standin_frequency(band, 0.85) for band in bands})

    low, high = BANDS[0], BANDS[-1]
    while high - low > 1:
        probe(next_bands(low, high, middle, target, processes))
        fast = [band for band in middle if middle[band] >= target]
        slow = [band for band in middle if middle[band] < target]
        low = max(fast) if fast else low
        high = min(slow) if slow else high
    probe([low, high])
    if middle[low] < target or middle[high] > target:
        raise BenchError(f"no band brackets {target / 1e6:.0f} MHz at 0.85 V "
                         f"(band {low} {middle[low] / 1e6:.1f} MHz, band {high} {middle[high] / 1e6:.1f} MHz)")
    band = min((low, high), key=lambda b: abs(math.log(middle[b] / target)))
    if not curve:
        # a first guess from the band's point at 0.85 V and a typical gain
        kvco = STANDIN_RING["kv"] * middle[band]
        vctrl = min(max(0.85 + (target - middle[band]) / kvco, WINDOW_LOW), WINDOW_HIGH)
        return Operating(band, deck.pump_code(kvco, ratio), vctrl, kvco, curve={0.85: middle[band]})

    if not transistor:
        curve = {v: standin_frequency(band, v) for v in CURVE_POINTS}
        delay = 0.0
    else:
        halves = (CURVE_POINTS[:2], CURVE_POINTS[2:])
        runs = [(band, list(levels), f"curve{k}", folder / f"curve{k}.txt") for k, levels in enumerate(halves)]
        found = run_sweeps(corner, ratio, runs, folder, processes)
        curve = {v: f for (_, v), f in found.items()}
        delay = divider_delay(corner, folder / "curve0.txt", len(halves[0]))
    curve[0.85] = middle[band]

    # quadratic least-squares fit in x = vctrl - 0.85
    levels = np.array(sorted(curve))
    values = np.array([curve[v] for v in levels])
    bend, slope, middle_f = np.polyfit(levels - 0.85, values, 2)
    fit = (float(middle_f), float(slope), float(bend))
    x = 0.0
    for _ in range(20):
        x -= (middle_f + slope * x + bend * x * x - target) / (slope + 2 * bend * x)
    vctrl = 0.85 + x
    kvco = slope + 2 * bend * x
    if not (WINDOW_LOW - 0.1 <= vctrl <= WINDOW_HIGH + 0.1) or kvco <= 0:
        raise BenchError(f"band {band} puts the lock voltage at {vctrl:.3f} V with gain {kvco / 1e6:.0f} MHz/V")
    return Operating(band, deck.pump_code(kvco, ratio), float(vctrl), float(kvco), fit, delay, curve)


def next_bands(low, high, middle, target, count):
    """Up to count unprobed bands between low and high.

    With fewer than two bands known they are evenly spaced. Otherwise they
    are the nearest to the band where the logarithm of the frequency,
    taken as linear in the band through the two known bands nearest the
    target, meets the target, since each band step slows the ring by a
    similar ratio."""
    inside = [band for band in range(low + 1, high) if band not in middle]
    if len(middle) < 2:
        spaced = {round(low + k * (high - low) / (count + 1)) for k in range(1, count + 1)}
        return sorted(band for band in spaced if band in inside) or inside[:count]
    nearest = sorted(middle, key=lambda band: abs(math.log(middle[band] / target)))[:2]
    (first, first_frequency), (second, second_frequency) = sorted((band, middle[band]) for band in nearest)
    ratio = math.log(second_frequency / first_frequency)
    centre = first + math.log(target / first_frequency) * (second - first) / ratio if ratio < 0 else (low + high) / 2
    return sorted(sorted(inside, key=lambda band: abs(band - centre))[:count])


def divider_delay(corner, table, plateaus):
    """Delay from a rising ck edge to the rising fb edge that it makes,
    modulo one VCO period, median over the sweep's settled plateaus."""
    data = measure.read_table(table, ["v(ck)", "v(fb)"])
    half = corner.vdd / 2
    ck = measure.edge_times(data["time"], data["v(ck)"], half)
    fb = measure.edge_times(data["time"], data["v(fb)"], half)
    delays = []
    for k in range(plateaus):
        begin, end = k * PLATEAU + SETTLE, (k + 1) * PLATEAU
        for edge in fb[(fb > begin) & (fb < end)]:
            before = ck[ck < edge]
            if before.size >= 2 and before[-1] > begin:
                delays.append(edge - before[-1])
    if not delays:
        raise BenchError(f"no feedback edge in the ring sweep table {table}")
    return float(np.median(delays))
