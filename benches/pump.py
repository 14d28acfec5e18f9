#!/usr/bin/env python3
# ------------------------------------------------------------------------
# pump.py   static phase error and reference spur, narrow gear
# ------------------------------------------------------------------------

import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import blockruns
import loopdeck as deck
import measure
from loopdeck import BenchError

# ---------------------------------------------------------------- settings
REF_FREQUENCY = 50e6
PERIOD        = 1 / REF_FREQUENCY
CODE          = 4

# The middle of the window is searched first, from a first guess of its zero,
# and then the two ends side by side, one ngspice session each, each from the
# middle's zero and slope moved by the difference of the first guesses. The
# guesses lie inside the nominal runs' zeros at tt, ss_hot and ff_cold (pump
# bench, CI run of the tree with the drawn pump: 0.85 V -69 to +13 ps, 0.5 V
# +25 to +64 ps, 1.2 V -129 to -46 ps). Started from the guesses alone, the
# ends missed a pump whose zero lies 1.4 ns out (tests/faults/
# cp_idle_sink_on_dn.patch) and the bench gave no value.
LEVELS = (0.85, 0.5, 1.2)
FIRST_ZERO = {0.85: -20e-12, 0.5: 50e-12, 1.2: -85e-12}

# reference and feedback edges
REF_START       = 2.5e-9
REF_EDGE        = 0.5e-9
FB_EDGE         = 0.1e-9
FB_EARLIEST     = 0.5e-9
# source to fb through the two inverters at tt, for the first run only
FB_DRIVER_DELAY = 90e-12

# measured cycles
CYCLES      = 2
# a cycle's window opens this long before the earlier edge of its comparison
IDLE_LEAD   = 1e-9
STOP_MARGIN = 0.5e-9
MAX_STEP    = 100e-12

# search
RUNS_PER_LEVEL = 6
LEAST_STEP     = 5e-12
TOLERANCE      = 2e-12
# Near the zero both pulse widths move with the offset, UP lengthening as DN
# shortens, so the net charge changes by 32 to 44 uA times the offset there
# (0.85 V, the three corners), against the narrow gear's 25 uA far from it.
FIRST_SLOPE    = 40e-6

# The ring's gain falls from band to band by design, because each band bit
# removes ring current in proportion to the capacitance it adds, and the ring
# bench's curves (schematic) gave band 0 the largest slope at every corner.
KVCO_BAND   = 0
KVCO_LEVELS = tuple(round(0.5 + 0.1 * k, 2) for k in range(8))

# The ring in the charge runs only loads vctrl. Its V-to-I stage sits ahead
# of the band switches, so its gate is the same load in every band, and the
# slowest band keeps the time step of the runs longest.
LOAD_BAND = 15

# The filter's C2 is trimmed for 1.3 pF on vctrl with this much of the pump,
# switches, resistor and the ring's gate (lf.spice, C2).
VCTRL_PARASITIC = 0.28e-12
C1_PARTS        = ("xc1_1", "xc1_2", "xc1_3", "xc1_4")

COLUMNS = ["v(ref_in)", "v(fb)", "v(vctrl)", "v(xlf.c1top)"]
ERRORS  = re.compile(r"^\s*Error|fatal|Timestep too small|Cannot recover|Unable to open input file"
                     r"|simulation\(s\) aborted")


