# ------------------------------------------------------------------------
# loopdeck.py   closed-loop deck writer shared by the loop benches
# ------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

import measure

# Benches beside the loop bench run at a lower priority, so that on a shared machine
# the loop's locked runs, the longest path of a sign-off run, keep their cores.
SIDE_NICE = 5

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "levelgear.spice"
STANDIN_DIR = ROOT / "benches" / "behavioural"
LOGIC_VVP = ROOT / "build" / "logic" / "levelgear_cosim.vvp"
STANDIN_VVP = ROOT / "build" / "logic" / "standin_cosim.vvp"

REF_PERIOD = 20e-9
UNIT_CURRENT = 12.5e-6
KVCO_NOMINAL = 200e6
N_NOMINAL = 15
CURRENT_NOMINAL = 112.5e-6

# blocks whose stand-in lives in the logic's d_cosim instance
COSIM_STANDINS = ("pfd", "window", "div")
SPICE_STANDINS = ("bias", "cp", "lf", "ring", "obuf")
COSIM_NETS = ("ck", "fb", "up", "upb", "dn", "dnb", "win", "rise", "seq")

LOGIC_OUTPUTS = ["both_edges", "narrow", "enable", "code2", "code1", "code0",
                 "band3", "band2", "band1", "band0", "p4", "p3", "p2", "p1", "p0",
                 "preset1", "preset0", "preset_en"]
MONITORS = ["lock", "gear1", "gear0"]
STIMULUS = ["por_n", "rst_n", "we", "addr1", "addr0"] + [f"wdata{bit}" for bit in range(7, -1, -1)]


RELEASE_CYCLE = 9
CTRL_FAST_START = 1 << 6
CTRL_START_NARROW = 1 << 7
BAND_OVERRIDE = 1 << 4
CODE_OVERRIDE = 1 << 3
STEPS_PER_CYCLE = 50
RING_KICK_NODE = "xring.a1"
JITTER_STEPS_PER_CYCLE = 200

COLUMNS = ["v(clk_out)", "v(ref_in)", "v(mon_lock)", "v(mon_gear1)", "v(mon_gear0)", "v(enable_l)"]
PROBES = ["vctrl", "up", "dn", "fb"]
TOP_PORTS = ("ref_in clk_out clk_fb_l win_l rise_l seq_l both_edges_l narrow_l enable_l "
             "code2_l code1_l code0_l band3_l band2_l band1_l band0_l p4_l p3_l p2_l p1_l p0_l "
             "preset1_l preset0_l preset_en_l")


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- corner
@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path
    standins: tuple = field(default_factory=tuple)

    def with_standins(self, standins):
        return replace(self, standins=tuple(standins))

    @classmethod
    def from_environment(cls):
        try:
            header = Path(os.environ["SIGNOFF_HEADER"])
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
            folder = Path(os.environ["SIGNOFF_DIR"])
            vdd = float(os.environ["SIGNOFF_VDD"])
            name = os.environ["SIGNOFF_CORNER"]
        except KeyError as missing:
            raise BenchError(f"signoff variable {missing} is not set")
        for path in (header, netlist):
            if not path.is_file():
                raise BenchError(f"missing {path}")
        requested = os.environ.get("LEVELGEAR_STANDIN", "")
        standins = tuple(block for block in requested.split(",") if block)
        for block in standins:
            if block not in COSIM_STANDINS + SPICE_STANDINS:
                raise BenchError(f"no stand-in for block '{block}'")
        return cls(name, vdd, header, netlist, folder, standins)


# ---------------------------------------------------------------- ngspice
def run_ngspice(deck_text, folder, name):
    return run_many([(deck_text, folder, name)])[0]


def run_many(jobs):
    """Run decks side by side, one ngspice process each.

    Returns the log text and CPU seconds of each job, in order."""
    return finish_many(start_many(jobs))


def start_many(jobs):
    """Start decks side by side, one ngspice process each, without waiting."""
    started = []
    for deck_text, folder, name in jobs:
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / f"{name}.sp"
        log = folder / f"{name}.log"
        deck.write_text(deck_text)
        with log.open("w") as handle:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder,
                                       stdout=handle, stderr=subprocess.STDOUT)
        started.append((process, deck, log))
    return started


def stop_many(started):
    """Stop started decks that are still running, when the bench fails."""
    for process, _, _ in started:
        if process.returncode is None:
            process.kill()
            process.wait()


