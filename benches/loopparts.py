# ------------------------------------------------------------------------
# loopparts.py   pump current and filter values for the loop model
# ------------------------------------------------------------------------

import numpy as np

import loopdeck as deck
import measure
import ringsweep
from loopdeck import BenchError

FILTER_FREQUENCIES = np.logspace(4, 8, 21)
CURVE_LEVELS = (0.6, 0.725, 0.85, 0.975, 1.1)
CURVE_TIME = 45e-9
MEASURE_FROM = 15e-9
PLACEMENT_DELAY = 5e-9
WARM_TIME = 150e-9
REWARM_TIME = 60e-9         # from a warm ring, three feedback cycles
WARM_PROBE_LONGER = 25e-9   # over one 20 ns feedback cycle, so a falling edge follows warm_time
WARM_END_MARGIN = 0.1e-9    # past fb's fall below vdd / 10


# ---------------------------------------------------------------- pump current
def pump_deck(corner, code, vctrl):
    """Narrow-gear pump at one code, vctrl held at the lock voltage.

    Idle to 100 ns, both branches on to 200 ns, down alone to 300 ns. The up
    current is the down current plus the net current with both on, because
    with one branch on alone the replica amplifier leaves the idle node."""
    vdd = corner.vdd
    bits = {f"code{bit}": vdd * ((code >> bit) & 1) for bit in range(3)}
    return f"""* levelgear pump current, code {code}, narrow gear, {corner.name}
.include {corner.header}
.include {corner.netlist}

* ---------------------------------------------------------------- supply and bias
vdd   vdd   0 {vdd}
vddcp vddcp 0 {vdd}
xbias icp iring iwin iamp v_lo v_mid v_hi vdd 0 bias
xlr   iring iring 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlw   iwin  iwin  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- up and down drivers
vsu   up_src 0 pwl(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0)
vsd   dn_src 0 pwl(0 0 100n 0 100.1n {vdd} 300n {vdd} 300.1n 0)
xiu1n upb up_src 0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xiu1p upb up_src vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiu2n up  upb    0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xiu2p up  upb    vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xid1n dnb dn_src 0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xid1p dnb dn_src vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xid2n dn  dnb    0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xid2p dn  dnb    vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- static controls
vc2   code2     0 {bits['code2']}
vc1   code1     0 {bits['code1']}
vc0   code0     0 {bits['code0']}
vnar  narrow    0 {vdd}
ven   enable    0 {vdd}
vpen  preset_en 0 0
vp1   preset1   0 0
vp0   preset0   0 0

* ---------------------------------------------------------------- pump and filter
xcp   up upb dn dnb code2 code1 code0 narrow enable icp iamp vctrl vddcp 0 cp
xlf   vctrl narrow preset1 preset0 preset_en v_lo v_mid v_hi vdd 0 lf
vhold vctrl 0 {vctrl:.4f}

.control
set num_threads=1
tran 20p 300n 0 1n
meas tran i_both avg i(vhold) from=140n to=200n
meas tran i_dn   avg i(vhold) from=240n to=300n
let pump_dn = -i_dn
let pump_up = pump_dn + i_both
print pump_up pump_dn
.endc
.end
"""


def pump_currents(corner, code, vctrl, folder):
    """Up and down current of a code in the narrow gear, in amperes."""
    log, _ = deck.run_ngspice(pump_deck(corner, code, vctrl), folder, "pump")
    up, down = deck.printed_values(log, "pump_up"), deck.printed_values(log, "pump_dn")
    if not up or not down:
        raise BenchError(f"the pump run printed no current; see {folder}")
    if not (1e-6 < up[-1] < 1e-3 and 1e-6 < down[-1] < 1e-3):
        raise BenchError(f"pump currents {up[-1]:.3e} A up and {down[-1]:.3e} A down are not plausible")
    return up[-1], down[-1]