# ---------------------------------------------------------------- charge deck
def charge_deck(corner, level=LEVELS[0]):
    """PFD, window detector, pump, filter and the ring in the narrow gear,
    with the reference from the pin and the feedback from a copy of the
    divider's output stage. The filter's capacitors start at the level."""
    vdd = corner.vdd
    controls = {"both_edges": 0, "code2": (CODE >> 2) & 1, "code1": (CODE >> 1) & 1, "code0": CODE & 1,
                "narrow": 1, "enable": 1, "preset_l": 0, "preset1": 0, "preset0": 0}
    controls.update({f"band{bit}": (LOAD_BAND >> bit) & 1 for bit in range(4)})
    sources = "\n".join(f"v{name:<10} {name:<10} 0 {level * vdd:.4f}" for name, level in controls.items())
    return f"""* levelgear pump bench, narrow gear, code {CODE}, {corner.name}
.include {corner.header}
.include {corner.netlist}
.param level={level} fb_delay={REF_START:.4e}

* ---------------------------------------------------------------- supply and controls
vdd vdd 0 {vdd}
{sources}

* ---------------------------------------------------------------- reference and feedback
vref  ref_source 0 pulse(0 {vdd} {REF_START:.4e} {REF_EDGE:.4e} {REF_EDGE:.4e} {PERIOD / 2 - REF_EDGE:.4e} {PERIOD:.4e})
rref  ref_source ref_in 50
vfb   fb_source  0 pulse(0 {vdd} {{fb_delay}} {FB_EDGE:.4e} {FB_EDGE:.4e} {PERIOD / 2 - FB_EDGE:.4e} {PERIOD:.4e})
xfb1n fb_b fb_source 0   0   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xfb1p fb_b fb_source vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
xfb2n fb   fb_b      0   0   sky130_fd_pr__nfet_01v8 w=2    l=0.15 as=0.58  ad=0.58  ps=4.58 pd=4.58
xfb2p fb   fb_b      vdd vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 as=1.16  ad=1.16  ps=8.58 pd=8.58

* ---------------------------------------------------------------- blocks
xbias   ibn_cp ibn_ring ibn_win ibp_amp v_lo v_mid v_hi vdd 0 bias
xpfd    ref_in fb both_edges up upb dn dnb vdd 0 pfd
xwindow up dn ref_in fb ibn_win win rise seq vdd 0 window
xcp     up upb dn dnb code2 code1 code0 narrow enable ibn_cp ibp_amp vctrl vdd 0 cp
xlf     vctrl narrow preset1 preset0 preset_en v_lo v_mid v_hi vdd 0 lf
xring   vctrl band3 band2 band1 band0 ibn_ring preset_en ck ckb vdd 0 ring
xb_preset preset_l 0 0 vdd vdd preset_en sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- logic inputs
xb_fb   fb   0 0 vdd vdd clk_fb_l sky130_fd_sc_hd__buf_2
xb_win  win  0 0 vdd vdd win_l    sky130_fd_sc_hd__buf_2
xb_rise rise 0 0 vdd vdd rise_l   sky130_fd_sc_hd__buf_2
xb_seq  seq  0 0 vdd vdd seq_l    sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- wire estimates of the top
cw_ref_in   ref_in   0 12f
cw_fb       fb       0 8f
cw_ck       ck       0 6f
cw_ckb      ckb      0 6f
cw_up       up       0 4f
cw_upb      upb      0 4f
cw_dn       dn       0 4f
cw_dnb      dnb      0 4f
cw_win      win      0 3f
cw_rise     rise     0 3f
cw_seq      seq      0 3f
cw_ibn_cp   ibn_cp   0 5f
cw_ibn_ring ibn_ring 0 5f
cw_ibn_win  ibn_win  0 5f
cw_ibp_amp  ibp_amp  0 5f
cw_v_lo     v_lo     0 5f
cw_v_mid    v_mid    0 5f
cw_v_hi     v_hi     0 5f

* ---------------------------------------------------------------- start state
* The replica's idle node only gets a node set, so it starts at its own
* offset from vctrl; held at vctrl it took four cycles to settle. One ring
* node is pulled low to start the ring at once.
.ic v(vctrl)={{level}} v(xlf.c1top)={{level}} v(xring.a1)=0
.nodeset v(xcp.vidle)={{level}}

* The PFD's flip-flops can take either state at the operating point. A DN
* latched from the start pulled vctrl down by 60 mV at 1.2 V before the
* first reference edge, so the reset node is held low through it.
.ic v(xpfd.reset_b)=0

* The net charge of a cycle is a few hundred attocoulombs against picocoulombs
* on C1, and the default charge tolerance of 10 fC left it wrong by up to 1 fC.
.options chgtol=1e-16 klu
.end
"""