def finish_many(started):
    """Wait for started decks; the log text and CPU seconds of each, in order."""
    results = []
    for process, deck, log in started:
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        results.append((process.returncode, usage.ru_utime + usage.ru_stime, deck, log))

    outputs = []
    for code, cpu, deck, log in results:
        text = log.read_text(errors="replace")
        if code != 0:
            raise BenchError(f"ngspice failed on {deck} (exit {code}); see {log}")
        for line in text.splitlines():
            # the Icarus shim reports a rejected SPICE step that it had already
            # passed; the step is redone, so this is counted, not fatal
            if "in Icarus Shim VPI" in line:
                continue
            if re.search(r"^\s*Error|fatal|doAnalyses: TRAN:  Timestep too small|Cannot recover"
                         r"|Unable to open input file|mismatched XSPICE/co-simulator", line):
                raise BenchError(f"ngspice error in {deck}: {line.strip()}; see {log}")
        outputs.append((text, cpu))
    return outputs


def printed_values(text, name):
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.M)
    return [float(value) for value in values]


# ---------------------------------------------------------------- top netlist
def top_netlist(corner):
    """The top subcircuit, with stand-in blocks swapped in.

    Stand-ins that live in the d_cosim instance need the detector and
    divider nets at the top level, so those nets become extra ports."""
    text = re.sub(r"\n\+", " ", TOP.read_text())
    kept = []
    for line in text.splitlines():
        match = re.match(r"^x(\w+)\s+(.*\S)\s+(\w+)\s*$", line)
        if match and match.group(3) in corner.standins:
            if match.group(3) in SPICE_STANDINS:
                kept.append(f"x{match.group(1)} {match.group(2)} {match.group(3)}_standin")
            continue
        kept.append(line)
    if "window" in corner.standins:
        kept.insert(-1, "r_standin_ibn_win ibn_win vss 60k")
    text = "\n".join(kept) + "\n"
    if not cosim_standins(corner):
        return text, []
    header = re.search(r"^\.subckt levelgear (.*) vdd vss$", text, re.M)
    ports = header.group(1).split()
    added = [net for net in COSIM_NETS if net not in ports]
    text = text.replace(header.group(0), f".subckt levelgear {' '.join(ports + added)} vdd vss")
    return text, added


def cosim_standins(corner):
    return [block for block in corner.standins if block in COSIM_STANDINS]


def standin_includes(corner):
    return "".join(f".include {STANDIN_DIR / (block + '_standin.spice')}\n"
                   for block in corner.standins if block in SPICE_STANDINS)


# ---------------------------------------------------------------- start state
LADDER = {"v_lo": 12 / 36, "v_mid": 17 / 36, "v_hi": 22 / 36}
C1_NODE = "xtop.xlf.c1top"
RESET_RATIO = 7
REPLICA_NODES = ("ps", "ns")
RUNNING_TIME = 20e-9
QUIET_TIME = 1.5e-6
SNAPSHOT_SKIPPED = {"vdd", "vdd_spine", "ref_source", "0"}
RUNNING_PREFIXES = ("xtop.xring.", "xtop.xdiv.", "xtop.xobuf.", "xspine.", "xtop.xb_fb.")
RUNNING_NODES = {"xtop.ck", "xtop.ckb", "xtop.fb", "clk_out", "clk_fb_l", "xtop.ibn_ring"}
RING_BIAS_NODE = "xtop.ibn_ring"
FLOOR_NODE = "xtop.xring.floor_gate"
VCTRL_NODE = "xtop.vctrl"
# the closed deck's quiet run is repeated this far up to find the nodes that follow vctrl
FOLLOW_STEP = 0.02
# the filter's series path in the narrow gear, as a share of the way from vctrl to C1
FILTER_PATH = {"xtop.xlf.xr1.rb": 0.0, "xtop.xlf.rmid": 0.5, "xtop.xlf.xr2.rb": 0.5}

# The start state is printed from the first time point of every run.
START_PRINT = """let start_v_lo = v(xtop.v_lo)[0]
let start_v_mid = v(xtop.v_mid)[0]
let start_v_hi = v(xtop.v_hi)[0]
let start_vctrl = v(xtop.vctrl)[0]
let start_c1 = v(xtop.xlf.c1top)[0]
let start_preset_en = v(xtop.preset_en)[0]
let start_enable = v(xtop.enable)[0]
let start_up = v(xtop.up)[0]
let start_dn = v(xtop.dn)[0]
print start_v_lo start_v_mid start_v_hi start_vctrl start_c1 start_preset_en start_enable start_up start_dn"""

START_NAMES = ("start_v_lo", "start_v_mid", "start_v_hi", "start_vctrl", "start_c1")
START_NODES = ("xtop.v_lo", "xtop.v_mid", "xtop.v_hi", "xtop.vctrl", "xtop.xlf.c1top", "xtop.preset_en",
               "xtop.enable", "xtop.up", "xtop.dn")