# ---------------------------------------------------------------- filter values
def filter_deck(corner, band, code, vctrl, table):
    """Admittance at vctrl in the narrow gear, with the pump (idle) and the
    ring's tuning input attached, so C2 holds their capacitance too."""
    vdd = corner.vdd
    bits = {f"band{bit}": vdd * ((band >> bit) & 1) for bit in range(4)}
    bits.update({f"code{bit}": vdd * ((code >> bit) & 1) for bit in range(3)})
    sources = "\n".join(f"v{name:<6} {name} 0 {level:.4f}" for name, level in bits.items())
    return f"""* levelgear filter admittance, narrow gear, {corner.name}
.include {corner.header}
.include {corner.netlist}

vdd   vdd   0 {vdd}
xbias icp iring iwin iamp v_lo v_mid v_hi vdd 0 bias
xlw   iwin  iwin  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
{sources}
vnar  narrow    0 {vdd}
ven   enable    0 {vdd}
vpen  preset_en 0 0
vp1   preset1   0 0
vp0   preset0   0 0
vup   up        0 0
vupb  upb       0 {vdd}
vdn   dn        0 0
vdnb  dnb       0 {vdd}
xlf   vctrl narrow preset1 preset0 preset_en v_lo v_mid v_hi vdd 0 lf
xcp   up upb dn dnb code2 code1 code0 narrow enable icp iamp vctrl vdd 0 cp
xring vctrl band3 band2 band1 band0 iring preset_en ck ckb vdd 0 ring
rck   ck  0 1meg
rckb  ckb 0 1meg

* a 1 Gohm path sets the operating point of vctrl and is negligible in the fit
vbias vset  0 {vctrl:.4f}
rbias vset  vctrl 1g
iac   0     vctrl dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
ac dec 5 10k 100meg
let y_real = real(1/v(vctrl))
let y_imag = imag(1/v(vctrl))
wrdata {table} y_real y_imag
.endc
.end
"""