# ---------------------------------------------------------------- ngspice session
class Session:
    """One ngspice process fed through a pipe, so the deck's devices are
    set up once for every run of the search. Each step of commands ends
    by writing a marker file, which the bench waits for."""

    def __init__(self, text, folder, name):
        folder.mkdir(parents=True, exist_ok=True)
        self.folder, self.name, self.steps = folder, name, 0
        (folder / f"{name}.sp").write_text(text)
        self.log = folder / f"{name}.log"
        with self.log.open("w") as handle:
            self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=folder, text=True,
                                            stdin=subprocess.PIPE, stdout=handle, stderr=subprocess.STDOUT)
        self.send(["set noaskquit", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                   "option numdgt=12"])

    def send(self, commands):
        try:
            self.process.stdin.write("\n".join(commands) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"ngspice stopped; see {self.log}")

    def step(self, commands):
        self.steps += 1
        marker = self.folder / f"{self.name}_{self.steps}.done"
        marker.unlink(missing_ok=True)
        self.send(commands + [f"echo done > {marker.name}"])
        while not marker.exists():
            if self.process.poll() is not None:
                raise BenchError(f"ngspice stopped (exit {self.process.returncode}); see {self.log}")
            time.sleep(0.05)

    def close(self):
        self.send(["quit"])
        self.process.stdin.close()
        code = self.process.wait()
        text = self.log.read_text(errors="replace")
        if code != 0:
            raise BenchError(f"ngspice exited with {code}; see {self.log}")
        for line in text.splitlines():
            if ERRORS.search(line):
                raise BenchError(f"ngspice error: {line.strip()}; see {self.log}")
        return text


# ---------------------------------------------------------------- one run
class ChargeRuns:
    """Runs of the charge deck at one level, each at one feedback delay."""

    def __init__(self, session, corner, level=LEVELS[0]):
        self.session, self.corner = session, corner
        self.stop = REF_START + REF_EDGE / 2 - IDLE_LEAD + CYCLES * PERIOD + STOP_MARGIN
        self.count = 0
        self.level = level
        self.c1 = self.c2 = 0.0

    def set_level(self, level):
        parts = " + ".join(f"@c.xlf.{part}.c1[capacitance]" for part in C1_PARTS)
        capacitors = f"caps_{level:.2f}.txt"
        change = [f"alterparam level={level}", "reset"] if level != self.level else []
        self.session.step(change + [f"let c1_total = {parts}", "let c2_mim = @c.xlf.xc2.c1[capacitance]",
                                    f"echo $&c1_total $&c2_mim > {capacitors}"])
        try:
            c1, c2 = (float(value) for value in (self.session.folder / capacitors).read_text().split())
        except (OSError, ValueError):
            raise BenchError(f"the filter's capacitances were not read; see {self.session.log}")
        self.c1, self.c2 = c1, c2 + VCTRL_PARASITIC
        self.level = level

    def run(self, delay):
        if delay < FB_EARLIEST:
            raise BenchError(f"the feedback would lead the reference by more than "
                             f"{(REF_START - FB_EARLIEST) * 1e9:.1f} ns at {self.level} V")
        self.count += 1
        table = self.session.folder / f"run{self.count}.txt"
        table.unlink(missing_ok=True)
        vdd = self.corner.vdd
        self.session.step([
            f"alter @vfb[pulse] = [ 0 {vdd} {delay:.6e} {FB_EDGE:.4e} {FB_EDGE:.4e} "
            f"{PERIOD / 2 - FB_EDGE:.4e} {PERIOD:.4e} ]",
            "destroy all",
            f"tran 5p {self.stop:.6e} 0 {MAX_STEP:.4e}",
            f"wrdata {table.name} {' '.join(COLUMNS)}",
        ])
        if not table.is_file():
            raise BenchError(f"the run at {self.level} V wrote no table; see {self.session.log}")
        return measure_run(measure.read_table(table, COLUMNS, until=self.stop), vdd, self.c1, self.c2)