def run_control(tran, table, columns, extra="", bypass=True, keep_all=True):
    """Solver options and the control block of a loop deck: one transient,
    the start state, the table and the point count.

    Unless keep_all is set, only the table's columns and the start state
    are kept, because every vector of the whole deck costs about 28 kB a
    point and six locked runs side by side ran the machine out of memory."""
    save = "" if keep_all else "save " + " ".join(list(columns) + [f"v({node})" for node in START_NODES]) + "\n"
    return f""".options bypass={1 if bypass else 0} klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
{save}{tran}
{START_PRINT}
wrdata {table} {' '.join(columns)}
{extra}let points = length(time)
print points
.endc
.end
"""


def logic_levels(ratio, band, code, narrow, enable, both_edges=False, preset_en=False, preset=0):
    """Logic output levels, 0 or 1, by output name."""
    levels = {"both_edges": int(both_edges), "narrow": int(narrow), "enable": int(enable),
              "preset_en": int(preset_en), "preset1": (preset >> 1) & 1, "preset0": preset & 1}
    levels.update({f"code{bit}": (code >> bit) & 1 for bit in range(3)})
    levels.update({f"band{bit}": (band >> bit) & 1 for bit in range(4)})
    levels.update({f"p{bit}": (ratio >> bit) & 1 for bit in range(5)})
    return levels


def reset_levels():
    return logic_levels(RESET_RATIO, 0, 0, narrow=False, enable=False)


def start_state(corner, vctrl, c1, levels, extra_ports=(), kick="", snapshot=None):
    """.ic on both filter capacitors and .nodeset on the logic-side nets.

    Without the node sets the operating point can settle through gmin
    stepping at a half-rail solution, with the preset switches half on and
    the ladder taps pulled together. With a snapshot (see
    operating_snapshot) every node starts from it instead, the filter's
    two capacitors from the claimed voltages and the nodes that follow
    vctrl moved with them (see following), and the run is started with
    uic."""
    vdd = corner.vdd
    claimed = {probe("vctrl", extra_ports): vctrl}
    if "lf" not in corner.standins:
        claimed[C1_NODE] = c1
    if "cp" not in corner.standins:
        # The replica amplifier has a second operating point with its idle
        # node near 1.35 V (seen at ss_hot), and its 2 pF then dumps charge
        # on vctrl, so the idle node starts at vctrl like the filter.
        claimed["xtop.xcp.vidle"] = vctrl
    text = ["* ---------------------------------------------------------------- start state"]
    if snapshot is not None:
        nodes = {name: value for name, value in snapshot.items() if name not in SNAPSHOT_SKIPPED}
        nodes.update(claimed)
        nodes.update(following(snapshot, vctrl, c1))
        names = list(nodes)
        for first in range(0, len(names), 6):
            text.append(".ic " + " ".join(f"v({name})={nodes[name]:.6f}" for name in names[first:first + 6]))
        return "\n".join(text) + "\n"

    ic = [f"v({name})={value:.5f}" for name, value in claimed.items()]
    if kick:
        ic.append(kick)
    nodes = {}
    for name, level in levels.items():
        nodes[f"{name}_l"] = level * vdd
        nodes[probe(name, extra_ports)] = level * vdd
    if "pfd" not in corner.standins:
        nodes.update({probe("up", extra_ports): 0.0, probe("dn", extra_ports): 0.0,
                      probe("upb", extra_ports): vdd, probe("dnb", extra_ports): vdd})
    if "bias" not in corner.standins:
        nodes.update({f"xtop.{tap}": share * vdd for tap, share in LADDER.items()})
    if "cp" not in corner.standins:
        nodes.update({f"xtop.xcp.{node}": vctrl for node in REPLICA_NODES})
    text.append(".ic " + " ".join(ic))
    names = list(nodes)
    for first in range(0, len(names), 6):
        text.append(".nodeset " + " ".join(f"v({name})={nodes[name]:.4f}" for name in names[first:first + 6]))
    return "\n".join(text) + "\n"


class Snapshot(dict):
    """Node voltages of a start state, with the slope of each quiet node
    against vctrl where a second quiet run measured it (see following)."""

    def __init__(self, values=(), slopes=None):
        super().__init__(values)
        self.slopes = dict(slopes or {})


def follow_slopes(low, high):
    """Volts per volt of vctrl of every quiet node, from quiet runs of one
    deck at two levels."""
    change = high[VCTRL_NODE] - low[VCTRL_NODE]
    if abs(change) < FOLLOW_STEP / 2:
        raise BenchError(f"the quiet runs' vctrl lies {change * 1e3:.2f} mV apart, "
                         f"{FOLLOW_STEP * 1e3:.0f} mV were set")
    return {name: (high[name] - low[name]) / change for name in low
            if name in high and name not in SNAPSHOT_SKIPPED
            and not (name.startswith(RUNNING_PREFIXES) or name in RUNNING_NODES)}


