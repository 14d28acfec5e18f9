# ------------------------------------------------------------------------
# blockruns.py   short block runs that feed the loop model
# ------------------------------------------------------------------------

import re
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field

import numpy as np

import loopdeck as deck
import measure
from loopdeck import BenchError
from measure.lag import frequency_lag, input_capacitance

# ---------------------------------------------------------------- settings
CODES = range(8)
GEARS = ("wide", "narrow")
BANDS = range(16)
RING_LEVELS = tuple(round(0.45 + k * 0.85 / 7, 4) for k in range(8))
RING_RATIO = 16
RING_LEAD_PERIODS = 8
RING_PLATEAU_PERIODS = 8
RING_PERIODS_MIN = 3
RING_STEPS_PER_CYCLE = 50
# fastest over slowest frequency of one band, for the time step
RING_SPEEDUP = 1.4
# slowest period of band 0, taken long, and the largest growth from band to band
RING_FIRST_PERIOD = 1 / 700e6
RING_BAND_GROWTH = 1.09
# bands run with the whole divider, for its delay; the mean of these two lay within
# 0.6 ps of the median over all sixteen bands at every corner
DIVIDER_BANDS = (7, 8)

PUMP_SLOT = 20e-9
PUMP_PULSE_START = 5e-9
PUMP_WIDTHS = (1e-9, 3e-9)
PUMP_EDGE = 0.1e-9
PUMP_IDLE_FROM = 10e-9

REF_FIRST = 20e-9
REF_PERIOD = 20e-9
REF_EDGE = 0.5e-9
WINDOW_OFFSETS = tuple(round(2.0e-9 + k * 0.25e-9, 13) for k in range(6))
DETECTOR_OFFSETS = (0.0, 0.0) + WINDOW_OFFSETS + tuple(-x for x in WINDOW_OFFSETS)
RESULT_DELAY = 6e-9

FILTER_FREQUENCIES = (10e3, 100e3, 1e6, 10e6, 100e6)
# the ring's load on vctrl in the runs without the ring; the model takes the
# lag run's measured load in its place
RING_VCTRL_STANDIN = 1.04e-12

# Ring lag: the sine starts after the ring has started, and the fit waits
# out the control path's response to the sine's start, about five of its
# time constants at ss_hot. At 30 steps a ring cycle the lag scattered by
# up to 2.5 deg from N to N at tt and ss_hot, against a smooth trend within
# 1.4 deg at 50 steps, so the runs take 50.
LAG_AMPLITUDE = 10e-3
LAG_LEAD = 15e-9
LAG_SETTLE = 30e-9
LAG_PERIODS = 1
LAG_SOURCE_OHM = 1e3
LAG_STEPS_PER_CYCLE = 50


# ---------------------------------------------------------------- results
@dataclass
class BlockResults:
    corner: str
    vdd: float
    ladder: dict = field(default_factory=dict)
    currents: dict = field(default_factory=dict)
    r_wide: float = 0.0
    r_narrow: float = 0.0
    c1: float = 0.0
    c2: float = 0.0
    pfd_reset_delay: float = 0.0
    window_lead: float = 0.0
    window_lag: float = 0.0
    div_delay: float = 0.0
    levels: tuple = RING_LEVELS
    frequencies: dict = field(default_factory=dict)
    div_delays: dict = field(default_factory=dict)

    @property
    def window(self):
        # the narrower side, so the model never finds lock sooner than the detector
        return min(self.window_lead, self.window_lag)


# ---------------------------------------------------------------- deck pieces
def deck_head(corner, title):
    return [f"* {title}, {corner.name}",
            f".include {corner.header}",
            f".include {corner.netlist}",
            f"vdd vdd 0 {corner.vdd}"]


def control_head():
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def pulses(starts, widths, high, edge, low=0.0):
    """PWL points of one pulse per start, each edge centred on its time."""
    points = [(0.0, low)]
    for start, width in zip(starts, widths):
        points += [(start - edge / 2, low), (start + edge / 2, high),
                   (start + width - edge / 2, high), (start + width + edge / 2, low)]
    return points