def measure_run(table, vdd, c1, c2):
    """Mean offset at the PFD's inputs, net charge of the last cycle, and
    vctrl's tone at the reference frequency over the last cycle, its phase
    taken from the reference edge."""
    time = table["time"]
    reference = measure.edge_times(time, table["v(ref_in)"], vdd / 2)
    feedback = measure.edge_times(time, table["v(fb)"], vdd / 2)
    offsets = measure.edge_offsets(reference, feedback)
    if offsets.size < CYCLES:
        raise BenchError(f"{offsets.size} comparisons in the run, {CYCLES} needed")
    first = min(reference[0], reference[0] + offsets[0]) - IDLE_LEAD
    charge = measure.stored_charge(table["v(xlf.c1top)"], table["v(vctrl)"], c1, c2)
    net = measure.charge_per_cycle(time, charge, first, PERIOD, CYCLES)[-1]

    # vctrl drifts by the net charge and by its settling, both removed as a
    # straight line between the means of the last two cycles
    means = [measure.mean_over(time, table["v(vctrl)"], first + k * PERIOD, first + (k + 1) * PERIOD)
             for k in (CYCLES - 2, CYCLES - 1)]
    ripple = measure.tone(time, table["v(vctrl)"], REF_FREQUENCY, reference[CYCLES - 1] - IDLE_LEAD,
                          slope=(means[1] - means[0]) / PERIOD)
    return float(offsets.mean()), float(net), ripple


# ---------------------------------------------------------------- search at one level
def search(runs, level, offset, current, delay_shift):
    """Feedback offset of zero net charge at one level, by a secant on
    short runs. Returns the zero, the slope, vctrl's ripple at the zero, and
    the runs' offsets and charges.

    The tone is interpolated to the zero from the two nearest runs, because
    a residual charge of 1 ps at 40 uA adds a settling step on C2 as large
    as the ripple itself."""
    runs.set_level(level)
    offsets, charges, ripples = [], [], []
    for _ in range(RUNS_PER_LEVEL):
        measured, net, ripple = runs.run(offset + delay_shift)
        delay_shift += offset - measured
        offsets.append(measured)
        charges.append(net)
        ripples.append(ripple)
        offset = measure.next_offset(offsets, charges, current, LEAST_STEP)
        if len(offsets) >= 2 and min(abs(offset - x) for x in offsets) < TOLERANCE:
            zero, slope = measure.secant(offsets, charges)
            ripple = abs(measure.at_zero(offsets, ripples, zero))
            return zero, slope, ripple, offsets, charges, delay_shift
    raise BenchError(f"no zero-charge offset within {TOLERANCE * 1e12:.1f} ps after {RUNS_PER_LEVEL} runs "
                     f"at {level} V (offsets {[round(x * 1e12, 2) for x in offsets]} ps, charges "
                     f"{[round(q * 1e15, 4) for q in charges]} fC)")


# ---------------------------------------------------------------- ring gain
def start_ring_gain(corner, folder):
    """Start the ring run of the band's tuning curve; ring_gain reads it."""
    text, stop = blockruns.ring_deck(corner, KVCO_BAND, blockruns.RING_FIRST_PERIOD, KVCO_LEVELS,
                                     whole_divider=False)
    return deck.start_many([(text, folder, "kvco")]), stop


def ring_gain(corner, folder, started, stop):
    """Largest slope of the band's tuning curve over the control window."""
    deck.finish_many(started)
    table = measure.read_table(folder / f"ring_{KVCO_BAND}.txt", ["v(ck)"], until=stop)
    edges = measure.edge_times(table["time"], table["v(ck)"], corner.vdd / 2)
    frequencies = blockruns.plateau_frequencies(edges, blockruns.RING_FIRST_PERIOD, KVCO_LEVELS)
    return measure.tuning_gain(KVCO_LEVELS, frequencies), frequencies


# ---------------------------------------------------------------- figures
def mismatch_sample(environment=os.environ):
    """The sample's seed, or an empty string for the nominal run."""
    return environment.get("SIGNOFF_SEED", "").strip()