def following(snapshot, vctrl, c1):
    """Quiet nodes moved from the quiet run's vctrl to the claimed one.

    Left at the quiet run's level, 15 to 30 mV from the claim, the pump's
    idle, Miller nulling and switch nodes and the filter's midpoint pulled
    vctrl 3 mV down within 0.3 ns of every restart (tt). Nodes with a
    measured slope move by it, and the filter's series path is placed
    between vctrl and C1, which the claim may set apart."""
    slopes = getattr(snapshot, "slopes", {})
    moved = {}
    if slopes:
        shift = vctrl - snapshot[VCTRL_NODE]
        moved = {name: snapshot[name] + slope * shift for name, slope in slopes.items()
                 if name in snapshot and name not in (VCTRL_NODE, C1_NODE)}
    moved.update({name: vctrl + share * (c1 - vctrl) for name, share in FILTER_PATH.items() if name in snapshot})
    return moved


def operating_snapshot(deck_text, corner, folder, processes=2):
    """Start state of a whole transistor deck, node by node.

    The whole deck's Newton iteration does not converge, and gmin stepping
    then ends in a half-rail state of every kit buffer, with the ladder taps
    pulled together through half-open preset switches. The same happened
    without the ring, divider and output buffer at ss_hot, and the replica
    amplifier there has a second operating point with its idle node near
    1.35 V. The state is therefore put together from two runs side by side,
    neither of which uses gmin stepping. The ring, divider, output buffer
    and spine come from a transient operating point of the whole deck
    (RUNNING_TIME), which leaves the ring running. Every other node comes
    from a transient operating point of the deck without those blocks
    (QUIET_TIME), in which the detector, window detector and pump stay in
    their reset state. QUIET_TIME is long because the bias starts and the
    ladder taps settle through the preset switches' capacitance, and the
    bandgap settled only after about 1 us at ss_hot: at 500 ns its inputs
    were still 9.7 mV apart. The run then starts with every node set by
    .ic, the filter's two capacitors and the replica's idle node at the
    claimed voltage."""
    return operating_snapshots([deck_text], corner, folder, processes)[0]


def operating_snapshots(deck_texts, corner, folder, processes=3):
    """Start states of decks that differ only in the pump's and filter's
    controls. The ring, divider and output buffer come from one running
    snapshot of the first deck, the rest from a quiet run of each, run side
    by side with at most the given number of processes."""
    jobs = snapshot_jobs(deck_texts, folder)
    for first in range(0, len(jobs), processes):
        run_many(jobs[first:first + processes])
    return load_snapshots(folder, len(deck_texts))


def snapshot_jobs(deck_texts, folder):
    """The running run of the first deck, then a quiet run of each deck."""
    if not 1 <= len(deck_texts) <= 3:
        raise BenchError("snapshots are made for one to three decks at a time")
    folder.mkdir(parents=True, exist_ok=True)
    control = """.control
set num_threads=1
optran 0 0 0 {step:.1e} {stop:.1e} 0
tran 1p 1p
set filetype=ascii
write {raw}
.endc"""
    jobs = [(re.sub(r"\.control.*\.endc", control.format(step=10e-12, stop=RUNNING_TIME,
                                                         raw=folder / "running.raw"), deck_texts[0], flags=re.S),
             folder, "running")]

    quiet_top = folder / "quiet_top.spice"
    top = re.sub(r"\n\+", " ", TOP.read_text())
    quiet_top.write_text("\n".join(quiet_line(line) for line in top.splitlines()
                                   if not re.match(r"^x(div|obuf)\s", line)) + "\n")
    for index, deck_text in enumerate(deck_texts):
        text = deck_text.replace(f".include {TOP}", f".include {quiet_top}")
        text = re.sub(r"^xspine .*$", "rquiet_ck xtop.ck 0 1meg\nrquiet_ckb xtop.ckb 0 1meg\n"
                      "rquiet_fb xtop.fb 0 1meg\nrquiet_out clk_out 0 1meg", text, flags=re.M)
        text = re.sub(r" v\(xtop\.xring\.\w+\)=\S+", "", text)
        text = re.sub(r"\.control.*\.endc", control.format(step=100e-12, stop=QUIET_TIME,
                                                           raw=folder / f"quiet{index}.raw"), text, flags=re.S)
        jobs.append((text, folder, f"quiet{index}"))
    return jobs