def inverter(name, out, gate):
    return [f"x{name}n {out} {gate} 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88",
            f"x{name}p {out} {gate} vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"]


def code_levels(code, vdd):
    return {bit: vdd * ((code >> bit) & 1) for bit in range(3)}


# ---------------------------------------------------------------- pump
def pump_slots():
    """Slot start of each pulse: up narrow, up wide, down narrow, down wide."""
    return {("up", PUMP_WIDTHS[0]): 1, ("up", PUMP_WIDTHS[1]): 2,
            ("dn", PUMP_WIDTHS[0]): 3, ("dn", PUMP_WIDTHS[1]): 4}


def pump_deck(corner):
    vdd = corner.vdd
    slots = pump_slots()
    sources = {}
    for branch in ("up", "dn"):
        chosen = [(slot, width) for (b, width), slot in slots.items() if b == branch]
        sources[branch] = pulses([slot * PUMP_SLOT + PUMP_PULSE_START for slot, _ in chosen],
                                 [width for _, width in chosen], vdd, PUMP_EDGE)
    stop = pump_stop()

    lines = deck_head(corner, "pump currents of every code and gear at v_mid")
    lines += [
        "xbias ibn_cp ibn_ring ibn_win ibp_amp v_lo v_mid v_hi vdd 0 bias",
        "xlr ibn_ring ibn_ring 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xlw ibn_win ibn_win 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "",
        "* PFD output stages: a 100 ohm source into two kit-size inverters",
        f"vup up_src 0 {pwl(sources['up'])}",
        f"vdn dn_src 0 {pwl(sources['dn'])}",
        "rup up_src up_in 100",
        "rdn dn_src dn_in 100",
    ]
    lines += inverter("iu1", "upb", "up_in") + inverter("iu2", "up", "upb")
    lines += inverter("id1", "dnb", "dn_in") + inverter("id2", "dn", "dnb")
    lines += [
        "",
        "vcode2 code2 0 0",
        "vcode1 code1 0 0",
        "vcode0 code0 0 0",
        "vnarrow narrow 0 0",
        f"venable enable 0 {vdd}",
        "vpreset_en preset_en 0 0",
        "vpreset1 preset1 0 0",
        "vpreset0 preset0 0 0",
        "xcp up upb dn dnb code2 code1 code0 narrow enable ibn_cp ibp_amp vctrl vdd 0 cp",
        "xlf vctrl narrow preset1 preset0 preset_en v_lo v_mid v_hi vdd 0 lf",
        "* the ring's load on vctrl",
        f"cring vctrl 0 {RING_VCTRL_STANDIN:.4g}",
        "vhold vctrl 0 0.85",
    ]
    lines += control_head()
    lines += [
        "op",
        "let lo = v(v_lo)",
        "let mid = v(v_mid)",
        "let hi = v(v_hi)",
        "echo ladder $&lo $&mid $&hi",
        "set held = \"$&mid\"",
        "alter vhold dc=$held",
    ]
    for gear in GEARS:
        for code in CODES:
            levels = code_levels(code, vdd)
            lines += [f"alter vnarrow dc={vdd if gear == 'narrow' else 0}"]
            lines += [f"alter vcode{bit} dc={levels[bit]}" for bit in range(3)]
            # a 20 ps ceiling stopped every run at its last step on vhold
            lines += [f"tran 20p {stop:.4e} 0 50p",
                      f"wrdata pump_{gear}_{code}.txt i(vhold)",
                      "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_stop():
    return (max(pump_slots().values()) + 1) * PUMP_SLOT


def slot_charge(time, current, start, stop, idle):
    """Charge into the held node over [start, stop] less the idle current."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 10:
        raise BenchError(f"too few points between {start:.3g} and {stop:.3g} s")
    return float(np.trapezoid(current[keep] - idle, time[keep]))


def pump_currents(time, current):
    """Up and down currents (positive magnitudes) from the difference of two
    pulse widths, so the switching charge of each edge cancels."""
    if time.size < 100 or time[-1] < pump_stop() * 0.999:
        raise BenchError("the pump run is truncated")
    keep = (time >= PUMP_IDLE_FROM) & (time <= PUMP_SLOT)
    idle = float(np.trapezoid(current[keep], time[keep]) / (time[keep][-1] - time[keep][0]))
    charge = {}
    for (branch, width), slot in pump_slots().items():
        charge[(branch, width)] = slot_charge(time, current, slot * PUMP_SLOT, (slot + 1) * PUMP_SLOT, idle)
    span = PUMP_WIDTHS[1] - PUMP_WIDTHS[0]
    up = (charge[("up", PUMP_WIDTHS[1])] - charge[("up", PUMP_WIDTHS[0])]) / span
    dn = -(charge[("dn", PUMP_WIDTHS[1])] - charge[("dn", PUMP_WIDTHS[0])]) / span
    if up <= 0 or dn <= 0:
        raise BenchError(f"pump current of the wrong sign (up {up:.3g} A, down {dn:.3g} A)")
    return up, dn, idle


# ---------------------------------------------------------------- filter
def filter_deck(corner):
    vdd = corner.vdd
    lines = deck_head(corner, "filter admittance on vctrl in both gears")
    lines += [
        "xbias ibn_cp ibn_ring ibn_win ibp_amp v_lo v_mid v_hi vdd 0 bias",
        "xlr ibn_ring ibn_ring 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xlw ibn_win ibn_win 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "* pump idle and enabled at code 4",
        "vup up 0 0",
        f"vupb upb 0 {vdd}",
        "vdn dn 0 0",
        f"vdnb dnb 0 {vdd}",
        f"vcode2 code2 0 {vdd}",
        "vcode1 code1 0 0",
        "vcode0 code0 0 0",
        f"venable enable 0 {vdd}",
        "vnarrow narrow 0 0",
        "vpreset_en preset_en 0 0",
        "vpreset1 preset1 0 0",
        "vpreset0 preset0 0 0",
        "xcp up upb dn dnb code2 code1 code0 narrow enable ibn_cp ibp_amp vctrl vdd 0 cp",
        "xlf vctrl narrow preset1 preset0 preset_en v_lo v_mid v_hi vdd 0 lf",
        "* The ring's load on vctrl is a stand-in, because an operating point with",
        "* the ring itself found no solution at ff_cold.",
        f"cring vctrl 0 {RING_VCTRL_STANDIN:.4g}",
        "vhold vctrl 0 dc 0.85 ac 1",
    ]
    lines += control_head()
    lines += ["op", "let mid = v(v_mid)", "set held = \"$&mid\"", "alter vhold dc=$held"]
    for gear in GEARS:
        lines += [f"alter vnarrow dc={vdd if gear == 'narrow' else 0}",
                  "ac dec 1 10k 100meg",
                  "let y = -i(vhold)"]
        for k in range(len(FILTER_FREQUENCIES)):
            lines += [f"let f_k = real(frequency[{k}])",
                      f"let y_re = real(y[{k}])",
                      f"let y_im = imag(y[{k}])",
                      f"echo admittance {gear} $&f_k $&y_re $&y_im"]
        lines += ["destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def filter_values(frequencies, admittances):
    """C2 from the highest frequency, then R and C1 from the branch
    impedance 1/(Y - jwC2) = R + 1/(jwC1) at 1 MHz."""
    frequencies = np.asarray(frequencies, dtype=float)
    admittances = np.asarray(admittances, dtype=complex)
    if frequencies.size < 2 or frequencies.size != admittances.size or np.any(frequencies <= 0):
        raise BenchError("filter admittance needs two or more frequencies")
    w = 2 * np.pi * frequencies
    top = int(np.argmax(frequencies))
    c2 = admittances[top].imag / w[top]
    point = int(np.argmin(np.abs(np.log(frequencies / 1e6))))
    branch = 1 / (admittances[point] - 1j * w[point] * c2)
    r = branch.real
    c1 = -1 / (w[point] * branch.imag)
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise BenchError(f"filter values out of sense: R {r:.3g}, C1 {c1:.3g}, C2 {c2:.3g}")
    return r, c1, c2


# ---------------------------------------------------------------- PFD and window
def detector_edges():
    """Nominal reference and feedback rising edges of each comparison."""
    reference = REF_FIRST + REF_EDGE / 2 + REF_PERIOD * np.arange(len(DETECTOR_OFFSETS))
    return reference, reference + np.array(DETECTOR_OFFSETS)


def detector_deck(corner):
    vdd = corner.vdd
    reference, feedback = detector_edges()
    fb_points = pulses(feedback, [5e-9] * feedback.size, vdd, 0.1e-9)
    stop = float(f"{reference[-1] + REF_PERIOD:.4e}")
    lines = deck_head(corner, "PFD reset delay and window threshold")
    lines += [
        "xbias ibn_cp ibn_ring ibn_win ibp_amp v_lo v_mid v_hi vdd 0 bias",
        "xlr ibn_ring ibn_ring 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        f"vref ref_src 0 pulse(0 {vdd} {REF_FIRST:.4e} {REF_EDGE:.4e} {REF_EDGE:.4e} 9.5n 20n)",
        "rref ref_src ref_in 50",
        f"vfb fb_src 0 {pwl(fb_points)}",
        "rfb fb_src fb 100",
        "vboth both_edges 0 0",
        "xpfd ref_in fb both_edges up upb dn dnb vdd 0 pfd",
        "xwin up dn ref_in fb ibn_win win rise seq vdd 0 window",
        "* pump at code 4 into the filter",
        f"vcode2 code2 0 {vdd}",
        "vzero zero 0 0",
        f"venable enable 0 {vdd}",
        "xcp up upb dn dnb code2 zero zero zero enable ibn_cp ibp_amp vctrl vdd 0 cp",
        "xlf vctrl zero zero zero zero v_lo v_mid v_hi vdd 0 lf",
        f"cring vctrl 0 {RING_VCTRL_STANDIN:.4g}",
        "* logic inputs",
        "xbw win 0 0 vdd vdd win_l sky130_fd_sc_hd__buf_2",
        "xbr rise 0 0 vdd vdd rise_l sky130_fd_sc_hd__buf_2",
        "xbs seq 0 0 vdd vdd seq_l sky130_fd_sc_hd__buf_2",
        "xbf fb 0 0 vdd vdd fb_l sky130_fd_sc_hd__buf_2",
        f".ic v(vctrl)={0.85 * vdd / 1.8:.4f} v(xlf.c1top)={0.85 * vdd / 1.8:.4f}",
    ]
    lines += control_head()
    lines += [f"tran 10p {stop:.4e} 0 20p",
              "wrdata detector.txt v(ref_in) v(fb) v(up) v(dn) v(win)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def pair_comparisons(reference, feedback, count):
    """Rising edges of each comparison, in order; a missing edge fails."""
    if reference.size != count or feedback.size != count:
        raise BenchError(f"{reference.size} reference and {feedback.size} feedback edges for {count} comparisons")
    if np.any(np.abs(feedback - reference) > REF_PERIOD / 4):
        raise BenchError("a feedback edge is not next to its reference edge")
    return feedback - reference


def reset_delay(up_intervals, dn_intervals, around):
    """Overlap of the up and down pulses that start near one comparison."""
    def pulse(intervals, name):
        starts, ends = intervals
        near = np.flatnonzero(np.abs(starts - around) < 2e-9)
        if near.size != 1:
            raise BenchError(f"{near.size} {name} pulses at the comparison at {around:.4g} s")
        return starts[near[0]], ends[near[0]]

    up_start, up_end = pulse(up_intervals, "up")
    dn_start, dn_end = pulse(dn_intervals, "down")
    overlap = min(up_end, dn_end) - max(up_start, dn_start)
    if overlap <= 0:
        raise BenchError("the up and down pulses do not overlap at zero phase error")
    return overlap


def window_threshold(offsets, inside):
    """Threshold on one side from growing offsets: the midpoint between the
    largest offset inside and the smallest outside."""
    offsets = np.abs(np.asarray(offsets, dtype=float))
    inside = np.asarray(inside, dtype=bool)
    order = np.argsort(offsets)
    offsets, inside = offsets[order], inside[order]
    if not inside.any() or inside.all():
        raise BenchError("the window threshold lies outside the offsets tried")
    first_out = int(np.argmin(inside))
    if inside[first_out:].any():
        raise BenchError("an offset inside the window follows one outside it")
    return (offsets[first_out - 1] + offsets[first_out]) / 2


def detector_figures(table, vdd):
    half = vdd / 2
    time = table["time"]
    reference = measure.edge_times(time, table["v(ref_in)"], half)
    feedback = measure.edge_times(time, table["v(fb)"], half)
    offsets = pair_comparisons(reference, feedback, len(DETECTOR_OFFSETS))

    up = measure.high_intervals(time, table["v(up)"], half)
    dn = measure.high_intervals(time, table["v(dn)"], half)
    # the first comparison clears the state the detector powered up in
    delay = reset_delay(up, dn, reference[1])

    samples = np.maximum(reference, feedback) + RESULT_DELAY
    inside = np.interp(samples, time, table["v(win)"]) > half
    lead = np.array(DETECTOR_OFFSETS) > 0
    lag = np.array(DETECTOR_OFFSETS) < 0
    return delay, window_threshold(offsets[lead], inside[lead]), window_threshold(offsets[lag], inside[lag])


# ---------------------------------------------------------------- ring
def divider_input(netlist):
    """Subcircuit div_input with the divider's input clock buffer: the
    devices gated by ck and those gated by their drains, copied from the
    divider in the netlist text."""
    lines, ports = [], None
    for line in netlist.splitlines():
        words = line.split("$", 1)[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "div":
            ports, lines = words[2:], []
        elif ports is not None and words[0].lower().startswith(".ends"):
            break
        elif ports is not None and words[0].lower().startswith("x") and len(words) > 5:
            lines.append(words)
    if ports is None or not lines:
        raise BenchError("no divider subcircuit in the netlist")
    clock, supply, ground = ports[0], ports[-2], ports[-1]
    first = [words for words in lines if words[2] == clock]
    drains = {words[1] for words in first}
    second = [words for words in lines if words[2] in drains]
    if not first or not second:
        raise BenchError("the divider has no two-stage input buffer on its clock")
    body = [" ".join(words) for words in first + second]
    return [f".subckt div_input {clock} {supply} {ground}"] + body + [".ends div_input"]


def ring_timing(period_slow):
    """Lead, plateau, settling time and time step of a band's run, from an
    estimate of its slowest period."""
    plateau = RING_PLATEAU_PERIODS * period_slow
    return {"lead": RING_LEAD_PERIODS * period_slow,
            "plateau": plateau,
            "settle": plateau / 2,
            "step": period_slow / (RING_SPEEDUP * RING_STEPS_PER_CYCLE)}


def ring_deck(corner, band, period_slow, levels=RING_LEVELS, whole_divider=True):
    """One band's tuning run. Without the whole divider, ck drives a copy
    of the divider's input buffer, which is all the load that ck sees."""
    vdd = corner.vdd
    timing = ring_timing(period_slow)
    lead, plateau = timing["lead"], timing["plateau"]
    points = [(0.0, 0.85), (lead, 0.85)]
    for k, level in enumerate(levels):
        points += [(lead + k * plateau + 0.1e-9, level), (lead + (k + 1) * plateau, level)]
    stop = float(f"{lead + len(levels) * plateau:.4e}")
    load = "the divider" if whole_divider else "the divider's input"
    lines = deck_head(corner, f"ring tuning of band {band} with {load} and the output buffer as load")
    lines += [f"vsweep vsweep 0 {pwl(points)}", "rvctrl vsweep vctrl 1k"]
    lines += ring_with_loads(corner, band, whole_divider)
    probes = "v(ck) v(fb)" if whole_divider else "v(ck)"
    lines += control_head()
    step = timing["step"]
    lines += [f"tran {step / 2:.4e} {stop:.4e} 0 {step:.4e}",
              f"wrdata ring_{band}.txt {probes}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def ring_with_loads(corner, band, whole_divider=True):
    """The ring in one band from the bias block, loaded by the divider (or
    a copy of its input buffer), the output buffer and the spine's buffer."""
    vdd = corner.vdd
    ratio_bits = [vdd * ((RING_RATIO >> bit) & 1) for bit in range(5)]
    lines = [f"vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1)}" for bit in range(4)]
    if whole_divider:
        lines += [f"vp{bit} p{bit} 0 {ratio_bits[bit]}" for bit in range(5)]
        lines += ["xdiv ck p4 p3 p2 p1 p0 fb vdd 0 div"]
    else:
        lines += divider_input(corner.netlist.read_text())
        lines += ["xdivin ck vdd 0 div_input"]
    lines += [
        "xbias ibn_cp ibn_ring ibn_win ibp_amp v_lo v_mid v_hi vdd 0 bias",
        "vpreset preset_l 0 0",
        "xb_preset preset_l 0 0 vdd vdd preset_en sky130_fd_sc_hd__buf_2",
        "xring vctrl band3 band2 band1 band0 ibn_ring preset_en ck ckb vdd 0 ring",
        "xobuf ck ckb clk_out vdd 0 obuf",
        "xspine clk_out 0 0 vdd vdd spine sky130_fd_sc_hd__clkbuf_16",
        "cw_spine clk_out 0 50f",
        "* The other bias outputs sit on high resistors, with which the operating",
        "* point converges at ss_hot where diode loads did not.",
        "rcp ibn_cp 0 1meg",
        "rwin ibn_win 0 1meg",
        "ramp ibp_amp vdd 1meg",
        "* One ring node pulled low starts the ring at once. ck and ckb are held",
        "* at the rails too, because the divider's operating point with ck at half",
        "* rail does not converge at ss_hot.",
        f".ic v(xring.a1)=0 v(ck)=0 v(ckb)=1.7",
    ]
    return lines


def ring_lag_deck(corner, band, level, frequency, tone, name, sign=1):
    """The ring held at level in one band, where it runs near frequency,
    with a small sine on vctrl from LAG_LEAD on, inverted for sign -1."""
    step = 1 / (frequency * LAG_STEPS_PER_CYCLE)
    stop = float(f"{lag_span(tone)[1] + 2e-9:.4e}")
    lines = deck_head(corner, f"ring lag behind a {tone / 1e6:.2f} MHz sine on vctrl, band {band} at {level:.3f} V")
    lines += [f"vsine vsine 0 sin({level:.4f} {sign * LAG_AMPLITUDE:.4f} {tone:.6e} {LAG_LEAD:.4e})",
              f"rvctrl vsine vctrl {LAG_SOURCE_OHM:g}"]
    lines += ring_with_loads(corner, band, whole_divider=True)
    lines += control_head()
    lines += [f"tran {step / 2:.4e} {stop:.4e} 0 {step:.4e}",
              f"wrdata {name}.txt v(ck) v(vctrl) v(vsine)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def lag_span(tone):
    """Start and end of the fitted span: one whole period of the tone after
    the control path's start-up has died away."""
    start = LAG_LEAD + LAG_SETTLE
    return start, start + LAG_PERIODS / tone


def plateau_frequencies(ck_edges, period_slow, levels=RING_LEVELS):
    """Frequency over the settled half of each plateau."""
    timing = ring_timing(period_slow)
    found = []
    for k, level in enumerate(levels):
        start = timing["lead"] + k * timing["plateau"]
        edges = measure.window(ck_edges, start + timing["settle"], start + timing["plateau"])
        if edges.size < RING_PERIODS_MIN + 1:
            raise BenchError(f"{max(edges.size - 1, 0)} ring periods at vctrl = {level} V, "
                             f"{RING_PERIODS_MIN} needed")
        frequency, _ = measure.mean_frequency(edges)
        found.append(frequency)
    return found


def divider_delay(ck_edges, fb_edges, ratio):
    """Delay from the ck edge that ends each count to its fb edge, with
    every whole count checked against the ratio. The delay must stay below
    a ck period, which the check of the count confirms."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    ck_edges = np.asarray(ck_edges, dtype=float)
    fb = fb_edges[fb_edges > ck_edges[0]] if ck_edges.size else fb_edges
    if fb.size < 3:
        raise BenchError(f"{fb.size} feedback edges in the ring run, three needed")
    counts = measure.cycles_per_period(ck_edges, fb)[1:]
    if np.any(counts != ratio):
        raise BenchError(f"the divider counted {sorted(set(counts.tolist()))}, not {ratio}")
    before = np.searchsorted(ck_edges, fb[1:]) - 1
    return float(np.median(fb[1:] - ck_edges[before]))


def run_ring_lag(corner, folder, band, level, frequency, tone, name):
    """Lag (degrees) of the ring's frequency behind vctrl at the tone, the
    tone's gain (Hz/V), the ring's capacitance on vctrl (F) and the two
    runs' CPU seconds."""
    jobs, stop = [], None
    for sign, suffix in ((1, "plus"), (-1, "minus")):
        text, stop = ring_lag_deck(corner, band, level, frequency, tone, f"{name}_{suffix}", sign)
        jobs.append((text, folder, f"{name}_{suffix}"))
    seconds = sum(cpu for _, cpu in deck.run_many(jobs))
    tables = {suffix: measure.read_table(folder / f"{name}_{suffix}.txt", ["v(ck)", "v(vctrl)", "v(vsine)"],
                                         until=stop)
              for suffix in ("plus", "minus")}
    edges = {suffix: measure.edge_times(table["time"], table["v(ck)"], corner.vdd / 2)
             for suffix, table in tables.items()}
    plus = tables["plus"]
    start, end = lag_span(tone)
    lag, gain = frequency_lag(edges["plus"], edges["minus"], plus["time"], plus["v(vctrl)"], tone, start, end)
    load = input_capacitance(plus["time"], plus["v(vsine)"], plus["v(vctrl)"], LAG_SOURCE_OHM, tone, start, end)
    return {"lag_deg": lag, "gain": gain, "c_vctrl": load, "cpu_s": seconds}


# ---------------------------------------------------------------- ngspice output
def echoed(log, tag, fields):
    rows = []
    for line in log.splitlines():
        parts = line.split()
        if parts and parts[0] == tag:
            if len(parts) != fields + 1:
                raise BenchError(f"garbled line {line!r}")
            rows.append(parts[1:])
    if not rows:
        raise BenchError(f"no {tag} line in the log")
    return rows


def number(text):
    if not re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", text):
        raise BenchError(f"{text!r} is not a number")
    return float(text)


# ---------------------------------------------------------------- runs
def run_pump(corner, folder, results):
    log, _ = deck.run_ngspice(pump_deck(corner), folder, "pump")
    rows = echoed(log, "ladder", 3)
    results.ladder = dict(zip(("v_lo", "v_mid", "v_hi"), (number(value) for value in rows[-1])))
    for gear in GEARS:
        for code in CODES:
            table = measure.read_table(folder / f"pump_{gear}_{code}.txt", ["i(vhold)"],
                                       until=pump_stop())
            up, dn, _ = pump_currents(table["time"], table["i(vhold)"])
            results.currents[(gear, "up", code)] = up
            results.currents[(gear, "dn", code)] = dn


def run_filter(corner, folder, results):
    log, _ = deck.run_ngspice(filter_deck(corner), folder, "filter")
    values = {}
    for gear, frequency, real, imaginary in echoed(log, "admittance", 4):
        values.setdefault(gear, []).append((number(frequency), complex(number(real), number(imaginary))))
    for gear in GEARS:
        points = values.get(gear, [])
        if len(points) != len(FILTER_FREQUENCIES):
            raise BenchError(f"{len(points)} admittance points in the {gear} gear")
        frequencies, admittances = zip(*points)
        r, c1, c2 = filter_values(frequencies, admittances)
        if gear == "wide":
            results.r_wide, results.c1, results.c2 = r, c1, c2
        else:
            results.r_narrow = r


def run_detector(corner, folder, results):
    text, stop = detector_deck(corner)
    deck.run_ngspice(text, folder, "detector")
    table = measure.read_table(folder / "detector.txt", ["v(ref_in)", "v(fb)", "v(up)", "v(dn)", "v(win)"],
                               until=stop)
    results.pfd_reset_delay, results.window_lead, results.window_lag = detector_figures(table, corner.vdd)


def run_ring_band(corner, folder, band, period_slow):
    """One band's tuning curve and, in the divider bands, the divider's
    delay; run once more with longer plateaus if a plateau held too few
    periods."""
    whole = band in DIVIDER_BANDS
    probes = ["v(ck)", "v(fb)"] if whole else ["v(ck)"]
    for attempt in range(2):
        text, stop = ring_deck(corner, band, period_slow, whole_divider=whole)
        deck.run_ngspice(text, folder, f"ring_{band}")
        table = measure.read_table(folder / f"ring_{band}.txt", probes, until=stop)
        half = corner.vdd / 2
        ck = measure.edge_times(table["time"], table["v(ck)"], half)
        try:
            frequencies = plateau_frequencies(ck, period_slow)
        except BenchError:
            if attempt:
                raise
            period_slow *= 1.6
            continue
        if not whole:
            return frequencies, None
        fb = measure.edge_times(table["time"], table["v(fb)"], half)
        return frequencies, divider_delay(ck, fb, RING_RATIO)


def run_ring_chain(corner, folder, bands, results):
    """Bands in order, each run sized from the band before."""
    period_slow = None
    previous = None
    for band in bands:
        if period_slow is None:
            period_slow = RING_FIRST_PERIOD * RING_BAND_GROWTH ** band
        else:
            period_slow = 1 / min(results.frequencies[previous]) * RING_BAND_GROWTH ** (band - previous)
        frequencies, delay = run_ring_band(corner, folder, band, period_slow)
        results.frequencies[band] = frequencies
        if delay is not None:
            results.div_delays[band] = delay
        previous = band


def run_jobs(jobs, workers):
    """Run the jobs on a few workers; the first failure cancels those not started."""
    pool = ThreadPoolExecutor(max_workers=workers)
    futures = [pool.submit(job) for job in jobs]
    try:
        for future in as_completed(futures):
            future.result()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def run_blocks(corner, folder, workers=3):
    """Every block run on a few workers. The detector run is the longest
    single run, so it starts first, beside the two ring chains; the pump and
    filter runs follow it. On two workers the second chain waited for the
    detector: the model bench took 4.8 minutes at tt in CI, and 2.7 on three
    (signoff sim, beside two loop benches)."""
    folder.mkdir(parents=True, exist_ok=True)
    results = BlockResults(corner.name, corner.vdd)
    jobs = [lambda: run_detector(corner, folder, results),
            lambda: run_ring_chain(corner, folder, BANDS[0::2], results),
            lambda: run_ring_chain(corner, folder, BANDS[1::2], results),
            lambda: run_pump(corner, folder, results),
            lambda: run_filter(corner, folder, results)]
    run_jobs(jobs, workers)
    if sorted(results.div_delays) != sorted(DIVIDER_BANDS):
        raise BenchError(f"divider delay measured in bands {sorted(results.div_delays)}")
    results.div_delay = float(np.median(list(results.div_delays.values())))
    return results