def filter_values(corner, band, code, vctrl, folder):
    """R, C1 and C2 of the filter in the narrow gear at the corner."""
    table = folder / "filter.txt"
    deck.run_ngspice(filter_deck(corner, band, code, vctrl, table), folder, "filter")
    if not table.is_file():
        raise BenchError(f"the filter run wrote no {table}")
    lines = table.read_text().split("\n")
    if lines[0].split() != ["frequency", "y_real", "y_imag"]:
        raise BenchError(f"{table}: unexpected columns {lines[0].split()}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BenchError(f"{table}: a row is not numeric")
    if data.ndim != 2 or data.shape != (FILTER_FREQUENCIES.size, 3):
        raise BenchError(f"{table}: {data.shape} values, {FILTER_FREQUENCIES.size} rows of 3 expected")
    return measure.filter_from_admittance(data[:, 0], data[:, 1] + 1j * data[:, 2])


# ---------------------------------------------------------------- ring curve on the whole deck
def held_levels(operating, ratio):
    """Logic levels held in the transistor runs: pump disabled, then enabled."""
    opened = deck.logic_levels(ratio, operating.band, operating.code, narrow=True, enable=False)
    closed = deck.logic_levels(ratio, operating.band, operating.code, narrow=True, enable=True)
    return opened, closed


def start_states(corner, operating, ratio, folder, warm_steps=deck.STEPS_PER_CYCLE, warm_time=WARM_TIME):
    """Start states of the open and closed transistor decks, with the ring
    warmed up from the open deck's snapshot, at warm_steps a VCO cycle.

    The warm-up ends just after the first falling feedback edge past
    warm_time (see warm_end). Three rounds: the running and open quiet
    runs, then a probe of the warm-up that saves fb alone beside the closed
    deck's quiet runs at the start level and FOLLOW_STEP above it, which
    give the closed state's slopes against vctrl, then the warm-up to its
    end."""
    step = 1 / (ratio * 50e6 * deck.STEPS_PER_CYCLE)
    levels = held_levels(operating, ratio)
    starts = [(levels[0], operating.vctrl), (levels[1], operating.vctrl),
              (levels[1], operating.vctrl + deck.FOLLOW_STEP)]
    texts = [deck.held_deck(corner, "start state", level, vctrl, vctrl, PLACEMENT_DELAY, WARM_TIME, step,
                            ["v(clk_out)"], folder / "snapshot" / "run.txt") for level, vctrl in starts]
    jobs = deck.snapshot_jobs(texts, folder / "snapshot")
    deck.run_many(jobs[:2])
    opened = deck.load_snapshots(folder / "snapshot", 1)[0]
    probe_stop = warm_time + WARM_PROBE_LONGER
    warm = deck.held_deck(corner, "ring warm-up", levels[0], operating.vctrl, operating.vctrl, PLACEMENT_DELAY,
                          probe_stop, step * deck.STEPS_PER_CYCLE / warm_steps, ["v(clk_out)"],
                          folder / "warm" / "run.txt", snapshot=opened)
    deck.run_many([deck.feedback_probe_job(warm, folder / "warm", probe_stop)] + jobs[2:])
    running = warm_to_fall(corner, warm, folder / "warm", warm_time, probe_stop)
    closed, raised = deck.load_snapshots(folder / "snapshot", 2, first=1)
    closed.slopes = deck.follow_slopes(closed, raised)
    snapshots = [opened, closed]
    for snapshot in snapshots:
        snapshot.update(running)
        settle_floor(snapshot)
    return snapshots


def warm_to_fall(corner, warm, folder, warm_time, probe_stop):
    """Run the warm-up deck to just after its first falling feedback edge
    past warm_time, from its probe's fb.txt, and return its running nodes."""
    end = warm_end(measure.read_table(folder / "fb.txt", ["v(xtop.fb)"], until=probe_stop * 0.9999),
                   corner.vdd, warm_time)
    print(f"warm-up: {end * 1e9:.3f} ns, just after a falling feedback edge")
    deck.run_many([deck.warm_up_job(warm, folder, end)])
    return deck.warm_state(folder)


def warm_again(corner, operating, ratio, snapshots, folder, warm_time=REWARM_TIME):
    """Warm the ring again from the open state at the ring curve's lock
    voltage, and put its running nodes into both start states.

    The first warm-up runs at the band search's level, 35 mV above the ring
    curve's lock voltage at ss_hot. Started from it at the lock voltage, the
    V-to-I stage's source node fell 31 mV within 0.5 ns and took vctrl 3 mV
    down through the gate's capacitance at every shot and locked run."""
    step = 1 / (ratio * 50e6 * deck.STEPS_PER_CYCLE)
    probe_stop = warm_time + WARM_PROBE_LONGER
    warm = deck.held_deck(corner, "ring warm-up at the lock voltage", held_levels(operating, ratio)[0],
                          operating.vctrl, operating.vctrl, PLACEMENT_DELAY, probe_stop, step, ["v(clk_out)"],
                          folder / "run.txt", snapshot=snapshots[0])
    deck.run_many([deck.feedback_probe_job(warm, folder, probe_stop)])
    running = warm_to_fall(corner, warm, folder, warm_time, probe_stop)
    for snapshot in snapshots:
        snapshot.update(running)
        settle_floor(snapshot)


def settle_floor(snapshot):
    """Put the ring's floor gate line back at its bias line after the warm-up.

    The line sits behind 0.2 Mohm and about 30 pF (6 us), and carries no
    current on average once settled, so its steady level is the bias line's.
    The warm-up starts the ring's chain from the running snapshot, taken
    before the bias has started, and the chain's first settling couples
    into the line through the floor devices' gates: it ended the warm-up
    0.47 mV high at tt and ss_hot. Relaxing over 6 us, that moved the ring
    as a vctrl drift of about 19 uV a reference cycle through every shot
    and locked run, which the jitter run read as a walk."""
    if deck.FLOOR_NODE not in snapshot:
        return
    if deck.RING_BIAS_NODE not in snapshot:
        raise BenchError(f"the start state has no {deck.RING_BIAS_NODE} to set {deck.FLOOR_NODE} from")
    moved = snapshot[deck.FLOOR_NODE] - snapshot[deck.RING_BIAS_NODE]
    snapshot[deck.FLOOR_NODE] = snapshot[deck.RING_BIAS_NODE]
    print(f"start state: floor gate line set back to the ring's bias line, {moved * 1e3:+.3f} mV from the "
          f"warm-up's end")


def warm_end(table, vdd, after):
    """End of the warm-up: the first time past after at which fb has fallen
    below a tenth of vdd after a falling edge, and WARM_END_MARGIN more.

    The closed deck's PFD nodes come from a quiet run with fb held low.
    A warm-up that ended with fb high made the PFD take a feedback edge at
    the start of every run: DN stayed on to the first reference edge and
    vctrl fell 228 mV at tt on the low-noise ring. Ending just after a fall
    also leaves the divider's short high pulse a whole low phase away, room
    for the reference ahead of it."""
    time, fb = table["time"], table["v(xtop.fb)"]
    falls = [edge for edge in measure.edge_times(time, fb, vdd / 2, rising=False) if edge > after]
    if not falls:
        raise BenchError(f"no falling feedback edge in the warm-up probe after {after * 1e9:.1f} ns")
    low = np.nonzero((time > falls[0]) & (fb < 0.1 * vdd))[0]
    if not low.size:
        raise BenchError(f"fb did not settle low after its edge at {falls[0] * 1e9:.3f} ns in the warm-up probe")
    return time[low[0]] + WARM_END_MARGIN


def frequency_of(table, vdd, start, stop, ratio=None):
    """Mean output frequency in the window, over whole divider cycles when
    the ratio is given, because the divider's load on the ring repeats every
    cycle and moves the frequency of a part cycle by up to 0.05%."""
    edges = measure.edge_times(table["time"], table["v(clk_out)"], vdd / 2)
    if ratio is None:
        frequency, _ = measure.mean_frequency(edges, start, stop)
    else:
        frequency, _ = measure.frame_frequency(edges, ratio, start, stop)
    return frequency


def ring_curve(corner, operating, ratio, snapshot, folder, processes=3):
    """The chosen band's frequency against vctrl on the whole deck, with the
    pump disabled and both capacitors at each level, and the divider's delay
    from ck to fb. The behavioural ring of the settling run is fitted to it.

    The ring sweep's own deck, with the bias outputs it does not feed left
    on resistors, runs the ring about 1.5% slower than the whole deck at
    tt, which would move the settling run's lock voltage by 50 mV."""
    target = ratio * 50e6
    step = 1 / (target * deck.STEPS_PER_CYCLE)
    open_levels = held_levels(operating, ratio)[0]
    columns = ["v(clk_out)", "v(xtop.ck)", "v(xtop.fb)"]
    jobs = [(deck.held_deck(corner, f"ring curve at {level} V", open_levels, level, level, PLACEMENT_DELAY,
                            CURVE_TIME, step, columns, folder / f"curve{k}" / "run.txt", snapshot=snapshot),
             folder / f"curve{k}", f"curve{k}") for k, level in enumerate(CURVE_LEVELS)]
    for first in range(0, len(jobs), processes):
        deck.run_many(jobs[first:first + processes])

    half = corner.vdd / 2
    curve, delays = {}, []
    for k, level in enumerate(CURVE_LEVELS):
        table = measure.read_table(folder / f"curve{k}" / "run.txt", columns, until=CURVE_TIME * 0.9999)
        curve[level] = frequency_of(table, corner.vdd, MEASURE_FROM, CURVE_TIME, ratio)
        clock = measure.edge_times(table["time"], table["v(xtop.ck)"], half)
        for edge in measure.edge_times(table["time"], table["v(xtop.fb)"], half):
            before = clock[clock < edge]
            if edge > MEASURE_FROM and before.size:
                delays.append(edge - before[-1])
    if not delays:
        raise BenchError("no feedback edge in the ring curve runs")

    levels = np.array(CURVE_LEVELS)
    values = np.array([curve[level] for level in CURVE_LEVELS])
    bend, slope, middle = np.polyfit(levels - 0.85, values, 2)
    x = 0.0
    for _ in range(20):
        x -= (middle + slope * x + bend * x * x - target) / (slope + 2 * bend * x)
    vctrl = 0.85 + x
    kvco = slope + 2 * bend * x
    if not (0.5 <= vctrl <= 1.2) or kvco <= 0:
        raise BenchError(f"the whole deck puts the lock voltage at {vctrl:.3f} V with gain {kvco / 1e6:.0f} MHz/V")
    fitted = ringsweep.Operating(operating.band, operating.code, float(vctrl), float(kvco),
                                 (float(middle), float(slope), float(bend)), float(np.median(delays)), curve)
    print("ring curve on the whole deck, pump disabled:")
    fitted.report()
    return fitted