def quiet_line(line):
    """The ring's line in the quiet deck: its bias diode alone.

    Without it the ring's bias line floats to vdd in the quiet run, and the
    bias generator re-settled to the ring's load for longer than the 150 ns
    warm-up, so the ring kept slowing through the locked runs (0.1% over
    40 ns at ss_hot)."""
    match = re.match(r"^xring\s+(.*\S)\s+ring\s*$", line)
    if match is None:
        return line
    ports = match.group(1).split()
    bias, vss = ports[5], ports[-1]
    return (f"xquiet_ring_bias {bias} {bias} {vss} {vss} sky130_fd_pr__nfet_01v8 w=100 l=1 "
            "as=29 ad=29 ps=200.6 pd=200.6")


def load_snapshots(folder, count, first=0):
    """Snapshots of the running run and each quiet run, merged.

    The ring's floor gate line settles through its 0.2 Mohm filter resistor
    over several microseconds, so the running run leaves it near zero. It
    carries no current once settled, so it starts at the ring's bias line
    of the quiet run, whose diode matches the ring's own."""
    running = read_raw_point(folder / "running.raw")
    snapshots = []
    for index in range(first, first + count):
        snapshot = Snapshot(read_raw_point(folder / f"quiet{index}.raw"))
        bias = snapshot.get(RING_BIAS_NODE)
        snapshot.update({name: value for name, value in running.items()
                         if name.startswith(RUNNING_PREFIXES) or name in RUNNING_NODES})
        if FLOOR_NODE in snapshot:
            if bias is None:
                raise BenchError(f"quiet run {index} has no {RING_BIAS_NODE}")
            snapshot[FLOOR_NODE] = bias
        snapshots.append(snapshot)
    return snapshots


def read_raw_point(path, last=False):
    """Node voltages of the first (or last) point of an ASCII raw file."""
    if not path.is_file():
        raise BenchError(f"missing {path}")
    text = path.read_text()
    lines = text.splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables")))
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1] for k in range(count)]
        tokens = text.split("Values:", 1)[1].split()
        if not tokens or len(tokens) % (count + 1):
            raise ValueError
        group = tokens[-(count + 1):] if last else tokens[:count + 1]
        values = [float(token) for token in group[1:]]
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path}: unreadable raw file")
    point = {}
    for name, value in zip(names, values):
        match = re.fullmatch(r"v\((.+)\)", name) or re.fullmatch(r"([^()#]+)", name)
        if match and name != "time" and "#" not in name:
            point[match.group(1)] = value
    return point


def warm_step(deck_text):
    """Largest time step of the warm-up deck's tran line."""
    match = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", deck_text, flags=re.M)
    if match is None:
        raise BenchError("the warm-up deck has no tran line to change")
    return float(match.group(3))


def warm_up_job(deck_text, folder, stop):
    """A run of the deck to stop that writes its last points (see warm_state).

    The running snapshot is taken before the bias has started, and the
    quiet run has no ring on the ring's bias line, which floats to vdd
    there. Started that way, the ring ran 7% fast at first and slowed for
    over 65 ns (seen at tt). A run of the deck from the snapshot leaves the
    ring and its bias line near their steady state."""
    folder.mkdir(parents=True, exist_ok=True)
    step = warm_step(deck_text)
    text = re.sub(r"\.control.*\.endc", f""".control
set num_threads=1
tran {step:.4e} {stop:.6e} {stop - 4 * step:.6e} {step:.4e}
set filetype=ascii
write {folder / 'warm.raw'}
.endc""", deck_text, flags=re.S)
    return text, folder, "warm"