def figure_lines(results, kvco, count):
    """The bench's figures from the zero and ripple at each level. With no
    ring gain, as in a mismatch sample, the ripple and spur are left out."""
    spurs = {} if kvco is None else {level: measure.spur_dbc(kvco, ripple, REF_FREQUENCY)
                                     for level, (_, ripple) in results.items()}
    lines = []
    for level in sorted(results):
        zero, ripple = results[level]
        tag = f"{level:.2f}".replace(".", "v")
        lines.append(f"phase_error_{tag}_ps = {zero * 1e12:.3f}")
        if spurs:
            lines += [f"ripple_{tag}_mv = {ripple * 1e3:.4f}", f"spur_{tag}_dbc = {spurs[level]:.2f}"]
    if spurs:
        lines += [f"kvco_band = {KVCO_BAND}", f"kvco_mhz_per_v = {kvco / 1e6:.1f}"]
    lines.append(f"charge_runs = {count}")
    lines.append(f"phase_error_ps = {measure.worst([zero for zero, _ in results.values()]) * 1e12:.3f}")
    if spurs:
        lines.append(f"spur_dbc = {max(spurs.values()):.2f}")
    return lines


# ---------------------------------------------------------------- bench
def main():
    corner = deck.Corner.from_environment()
    folder = corner.folder / "pump"

    # A mismatch sample feeds only the phase rows, so it skips the ring
    # gain run that the spur alone needs.
    # The ring gain run goes beside the charge runs.
    seed = mismatch_sample()
    kvco, ring = None, None
    if seed:
        print(f"pump: mismatch sample {seed}, static phase error only, no ring gain run or spur")
    else:
        print("pump: nominal run, static phase error, ring gain and reference spur")
        ring = start_ring_gain(corner, folder / "kvco")

    delay_shift = REF_START + REF_EDGE / 2 - FB_EDGE / 2 - FB_DRIVER_DELAY
    sessions = {}
    try:
        for level in LEVELS:
            tag = f"{level:.2f}".replace(".", "v")
            sessions[level] = ChargeRuns(Session(charge_deck(corner, level), folder / f"charge_{tag}", "charge"),
                                         corner, level)
        first = LEVELS[0]
        found = {first: search(sessions[first], first, FIRST_ZERO[first], FIRST_SLOPE, delay_shift)}
        zero, slope, _, _, _, shift = found[first]
        with ThreadPoolExecutor(max_workers=len(LEVELS) - 1) as pool:
            searches = {level: pool.submit(search, sessions[level], level,
                                           zero + FIRST_ZERO[level] - FIRST_ZERO[first], slope, shift)
                        for level in LEVELS[1:]}
            found.update({level: future.result() for level, future in searches.items()})
    except BaseException:
        for runs in sessions.values():
            runs.session.process.kill()
            runs.session.process.wait()
        if ring is not None:
            deck.stop_many(ring[0])
        raise
    results = {}
    for level in LEVELS:
        sessions[level].session.close()
        zero, slope, ripple, offsets, charges, _ = found[level]
        results[level] = (zero, ripple)
        print(f"{level:.2f} V: offsets {', '.join(f'{x * 1e12:.2f}' for x in offsets)} ps, net charges "
              f"{', '.join(f'{q * 1e15:.4f}' for q in charges)} fC, slope {slope * 1e6:.2f} uA")
    count = sum(runs.count for runs in sessions.values())

    if ring is not None:
        kvco, frequencies = ring_gain(corner, folder / "kvco", *ring)
        curve = ", ".join(f"{level:.1f} V {f / 1e6:.1f}" for level, f in zip(KVCO_LEVELS, frequencies))
        print(f"ring band {KVCO_BAND} (MHz): {curve}")

    for line in figure_lines(results, kvco, count):
        print(line)
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_min = {sum(usage.ru_utime + usage.ru_stime for usage in used) / 60:.2f}")


if __name__ == "__main__":
    deck.run_bench(main, "pump")
