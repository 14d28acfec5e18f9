# ------------------------------------------------------------------------
# loopdeck.py   closed-loop deck writer shared by the loop benches
# ------------------------------------------------------------------------

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "levelgear.spice"
STANDIN_DIR = ROOT / "benches" / "behavioural"
LOGIC_VVP = ROOT / "build" / "logic" / "levelgear_cosim.vvp"
STANDIN_VVP = ROOT / "build" / "logic" / "standin_cosim.vvp"

REF_PERIOD = 20e-9
UNIT_CURRENT = 12.5e-6
KVCO_NOMINAL = 200e6
N_NOMINAL = 15
CURRENT_NOMINAL = 100e-6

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
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            stdout=log.open("w"), stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}); see {log}")
    for line in text.splitlines():
        # the Icarus shim reports a rejected SPICE step that it had already
        # passed; the step is redone, so this is counted, not fatal
        if "in Icarus Shim VPI" in line:
            continue
        if re.search(r"^\s*Error|fatal|doAnalyses: TRAN:  Timestep too small|Cannot recover", line):
            raise BenchError(f"ngspice error in {deck}: {line.strip()}; see {log}")
    return text, cpu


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
        f".model to_analog dac_bridge(out_low=0 out_high={corner.vdd:.4f} t_rise=50p t_fall=50p)",
        f".model stimulus d_source(input_file=\"{stimulus}\")",
        "astimulus [" + " ".join(register_bus) + "] stimulus",
    ]
    standins = cosim_standins(corner)
    if not standins:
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
                     steps_per_cycle=STEPS_PER_CYCLE, coarse_until=None):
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
    ic_nodes = f"v({probe('vctrl', extra_ports)})={operating.vctrl:.4f} {operating.ic_extra(corner, extra_ports)}"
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
* ---------------------------------------------------------------- preset state
.ic {ic_nodes}

* device bypass and KLU take a third off the run time of the whole loop
.options bypass=1 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran {step / 4:.4e} {stop:.6e} 0 {step:.4e}
wrdata {folder / 'loop.txt'} {' '.join((columns or COLUMNS) + probes)}
{power}let points = length(time)
print points
.endc
.end
""", probes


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


def run_bench(main, name):
    """Run a bench's main, failing with a message on a bench error."""
    try:
        main()
    except (BenchError, ValueError) as problem:
        print(f"{name} bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