def feedback_probe_job(deck_text, folder, stop):
    """A run of the warm-up deck to stop that keeps fb alone and writes it
    to fb.txt, from which the warm-up's end is chosen (see
    loopparts.warm_end). The warm-up then repeats this run to that end."""
    folder.mkdir(parents=True, exist_ok=True)
    step = warm_step(deck_text)
    text = re.sub(r"\.control.*\.endc", f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(xtop.fb)
tran {step:.4e} {stop:.6e} 0 {step:.4e}
wrdata {folder / 'fb.txt'} v(xtop.fb)
.endc""", deck_text, flags=re.S)
    return text, folder, "fbprobe"


def warm_state(folder):
    """Ring, divider, output buffer and spine nodes at the end of the warm-up."""
    point = read_raw_point(folder / "warm.raw", last=True)
    return {name: value for name, value in point.items()
            if name.startswith(RUNNING_PREFIXES) or name in RUNNING_NODES}


def print_start(log, run):
    """Print the start state of a run from its log, failing when it is missing."""
    values = {}
    for name in START_NAMES:
        found = printed_values(log, name)
        if not found:
            raise BenchError(f"the {run} run printed no {name}")
        values[name] = found[-1]
    print(f"{run}: start v_lo {values['start_v_lo']:.4f} V, v_mid {values['start_v_mid']:.4f} V, "
          f"v_hi {values['start_v_hi']:.4f} V, vctrl {values['start_vctrl']:.4f} V, "
          f"C1 {values['start_c1']:.4f} V")
    return values


# ---------------------------------------------------------------- register writes
def stimulus_file(path, ref_delay, writes, release_cycle):
    """d_source table: power-on reset, register writes, then reset release.

    The registers leave their reset two reference cycles after por_n rises,
    so the first write waits three cycles.

    Every change is made 15 ns after a rising reference edge, in the middle
    of the low phase, clear of the edges that the logic samples on."""
    state = {name: 0 for name in STIMULUS}
    rows = [(0.0, dict(state))]

    def at(cycle, **changes):
        state.update(changes)
        rows.append((ref_delay + cycle * REF_PERIOD + 15e-9, dict(state)))

    at(1, por_n=1)
    for index, (address, data) in enumerate(writes):
        bits = {f"wdata{bit}": (data >> bit) & 1 for bit in range(8)}
        at(4 + index, we=1, addr1=address >> 1, addr0=address & 1, **bits)
    at(4 + len(writes), we=0)
    at(release_cycle, rst_n=1)
    with open(path, "w") as table:
        for time, values in rows:
            table.write(f"{time:.6e} " + " ".join(f"{values[name]}s" for name in STIMULUS) + "\n")
    return ref_delay + release_cycle * REF_PERIOD + 15e-9


def logic_block(corner, stimulus):
    """The logic's d_cosim instance with its bridges and monitors."""
    half = corner.vdd / 2
    register_bus = ["d_por_n", "d_rst_n", "d_we", "d_addr1", "d_addr0"] + [f"d_wdata{bit}" for bit in range(7, -1, -1)]
    outputs = [f"d_{name}" for name in LOGIC_OUTPUTS + MONITORS]
    analog = [f"{name}_l" for name in LOGIC_OUTPUTS] + [f"mon_{name}" for name in MONITORS]
    lines = [
        f".model to_logic adc_bridge(in_low={half:.4f} in_high={half:.4f} rise_delay=10p fall_delay=10p)",
        f".model to_analog dac_bridge(out_low=0 out_high={corner.vdd:.4f} out_undef=0 t_rise=50p t_fall=50p)",
        f".model stimulus d_source(input_file=\"{stimulus}\")",
        "astimulus [" + " ".join(register_bus) + "] stimulus",
    ]
    standins = cosim_standins(corner)
    if not standins:
        if not LOGIC_VVP.is_file():
            raise BenchError(f"missing {LOGIC_VVP}; run make")
        lines += [
            "ain [ref_in clk_fb_l win_l rise_l seq_l] [d_ref d_fb d_win d_rise d_seq] to_logic",
            "alogic [d_ref d_fb d_por_n d_rst_n d_win d_rise d_seq " + " ".join(register_bus[2:])
            + "] [" + " ".join(outputs) + "] logic",
            f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{LOGIC_VVP}\"] delay=10p",
        ]
    else:
        if not STANDIN_VVP.is_file():
            raise BenchError(f"missing {STANDIN_VVP}; run make standin")
        selects = ["d_one" if block in standins else "d_zero" for block in ("div", "pfd", "window")]
        models = {"div": [("fb_m", "fb")],
                  "pfd": [("up_m", "up"), ("upb_m", "upb"), ("dn_m", "dn"), ("dnb_m", "dnb")],
                  "window": [("win_m", "win"), ("rise_m", "rise"), ("seq_m", "seq")]}
        lines += [
            "ain [ref_in ck clk_fb_l up dn win_l rise_l seq_l] "
            "[d_ref d_ck d_fb d_up d_dn d_win d_rise d_seq] to_logic",
            "aone d_one one_source",
            "azero d_zero zero_source",
            ".model one_source d_pullup(load=1e-12)",
            ".model zero_source d_pulldown(load=1e-12)",
            "alogic [d_ref d_ck d_fb d_up d_dn d_win d_rise d_seq " + " ".join(selects + register_bus)
            + "] [" + " ".join(outputs + ["d_fb_m", "d_up_m", "d_upb_m", "d_dn_m", "d_dnb_m",
                                          "d_win_m", "d_rise_m", "d_seq_m"]) + "] logic",
            f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{STANDIN_VVP}\"] delay=10p",
        ]
        driven = [pair for block in standins for pair in models[block]]
        lines.append("amodels [" + " ".join(f"d_{d}" for d, _ in driven) + "] ["
                     + " ".join(net for _, net in driven) + "] to_analog")
    lines.append("aout [" + " ".join(outputs) + "] [" + " ".join(analog) + "] to_analog")
    lines += [f"rmon_{name} mon_{name} 0 1meg" for name in MONITORS]
    return "\n".join(lines) + "\n"


def probe(name, extra_ports):
    return name if name in extra_ports else f"xtop.{name}"


# ---------------------------------------------------------------- pump code
def pump_code(kvco_hz_per_v, ratio):
    """4 + code from the measured gain, for the nominal I*Kvco/N."""
    current = CURRENT_NOMINAL * (KVCO_NOMINAL / kvco_hz_per_v) * (ratio / N_NOMINAL)
    units = round(current / UNIT_CURRENT)
    return min(max(units - 4, 0), 7)


# ---------------------------------------------------------------- closed-loop deck
def release_time(ref_delay):
    return ref_delay + RELEASE_CYCLE * REF_PERIOD + 15e-9


def closed_loop_deck(corner, operating, ratio, start_bits, ref_delay, stop, folder,
                     fine_from=None, power_window=None, columns=None,
                     steps_per_cycle=STEPS_PER_CYCLE, coarse_until=None, snapshot=None):
    """The whole loop: reference through 50 ohm, the top netlist, the logic
    with its register writes, and the spine's first buffer as the load."""
    folder.mkdir(parents=True, exist_ok=True)
    top, extra_ports = top_netlist(corner)
    (folder / "levelgear_top.spice").write_text(top)
    writes = [(0, ratio | start_bits),
              (2, BAND_OVERRIDE | operating.band),
              (3, CODE_OVERRIDE | operating.code)]
    stimulus_file(folder / "stimulus.txt", ref_delay, writes, RELEASE_CYCLE)
    target = ratio * 50e6
    step = 1 / (target * steps_per_cycle)
    probes = [f"v({probe(name, extra_ports)})" for name in PROBES]
    grid = ""
    if coarse_until is not None:
        # a quarter of the steps while the pump is still off
        grid += (f"* breakpoints every {step * 1e12:.2f} ps once the pump may run\n"
                 f"vgrid_loop grid_loop 0 pulse(0 0.1 {coarse_until:.6e} {step:.4e} {step:.4e} 0 {2 * step:.4e})\n"
                 "rgrid_loop grid_loop 0 1meg\n")
        step *= 4
    if fine_from is not None:
        fine = 1 / (target * JITTER_STEPS_PER_CYCLE)
        grid += (f"* breakpoints every {fine * 1e12:.2f} ps over the jitter window\n"
                 f"vgrid grid 0 pulse(0 0.1 {fine_from:.6e} {fine:.4e} {fine:.4e} 0 {2 * fine:.4e})\n"
                 "rgrid grid 0 1meg\n")
    power = ""
    if power_window is not None:
        power = (f"meas tran supply_current avg i(vdd) from={power_window[0]:.6e} to={power_window[1]:.6e}\n"
                 "print supply_current\n")
    if snapshot is not None:
        # the logic drives its own nets through the bridges
        snapshot = {name: value for name, value in snapshot.items()
                    if not name.endswith("_l") and not name.startswith("mon_")}
    start = start_state(corner, operating.vctrl, operating.vctrl, reset_levels(), extra_ports,
                        kick=operating.ic_extra(corner, extra_ports), snapshot=snapshot)
    return f"""* levelgear closed loop, N = {ratio}, {corner.name}
.include {corner.header}
.include {corner.netlist}
.include {folder / 'levelgear_top.spice'}
{standin_includes(corner)}
* ---------------------------------------------------------------- supply and reference
vdd vdd 0 {corner.vdd}
vspine vdd_spine 0 {corner.vdd}
vref ref_source 0 pulse(0 {corner.vdd} {ref_delay:.6e} 0.5n 0.5n 9.5n 20n)
rref ref_source ref_in 50

* ---------------------------------------------------------------- loop and load
xtop {TOP_PORTS} {' '.join(extra_ports)} vdd 0 levelgear
xspine clk_out 0 0 vdd_spine vdd_spine spine sky130_fd_sc_hd__clkbuf_16
cw_spine clk_out 0 50f
{logic_block(corner, folder / 'stimulus.txt')}
{grid}
{start}
* device bypass and KLU take a third off the run time of the whole loop
{run_control(f"tran {step / 4:.4e} {stop:.6e} 0 {step:.4e}", folder / 'loop.txt', (columns or COLUMNS) + probes,
             power)}""", probes


# ---------------------------------------------------------------- transistor deck, logic held
LOGIC_INPUTS = ("clk_fb_l", "win_l", "rise_l", "seq_l")
LOGIC_PIN_LOAD = "2f"


def held_deck(corner, title, levels, vctrl, c1, ref_delay, stop, step, columns, table, measures="",
              snapshot=None, bypass=True, keep_all=True):
    """Every block on transistors, the logic's outputs held at fixed levels.

    The held levels reach the blocks through the top netlist's kit buffers,
    and each logic input is loaded by a pin's capacitance."""
    vdd = corner.vdd
    sources = "\n".join(f"vl_{name:<10} {name}_l 0 dc {level * vdd:.4f}" for name, level in levels.items())
    loads = "\n".join(f"cl_{name:<8} {name} 0 {LOGIC_PIN_LOAD}" for name in LOGIC_INPUTS)
    start = start_state(corner, vctrl, c1, levels, kick=f"v(xtop.{RING_KICK_NODE})=0", snapshot=snapshot)
    return f"""* levelgear {title}, {corner.name}
.include {corner.header}
.include {corner.netlist}
.include {TOP}

* ---------------------------------------------------------------- supply and reference
vdd    vdd       0 {vdd}
vspine vdd_spine 0 {vdd}
vref   ref_source 0 pulse(0 {vdd} {ref_delay:.6e} 0.5n 0.5n 9.5n 20n)
rref   ref_source ref_in 50

* ---------------------------------------------------------------- held logic outputs
{sources}

* ---------------------------------------------------------------- logic inputs
{loads}

* ---------------------------------------------------------------- loop and load
xtop {TOP_PORTS} vdd 0 levelgear
xspine clk_out 0 0 vdd_spine vdd_spine spine sky130_fd_sc_hd__clkbuf_16
cw_spine clk_out 0 50f

{start}
{run_control(f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", table, columns, measures, bypass, keep_all)}"""


# ---------------------------------------------------------------- phase of the first comparison
def first_comparison_error(table, vdd, fb_column, both_edges=True):
    """Feedback edge minus the nearest compared reference edge, at the
    first comparison after the pump is enabled; positive when the
    reference leads."""
    half = vdd / 2
    enabled = measure.edge_times(table["time"], table["v(enable_l)"], half)
    if enabled.size == 0:
        raise BenchError("the pump was never enabled")
    directions = (True, False) if both_edges else (True,)
    ref = np.sort(np.concatenate([measure.edge_times(table["time"], table["v(ref_in)"], half, rising)
                                  for rising in directions]))
    feedback = measure.edge_times(table["time"], table[fb_column], half)
    later = feedback[feedback > enabled[0] + 1e-9]
    if later.size == 0 or ref.size == 0:
        raise BenchError("no comparison after the pump was enabled")
    return later[0] - ref[np.abs(ref - later[0]).argmin()]


def align_reference(corner, operating, ratio, start_bits, target, folder, attempts=1, **deck_options):
    """Reference delay that puts the first comparison after the pump is
    enabled near the target phase error, from short runs of the same deck.

    The divider runs free from the start, so shifting the reference moves
    the error one for one, apart from the cycle on which a new N reaches
    the divider. Each short run checks the shift of the one before. The
    shift after the last short run is applied unchecked unless an earlier
    run already landed within 1 ns; the long run measures what it got."""
    both_edges = not start_bits & CTRL_START_NARROW
    spacing = REF_PERIOD / 2 if both_edges else REF_PERIOD
    ref_delay = 6e-9
    for attempt in range(attempts):
        stop = release_time(ref_delay) + 16 * REF_PERIOD
        run_folder = folder / f"phase{attempt}"
        options = dict(deck_options)
        if "coarse_until" in options:
            options["coarse_until"] = options["coarse_until"](ref_delay)
        text, probes = closed_loop_deck(corner, operating, ratio, start_bits, ref_delay, stop, run_folder,
                                        **options)
        run_ngspice(text, run_folder, "phase")
        table = measure.read_table(run_folder / "loop.txt", ["v(ref_in)", "v(enable_l)", probes[3]],
                                   until=stop * 0.999)
        error = first_comparison_error(table, corner.vdd, probes[3], both_edges)
        print(f"phase run {attempt}: reference delay {ref_delay * 1e9:.3f} ns, first comparison {error * 1e9:.3f} ns")
        if attempt > 0 and abs(error - target) < 1e-9:
            return ref_delay
        shift = (error - target + spacing / 2) % spacing - spacing / 2
        ref_delay = min(max(ref_delay + shift, 1e-9), 16e-9)
    return ref_delay


def run_bench(main, name, side=True):
    """Run a bench's main, failing with a message on a bench error."""
    if side:
        os.nice(SIDE_NICE)
    try:
        main()
    except (BenchError, ValueError) as problem:
        print(f"{name} bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
