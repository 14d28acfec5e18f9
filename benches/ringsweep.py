# ------------------------------------------------------------------------
# ringsweep.py   band, code and preset vctrl from a short ring sweep
# ------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass

import loopdeck as deck
from loopdeck import BenchError

BANDS = range(16)
WINDOW_LOW, WINDOW_HIGH = 0.6, 1.1
SWEEP_POINTS = (0.6, 0.85, 1.1)
SWEEP_STOP = 25e-9

# ring nodes set apart in the operating point, so the ring starts at once
RING_KICK_NODES = ("xring.a1", "xring.b1")

STANDIN_RING = {"f0": 1150e6, "step": 0.935, "kv": 0.30}


@dataclass
class Operating:
    band: int
    code: int
    vctrl: float
    kvco: float

    def ic_extra(self, corner, extra_ports):
        """A kick that starts a transistor ring at once."""
        if "ring" in corner.standins:
            return ""
        low, high = RING_KICK_NODES
        return f"v(xtop.{low})=0 v(xtop.{high})={0.8 * corner.vdd:.3f}"

    def report(self):
        print(f"band = {self.band}")
        print(f"code = {self.code}")
        print(f"vctrl_preset_v = {self.vctrl:.4f}")
        print(f"kvco_mhz_per_v = {self.kvco / 1e6:.1f}")


def standin_frequency(band, vctrl):
    ring = STANDIN_RING
    return ring["f0"] * ring["step"] ** band * max(1 + ring["kv"] * (vctrl - 0.85), 0.05)


# ---------------------------------------------------------------- transistor sweep
def sweep_deck(corner, ratio, points):
    bits = [(ratio >> bit) & 1 for bit in (4, 3, 2, 1, 0)]
    half = corner.vdd / 2
    lines = [
        f"* ring sweep with the divider and output buffer as load, {corner.name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f"vdd vdd 0 {corner.vdd}",
        "vctrl vctrl 0 dc 0.85",
    ]
    lines += [f"vband{bit} band{bit} 0 dc 0" for bit in range(4)]
    lines += [f"vp{4 - index} p{4 - index} 0 dc {corner.vdd * bit}" for index, bit in enumerate(bits)]
    lines += [
        "xbias ibn_cp ibn_ring ibn_win ibp_amp v_lo v_mid v_hi vdd 0 bias",
        "xring vctrl band3 band2 band1 band0 ibn_ring ck ckb vdd 0 ring",
        "xdiv ck p4 p3 p2 p1 p0 fb vdd 0 div",
        "xobuf ck ckb clk_out vdd 0 obuf",
        "xspine clk_out 0 0 vdd vdd spine sky130_fd_sc_hd__clkbuf_16",
        "cw_spine clk_out 0 50f",
        "rcp ibn_cp 0 1meg",
        "rwin ibn_win 0 1meg",
        "ramp ibp_amp vdd 1meg",
        f".ic v(xring.a1)=0 v(xring.b1)={corner.vdd * 0.8:.3f}",
        ".control",
        "set num_threads=1",
    ]
    for band, vctrl in points:
        lines += [f"alter vband{bit} dc = {corner.vdd * ((band >> bit) & 1)}" for bit in range(4)]
        lines += [
            f"alter vctrl dc = {vctrl}",
            f"tran 10p {SWEEP_STOP} 0 10p",
            "let t_first = -1",
            "let t_last = -1",
            f"meas tran t_first when v(ck)={half} rise=4",
            f"meas tran t_last when v(ck)={half} rise=12",
            f"echo sweep {band} {vctrl} $&t_first $&t_last",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_sweep(corner, ratio, points, folder, name):
    log, _ = deck.run_ngspice(sweep_deck(corner, ratio, points), folder, name)
    found = {}
    for band, vctrl, first, last in re.findall(r"^sweep (\d+) ([\d.]+) (\S+) (\S+)", log, re.M):
        first, last = float(first), float(last)
        if first <= 0 or last <= first:
            raise BenchError(f"ring did not oscillate in band {band} at {vctrl} V")
        found[(int(band), float(vctrl))] = 8 / (last - first)
    if len(found) != len(points):
        raise BenchError(f"ring sweep gave {len(found)} of {len(points)} points; see {folder}")
    return found


# ---------------------------------------------------------------- choice
def operating_point(corner, ratio, folder):
    """Band nearest the target at the window's middle, found by binary
    search, then the lock voltage and the local gain from a fit through
    three points of that band."""
    target = ratio * 50e6
    transistor = "ring" not in corner.standins
    middle = {}

    def frequency(band):
        if (band, 0.85) not in middle:
            if transistor:
                middle.update(run_sweep(corner, ratio, [(band, 0.85)], folder, f"band{band}"))
            else:
                middle[(band, 0.85)] = standin_frequency(band, 0.85)
        return middle[(band, 0.85)]

    # binary search over the bands, which slow down as the band rises
    low, high = BANDS[0], BANDS[-1]
    while high - low > 1:
        half = (low + high) // 2
        if frequency(half) >= target:
            low = half
        else:
            high = half
    band = min((low, high), key=lambda b: abs(math.log(frequency(b) / target)))

    ends = [(band, v) for v in SWEEP_POINTS if v != 0.85]
    if transistor:
        curve = run_sweep(corner, ratio, ends, folder, "curve")
    else:
        curve = {point: standin_frequency(*point) for point in ends}
    curve[(band, 0.85)] = frequency(band)
    f_low, f_mid, f_high = (curve[(band, v)] for v in SWEEP_POINTS)
    step = SWEEP_POINTS[1] - SWEEP_POINTS[0]
    # quadratic through the three points, in x = vctrl - 0.85
    slope = (f_high - f_low) / (2 * step)
    bend = (f_high - 2 * f_mid + f_low) / (2 * step * step)
    x = 0.0
    for _ in range(20):
        x -= (f_mid + slope * x + bend * x * x - target) / (slope + 2 * bend * x)
    vctrl = 0.85 + x
    kvco = slope + 2 * bend * x
    if not (WINDOW_LOW - 0.1 <= vctrl <= WINDOW_HIGH + 0.1) or kvco <= 0:
        raise BenchError(f"band {band} puts the lock voltage at {vctrl:.3f} V with gain {kvco / 1e6:.0f} MHz/V")
    return Operating(band, deck.pump_code(kvco, ratio), vctrl, kvco)
